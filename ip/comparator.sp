* ring-down ratio comparator, charge-redistribution divider and StrongARM
.subckt comparator vdd vss vip vin vocm sv1 sv2 phie dec

* slot gating
* The V2 switches stay on past the phie fall until the latch has decided, so the switches
* open only after the decision. Opening them first put a signal-dependent charge
* injection of about 5 mV on the held nodes (a 3 % shift of the trip ratio).
xen1 en1 sv1 phie vdd vss sg13g2_and2_2
* V1 plate switches open about 0.1 ns after the node reset (bottom-plate sampling)
xen1d en1d en1 vdd vss sg13g2_dlygate4sd1_1
xset2 set2 sv2 phie vdd vss sg13g2_and2_1
xsv2n sv2n sv2 vdd vss sg13g2_inv_1
xrst2 rst2 phie sv2n decided vdd vss sg13g2_a21o_1
xhold2 en2q rst2 en2qb vdd vss sg13g2_nor2_1
xhold2b en2qb set2 en2q vdd vss sg13g2_nor2_1
xen2 en2 en2q vdd vss sg13g2_buf_2

* divider, p side
* A on V1 in the V1 slot and on vocm in the V2 slot, B the other way round.
* Ca = 14.1 x 14.1 um against two 14 x 14 um units for Cb gives D = 0.507 with the perimeter term.
xsa1p vdd vss vip bap en1d boot_switch
xsa2p vdd vss vocm bap en2 boot_switch
xsb1p vdd vss vocm bbp en1d boot_switch
* Four V2 switches in parallel. The latch kick flows back through them while they are on,
* and one switch alone, with V2 0.17 V apart on the two sides, left 1 mV of error from the
* body effect on its Ron.
xsb2p vdd vss vip bbp en2 boot_switch
xsb3p vdd vss vip bbp en2 boot_switch
xsb4p vdd vss vip bbp en2 boot_switch
xsb5p vdd vss vip bbp en2 boot_switch
xcap xp bap cap_cmim w=14.1u l=14.1u
xcb1p xp bbp cap_cmim w=14u l=14u
xcb2p xp bbp cap_cmim w=14u l=14u

* divider, n side
xsa1n vdd vss vin ban en1d boot_switch
xsa2n vdd vss vocm ban en2 boot_switch
xsb1n vdd vss vocm bbn en1d boot_switch
xsb2n vdd vss vin bbn en2 boot_switch
xsb3n vdd vss vin bbn en2 boot_switch
xsb4n vdd vss vin bbn en2 boot_switch
xsb5n vdd vss vin bbn en2 boot_switch
xcan xn ban cap_cmim w=14.1u l=14.1u
xcb1n xn bbn cap_cmim w=14u l=14u
xcb2n xn bbn cap_cmim w=14u l=14u

* estimated plate and wire loads
* bottom plates, about 5 % of the MIM value to substrate
xwbap bap vss cparasitic c=15f
xwbbp bbp vss cparasitic c=30f
xwban ban vss cparasitic c=15f
xwbbn bbn vss cparasitic c=30f
* comparator nodes, route from the divider to the latch gates
xwxp xp vss cparasitic c=10f
xwxn xn vss cparasitic c=10f

* reset level, vdd / 4
* A pMOS input pair is used because its A_VT is about half that of nMOS,
* so the comparator nodes are reset low (about 0.3 V) where the pair has full drive at ss_cold
* and a plain nMOS reset switch has more than 0.8 V of gate drive.
xrt1 vdd rt1 vss rppd w=0.5u l=58u
xrt2 rt1 rt2 vss rppd w=0.5u l=58u
xrt3 rt2 vrst vss rppd w=0.5u l=58u
xrb vrst vss vss rppd w=0.5u l=58u
* reservoir for the reset charge of both nodes
xcrst vrst vss cap_cmim w=36u l=36u

* node reset
* The nodes are held at vrst whenever phie is high outside the hold, and released at the phie
* fall of the V1 slot. Holding them through the StrongARM reset stops its tail from pumping
* them about 0.5 V below ground, which would empty the vrst reservoir before the next trial.
* They open ahead of the bootstrapped plate switches, so the plate switch charge does not
* reach the held nodes.
xholdq holding evaluate holdingb vdd vss sg13g2_nor2_1
xholdqb holdingb en1 holding vdd vss sg13g2_nor2_1
xrstx rstx phie holdingb en1 vdd vss sg13g2_a21o_1
* 4 um so the nodes still settle within the V1 slot when the plates start below ground. That
* step pumps vrst to 0.65 to 0.7 V, where a 1 um switch at ff and -40 C released the nodes
* 54 mV apart.
xrstp xp rstx vrst vss sg13_lv_nmos w=4u l=0.13u
xrstn xn rstx vrst vss sg13_lv_nmos w=4u l=0.13u

* evaluation window
* The flop samples sv2 on the phie rise, mid-slot, and the window runs from the phie fall of the
* V2 slot to the next phie rise, so no edge of the search logic races the latch clock.
xphin phien phie vdd vss sg13g2_inv_1
xarm armed armedb phie sv2 vdd vdd vss sg13g2_dfrbp_1
xclk clkbi armed phien vdd vss sg13g2_nand2_1
xclkbuf clkb clkbi vdd vss sg13g2_buf_2
xeval evaluate clkbi vdd vss sg13g2_inv_1

* StrongARM, pMOS input
* 16 x 2 um pair: 2.2 mV um / sqrt(32 um^2) = 0.39 mV sigma for each device, 0.55 mV for the pair
xtail tail clkb vdd vdd sg13_lv_pmos w=8u l=0.13u
xinp lp xp tail vdd sg13_lv_pmos w=16u l=2u ng=4
xinn ln xn tail vdd sg13_lv_pmos w=16u l=2u ng=4
* cross-coupled pairs, longer than minimum for matching
xcpa outa outb lp vdd sg13_lv_pmos w=4u l=0.26u
xcpb outb outa ln vdd sg13_lv_pmos w=4u l=0.26u
xcna outa outb vss vss sg13_lv_nmos w=2u l=0.26u
xcnb outb outa vss vss sg13_lv_nmos w=2u l=0.26u
* reset low while clkb is high
* The tail is reset too. Left floating it leaks down through the pair and drags the held
* nodes with it through Cgs (0.4 mV over the hold at ff_hot).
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
