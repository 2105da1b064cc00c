* slot clocks, 28.53 MHz sample rate, through a source impedance
.param ts=35.05n tedge=0.2n tgap=0.5n tearly=3n rclk=100 tstart=0

vphi1 phi1_src 0 pulse(0 {vdd} {tstart+tgap} {tedge} {tedge} {ts-2*tgap-2*tedge} {3*ts})
vphi2 phi2_src 0 pulse(0 {vdd} {tstart+ts+tgap} {tedge} {tedge} {ts-2*tgap-2*tedge} {3*ts})
vphi3 phi3_src 0 pulse(0 {vdd} {tstart+2*ts+tgap} {tedge} {tedge} {ts-2*tgap-2*tedge} {3*ts})
vphie phie_src 0 pulse(0 {vdd} {tstart+tgap} {tedge} {tedge} {ts-tgap-tearly-2*tedge} {ts})
rphi1 phi1_src phi1 {rclk}
rphi2 phi2_src phi2 {rclk}
rphi3 phi3_src phi3 {rclk}
rphie phie_src phie {rclk}
