* Curlew-IF telescopic OTA with switched-capacitor CMFB
.subckt ota vdd vss sump sumn outp outn vocm cma cmb vtail vcascp vcascn vload

* The model gives wrong currents for single fingers much wider than 10 um,
* so every wide device is drawn in fingers of 4 um.

* tail
xtail tail vtail vdd vdd sg13_lv_pmos w=144u l=0.5u ng=36 $ 36x the bias diode, wide to keep ~300 uA with 0.15 V across

* input pair
* The bulk sits on the tail node to keep the body effect out of the headroom.
xinp dp sump tail tail sg13_lv_pmos w=32u l=0.35u ng=8 $ 11 um^2 for offset, W/L for 1 to 1.4 mA/V at 155 uA
xinn dn sumn tail tail sg13_lv_pmos w=32u l=0.35u ng=8 $ as xinp

* pMOS cascodes, each in its own well tied to its source
xcasp outp vcascp dp dp sg13_lv_pmos w=192u l=0.5u ng=48 $ weak inversion, saturated at 0.15 V, output up to vdd - 0.5 V
xcasn outn vcascp dn dn sg13_lv_pmos w=192u l=0.5u ng=48 $ as xcasp

* nMOS cascodes
xcnp outp vcascn np vss sg13_lv_nmos w=96u l=1u ng=24 $ long for output resistance, wide for a low saturation voltage
xcnn outn vcascn nn vss sg13_lv_nmos w=96u l=1u ng=24 $ as xcnp

* nMOS loads, gates on the CMFB node
xldp np cmfb vss vss sg13_lv_nmos w=48u l=1u ng=12 $ 48 um^2 and 1 um long, so their share of the offset stays small
xldn nn cmfb vss vss sg13_lv_nmos w=48u l=1u ng=12 $ as xldp

* CMFB phase inverters, for the pMOS halves of the switches
xinva cmab cma vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives 4 switch gates only
xinvap cmab cma vdd vdd sg13_lv_pmos w=1u l=0.13u $ as xinva
xinvb cmbb cmb vss vss sg13_lv_nmos w=0.5u l=0.13u $ as xinva
xinvbp cmbb cmb vdd vdd sg13_lv_pmos w=1u l=0.13u $ as xinva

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

* estimated wire loads
xwtail tail vdd cparasitic c=10f $ source strap of the pair and tail
xwdp dp vss cparasitic c=5f $ pair drain to cascode source
xwdn dn vss cparasitic c=5f $ as xwdp
xwoutp outp vss cparasitic c=15f $ output across the cascodes and CMFB switches
xwoutn outn vss cparasitic c=15f $ as xwoutp
xwcmfb cmfb vss cparasitic c=5f $ load gates to the capacitor plates
.ends ota
