* OTA
.subckt bias_ota vdd vss vbot sense ota
xrtail vdd tail vss rppd w=0.5u l=110u ; about 10 uA of tail at tt from the supply, so no start-up state
xmin1 mir sense tail vdd sg13_lv_pmos w=24u l=1.5u ng=2 ; 36 um2 for 0.37 mV sigma, weak inversion for gm
xmin2 out1 vbot tail vdd sg13_lv_pmos w=24u l=1.5u ng=2 ; matched to xmin1; bulk at vdd lifts tail for headroom
xmld1 mir mir vss vss sg13_lv_nmos w=6u l=5u ng=1 ; 30 um2 and low gm/Id keep the load share of offset near 0.35 mV
xmld2 out1 mir vss vss sg13_lv_nmos w=6u l=5u ng=1 ; matched to xmld1

xmgain ota out1 vss vss sg13_lv_nmos w=6u l=5u ng=1 ; copy of the load, so out1 sits at mir with no systematic offset
xrload vdd ota vss rppd w=0.5u l=300u ; about 5 uA, tracks the tail resistor
xrzero out1 zero vss rppd w=0.5u l=40u ; about 20 kohm, puts the Miller zero in the left half plane
xccomp zero ota cap_cmim w=25.8u l=25.8u ; 1 pF Miller capacitor, 5 to 14 MHz unity gain

cw_out1 out1 vss 2f
cw_ota ota vss 2f
.ends bias_ota

* FOLLOWER, UNIT RESISTOR AND MIRRORS
.subckt bias_core vdd vss gate sense pgate pcasc ngate
xmfol pgate gate sense vss sg13_lv_nmos w=40u l=0.5u ng=8 ; weak inversion keeps its gate low, so the OTA output has headroom at ss_cold
xrunit sense vss vss rppd w=1u l=38u ; 9.8 kohm at tt, Iu = vbot / R is about 10 uA

xmcas pgate pcasc mid vdd sg13_lv_pmos w=8u l=0.5u ng=10 ; same cascode as the consumers
xmmas mid pgate vdd vdd sg13_lv_pmos w=8u l=0.5u ng=10 ; the 10 uA per 8 um master, drawn in 0.8 um fingers

xmpdio pcasc pcasc vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ; about 14 times the mirror density, leaves 0.19 to 0.29 V across the mirror devices
xmpdec vdd pcasc vdd vdd sg13_lv_pmos w=10u l=4u ng=1 ; 0.6 pF holds pcasc against the ramp's cascode drains
xrcasc pcasc vss vss rppd w=0.5u l=100u ; about 8 uA, independent of the loop so pcasc exists from power-up

xmcopy nmid pgate vdd vdd sg13_lv_pmos w=8u l=0.5u ng=10 ; one unit for the nMOS master
xmccas ngate pcasc nmid vdd sg13_lv_pmos w=8u l=0.5u ng=10 ; cascoded like the ramp source
xmndio ngate ngate vss vss sg13_lv_nmos w=2u l=0.5u ng=2 ; the 10 uA per 2 um master, drawn in 1 um fingers

cw_sense sense vss 4f
cw_mid mid vss 1f
cw_nmid nmid vss 1f
.ends bias_core

.subckt bias vdd vss vbot pgate pcasc ngate
xota vdd vss vbot sense ota bias_ota
xcore vdd vss ota sense pgate pcasc ngate bias_core

* SHARED BIAS ROUTES
cw_vbot vbot vss 10f
cw_pgate pgate vss 60f
cw_pcasc pcasc vss 20f
cw_ngate ngate vss 40f
.ends bias
