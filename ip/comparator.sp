* ring-down ratio comparator, charge-redistribution divider, preamplifier and StrongARM
.subckt comparator vdd vss vip vin vocm sv1 sv2 phie dec

* clock detect
* The latches can power up in any state, and holding set would leave the nodes floating
* into the first V1 slot. Until the first phie, ready is low and clears holding, the V2
* latch and the evaluation flop, so the nodes are reset and the plates parked from the
* start. Every phie recharges ready, and the leak takes it low only when phie stops.
xclkp ready_a phien vdd vdd sg13_lv_pmos w=1u l=0.13u
* weak leak, about 50 mV of droop in a phie low time at ss_cold and ff_hot
xclkn ready_a vdd vss vss sg13_lv_nmos w=0.15u l=10u
xclkc ready_a vss cap_cmim w=10u l=10u
xclear clear ready_a vdd vss sg13g2_inv_1
xready ready clear vdd vss sg13g2_inv_1

* slot gating
* The V2 switches stay on past the phie fall until the latch has decided, so the switches
* open only after the decision. Opening them first put a signal-dependent charge
* injection of about 5 mV on the held nodes (a 3 % shift of the trip ratio).
xen1 en1 sv1 phie vdd vss sg13g2_and2_2
* V1 plate switches open about 0.1 ns after the node reset (bottom-plate sampling)
xen1d en1d en1 vdd vss sg13g2_dlygate4sd1_1
xset2 set2 sv2 phie vdd vss sg13g2_and2_1
xset2n set2n sv2 phie vdd vss sg13g2_nand2_1
xsv1n sv1n sv1 vdd vss sg13g2_inv_1
xsv2n sv2n sv2 vdd vss sg13g2_inv_1
xrst2 rst2 phie sv2n decided vdd vss sg13g2_a21o_1
xhold2 en2q rst2 clear en2qb vdd vss sg13g2_nor3_1
xhold2b en2qb set2 en2q vdd vss sg13g2_nor2_1
* The V2 switches close a delay cell after the B plate leaves vocm, so the section
* output is never shorted to vocm at the start of the V2 slot.
xen2d en2qd en2q vdd vss sg13g2_dlygate4sd1_1
xen2 en2 en2qd vdd vss sg13g2_buf_2

* plate parking
* Both plates sit on vocm whenever the nodes are reset outside the V1 slot. Left floating
* they follow the nodes below ground, and the V1 step then pumps vrst by 0.2 V.
xpark park idle holdingb sv1n vdd vss sg13g2_and3_1
xena ena en2 park vdd vss sg13g2_or2_1
* B also stays on vocm from the V1 slot until the V2 slot begins. Held on 1.8 pF, the
* nodes barely move when the preamplifier settles after the release, and B lets go of
* no charge at the release.
xkeep keep holding set2n en2qb vdd vss sg13g2_and3_1
xenb enb en1d park keep vdd vss sg13g2_or3_1

* divider, p side
* A on V1 in the V1 slot and on vocm in the V2 slot, B the other way round.
* Ca in 14.1 x 14.1 um units against twice as many 14 x 14 um units for Cb gives D = 0.507
* with the perimeter term. Three times the first cut, so Cb / Ctot stays above 0.5 with the
* preamplifier gate on the node.
xsa1p vdd vss vip bap en1d boot_switch
xsa2p vdd vss vocm bap ena boot_switch
xsb1p vdd vss vocm bbp enb boot_switch
* Four V2 switches in parallel. The latch kick flows back through them while they are on,
* and one switch alone, with V2 0.17 V apart on the two sides, left 1 mV of error from the
* body effect on its Ron.
xsb2p vdd vss vip bbp en2 boot_switch
xsb3p vdd vss vip bbp en2 boot_switch
xsb4p vdd vss vip bbp en2 boot_switch
xsb5p vdd vss vip bbp en2 boot_switch
xca1p xp bap cap_cmim w=14.1u l=14.1u
xca2p xp bap cap_cmim w=14.1u l=14.1u
xca3p xp bap cap_cmim w=14.1u l=14.1u
xcb1p xp bbp cap_cmim w=14u l=14u
xcb2p xp bbp cap_cmim w=14u l=14u
xcb3p xp bbp cap_cmim w=14u l=14u
xcb4p xp bbp cap_cmim w=14u l=14u
xcb5p xp bbp cap_cmim w=14u l=14u
xcb6p xp bbp cap_cmim w=14u l=14u

* divider, n side
xsa1n vdd vss vin ban en1d boot_switch
xsa2n vdd vss vocm ban ena boot_switch
xsb1n vdd vss vocm bbn enb boot_switch
xsb2n vdd vss vin bbn en2 boot_switch
xsb3n vdd vss vin bbn en2 boot_switch
xsb4n vdd vss vin bbn en2 boot_switch
xsb5n vdd vss vin bbn en2 boot_switch
xca1n xn ban cap_cmim w=14.1u l=14.1u
xca2n xn ban cap_cmim w=14.1u l=14.1u
xca3n xn ban cap_cmim w=14.1u l=14.1u
xcb1n xn bbn cap_cmim w=14u l=14u
xcb2n xn bbn cap_cmim w=14u l=14u
xcb3n xn bbn cap_cmim w=14u l=14u
xcb4n xn bbn cap_cmim w=14u l=14u
xcb5n xn bbn cap_cmim w=14u l=14u
xcb6n xn bbn cap_cmim w=14u l=14u

* estimated plate and wire loads
* bottom plates, about 5 % of the MIM value to substrate
xwbap bap vss cparasitic c=45f
xwbbp bbp vss cparasitic c=90f
xwban ban vss cparasitic c=45f
xwbbn bbn vss cparasitic c=90f
* comparator nodes, route from the divider to the preamplifier gates
xwxp xp vss cparasitic c=10f
xwxn xn vss cparasitic c=10f

* reset level, vdd / 4
* Low, so the preamplifier's pMOS pair keeps its tail in saturation at ss_cold and the nMOS
* reset switches have more than 0.8 V of gate drive.
* 7.5 kohm units, a quarter of the first cut, so the reset charge is recovered sooner
xrt1 vdd rt1 vss rppd w=0.5u l=14.5u
xrt2 rt1 rt2 vss rppd w=0.5u l=14.5u
xrt3 rt2 vrst vss rppd w=0.5u l=14.5u
xrb vrst vss vss rppd w=0.5u l=14.5u
* reservoir for the reset charge of both nodes, about 3.7 pF
xcrst vrst vss cap_cmim w=50u l=50u

* node reset
* The nodes are held at vrst outside the hold whenever the StrongARM is not evaluating, and
* released at the phie fall of the V1 slot. Holding them through the StrongARM reset stops its tail from pumping
* them about 0.5 V below ground, which would empty the vrst reservoir before the next trial.
* They open ahead of the bootstrapped plate switches, so the plate switch charge does not
* reach the held nodes.
xholdq holding evaluate clear holdingb vdd vss sg13g2_nor3_1
xholdqb holdingb en1 holding vdd vss sg13g2_nor2_1
xidle idle phie clkbi vdd vss sg13g2_or2_1
xrstx rstx idle holdingb en1 vdd vss sg13g2_a21o_1
* 16 um, so the nodes settle within the V1 slot at ss_cold with the preamplifier gate on them
xrstp xp rstx vrst vss sg13_lv_nmos w=16u l=0.13u
xrstn xn rstx vrst vss sg13_lv_nmos w=16u l=0.13u

* evaluation window
* The flop samples sv2 on the phie rise at the start of the slot, and the window runs from the
* phie fall 3 ns before the V2 slot ends to the next phie rise, so no edge of the search logic
* races the latch clock.
xphin phien phie vdd vss sg13g2_inv_1
xarm armed armedb phie sv2 ready vdd vss sg13g2_dfrbp_1
xclk clkbi armed phien vdd vss sg13g2_nand2_1
xclkbuf clkb clkbi vdd vss sg13g2_buf_2
xeval evaluate clkbi vdd vss sg13g2_inv_1

* preamplifier bias
* The tail current is (vdd - Vsg) / R of the same rppd as the loads, so the load drop and
* the gain follow the corner.
xpbd pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u
xpbr pbias vss vss rppd w=0.5u l=60u
xptail ptail pbias vdd vdd sg13_lv_pmos w=4u l=1u

* preamplifier, static, resistive loads
* 128 um^2 each, 2.2 mV um / sqrt(128 um^2) = 0.19 mV for each device, and W/L 128 keeps
* the pair in weak inversion at 8 uA a side
xpa pa xp ptail vdd sg13_lv_pmos w=128u l=1u ng=32
xpb pb xn ptail vdd sg13_lv_pmos w=128u l=1u ng=32
* about 40 kohm, 1 um wide for matching
xpla pa vss vss rppd w=1u l=160u
xplb pb vss vss rppd w=1u l=160u
* route to the StrongARM gates
xwpa pa vss cparasitic c=10f
xwpb pb vss cparasitic c=10f

* StrongARM, pMOS input
* The preamplifier inverts, so pb drives the p-side device. Its offset is divided by the
* preamplifier gain, and the small gate keeps the clock kick on pa and pb down.
xtail tail clkb vdd vdd sg13_lv_pmos w=8u l=0.13u
xinp lp pb tail vdd sg13_lv_pmos w=8u l=0.5u ng=2
xinn ln pa tail vdd sg13_lv_pmos w=8u l=0.5u ng=2
* cross-coupled pairs, longer than minimum for matching
xcpa outa outb lp vdd sg13_lv_pmos w=4u l=0.5u
xcpb outb outa ln vdd sg13_lv_pmos w=4u l=0.5u
xcna outa outb vss vss sg13_lv_nmos w=8u l=0.5u
xcnb outb outa vss vss sg13_lv_nmos w=8u l=0.5u
* reset low while clkb is high
* The tail is reset too, so it does not leak down through the pair between evaluations.
xrtail tail clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xrla lp clkb vss vss sg13_lv_nmos w=1u l=0.13u
xrlb ln clkb vss vss sg13_lv_nmos w=1u l=0.13u
xroa outa clkb vss vss sg13_lv_nmos w=1u l=0.13u
xrob outb clkb vss vss sg13_lv_nmos w=1u l=0.13u

* hold latch
* The latch and the done detector hang on two equal inverters, so both StrongARM outputs
* see the same load whatever the held state.
xbufa outan outa vdd vss sg13g2_inv_1
xbufb outbn outb vdd vss sg13g2_inv_1
xsra held outbn heldb vdd vss sg13g2_nand2_1
xsrb heldb outan held vdd vss sg13g2_nand2_1
xout dec held vdd vss sg13g2_buf_1
xdone decided outan outbn vdd vss sg13g2_xor2_1

.ends comparator
