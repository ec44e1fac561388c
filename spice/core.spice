.subckt comparator vdd vss env ramp blank ngate stop

* LOCAL TAIL BIAS
* The tails mirror a local diode, so their 1 pF of gate hangs on this node
* and not on the shared pgate line, which would slow the bias loop.
xref ptail ngate vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ; two ngate units, 20 uA
xdiode ptail ptail vdd vdd sg13_lv_pmos w=8u l=0.25u ng=2 ; 20 uA reference of the tails

* INPUT STAGE
* Resistor loads keep the pair's drain node light, because rppd matches far
* better than MOS loads of the same capacitance. The stage still lags the
* 28 mV/ns ramp by its own RC, about 0.1 ns at ss_hot.
xtail1 tail1 ptail vdd vdd sg13_lv_pmos w=160u l=0.25u ng=20 ; 20 references, 400 uA for the input gm
xinr a1r ramp tail1 tail1 sg13_lv_pmos w=64u l=0.2u ng=16 ; 13 um2, two thirds of the area for less drain charge into the ramp
xine a1e env tail1 tail1 sg13_lv_pmos w=64u l=0.2u ng=16 ; matches xinr
xr1r a1r vss vss rppd w=2u l=11u ; 1.4 kohm, output common mode 0.28 V
xr1e a1e vss vss rppd w=2u l=11u ; matches xr1r

* SECOND STAGE
xtail2 tail2 ptail vdd vdd sg13_lv_pmos w=80u l=0.25u ng=10 ; 200 uA, the rest moved to the output stage
xm2r b2r a1r tail2 tail2 sg13_lv_pmos w=16u l=0.2u ng=4 ; offset divided by the first gain of 3.5
xm2e b2e a1e tail2 tail2 sg13_lv_pmos w=16u l=0.2u ng=4 ; matches xm2r
xr2r b2r vss vss rppd w=2u l=16.5u ; 2.1 kohm keeps the common mode of the 300 uA version
xr2e b2e vss vss rppd w=2u l=16.5u ; matches xr2r

* THIRD STAGE
xtail3 tail3 ptail vdd vdd sg13_lv_pmos w=60u l=0.25u ng=8 ; 150 uA
xm3r c3r b2r tail3 tail3 sg13_lv_pmos w=8u l=0.13u ng=2 ; small, its offset is divided by about 9
xm3e c3e b2e tail3 tail3 sg13_lv_pmos w=8u l=0.13u ng=2 ; matches xm3r
xr3r c3r vss vss rppd w=1u l=11u ; 2.8 kohm, common mode 0.28 V
xr3e c3e vss vss rppd w=1u l=11u ; matches xr3r

* OUTPUT STAGE
* The pair works into diode loads with a cross-coupled share of three quarters,
* which raises the gain without hysteresis. Mirrors of both sides pull stage4
* up and down, so stage4 balances where the pair does and not at a gate's
* threshold.
xtail4 tail4src ptail vdd vdd sg13_lv_pmos w=120u l=0.25u ng=15 ; 300 uA
xsw4 tail4 hold tail4src vdd sg13_lv_pmos w=40u l=0.13u ng=5 ; wide, so tail4 barely moves
xtrickle tail4 ptail vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1 ; a few uA while held
xm4r out4r c3e tail4 tail4 sg13_lv_pmos w=8u l=0.13u ng=2 ; small gate on the third stage
xm4e out4e c3r tail4 tail4 sg13_lv_pmos w=8u l=0.13u ng=2 ; matches xm4r
xd4r out4r out4r vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; small, so out4r stays light
xd4e out4e out4e vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; matches xd4r
xc4r out4r out4e vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; three quarters of the diode, four times its gain
xc4e out4e out4r vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; matches xc4r
xo4e pullup out4e vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; twice the diode for the slew of stage4
xpd4 pullup pullup vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; twice xo4e for the nMOS to pMOS ratio
xpu4 stage4 pullup vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; matches xpd4
xo4r stage4 out4r vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matches xo4e
xcl4 out4e hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; empties out4e once held, so xo4e stops drawing

* HOLD
* Once stop falls, hold switches the output stage's tail off, so its 300 uA
* flows only until the trip, and stage4 floats high until blank. xtrickle
* keeps a few uA in the pair, so that with the ramp below env the operating
* point has stage4 low and is unique.
* The latch arms only after stop has risen behind blank, so hold never acts at
* blank's fall, while stop is still low. blank turns the tail straight back
* on, so stage4 is low again while rst still holds the ramp.
xap1 armedmid blank vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; armed = NOR(blank, disarmed)
xap2 armed disarmed armedmid vdd sg13_lv_pmos w=1u l=0.13u ng=1
xan1 armed blank vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xan2 armed disarmed vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdp1 disarmedmid stop vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; disarmed = NOR(stop, armed)
xdp2 disarmed armed disarmedmid vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdn1 disarmed stop vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdn2 disarmed armed vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xhp1 holdmid1 stop vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; hold = NOR(stop, disarmed, blank)
xhp2 holdmid2 disarmed holdmid1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xhp3 hold blank holdmid2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xhn1 hold stop vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xhn2 hold disarmed vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xhn3 hold blank vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; tail back on at once with blank

* BLANKING NOR
* The blank pMOS sits next to the output, so its inner node is already at vdd
* when blank falls and the rising edge waits on one device only.
xnp1 nor stage4 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ; rise path shared with xnp2
xnp2 stop blank nor vdd sg13_lv_pmos w=6u l=0.13u ng=1 ; times the rising edge from blank
xnn1 stop stage4 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ; timed edge, wide for a low threshold
xnn2 stop blank vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; holds stop low, not timed
.ends comparator

.subckt driver vdd vss stop pwm

* FIRST STAGE
* The timed edge of pwm is its fall, which mid drives through xp1, so
* xp1 is the wide device here.
xn1 mid stop vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ; rising edge of pwm, not timed by the crossing
xp1 mid stop vdd vdd sg13_lv_pmos w=30u l=0.13u ng=4 ; effort about 3 into the output stage

* OUTPUT STAGE
xn2 pwm mid vss vss sg13_lv_nmos w=30u l=0.13u ng=6 ; 90 ps fall into 0.5 pF at ss_hot
xp2 pwm mid vdd vdd sg13_lv_pmos w=44u l=0.13u ng=15 ; 160 ps rise at ss_hot, kept small to lighten mid
.ends driver

.subckt core vdd vss env ramp blank ngate pwm
xcomparator vdd vss env ramp blank ngate stop comparator
xdriver vdd vss stop pwm driver
.ends core
