.subckt pulse vdd vss clk pgate ngate rst blank

* LOCAL STARVE BIAS
* One pgate unit feeds a short, dense nMOS diode, so the starve devices carry
* tens of uA with little drain capacitance and still scale with Iu.
xmref nbias pgate vdd vdd sg13_lv_pmos w=4u l=0.5u ng=5 ; half a unit, 5 uA, in the master's 0.8 um fingers
xmdio nbias nbias vss vss sg13_lv_nmos w=0.5u l=0.2u ng=1 ; 10 uA/um reference density for the starve devices
xmdec vss nbias vss vss sg13_lv_nmos w=4u l=2u ng=1 ; about 0.1 pF, keeps the starve edges from kicking nbias

* INPUT
xmin clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; small load on the 50 ohm clock line
xmip clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; twice the nMOS for equal edges

* WIDTH DELAY
xmw0n w0 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, drives one starved stage
xmw0p w0 clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the nMOS
xmw1n w1x w0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; switch under the starve device
xmw1s w1 nbias w1x vss sg13_lv_nmos w=1.8u l=0.2u ng=1 ; 18 uA; sets the rst width, wider is shorter
xmw1p w1 w0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; weak pull-up, the rising edge of w1 is not timed
xmw2n clkd w1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; squares the starved edge
xmw2p clkd w1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; squares the starved edge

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
xmb1n b1x preb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; switch under the starve device
xmb1s b1 nbias b1x vss sg13_lv_nmos w=2.6u l=0.2u ng=1 ; 26 uA sets delta, centring the rise-fall difference over the corners
xmb1p b1 preb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; weak pull-up, resets b1 within the low time
xmb2n b2 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; squares the starved edge
xmb2p b2 b1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; squares the starved edge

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
cw_w1 w1 vss 1f
cw_clkd clkd vss 1f
cw_pre pre vss 2f
cw_preb preb vss 2f
cw_b1 b1 vss 1f
cw_b2 b2 vss 1f
cw_nbias nbias vss 1f
cw_rst rst vss 20f
cw_blank blank vss 10f
.ends pulse
