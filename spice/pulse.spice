.subckt pulse vdd vss clk pgate ngate rst blank

* LOCAL STARVE BIAS
* Both delays are starved by units of one geometry, an nMOS of 0.5/2 um at
* about 2.5 uA, in moderate inversion. The reference copy and the diode are
* stacked pairs, so they set that density with four times the gate area of a
* single row and no more current.
xmrefa rmid pgate vdd vdd sg13_lv_pmos w=32u l=0.5u ng=40 ; stacked copy of four pgate units, about 20 uA, 16 um2 a device
xmrefb nbias pgate rmid vdd sg13_lv_pmos w=32u l=0.5u ng=40 ; upper half of the stack
xmdioa nbias nbias dmid vss sg13_lv_nmos w=8u l=2u ng=16 ; stacked diode, 16 units a device, sets the unit density
xmdiob dmid nbias vss vss sg13_lv_nmos w=8u l=2u ng=16 ; lower half of the stack
xmdec vss nbias vss vss sg13_lv_nmos w=8u l=8u ng=1 ; about 0.9 pF against the starve devices' kick

* INPUT
xmin clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; small load on the 50 ohm clock line
xmip clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; twice the nMOS for equal edges

* WIDTH DELAY
* The starve device sits straight on w1 and fights the pull-up while clk is
* low. A switch in its source would hand its channel charge to w1 at every
* clock edge and lift w1 well above vdd.
xmw0n w0 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, drives one starved stage
xmw0p w0 clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the nMOS
xmw1p w1 w0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; holds w1 within 60 mV of vdd against 20 uA
xmw1s w1 nbias vss vss sg13_lv_nmos w=4u l=2u ng=8 ; eight starve units, 20 uA, set the rst width
xmw2n clkd w1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; weak, so clkd trips early on w1 while xmw1s is still saturated
xmw2p clkd w1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; times the rising edge of clkd

* PULSE NOR
xmra1 pre clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; NOR pull-down, minimum useful
xmra2 pre clkd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; matches xmra1
xmrp1 prex clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; series pair, 4x the nMOS
xmrp2 pre clkd prex vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; matches xmrp1

* RST DRIVER
xmd1n preb pre vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; effort about 4 into the rst stage
xmd1p preb pre vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; twice the nMOS
xmd2n rst preb vss vss sg13_lv_nmos w=6u l=0.13u ng=4 ; about 0.15 pF of reset switch, dummy driver and steering gate
xmd2p rst preb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 ; 70 ps rise at tt, 125 ps at ss_hot

* BLANK DELAY
xmb1p b1 preb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; precharges b1 within rst against 38 uA
xmb1s b1 nbias vss vss sg13_lv_nmos w=7.5u l=2u ng=15 ; fifteen starve units, 38 uA, set delta
xmb2n b2 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; pulls b2 down within rst
xmb2p b2 b1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; times the rising edge of b2 into the NAND

* BLANK NAND
* blank rises straight from preb, one gate ahead of the loaded rst, so it
* always starts before rst.
xmbn1 blank preb blankx vss sg13_lv_nmos w=4u l=0.13u ng=2 ; series pair, twice the single nMOS
xmbn2 blankx b2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; series pair, twice the single nMOS
xmbp1 blank preb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; drives the comparator NOR, about 15 fF
xmbp2 blank b2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; matches xmbp1

* WIRES
cw_clk clk vss 4f
cw_clkb clkb vss 2f
cw_w1 w1 vss 2f
cw_clkd clkd vss 1f
cw_pre pre vss 2f
cw_preb preb vss 2f
cw_b1 b1 vss 2f
cw_b2 b2 vss 1f
cw_rmid rmid vss 2f
cw_dmid dmid vss 2f
cw_nbias nbias vss 8f
cw_rst rst vss 20f
cw_blank blank vss 10f
.ends pulse
