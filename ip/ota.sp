* Curlew-IF telescopic OTA with switched-capacitor CMFB
.subckt ota vdd vss sump sumn outp outn vocm cma cmb vtail vcascp vcascn vload

* The model gives wrong currents for single fingers much wider than 10 um,
* so every wide device is drawn in fingers of 4 um.

* tail
xtail tail vtail vdd vdd sg13_lv_pmos w=144u l=0.5u ng=36 $ 36x the bias diode, wide to keep ~300 uA with 0.15 V across

* input pair
* The bulk sits on the tail node to keep the body effect out of the headroom.
xinp dp sump tail tail sg13_lv_pmos w=64u l=0.35u ng=16 $ 22 um^2 for offset, wide for gm at 125 C, where readout settling is slowest
xinn dn sumn tail tail sg13_lv_pmos w=64u l=0.35u ng=16 $ as xinp

* pMOS cascodes, each in its own well tied to its source, gates from the booster
xcasp outp gcpp dp dp sg13_lv_pmos w=96u l=0.5u ng=24 $ boosted, so sized for a low saturation voltage and a light gate for the booster
xcasn outn gcpn dn dn sg13_lv_pmos w=96u l=0.5u ng=24 $ as xcasp

* nMOS cascodes, gates from the booster
* The booster drives their gates, so their gate area sets its speed. At 96 um by 1 um a
* 0.34 V readout step left np - nn a 12 ns tail and 0.51% of the step at ss_hot.
xcnp outp gcnp np vss sg13_lv_nmos w=48u l=0.5u ng=12 $ a quarter of the gate area, same W/L
xcnn outn gcnn nn vss sg13_lv_nmos w=48u l=0.5u ng=12 $ as xcnp

* nMOS loads, gates on the CMFB node
xldp np cmfb vss vss sg13_lv_nmos w=48u l=1u ng=12 $ 48 um^2 and 1 um long, so their share of the offset stays small
xldn nn cmfb vss vss sg13_lv_nmos w=48u l=1u ng=12 $ as xldp

* booster references
* Copies of the bias block's replicas give the levels that the boosters hold
* on the cascode sources: vrefn is the load drain level of the load
* reference, vrefp the cascode source level of the pMOS cascode reference.
xrnsrc rnt vtail vdd vdd sg13_lv_pmos w=4u l=0.5u $ 10 uA, copy of the tail reference finger
xrncg rnt vcascn vrefn vss sg13_lv_nmos w=6u l=1u $ as the bias block's nMOS cascode replica
xrnld vrefn vload vss vss sg13_lv_nmos w=3u l=1u $ 1/16 of an OTA load, drain at the load reference level
xrpsrc vrefp vtail vdd vdd sg13_lv_pmos w=4u l=0.5u $ 10 uA
xrprep vss vcascp vrefp vrefp sg13_lv_pmos w=12u l=0.5u ng=3 $ as the bias block's pMOS cascode replica

* nMOS cascode booster
* One folded-cascode amplifier serves both sides. The two signal inputs share
* the tail with a reference input of twice their width, whose branch sets the
* mirror for both outputs. The cascode sources sit at 0.16 V and their gates
* near 0.4 to 0.6 V, which only a folded output reaches at ss_cold.
xbnt bnt vtail vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 $ 80 uA
xbnip fnp np bnt bnt sg13_lv_pmos w=8u l=0.5u ng=2 $ 20 uA, 1 mV offset moves np by as much
xbnin fnn nn bnt bnt sg13_lv_pmos w=8u l=0.5u ng=2 $ as xbnip
xbnir fnr vrefn bnt bnt sg13_lv_pmos w=16u l=0.5u ng=4 $ reference input, 40 uA
xbnsp fnp vload vss vss sg13_lv_nmos w=12u l=1u ng=3 $ 40 uA at the load reference's density
xbnsn fnn vload vss vss sg13_lv_nmos w=12u l=1u ng=3 $ as xbnsp
xbnsr fnr vload vss vss sg13_lv_nmos w=24u l=1u ng=6 $ twice xbnsp
xbncp gcnp vcascn fnp vss sg13_lv_nmos w=12u l=1u ng=3 $ 20 uA at the cascode reference's density, fold node at 0.15 V
xbncn gcnn vcascn fnn vss sg13_lv_nmos w=12u l=1u ng=3 $ as xbncp
xbncr bnm vcascn fnr vss sg13_lv_nmos w=24u l=1u ng=6 $ twice xbncp
xbnlp gcnp bnm vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ long for booster gain
xbnln gcnn bnm vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ as xbnlp
xbnlr bnm bnm vdd vdd sg13_lv_pmos w=16u l=1u ng=4 $ mirror diode, twice xbnlp

* pMOS cascode booster
* The mirror image of the nMOS booster: nMOS inputs on the cascode sources
* near vdd - 0.35 V and a folded output down to 0.28 V at ss_cold.
xbpt bpt vload vss vss sg13_lv_nmos w=24u l=1u ng=6 $ about 100 uA
xbpip fdp dp bpt vss sg13_lv_nmos w=8u l=0.5u ng=2 $ about 25 uA
xbpin fdn dn bpt vss sg13_lv_nmos w=8u l=0.5u ng=2 $ as xbpip
xbpir fdr vrefp bpt vss sg13_lv_nmos w=16u l=0.5u ng=4 $ reference input, twice xbpip
xbpsp fdp vtail vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 $ fold source, fold current well above the input's so the fold node stays fast
xbpsn fdn vtail vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 $ as xbpsp
xbpsr fdr vtail vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16 $ twice xbpsp
xbpcp gcpp vcascp fdp fdp sg13_lv_pmos w=24u l=0.5u ng=6 $ at the cascode reference's density
xbpcn gcpn vcascp fdn fdn sg13_lv_pmos w=24u l=0.5u ng=6 $ as xbpcp
xbpcr bpm vcascp fdr fdr sg13_lv_pmos w=48u l=0.5u ng=12 $ twice xbpcp
xbpmp gcpp bpm vss vss sg13_lv_nmos w=4u l=1u $ long for booster gain
xbpmn gcpn bpm vss vss sg13_lv_nmos w=4u l=1u $ as xbpmp
xbpmr bpm bpm vss vss sg13_lv_nmos w=8u l=1u ng=2 $ mirror diode, twice xbpmp

* booster compensation
* Each booster loop crosses over at 180 to 420 MHz on the cascode gate alone, where the fold
* node costs most of its margin. A capacitor on every booster output lowers the crossover.
xcbnp gcnp vss cap_cmim w=11.5u l=11.5u $ about 0.2 pF
xcbnn gcnn vss cap_cmim w=11.5u l=11.5u $ as xcbnp
xcbpp gcpp vdd cap_cmim w=15u l=15u $ about 0.34 pF
xcbpn gcpn vdd cap_cmim w=15u l=15u $ as xcbpp

* output compensation
* Without the capture bank the loop crosses over near 170 MHz, where the
* pMOS booster's doublet costs phase. A fixed 0.2 pF per side keeps the
* light-load margin above 65 degrees with the readout switches in the loop.
xcop outp vss cap_cmim w=11.5u l=11.5u $ 0.2 pF
xcon outn vss cap_cmim w=11.5u l=11.5u $ as xcop

* CMFB phase inverters, for the pMOS halves of the switches
xinva cmab cma vss vss sg13_lv_nmos w=1u l=0.13u $ drives 4 switch gates, 1 um so that its contacts take a via
xinvap cmab cma vdd vdd sg13_lv_pmos w=2u l=0.13u $ twice xinva
xinvb cmbb cmb vss vss sg13_lv_nmos w=1u l=0.13u $ as xinva
xinvbp cmbb cmb vdd vdd sg13_lv_pmos w=2u l=0.13u $ as xinvap

* sense capacitors
xccp cmfb outp cap_cmim w=12u l=12u $ 220 fF against 0.75 pF of load gates, top plate on the CMFB node
xccn cmfb outn cap_cmim w=12u l=12u $ as xccp

* refresh capacitors
xcsp bsp tsp cap_cmim w=9u l=9u $ 125 fF, removes about a sixth of a CM error per slot
xcsn bsn tsn cap_cmim w=9u l=9u $ as xcsp

* CMFB switches
* Neither device alone conducts at mid-supply at ss_cold, so every switch is
* a CMOS pair. Worst on-resistance is about 8 kohm near 0.6 V at ss_cold,
* which is enough because they only refresh.

* amplifying phase, refresh capacitors across the sense capacitors
xsaop outp cma tsp vss sg13_lv_nmos w=4u l=0.13u $ nMOS half, sized for Ron at ss_cold
xsaopp outp cmab tsp vdd sg13_lv_pmos w=8u l=0.13u $ pMOS half, twice the nMOS width
xsaon outn cma tsn vss sg13_lv_nmos w=4u l=0.13u $ as xsaop
xsaonp outn cmab tsn vdd sg13_lv_pmos w=8u l=0.13u $ as xsaopp
xsafp cmfb cma bsp vss sg13_lv_nmos w=4u l=0.13u $ as xsaop
xsafpp cmfb cmab bsp vdd sg13_lv_pmos w=8u l=0.13u $ as xsaopp
xsafn cmfb cma bsn vss sg13_lv_nmos w=4u l=0.13u $ as xsaop
xsafnp cmfb cmab bsn vdd sg13_lv_pmos w=8u l=0.13u $ as xsaopp

* refresh phase, vocm against the load reference
xsbop vocm cmb tsp vss sg13_lv_nmos w=4u l=0.13u $ as xsaop
xsbopp vocm cmbb tsp vdd sg13_lv_pmos w=8u l=0.13u $ as xsaopp
xsbon vocm cmb tsn vss sg13_lv_nmos w=4u l=0.13u $ as xsaop
xsbonp vocm cmbb tsn vdd sg13_lv_pmos w=8u l=0.13u $ as xsaopp
xsbfp vload cmb bsp vss sg13_lv_nmos w=4u l=0.13u $ as xsaop
xsbfpp vload cmbb bsp vdd sg13_lv_pmos w=8u l=0.13u $ as xsaopp
xsbfn vload cmb bsn vss sg13_lv_nmos w=4u l=0.13u $ as xsaop
xsbfnp vload cmbb bsn vdd sg13_lv_pmos w=8u l=0.13u $ as xsaopp

.ends ota
