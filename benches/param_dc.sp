trim DAC currents and comparator trip point from operating points, blocks at rest
.include spice/bias.spice
.include spice/pulse.spice
.include spice/ramp.spice
.include spice/core.spice
.include spice/detector.spice

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vvbot vbot_source 0 0.1
rvbot vbot_source vbot 20
vclk clk 0 0

* DEVICE UNDER TEST
* The blocks come first, in the order of the analog top, so on a mismatch
* seed each device draws the same values as in the top. The ramp output is
* held at mid-scale and its current read, and the comparator's ramp pin is
* swept on its own source.
xbias vdd 0 vbot pgate pcasc ngate bias
xpulse vdd 0 clk pgate ngate rst blank pulse
xramp vdd 0 vbot pgate pcasc rst trim5 trim4 trim3 trim2 trim1 trim0 ramp ramp
xcore vdd 0 env input blank ngate pwm core
xdetector vdd 0 pwm hold strobe high detector
cgate pwm 0 0.5p
vhold hold 0 {vdd}
vstrobe strobe 0 0

vramp ramp 0 0.2
venv env 0 0.2
* The comparator's pin sits 50 mV below env while the DAC is swept. With the
* pin at env, or 10 mV below it with one DAC fault applied, the operating point
* did not converge at tt, because the output stage is near its balance there.
* One sweep source walks the pin: 1 mV steps from 0.15 V to 0.19 V, 20 uV
* steps over the 20 mV around env where the trip lies (about seven sigma of
* the pair's offset), and 1 mV steps on to 0.215 V. Stepping coarsely where
* the comparator is far from its trip cuts the sweep from 3251 points to 1046,
* and the fine steps fall on the same grid as before.
vpin pin 0 0
binput input 0 v = 0.15 + 1m*min(v(pin), 40) + 20u*min(max(v(pin) - 40, 0), 1000) + 1m*max(v(pin) - 1040, 0)

* TRIM
* One source walks the code through 0 1 3 7 15 31 63, each bit rising in
* turn over one volt of the sweep, so every step of the sweep is small.
vsweep sweep 0 0
btrim0 trim0 0 v = v(vdd) * min(max(v(sweep) - 0, 0), 1)
btrim1 trim1 0 v = v(vdd) * min(max(v(sweep) - 1, 0), 1)
btrim2 trim2 0 v = v(vdd) * min(max(v(sweep) - 2, 0), 1)
btrim3 trim3 0 v = v(vdd) * min(max(v(sweep) - 3, 0), 1)
btrim4 trim4 0 v = v(vdd) * min(max(v(sweep) - 4, 0), 1)
btrim5 trim5 0 v = v(vdd) * min(max(v(sweep) - 5, 0), 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* DAC CURRENTS
dc vsweep 0 6 0.25
wrdata param_dc_dac.dat v(sweep) i(vramp)

* COMPARATOR TRIP POINT
* pwm falls as the ramp pin passes env at 0.2 V. Once stop is low, the hold's
* latch has two states, and fresh operating points 15 mV and 0.1 mV below the
* trip failed on a DAC fault and on a mismatch seed. The sweep therefore starts
* where the DAC sweep's did and runs through the trip in one go. The whole
* swing of pwm lies within a few microvolts, so a 20 uV step places the trip
* to within 10 uV.
dc vpin 0 1045 1
wrdata param_dc_trip.dat v(input) v(env) v(pwm) v(vdd)
.endc
.end
