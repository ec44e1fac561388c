scaduty whole circuit with the calibrated code held, supply steps at 50%
.include spice/scaduty.spice

.param period=7.142857n
.param code=32
.param first=2n
.param dwell='14*period'
* Fourteen periods settle from the operating point, fourteen more at the
* nominal supply are the reference.
.param step='first+2*dwell'
.param stop='step+2*dwell+1n'

* TRIM BITS OF THE HELD CODE
.param bit5='floor(code/32)'
.param bit4='floor(code/16)-2*floor(code/32)'
.param bit3='floor(code/8)-2*floor(code/16)'
.param bit2='floor(code/4)-2*floor(code/8)'
.param bit1='floor(code/2)-2*floor(code/4)'
.param bit0='code-2*floor(code/2)'
.csparam stop_time={stop}

* SUPPLY: nominal from the operating point, then 1.08 V, then 1.32 V
vsup vdd 0 pwl(0 {vdd}
+ {step} {vdd} {step+10n} 1.08
+ {step+dwell} 1.08 {step+dwell+10n} 1.32)
vvbot vbot_source 0 0.1
rvbot vbot_source vbot 20

* CLOCK
vclk clk_source 0 pulse(0 {vdd} {first} 50p 50p {period/2-50p} {period})
rclk clk_source clk 50

* ENVELOPE AT 50%
venv env_source 0 0.20
renv env_source env 100

* DEVICE UNDER TEST
xdut vdd 0 clk env vbot trim5 trim4 trim3 trim2 trim1 trim0 hold strobe pwm high scaduty
cgate pwm 0 0.5p

* HELD CODE, PRECHARGE AND STROBE
* The precharge lets go three periods in, so the detector loads pwm as it
* does once calibration is done.
vtrim5 trim5_l 0 {bit5*vdd}
vtrim4 trim4_l 0 {bit4*vdd}
vtrim3 trim3_l 0 {bit3*vdd}
vtrim2 trim2_l 0 {bit2*vdd}
vtrim1 trim1_l 0 {bit1*vdd}
vtrim0 trim0_l 0 {bit0*vdd}
vhold hold_l 0 pwl(0 {vdd} {first+3*period} {vdd} {first+3*period+80p} 0)
vstrobe strobe_l 0 0

* logic levels reach the analog pins through the kit's buffers, which follow
* the supply steps as the logic's outputs would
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
save v(clk) v(env) v(pwm) v(vdd) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 100p $&stop_time
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata supply_step.dat v(clk) v(env) v(pwm) v(vdd) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
