detector offset and hysteresis on a slow staircase of strobes
.include spice/detector.spice

.param T=7.142857n
.param interval={32*T}
.param first={48*T}

* SUPPLY
vsup vdd 0 pwl(0 0 20n {vdd})
vgnd vss 0 0

* AVERAGED DRIVE
* A DC level stands in for the driver output. It sits 20 mV below 0.8 vdd
* until the first strobe, rises by 0.5 mV per strobe interval to 20 mV above
* and returns the same way, so 161 strobes see it move in 0.5 mV steps.
vlevel level 0 pwl(0 0 20n {0.8*vdd-0.02} {first} {0.8*vdd-0.02}
+ {first+80*interval} {0.8*vdd+0.02} {first+160*interval} {0.8*vdd-0.02})
rlevel level pwm 50
cgate pwm vss 0.5p

* HOLD AND STROBE THROUGH KIT BUFFERS
* The precharge ends after 16 periods. Strobes come every 32 periods, as in
* the calibration, and stay high for one period.
vhold holdsrc 0 pwl(0 {vdd} {16*T} {vdd} {16*T+50p} 0)
rhold holdsrc holdin 50
xbhold hold holdin vdd vss sg13g2_buf_2
vstrobe strobesrc 0 pulse(0 {vdd} {first} 50p 50p {T-50p} {interval} 161)
rstrobe strobesrc strobein 50
xbstrobe strobe strobein vdd vss sg13g2_buf_2

* DETECTOR AND LOGIC LOAD
xdet vdd vss pwm hold strobe high detector
xload highbuf high vdd vss sg13g2_buf_1

.save v(vdd) v(pwm) v(high) v(xdet.filt2) v(xdet.ref2)

.control
set num_threads=1
tran 1n 37.02u 0 10n

let vfinal = v(vdd)[length(v(vdd))-1]
let half = vfinal/2
let tp = 7.142857e-9
let interval = 32*tp
let first = 48*tp
let latch_input = v(xdet.filt2) - v(xdet.ref2)

* STROBE BY STROBE
* The input level is read at each strobe's source edge, before the latch
* kicks back. The pwm level gives the offset: the filter lag is equal and
* opposite on the two sweeps and cancels in their mean, while the divider,
* the latch and any kickback left from the previous strobe all count. The
* latch input filt2 - ref2 gives the hysteresis, which is free of that lag.
let valid = 1
let flips = 0
let up_pwm = 0
let up_input = 0
let down_pwm = 0
let down_input = 0
let up_found = 0
let down_found = 0
let last_pwm = 0
let last_input = 0
let last_decision = 0
let k = 0
while k le 160
  let t_strobe = first + k*interval
  let t_read = t_strobe + 5e-9
  let level = -1
  let input = -1
  let state = -1
  meas tran level find v(pwm) at=$&t_strobe
  meas tran input find latch_input at=$&t_strobe
  meas tran state find v(high) at=$&t_read
  if (level lt 0) | (state lt 0)
    let valid = 0
  end
  let decision = state gt half
  if k gt 0
    if decision ne last_decision
      let flips = flips + 1
    end
    if (k le 80) & (decision gt 0.5) & (last_decision lt 0.5) & (up_found lt 0.5)
      let up_pwm = (level + last_pwm)/2
      let up_input = (input + last_input)/2
      let up_found = 1
    end
    if (k gt 80) & (decision lt 0.5) & (last_decision gt 0.5) & (down_found lt 0.5)
      let down_pwm = (level + last_pwm)/2
      let down_input = (input + last_input)/2
      let down_found = 1
    end
  end
  let last_pwm = level
  let last_input = input
  let last_decision = decision
  let k = k + 1
end

if (valid gt 0.5) & (up_found gt 0.5) & (down_found gt 0.5)
  let offset_mv = 1000*((up_pwm + down_pwm)/2 - 0.8*vfinal)
  let hysteresis_mv = 1000*(up_input - down_input)
  let input_offset_mv = 1000*(up_input + down_input)/2
  echo "offset_mv = $&offset_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "latch input at the flips (mV): $&input_offset_mv, decision changes: $&flips"
else
  echo "no flip within 20 mV of 0.8 vdd in one direction, or a measurement found no event"
end
.endc
.end
