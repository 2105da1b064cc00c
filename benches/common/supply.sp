* supply and the 10 uA bias current
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
ibias vdd ibias 10u
ribias vdd ibias 10meg
