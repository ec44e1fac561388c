comparator offset on a slow triangle
.include spice/bias.spice
.include spice/core.spice

.param settle=30n
.param sweep=200n
.csparam sweep_start={settle}
.csparam sweep_turn={settle+sweep}
.csparam blank_end={settle+sweep+2.1n}
.csparam sweep_end={settle+2*sweep}

* SUPPLY AND REFERENCES
* The supply is on from the operating point, so the bias needs no start-up.
vsup vdd 0 {vdd}
vgnd vss 0 0
vvbot vbot_source 0 0.1
rvbot vbot_source vbot 20

* INPUTS
* env sits at 0.2 V. The ramp pin rises from 0.18 to 0.22 V and falls back,
* 40 mV in 200 ns each way. The comparator's own delay then shifts each trip
* point by about 0.4 mV in opposite directions, which cancels in the offset.
venv env_source 0 0.2
renv env_source env 100
vtri tri_source 0 pwl(0 0.18 {settle} 0.18 {settle+sweep} 0.22 {settle+2*sweep} 0.18)
rtri tri_source ramp 100

* BLANK
* The comparator holds its trip until blank, so blank pulses for 2 ns at the
* start and again at the turn, where the ramp pin is still 20 mV above env.
vblank blank 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 {settle+sweep} 0 {settle+sweep+0.1n} {vdd}
+ {settle+sweep+2n} {vdd} {settle+sweep+2.1n} 0)

* DEVICE UNDER TEST
xbias vdd vss vbot pgate pcasc ngate bias
xcore vdd vss env ramp blank ngate pwm core
cgate pwm vss 0.5p

.save v(vdd) v(env) v(ramp) v(pwm)

.control
set num_threads=1
tran 0.2n $&sweep_end

let half = v(vdd)[length(v(vdd))-1]/2

* TRIP POINTS
* pwm falls as the ramp pin passes env on the way up, and rises on the way
* down. Each trip is read as the pin difference at the crossing.
let t_up = -1
let t_down = -1
meas tran t_up when v(pwm)=$&half fall=1 from=$&sweep_start to=$&sweep_turn
meas tran t_down when v(pwm)=$&half rise=1 from=$&blank_end to=$&sweep_end
let valid = (t_up gt 0) & (t_down gt 0)
if valid gt 0.5
  meas tran up_ramp find v(ramp) at=$&t_up
  meas tran up_env find v(env) at=$&t_up
  meas tran down_ramp find v(ramp) at=$&t_down
  meas tran down_env find v(env) at=$&t_down
  let offset_mv = 1000*((up_ramp - up_env) + (down_ramp - down_env))/2
* The spread of the two trips holds the comparator's delay on both sweeps,
* about 0.7 mV at this rate, as well as any hysteresis.
  let trip_spread_mv = 1000*((up_ramp - up_env) - (down_ramp - down_env))
  echo "offset_mv = $&offset_mv"
  echo "trip_spread_mv = $&trip_spread_mv"
else
  echo "a trip point was not found"
end
.endc
.end
