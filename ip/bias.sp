* Curlew-IF bias and references
.subckt bias vdd vss ibias vsum vocm vkp vkn vtail vcascp vcascn vload

* Every branch hangs from ibias or from the resistor string, so the block has
* no zero-current state and needs no start-up circuit.

* reference and 10 uA sinks
xref ibias ibias vss vss sg13_lv_nmos w=1u l=1u $ long for mirror matching at 10 uA
xsink1 vtail ibias vss vss sg13_lv_nmos w=1u l=1u $ copy of xref
xsink2a vsum ibias vss vss sg13_lv_nmos w=1u l=1u $ four copies of xref, 40 uA into vsum
xsink2b vsum ibias vss vss sg13_lv_nmos w=1u l=1u $ as xsink2a
xsink2c vsum ibias vss vss sg13_lv_nmos w=1u l=1u $ as xsink2a
xsink2d vsum ibias vss vss sg13_lv_nmos w=1u l=1u $ as xsink2a
xsink3 vcascp ibias vss vss sg13_lv_nmos w=1u l=1u $ copy of xref

* tail reference
xtailref vtail vtail vdd vdd sg13_lv_pmos w=4u l=0.5u $ one finger of the OTA tail, 1/36

* summing-node reference
* An input-device replica hangs 0.15 V below vdd, so vsum is the gate
* voltage that leaves the OTA tail 0.15 V in every corner. vsum follows the
* pMOS threshold, from 0.36 V at ss_cold to 0.63 V at ff_hot, because a
* fixed vsum puts the pair and cascodes in triode at ff_hot.
* The switched capacitors push close to 10 uA into vsum, so a 10 uA replica
* is left nearly off and vsum creeps back for about 2 us after the clocks start.
* The branch runs at 40 uA to keep the replica well on.
xsumdrop vdd sumtop vss rppd w=1u l=14.6u $ 3.75 kohm, 0.15 V at 40 uA
xsumrep vsum vsum sumtop sumtop sg13_lv_pmos w=8u l=0.35u ng=2 $ 1/4 of an input device, 40 uA

* pMOS cascode reference
xcpdrop vdd cptop vss rppd w=0.5u l=68.6u $ 35 kohm, leaves 0.2 V across the input pair
xcprep vcascp vcascp cptop cptop sg13_lv_pmos w=12u l=0.5u ng=3 $ 1/16 of a pMOS cascode

* nMOS cascode reference
xsource1 vcascn vtail vdd vdd sg13_lv_pmos w=4u l=0.5u $ 10 uA, copy of xtailref
xcnrep vcascn vcascn cnlift vss sg13_lv_nmos w=6u l=1u $ 1/16 of an nMOS cascode
xcnlift cnlift vss vss rppd w=0.5u l=29.3u $ 15 kohm, 0.15 V across the OTA loads

* load reference
* A load replica under its cascode, with the gate taken from the cascode
* drain, gives the gate voltage that lets a load carry its share of the
* tail current at its own drain voltage.
xsource2 vload vtail vdd vdd sg13_lv_pmos w=4u l=0.5u $ 10 uA, copy of xtailref
xcasload vload vcascn loadmid vss sg13_lv_nmos w=6u l=1u $ 1/16 of an nMOS cascode
xldload loadmid vload vss vss sg13_lv_nmos w=3u l=1u $ 1/16 of an OTA load

* reference string, 8 kohm
* vocm sits at 0.40 vdd, in the middle of the OTA output range measured at
* every corner, and vkp and vkn sit vdd/6 above and below it. The string
* draws 150 uA so that each tap has under 2 kohm behind it and recharges
* while the kick charges a 1.81 pF bank.
xs1 vdd vkp vss rppd w=2u l=27.2u $ 3.47 kohm
xs2 vkp vocm vss rppd w=2u l=10.5u $ 1.33 kohm
xs3 vocm vkn vss rppd w=2u l=10.5u $ 1.33 kohm
xs4 vkn vss vss rppd w=2u l=14.6u $ 1.87 kohm

* reservoir capacitors
* The kit's cap_cmim generator draws at most 30 um a side, so the two large reservoirs
* are split into four equal squares each.
xcsum_1 vsum vss cap_cmim w=22.5u l=22.5u $ four together 3 pF against the switch charge on vsum
xcsum_2 vsum vss cap_cmim w=22.5u l=22.5u $ as xcsum_1
xcsum_3 vsum vss cap_cmim w=22.5u l=22.5u $ as xcsum_1
xcsum_4 vsum vss cap_cmim w=22.5u l=22.5u $ as xcsum_1
xcocm_1 vocm vss cap_cmim w=18u l=18u $ four together 2 pF, refresh charge of the CMFB and the comparator plates
xcocm_2 vocm vss cap_cmim w=18u l=18u $ as xcocm_1
xcocm_3 vocm vss cap_cmim w=18u l=18u $ as xcocm_1
xcocm_4 vocm vss cap_cmim w=18u l=18u $ as xcocm_1
xckp vkp vss cap_cmim w=26u l=26u $ 1 pF, one kick capture per trial
xckn vkn vss cap_cmim w=26u l=26u $ as xckp
xccp vcascp vss cap_cmim w=18u l=18u $ 0.5 pF, holds the cascode gates
xccn vcascn vss cap_cmim w=18u l=18u $ as xccp
xctail vtail vdd cap_cmim w=18u l=18u $ 0.5 pF, filters the tail gate
xcload vload vss cap_cmim w=18u l=18u $ 0.5 pF, refresh charge of the CMFB
.ends bias
