.subckt driver vdd vss in out

* FIRST STAGE
* The timed edge of out is its fall, which mid drives through xp1, so
* xp1 is the wide device here.
xn1 mid in vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xp1 mid in vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4

* OUTPUT STAGE
xn2 out mid vss vss sg13_lv_nmos w=24u l=0.13u ng=6 ; 112 ps fall into 0.5 pF at ss_hot
xp2 out mid vdd vdd sg13_lv_pmos w=44u l=0.13u ng=15 ; 154 ps rise at ss_hot, lighter load on mid

* WIRE LOADS
cw_mid mid vss 2f
cw_out out vss 4f
.ends
