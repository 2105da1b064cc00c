* the next section's input: its track-and-hold and C1 at the reset code
* The next section tracks on the same phases, so it takes its switch drives from the
* section under test's own decoder (xdut.*), which then carries both loads.
.subckt next_section vdd vss inp inn
+ track1 track2 track3 sample1 sample2 sample3 mute_short1 mute_short2 mute_short3 early
xtrack vdd vss inp inn vsum
+ c1_in_p1 c1_in_n1 c1_in_p2 c1_in_n2 c1_in_p3 c1_in_n3
+ c1_sum_p1 c1_sum_n1 c1_sum_p2 c1_sum_n2 c1_sum_p3 c1_sum_n3
+ track1 track2 track3 sample1 sample2 sample3 mute_short1 mute_short2 mute_short3 early th3

* C1 with the 16 trim units of the reset code, about 331 fF
xc1_p1 c1_sum_p1 c1_in_p1 cap_cmim w=14.8u l=14.8u
xc1_n1 c1_sum_n1 c1_in_n1 cap_cmim w=14.8u l=14.8u
xc1_p2 c1_sum_p2 c1_in_p2 cap_cmim w=14.8u l=14.8u
xc1_n2 c1_sum_n2 c1_in_n2 cap_cmim w=14.8u l=14.8u
xc1_p3 c1_sum_p3 c1_in_p3 cap_cmim w=14.8u l=14.8u
xc1_n3 c1_sum_n3 c1_in_n3 cap_cmim w=14.8u l=14.8u

* The next section's C1 discharges through its own readout into its OTA; here the
* summing plates return to a held reference instead.
vsum vsum_src vss 0.45
rsum vsum_src vsum 100
csum vsum vss 5p
.ends next_section
