detector settling and decisions behind the core's driver
.include spice/bias.spice
.include spice/core.spice
.include spice/detector.spice

.param T=7.142857n
.param adjust=0

* SUPPLY AND REFERENCES
vsup vdd 0 pwl(0 0 20n {vdd})
vgnd vss 0 0
vvbot vbot_source 0 pwl(0 0 20n 0.1)
rvbot vbot_source vbot 20

* ENVELOPE AS A PULSE TRAIN
* Duty segments in series, each active for its own count of periods: 81%
* through the precharge and until fully settled, then 70, 81, 90 and 79% for
* 32 periods each. A width of D*T-50p gives D at the 50% crossings of env, and
* adjust moves every width so that the pwm average, which the filter sees,
* is 81% of vdd in the first segment.
vbase in0 0 0.1
vseg0 in1 in0 pulse(0 0.2 0 50p 50p {0.81*T-50p+adjust} {T} 72)
vseg1 in2 in1 pulse(0 0.2 {72*T} 50p 50p {0.70*T-50p+adjust} {T} 32)
vseg2 in3 in2 pulse(0 0.2 {104*T} 50p 50p {0.81*T-50p+adjust} {T} 32)
vseg3 in4 in3 pulse(0 0.2 {136*T} 50p 50p {0.90*T-50p+adjust} {T} 32)
vseg4 in5 in4 pulse(0 0.2 {168*T} 50p 50p {0.79*T-50p+adjust} {T} 32)
renv in5 env 100
vramp ramp_source 0 pwl(0 0 20n 0.2)
rramp ramp_source ramp 100

* CORE AS THE DRIVER
* The ramp pin is held at mid-scale, so pwm follows env with the comparator's
* delays and the driver's edges. The comparator holds each trip until blank,
* which pulses for 0.3 ns as each period starts, as it does in the product.
xbias vdd vss vbot pgate pcasc ngate bias
vblank blank 0 pulse(0 {vdd} 0 50p 50p 250p {T})
xcore vdd vss env ramp blank ngate pwm core
cgate pwm vss 0.5p

* HOLD AND STROBE THROUGH KIT BUFFERS
* Precharge through the first 36 periods, until the bias has settled, so the
* filter starts at the divider output with the drive already at 81%. Each
* strobe rises 31 periods after its segment starts and stays high for one
* period.
vhold holdsrc 0 pwl(0 {vdd} {36*T} {vdd} {36*T+50p} 0)
rhold holdsrc holdin 50
xbhold hold holdin vdd vss sg13g2_buf_2
vstrobe strobesrc 0 pwl(0 0
+ {103*T} 0 {103*T+50p} {vdd} {104*T} {vdd} {104*T+50p} 0
+ {135*T} 0 {135*T+50p} {vdd} {136*T} {vdd} {136*T+50p} 0
+ {199*T} 0 {199*T+50p} {vdd} {200*T} {vdd} {200*T+50p} 0)
rstrobe strobesrc strobein 50
xbstrobe strobe strobein vdd vss sg13g2_buf_2

* DETECTOR AND LOGIC LOAD
xdet vdd vss pwm hold strobe high detector
xload highbuf high vdd vss sg13g2_buf_1

.save v(vdd) v(pwm) v(strobe) v(high) v(xdet.filt2) v(xdet.ref2) v(xdet.vref)
+ v(xdet.setb) v(xdet.resetb)

.control
set num_threads=1
let tp = 7.142857e-9

* WIDTH CORRECTION
* A first run measures the pwm average over 24 periods of the 81% segment,
* and every width moves by the shortfall before the main run. Vectors of the
* first run are gone once the main run starts, so its results are carried in
* shell variables.
let avg_from = 44*tp
let avg_to = 68*tp
tran 0.5n 490n
let vfirst = v(vdd)[length(v(vdd))-1]
let pwm_first = -1
meas tran pwm_first avg v(pwm) from=$&avg_from to=$&avg_to
let adjust = (0.81 - pwm_first/vfirst)*tp
let width_adjust_ps = 1e12*adjust
let first_valid = pwm_first gt 0
set first_valid = $&first_valid
set width_adjust_ps = $&width_adjust_ps
alterparam adjust = $&adjust
reset

* MAIN RUN
tran 0.5n 1428n

let vfinal = v(vdd)[length(v(vdd))-1]
let half = vfinal/2
let pwm_81 = -1
meas tran pwm_81 avg v(pwm) from=$&avg_from to=$&avg_to
let duty_81_pct = 100*pwm_81/vfinal

* SETTLING OF THE 70 TO 81% STEP
* The step starts at period 104 and is strobed at period 135. The residual
* takes the filter output averaged over the period before the strobe, which
* keeps ripple and latch kickback out, against the value the filter had
* settled to at 81% before period 72. The period before the step is left out
* because the strobe at period 103 disturbs it.
let filt_final = -1
let filt_before = -1
let filt_end = -1
let ripple = -1
let t_a = 71*tp
let t_b = 72*tp
meas tran filt_final avg v(xdet.filt2) from=$&t_a to=$&t_b
meas tran ripple pp v(xdet.filt2) from=$&t_a to=$&t_b
let t_a = 102*tp
let t_b = 103*tp
meas tran filt_before avg v(xdet.filt2) from=$&t_a to=$&t_b
let t_a = 134*tp
let t_b = 135*tp
meas tran filt_end avg v(xdet.filt2) from=$&t_a to=$&t_b
let residual_pct = 100*(filt_end - filt_final)/(filt_before - filt_final)
let ripple_mv = 1000*ripple
let valid = (filt_before gt 0) & (filt_end gt 0) & (filt_final gt 0) & (ripple gt 0) & ($first_valid gt 0) & (pwm_81 gt 0)

* DECISIONS
* The strobe at 70% only sets high low, so that both later strobes toggle
* it. The 81% strobe after 70% and the 79% strobe after 90% are counted.
* high is read 5 ns after each strobe, ahead of the next clock edge. The
* delay runs from the strobe to the fall of setb or resetb (either_low), so
* that it is found whether or not the decision toggles high. The margin is the latch
* input at the strobe, signed so that it is positive when it favours the
* expected decision. With the widths set on the pwm average it is 1% of vdd
* less the filter's residual and the latch's offset.
compose strobe_cycle values 103 135 199
compose expected values 0 1 0
compose counted values 0 1 1
let latch_input = v(xdet.filt2) - v(xdet.ref2)
let either_low = v(xdet.setb)*v(xdet.resetb)/vfinal
let decision_errors = 0
let decide_max = 0
let margin_min = 1
let k = 0
while k lt 3
  let t_strobe = strobe_cycle[k]*tp
  let t_read = t_strobe + 5e-9
  let level = -1
  meas tran level find v(high) at=$&t_read
  if level lt 0
    let valid = 0
  end
  if counted[k] gt 0.5
    if (level gt half) ne (expected[k] gt 0.5)
      let decision_errors = decision_errors + 1
    end
    let input = 0
    meas tran input find latch_input at=$&t_strobe
    let margin = input*(2*expected[k] - 1)
    if margin lt margin_min
      let margin_min = margin
    end
    let t_edge = -1
    let t_decided = -1
    meas tran t_edge when v(strobe)=$&half rise=1 from=$&t_strobe to=$&t_read
    meas tran t_decided when either_low=$&half fall=1 from=$&t_strobe to=$&t_read
    let delay = t_decided - t_edge
    if t_edge lt 0
      let valid = 0
    end
    if (t_decided lt 0) | (delay lt 0)
      let valid = 0
    end
    if delay gt decide_max
      let decide_max = delay
    end
  end
  let k = k + 1
end
let decide_ns = 1e9*decide_max
let margin_mv = 1000*margin_min

if valid gt 0.5
  echo "residual_pct = $&residual_pct"
  echo "decision_errors = $&decision_errors"
  echo "ripple_mv = $&ripple_mv"
  echo "decide_ns = $&decide_ns"
  echo "margin_mv = $&margin_mv"
  echo "width_adjust_ps = $width_adjust_ps"
  echo "duty_81_pct = $&duty_81_pct"
else
  echo "a measurement found no event"
end
.endc
.end
