pulse block timing after the clock edge, behind the real bias and loaded by ramp and core
.include spice/bias.spice
.include spice/pulse.spice
.include spice/ramp.spice
.include spice/core.spice

.param period=7.142857n
.param first=2n
.csparam judge_from={first+period-0.5n}
.csparam stop_time={first+3*period+2.5n}

* SUPPLY AND REFERENCES
* The supply is on from the operating point, so the bias needs no start-up.
vsup vdd 0 {vdd}
vgnd vss 0 0
vvbot vbot_source 0 0.1
rvbot vbot_source vbot 20

* CLOCK AND ENVELOPE
vclk clk_source 0 pulse(0 {vdd} {first} 50p 50p {period/2-50p} {period})
rclk clk_source clk 50
venv env_source 0 0.2
renv env_source env 100

* DEVICE UNDER TEST
* The ramp sits at mid-scale, which loads rst as any code does.
xbias vdd vss vbot pgate pcasc ngate bias
xpulse vdd vss clk pgate ngate rst blank pulse
xramp vdd vss vbot pgate pcasc rst vdd vss vss vss vss vss ramp ramp
xcore vdd vss env ramp blank ngate pwm core
cgate pwm vss 0.5p

.save v(clk) v(rst) v(blank) v(pwm) v(vdd)

.control
set num_threads=1
tran 10p $&stop_time

* EDGES AFTER THE CLOCK
* Two periods are judged after one that settles. Each time is taken from the
* clock pin at half the supply, and the latest of the two is printed.
let half = v(vdd)[length(v(vdd))-1]/2
let rst_end = 0
let blank_end = 0
let pwm_rise = 0
let rst_start = 0
let t_rise = 0
let blank_delay = -1
let found = 0
let edge = 0
while edge < 2
  let clk_at = -1
  let rst_fall = -1
  let rst_rise = -1
  let blank_fall = -1
  let pwm_up = -1
  meas tran clk_at when v(clk)=$&half rise=1 from=$&judge_from
  let from = clk_at + 0.05n
  meas tran rst_rise when v(rst)=$&half rise=1 from=$&clk_at
  meas tran rst_fall when v(rst)=$&half fall=1 from=$&from
  meas tran blank_fall when v(blank)=$&half fall=1 from=$&from
  meas tran pwm_up when v(pwm)=$&half rise=1 from=$&from
  if (clk_at gt 0) & (rst_rise gt 0) & (rst_fall gt 0) & (blank_fall gt 0) & (pwm_up gt 0)
    let found = found + 1
  end
  let rst_start = max(rst_start, rst_rise - clk_at)
  let rst_end = max(rst_end, rst_fall - clk_at)
  let blank_end = max(blank_end, blank_fall - clk_at)
  let pwm_rise = max(pwm_rise, pwm_up - clk_at)
  let t_rise = max(t_rise, pwm_up - rst_fall)
  let blank_delay = max(blank_delay, blank_fall - rst_fall)
  let judge_from = clk_at + 1n
  let edge = edge + 1
end

if found eq 2
  let rst_start_ps = 1e12*rst_start
  let rst_end_ps = 1e12*rst_end
  let blank_end_ps = 1e12*blank_end
  let rise_ps = 1e12*pwm_rise
  let t_rise_ps = 1e12*t_rise
  let blank_delay_ps = 1e12*blank_delay
  echo "rst_start_ps = $&rst_start_ps"
  echo "rst_end_ps = $&rst_end_ps"
  echo "blank_end_ps = $&blank_end_ps"
  echo "rise_ps = $&rise_ps"
  echo "t_rise_ps = $&t_rise_ps"
  echo "blank_delay_ps = $&blank_delay_ps"
else
  echo "an edge was not found in the judged periods"
end
.endc
.end
