.subckt pulse vdd vss clk pgate ngate rst blank

* LOCAL STARVE BIAS
* One pgate unit feeds a short, dense nMOS diode, so the starve devices carry
* tens of uA with little drain capacitance and still scale with Iu.
xmref nbias pgate vdd vdd sg13_lv_pmos w=4u l=0.5u ng=5 ; half a unit, 5 uA, in the master's 0.8 um fingers
xmdio nbias nbias vss vss sg13_lv_nmos w=0.5u l=0.2u ng=1 ; 10 uA/um reference density for the starve devices
xmdec vss nbias vss vss sg13_lv_nmos w=4u l=2u ng=1 ; about 0.1 pF, keeps the starve edges from kicking nbias

* INPUT
xmin clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; small load on the 50 ohm clock line
xmip clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* WIDTH DELAY
xmw0n w0 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmw0p w0 clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmw1n w1x w0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmw1s w1 nbias w1x vss sg13_lv_nmos w=1.8u l=0.2u ng=1 ; 18 uA; sets the rst width, wider is shorter
xmw1p w1 w0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmw2n clkd w1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmw2p clkd w1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* PULSE NOR
xmra1 pre clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmra2 pre clkd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmrp1 prex clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; series pair, 4x the nMOS
xmrp2 pre clkd prex vdd sg13_lv_pmos w=4u l=0.13u ng=2

* RST DRIVER
xmd1n preb pre vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xmd1p preb pre vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmd2n rst preb vss vss sg13_lv_nmos w=6u l=0.13u ng=4 ; about 0.15 pF of reset switch, dummy driver and steering gate
xmd2p rst preb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 ; 70 ps rise at tt, 125 ps at ss_hot

* BLANK DELAY
xmb1n b1x preb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmb1s b1 nbias b1x vss sg13_lv_nmos w=1.3u l=0.2u ng=1 ; 13 uA sets delta, about 0.5 ns, so the rise delay matches the fall delay at tt
xmb1p b1 preb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmb2n b2 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmb2p b2 b1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* BLANK NAND
* blank rises straight from preb, one gate ahead of the loaded rst, so it
* always starts before rst.
xmbn1 blank preb blankx vss sg13_lv_nmos w=4u l=0.13u ng=2
xmbn2 blankx b2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmbp1 blank preb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; drives the comparator NOR, about 15 fF
xmbp2 blank b2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2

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
