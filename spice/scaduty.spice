.subckt scaduty vdd vss clk env vbot trim5 trim4 trim3 trim2 trim1 trim0 hold strobe pwm high

xbias vdd vss vbot pgate pcasc ngate bias
xpulse vdd vss clk pgate ngate rst blank pulse
xramp vdd vss vbot pgate pcasc rst trim5 trim4 trim3 trim2 trim1 trim0 ramp ramp
xcore vdd vss env ramp blank ngate pwm core
xdetector vdd vss pwm hold strobe high detector

* WIRE LOADS
cw_pgate pgate vss 12f
cw_pcasc pcasc vss 8f
cw_ngate ngate vss 12f
cw_rst rst vss 6f
cw_blank blank vss 4f
cw_ramp ramp vss 6f
cw_pwm pwm vss 15f
cw_env env vss 8f
cw_vbot vbot vss 10f
cw_clk clk vss 6f
.ends
