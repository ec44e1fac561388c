comparator and driver edges behind the real pulse and ramp blocks
.include spice/bias.spice
.include spice/pulse.spice
.include spice/ramp.spice
.include spice/core.spice

.param period=7.142857n
.param first=2n
.param rvbot=20
* The 15% segment runs from the operating point, and its first six periods
* settle. Edges 11 and 18 start the 50 and 85% segments, each seven periods
* long.
.param step1='first+11*period+0.1n'
.param step2='first+18*period+0.1n'
.csparam slope_from={first+8*period+2.06n}
.csparam slope_to={first+8*period+5.06n}
.csparam trial_time={first+8*period+5.5n}
.csparam stop_time={first+25*period+2.4n}

* SUPPLY AND REFERENCES
* The supply is on from the operating point, so the bias needs no start-up.
vsup vdd 0 {vdd}
vgnd vss 0 0
vvbot vbot_source 0 0.1
rvbot vbot_source vbot {rvbot}

* CLOCK
vclk clk_source 0 pulse(0 {vdd} {first} 50p 50p {period/2-50p} {period})
rclk clk_source clk 50

* ENVELOPE
* Each step lands 0.1 ns after a rising clock edge, inside the reset, so no
* period sees the envelope move across its crossing.
venv env_source 0 pwl(0 0.13 {step1} 0.13 {step1+50p} 0.20 {step2} 0.20 {step2+50p} 0.27)
renv env_source env 100

* TRIM
* A first run at mid-scale measures the slope, and the code that gives
* 28 mV/ns at this corner is set before the main run.
.param b5=1 b4=0 b3=0 b2=0 b1=0 b0=0
etrim5 trim5 vss vdd vss {b5}
etrim4 trim4 vss vdd vss {b4}
etrim3 trim3 vss vdd vss {b3}
etrim2 trim2 vss vdd vss {b2}
etrim1 trim1 vss vdd vss {b1}
etrim0 trim0 vss vdd vss {b0}

* DEVICE UNDER TEST
xbias vdd vss vbot pgate pcasc ngate bias
xpulse vdd vss clk pgate ngate rst blank pulse
xramp vdd vss vbot pgate pcasc rst trim5 trim4 trim3 trim2 trim1 trim0 ramp ramp
xcore vdd vss env ramp blank ngate pwm core
cgate pwm vss 0.5p

.save v(clk) v(rst) v(blank) v(ramp) v(vbot) v(env) v(pwm) v(vdd)

.control
set num_threads=1

* SLOPE AT MID-SCALE
tran 50p $&trial_time
meas tran ramp_early find v(ramp) at=$&slope_from
meas tran ramp_late find v(ramp) at=$&slope_to
let slope = (ramp_late - ramp_early)/3n
let code = floor(128*(0.2/7.142857e-9/slope - 0.75) + 0.5)
let code = (code gt 0)*code
let code = (code lt 63)*code + (code ge 63)*63
echo "trim_code = $&code"

let rest = code
let bit5 = rest ge 32
let rest = rest - 32*bit5
let bit4 = rest ge 16
let rest = rest - 16*bit4
let bit3 = rest ge 8
let rest = rest - 8*bit3
let bit2 = rest ge 4
let rest = rest - 4*bit2
let bit1 = rest ge 2
let bit0 = rest - 2*bit1
alterparam b5 = $&bit5
alterparam b4 = $&bit4
alterparam b3 = $&bit3
alterparam b2 = $&bit2
alterparam b1 = $&bit1
alterparam b0 = $&bit0
reset

* MAIN RUN
tran 10p $&stop_time

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata edges.dat v(clk) v(rst) v(blank) v(ramp) v(vbot) v(env) v(pwm) v(vdd)
.endc
.end
