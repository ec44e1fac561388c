.subckt ramp vdd vss vbot pgate pcasc rst trim5 trim4 trim3 trim2 trim1 trim0 ramp

* FIXED SOURCE, 96 LSB
xmf1 fm pgate vdd vdd sg13_lv_pmos w=21.84u l=0.5u ng=24 ; 24 units of 0.91 um, one unit is 4 LSB of about 0.29 uA at tt
xmf2 isrc pcasc fm vdd sg13_lv_pmos w=21.84u l=0.5u ng=24 ; cascode at the mirror density

* TRIM BITS 5 TO 2
xm51 m5 pgate vdd vdd sg13_lv_pmos w=7.28u l=0.5u ng=8 ; 8 units, 32 LSB
xm52 isrc cg5 m5 vdd sg13_lv_pmos w=7.28u l=0.5u ng=8 ; cascode doubles as the bit switch
xm41 m4 pgate vdd vdd sg13_lv_pmos w=3.64u l=0.5u ng=4 ; 4 units, 16 LSB
xm42 isrc cg4 m4 vdd sg13_lv_pmos w=3.64u l=0.5u ng=4
xm31 m3 pgate vdd vdd sg13_lv_pmos w=1.82u l=0.5u ng=2 ; 2 units, 8 LSB
xm32 isrc cg3 m3 vdd sg13_lv_pmos w=1.82u l=0.5u ng=2
xm21 m2 pgate vdd vdd sg13_lv_pmos w=0.91u l=0.5u ng=1 ; 1 unit, 4 LSB
xm22 isrc cg2 m2 vdd sg13_lv_pmos w=0.91u l=0.5u ng=1

* TRIM BITS 1 AND 0
* Stacks of unit fingers give 1/2 and 1/4 of a unit with the same finger
* geometry as the rest, so the weights hold over corners.
xm11 s1 pgate vdd vdd sg13_lv_pmos w=0.91u l=0.5u ng=1 ; 2-high stack, 2 LSB
xm12 m1 pgate s1 vdd sg13_lv_pmos w=0.91u l=0.5u ng=1
xm13 isrc cg1 m1 vdd sg13_lv_pmos w=0.91u l=0.5u ng=1
xm01 s0a pgate vdd vdd sg13_lv_pmos w=0.91u l=0.5u ng=1 ; 4-high stack, 1 LSB
xm02 s0b pgate s0a vdd sg13_lv_pmos w=0.91u l=0.5u ng=1
xm03 s0c pgate s0b vdd sg13_lv_pmos w=0.91u l=0.5u ng=1
xm04 m0 pgate s0c vdd sg13_lv_pmos w=0.91u l=0.5u ng=1
xm05 isrc cg0 m0 vdd sg13_lv_pmos w=0.91u l=0.5u ng=1

* CASCODE GATE SELECT
* A set bit passes pcasc to its cascode gate, a cleared bit pulls it to vdd.
xmg5n cg5 trim5 pcasc vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static, minimum useful size
xmg5p cg5 trim5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmg4n cg4 trim4 pcasc vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmg4p cg4 trim4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmg3n cg3 trim3 pcasc vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmg3p cg3 trim3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmg2n cg2 trim2 pcasc vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmg2p cg2 trim2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmg1n cg1 trim1 pcasc vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmg1p cg1 trim1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmg0n cg0 trim0 pcasc vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmg0p cg0 trim0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* RST COMPLEMENT
xmin rstb rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; drives the dummy and the ramp-side steering switch
xmip rstb rst vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; rstb rises one gate after rst falls, once the reset switch is open

* STEERING
xmsr ramp rstb isrc vss sg13_lv_nmos w=6u l=0.13u ng=2 ; keeps isrc within 0.1 V of the ramp up to 0.35 V at ss_cold
xmsv vbot rst isrc vss sg13_lv_nmos w=6u l=0.13u ng=2 ; matched to xmsr, so isrc barely moves at the change-over

* CAPACITOR, RESET SWITCH AND DUMMY
xcramp ramp vbot cap_cmim w=25.76u l=25.76u ; 1 pF
xmrs ramp rst vbot vss sg13_lv_nmos w=48u l=0.13u ng=12 ; 28 ohm at ss_hot, R_on C about 35 ps against 42 ps
xmdum ramp rstb ramp vss sg13_lv_nmos w=14.6u l=0.13u ng=4 ; with xmsr, which switches with it, it cancels the reset switch charge on the ramp

* WIRES
cw_isrc isrc vss 6f
cw_ramp ramp vss 10f
cw_rstb rstb vss 4f
.ends ramp
