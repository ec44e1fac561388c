scaduty whole circuit with the trim code held, duty sweep
.include spice/scaduty.spice

.param period=7.142857n
.param code=32
.param first=2n
.param warm='first+14*period+0.1n'
.param dwell='10*period'
.param stop='warm+5*dwell+20n'

* TRIM BITS OF THE HELD CODE
.param bit5='floor(code/32)'
.param bit4='floor(code/16)-2*floor(code/32)'
.param bit3='floor(code/8)-2*floor(code/16)'
.param bit2='floor(code/4)-2*floor(code/8)'
.param bit1='floor(code/2)-2*floor(code/4)'
.param bit0='code-2*floor(code/2)'
.csparam stop_time={stop}

* SUPPLY AND REFERENCES
* The supply is on from the operating point, so the bias needs no start-up.
vsup vdd 0 {vdd}
vvbot vbot_source 0 0.1
rvbot vbot_source vbot 20

* CLOCK
vclk clk_source 0 pulse(0 {vdd} {first} 50p 50p {period/2-50p} {period})
rclk clk_source clk 50

* ENVELOPE: 80% while the bias settles, then 15 30 50 70 85%
* Each step lands 0.1 ns after a rising clock edge, inside the reset.
venv env_source 0 pwl(0 0.26
+ {warm+0*dwell} 0.26 {warm+0*dwell+50p} 0.13
+ {warm+1*dwell} 0.13 {warm+1*dwell+50p} 0.16
+ {warm+2*dwell} 0.16 {warm+2*dwell+50p} 0.20
+ {warm+3*dwell} 0.20 {warm+3*dwell+50p} 0.24
+ {warm+4*dwell} 0.24 {warm+4*dwell+50p} 0.27)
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

* logic levels reach the analog pins through the kit's buffers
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
save v(clk) v(env) v(env_source) v(pwm) v(vdd) v(xdut.blank) v(xdut.ramp) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 100p $&stop_time
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata held_code.dat v(clk) v(env) v(env_source) v(pwm) v(vdd) v(xdut.blank) v(xdut.ramp) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
