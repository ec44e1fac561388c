ramp, comparator, driver and filter of the whole analog top at one trim code
.include spice/scaduty.spice

.param period=7.142857n
.param first=2n
.param code=63
* Two periods at 80%, then 15 30 50 70 and 85%, and a level above the top of
* the ramp, for two periods each. Each step lands 0.1 ns after a rising clock
* edge, inside the reset.
.param dwell='2*period'
.param step='first+2*period+0.1n'
* The run goes on 1 ns past the last period for a late fall.
.param stop='step+6*dwell+1n'
.csparam stop_time={stop}
.csparam trial_time={first+2*period}
.csparam clock_period={period}
.csparam supply={vdd}

* TRIM BITS OF THE CODE
.param bit5='floor(code/32)'
.param bit4='floor(code/16)-2*floor(code/32)'
.param bit3='floor(code/8)-2*floor(code/16)'
.param bit2='floor(code/4)-2*floor(code/8)'
.param bit1='floor(code/2)-2*floor(code/4)'
.param bit0='code-2*floor(code/2)'

* SUPPLY AND REFERENCES
* The supply is on from the operating point, so the bias needs no start-up.
vsup vdd 0 {vdd}
vvbot vbot_source 0 0.1
rvbot vbot_source vbot 20

* CLOCK
vclk clk_source 0 pulse(0 {vdd} {first} 50p 50p {period/2-50p} {period})
rclk clk_source clk 50

* ENVELOPE
* The last level stays above the ramp, so the next blank ends those pulses.
venv env_source 0 pwl(0 0.26
+ {step+0*dwell} 0.26 {step+0*dwell+50p} 0.13
+ {step+1*dwell} 0.13 {step+1*dwell+50p} 0.16
+ {step+2*dwell} 0.16 {step+2*dwell+50p} 0.20
+ {step+3*dwell} 0.20 {step+3*dwell+50p} 0.24
+ {step+4*dwell} 0.24 {step+4*dwell+50p} 0.27
+ {step+5*dwell} 0.27 {step+5*dwell+50p} 0.34)
renv env_source env 100

* DEVICE UNDER TEST
* The top comes first in the deck, so on a mismatch seed its devices draw
* the same values as in the other parameter decks.
xdut vdd 0 clk env vbot trim5 trim4 trim3 trim2 trim1 trim0 hold strobe pwm high scaduty
cgate pwm 0 0.5p

* TRIM, PRECHARGE AND STROBE
* The precharge stays off, so the filter charges from the operating point
* through every step and the divider carries no load.
etrim5 trim5 0 vdd 0 {bit5}
etrim4 trim4 0 vdd 0 {bit4}
etrim3 trim3 0 vdd 0 {bit3}
etrim2 trim2 0 vdd 0 {bit2}
etrim1 trim1 0 vdd 0 {bit1}
etrim0 trim0 0 vdd 0 {bit0}
vhold hold 0 0
vstrobe strobe 0 0

.control
set num_threads=1
* The whole top runs at ngspice's default tolerance, as the held-code bench
* does. reset brings back the header's, so it is set again after each.
option reltol=1e-3
save v(clk) v(xdut.rst) v(xdut.blank) v(xdut.ramp) v(vbot) v(env) v(pwm) v(vdd) v(hold) v(xdut.xdetector.filt1) v(xdut.xdetector.filt2) v(xdut.xdetector.vref) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* CODE NEAR CALIBRATION
* A trial at code 63 reads the duty of its second period at 80%. Duty goes
* as 1/S, so the main run takes the code that scales it to 80%.
tran 100p $&trial_time
let half = supply/2
meas tran rise_time when v(pwm)=$&half rise=2
meas tran fall_time when v(pwm)=$&half fall=2
let duty = (fall_time - rise_time)/clock_period
let code = floor(128*((0.75 + 63/128)*duty/0.8 - 0.75) + 0.5)
let code = (code gt 0)*code
let code = (code lt 63)*code + (code ge 63)*63
alterparam code = $&code
reset
option reltol=1e-3

* MAIN RUN
tran 100p $&stop_time
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata param_chain.dat v(clk) v(xdut.rst) v(xdut.blank) v(xdut.ramp) v(vbot) v(env) v(pwm) v(vdd) v(hold) v(xdut.xdetector.filt1) v(xdut.xdetector.filt2) v(xdut.xdetector.vref) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
