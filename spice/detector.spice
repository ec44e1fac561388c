.subckt detector vdd vss pwm hold strobe high

* FILTER, FIRST SECTION
xr1 pwm filt1 vss rppd w=0.5u l=49u ; 25 kohm unit, light load on the driver
xc1 filt1 vss cap_cmim w=27.5u l=27.5u ; 1.13 pF, 30 ns with r1 and the node load

* FILTER, SECOND SECTION
* Eight units in series keep r2 at eight times r1 and spread the body
* capacitance along the line, as in the drawn resistor.
xr2a filt1 r2n1 vss rppd w=0.5u l=49u ; r1 unit
xr2b r2n1 r2n2 vss rppd w=0.5u l=49u ; r1 unit
xr2c r2n2 r2n3 vss rppd w=0.5u l=49u ; r1 unit
xr2d r2n3 r2n4 vss rppd w=0.5u l=49u ; r1 unit
xr2e r2n4 r2n5 vss rppd w=0.5u l=49u ; r1 unit
xr2f r2n5 r2n6 vss rppd w=0.5u l=49u ; r1 unit
xr2g r2n6 r2n7 vss rppd w=0.5u l=49u ; r1 unit
xr2h r2n7 filt2 vss rppd w=0.5u l=49u ; r1 unit
xc2 filt2 vss cap_cmim w=7.2u l=7.2u ; 78 fF, 30 ns with r2 and the 16 um2 latch input

* REFERENCE DIVIDER
xrd1 vdd vref vss rppd w=1u l=98u ; 25 kohm unit, wide for ratio matching
xrd2 vref rdn1 vss rppd w=1u l=98u ; divider unit
xrd3 rdn1 rdn2 vss rppd w=1u l=98u ; divider unit
xrd4 rdn2 rdn3 vss rppd w=1u l=98u ; divider unit
xrd5 rdn3 vss vss rppd w=1u l=98u ; divider unit
xcd vref vss cap_cmim w=18u l=18u ; 0.49 pF, 10 ns with the 20 kohm divider

* REFERENCE REPLICA OF THE FILTER OUTPUT
* The latch input on the reference side copies r2, c2 and the precharge
* switch of the filter output. Both inputs then see the same capacitance
* while the latch decides, and the charge the pair draws from its gates
* (a few fC on 0.13 pF) appears as common mode instead of offset.
xrra vref rrn1 vss rppd w=0.5u l=49u ; r2 copy
xrrb rrn1 rrn2 vss rppd w=0.5u l=49u ; r2 copy
xrrc rrn2 rrn3 vss rppd w=0.5u l=49u ; r2 copy
xrrd rrn3 rrn4 vss rppd w=0.5u l=49u ; r2 copy
xrre rrn4 rrn5 vss rppd w=0.5u l=49u ; r2 copy
xrrf rrn5 rrn6 vss rppd w=0.5u l=49u ; r2 copy
xrrg rrn6 rrn7 vss rppd w=0.5u l=49u ; r2 copy
xrrh rrn7 ref2 vss rppd w=0.5u l=49u ; r2 copy
xcr ref2 vss cap_cmim w=7.2u l=7.2u ; c2 copy
xmpd ref2 vdd vref vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; always off, matches xmp2

* PRECHARGE
* pMOS switches, because the nodes sit at 0.8 vdd where an nMOS has no overdrive.
xmhn holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; small inverter, slow edge is harmless
xmhp holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; small inverter
xmp1 filt1 holdb vref vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; about 1.5 kohm, well below r1
xmp2 filt2 holdb vref vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; same as xmp1

* STRONGARM LATCH
* The tail is long so that it limits the current. The pair then runs at low
* overdrive and high gm/I, and the mismatch of the cross-coupled devices is
* divided by a larger gain before the latch regenerates.
xmt tail strobe vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; starved, keeps the pair at low overdrive
xm1 x1 filt2 tail vss sg13_lv_nmos w=32u l=0.5u ng=4 ; 16 um2 for 1 mV, high gm/I
xm2 x2 ref2 tail vss sg13_lv_nmos w=32u l=0.5u ng=4 ; matches xm1
xm3 o1 o2 x1 vss sg13_lv_nmos w=16u l=0.5u ng=2 ; 8 um2, referred to the input almost one to one
xm4 o2 o1 x2 vss sg13_lv_nmos w=16u l=0.5u ng=2 ; matches xm3
xm5 o1 o2 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; 4 um2, 1.1 mV per device
xm6 o2 o1 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; matches xm5
xmr1 o1 strobe vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; reset within the low strobe
xmr2 o2 strobe vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; matches xmr1
xmr3 x1 strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; clears the internal node memory
xmr4 x2 strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; matches xmr3

* OUTPUT BUFFERS
* The latch outputs drive inverters whose state is the same at every strobe.
* Driven straight into the NAND latch, o1 and o2 saw a load that depended on
* the held state and gave over 10 mV of hysteresis.
xmb1n o1b o1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; light load on o1
xmb1p o1b o1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; light load on o1
xmb2n o2b o2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matches xmb1n
xmb2p o2b o2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; matches xmb1p
xmb3n setb o1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; restores the active low set
xmb3p setb o1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; restores the active low set
xmb4n resetb o2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matches xmb3n
xmb4p resetb o2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; matches xmb3p

* SR LATCH
* o1 falls when filt2 is above ref2, which sets high.
xmsn1 high setb sn1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; series pair
xmsn2 sn1 highb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; series pair
xmsp1 high setb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; drives the logic input
xmsp2 high highb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; holding side
xmrn1 highb resetb rn1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; mirror of the set gate
xmrn2 rn1 high vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; mirror of the set gate
xmrp1 highb resetb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; mirror of the set gate
xmrp2 highb high vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; mirror of the set gate

* WIRE LOADS
cw_pwm pwm vss 10f
cw_filt1 filt1 vss 4f
cw_filt2 filt2 vss 6f
cw_ref2 ref2 vss 6f
cw_vref vref vss 8f
cw_hold hold vss 4f
cw_holdb holdb vss 4f
cw_strobe strobe vss 6f
cw_tail tail vss 3f
cw_x1 x1 vss 2f
cw_x2 x2 vss 2f
cw_o1 o1 vss 3f
cw_o2 o2 vss 3f
cw_o1b o1b vss 1f
cw_o2b o2b vss 1f
cw_setb setb vss 1f
cw_resetb resetb vss 1f
cw_high high vss 4f
cw_highb highb vss 1f

.ends detector
