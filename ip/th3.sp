* three-path track-and-hold, bootstrapped input switches with early sampling
.subckt th3 vdd vss inp inn vsum
+ c1_in_p1 c1_in_n1 c1_in_p2 c1_in_n2 c1_in_p3 c1_in_n3
+ c1_sum_p1 c1_sum_n1 c1_sum_p2 c1_sum_n2 c1_sum_p3 c1_sum_n3
+ track1 track2 track3 sample1 sample2 sample3 mute_short1 mute_short2 mute_short3 early

* input switches, one booster per path and side
* The bootstrapped switch is about 360 ohm at ss cold, so the track time constant with
* the 200 ohm source and the summing-side switches stays near 0.35 ns.
xinput_p1 vdd vss inp c1_in_p1 sample1 boot_switch
xinput_n1 vdd vss inn c1_in_n1 sample1 boot_switch
xinput_p2 vdd vss inp c1_in_p2 sample2 boot_switch
xinput_n2 vdd vss inn c1_in_n2 sample2 boot_switch
xinput_p3 vdd vss inp c1_in_p3 sample3 boot_switch
xinput_n3 vdd vss inn c1_in_n3 sample3 boot_switch

* mute shorts
* The input plates sit near 0.55 V, where only a bootstrapped gate conducts at ss cold.
* Its booster takes about 80 fC from the p plate at turn-on (0.55 V on 150 fF), which moves only the
* common mode of the muted sample.
xmute1 vdd vss c1_in_p1 c1_in_n1 mute_short1 boot_switch
xmute2 vdd vss c1_in_p2 c1_in_n2 mute_short2 boot_switch
xmute3 vdd vss c1_in_p3 c1_in_n3 mute_short3 boot_switch

* summing plates onto the early nodes
* 5 um, 350 ohm at ss cold, in series with the input and early switches
xtrack_p1 c1_sum_p1 track1 early_p vss sg13_lv_nmos w=5u l=0.13u
xtrack_n1 c1_sum_n1 track1 early_n vss sg13_lv_nmos w=5u l=0.13u
xtrack_p2 c1_sum_p2 track2 early_p vss sg13_lv_nmos w=5u l=0.13u
xtrack_n2 c1_sum_n2 track2 early_n vss sg13_lv_nmos w=5u l=0.13u
xtrack_p3 c1_sum_p3 track3 early_p vss sg13_lv_nmos w=5u l=0.13u
xtrack_n3 c1_sum_n3 track3 early_n vss sg13_lv_nmos w=5u l=0.13u

* early switches, shared by the three paths so they sample with no relative skew
* 10 um, 160 ohm at ss cold
xearly_p early_p early vsum vss sg13_lv_nmos w=10u l=0.13u
xearly_n early_n early vsum vss sg13_lv_nmos w=10u l=0.13u

* estimated wire loads
* early nodes, three track switches and the early switch on a short strap
* Charge here follows the input from phie fall until the input switch opens 3 ns later,
* so each femtofarad adds 0.3% of that change to the sample. Keep the strap short.
xwire_early_p early_p vss cparasitic c=8f
xwire_early_n early_n vss cparasitic c=8f
* input nets, run to six input switches
xwire_inp inp vss cparasitic c=15f
xwire_inn inn vss cparasitic c=15f
.ends th3
