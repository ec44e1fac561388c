scaduty whole circuit, calibration and duty sweep
.include spice/scaduty.spice

.param period=7.142857n
.param clock_start=30n
.param release=100n
.param dwell='10*period'
* Each envelope step lands 0.1 ns after a rising clock edge, inside the
* reset. A step later in the period can pass the ramp twice.
.param sweep='clock_start+234*period+0.1n'
.param stop='sweep+5*dwell+2*period'
.param rvbot=20
.param renv=100
.csparam stop_time={stop}
.csparam sweep_start={sweep}

* SUPPLY AND REFERENCES
vsup vdd 0 pwl(0 0 20n {vdd})
vvbot vbot_source 0 pwl(0 0 20n 0.1)
rvbot vbot_source vbot {rvbot}

* CLOCK AND RESET
vclk clk_source 0 pulse(0 {vdd} {clock_start} 50p 50p {period/2-50p} {period})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {release} 0 {release+100p} {vdd})
rrst rst_source rst_n 1k

* ENVELOPE: 80% during calibration, then 15 30 50 70 85%
venv env_source 0 pwl(0 0 20n 0.26
+ {sweep+0*dwell} 0.26 {sweep+0*dwell+50p} 0.13
+ {sweep+1*dwell} 0.13 {sweep+1*dwell+50p} 0.16
+ {sweep+2*dwell} 0.16 {sweep+2*dwell+50p} 0.20
+ {sweep+3*dwell} 0.20 {sweep+3*dwell+50p} 0.24
+ {sweep+4*dwell} 0.24 {sweep+4*dwell+50p} 0.27)
renv env_source env {renv}

* DEVICE UNDER TEST
xdut vdd 0 clk env vbot trim5 trim4 trim3 trim2 trim1 trim0 hold strobe pwm high scaduty
cgate pwm 0 0.5p

* CALIBRATION LOGIC
aadc [clk rst_n high] [clk_d rst_n_d high_d] adc
.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
acal [clk_d rst_n_d high_d] [done_d strobe_d hold_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] cal
.model cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/scaduty_cal"] delay=10p
adac [done_d strobe_d hold_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [done_l strobe_l hold_l trim5_l trim4_l trim3_l trim2_l trim1_l trim0_l] dac
.model dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=80p t_fall=80p)

* logic outputs reach the analog pins through the kit's buffers
xbuf_done done done_l vdd 0 sg13g2_buf_1
xbuf_strobe strobe strobe_l vdd 0 sg13g2_buf_1
xbuf_hold hold hold_l vdd 0 sg13g2_buf_1
xbuf_trim5 trim5 trim5_l vdd 0 sg13g2_buf_1
xbuf_trim4 trim4 trim4_l vdd 0 sg13g2_buf_1
xbuf_trim3 trim3 trim3_l vdd 0 sg13g2_buf_1
xbuf_trim2 trim2 trim2_l vdd 0 sg13g2_buf_1
xbuf_trim1 trim1 trim1_l vdd 0 sg13g2_buf_1
xbuf_trim0 trim0 trim0_l vdd 0 sg13g2_buf_1

.control
set num_threads=1
* Loosened to ngspice's default tolerance, which halves the run with the
* extracted core and moves the duty by less than 0.1%.
option reltol=1e-3
save v(clk) v(rst_n) v(env) v(pwm) v(vdd) v(done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vsup) i(vvbot)

tran 100p $&stop_time

* CURRENT INTO VBOT
meas tran vbot_sink avg i(vvbot) from=$&sweep_start to=$&stop_time
let vbot_sink_ua = vbot_sink * 1e6
echo "vbot_sink_ua = $&vbot_sink_ua"

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata pwm.dat v(clk) v(rst_n) v(env) v(pwm) v(vdd) v(done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vsup)
.endc
.end
