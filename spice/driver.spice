.subckt driver vdd vss in out

* FIRST STAGE
xn1 mid in vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xp1 mid in vdd vdd sg13_lv_pmos w=15u l=0.13u ng=4

* OUTPUT STAGE
xn2 out mid vss vss sg13_lv_nmos w=24u l=0.13u ng=6 ; 120 ps edges into 0.5 pF at ss_hot
xp2 out mid vdd vdd sg13_lv_pmos w=60u l=0.13u ng=15 ; 2.5 times xn2 for equal edges

* WIRE LOADS
cw_mid mid vss 2f
cw_out out vss 4f
.ends
