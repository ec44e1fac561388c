.subckt driver vdd vss in out

* FIRST STAGE
* The timed edge of out is its fall, which mid drives through xp1, so
* xp1 is the wide device here.
xn1 mid in vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ; rising edge of out, not timed by the crossing
xp1 mid in vdd vdd sg13_lv_pmos w=30u l=0.13u ng=4 ; effort about 3 into the output stage

* OUTPUT STAGE
xn2 out mid vss vss sg13_lv_nmos w=30u l=0.13u ng=6 ; 90 ps fall into 0.5 pF at ss_hot
xp2 out mid vdd vdd sg13_lv_pmos w=44u l=0.13u ng=15 ; 160 ps rise at ss_hot, kept small to lighten mid

* WIRE LOADS
cw_mid mid vss 2f
cw_out out vss 4f
.ends
