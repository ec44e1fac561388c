# Duty measurement: period windows

## Failure

The first duty measurement cut the waveform into clock periods, from one
rising clock edge to the next, and called a period bad unless pwm started and
ended it low. At 85% duty the fall of pwm comes 0.7 to 0.9 ns after the ramp
crosses env, which is just after the next clock edge. Every 85% period was
then counted bad and its duty left out, although each pulse was whole and
ended before the next blank (pwm bench at all four corners, 2026-12-19: 11 to 24
bad pulses, duty error read as 100%).

## Fix

A period now runs from one rising 50% crossing of pwm to the next. It is good
when it lasts one clock period (within 10%) and pwm goes high and low once,
reaching within 10% of each rail. A bump that never crosses 50%, a dip in the
high time, an extra pulse and a missing one each count as bad, and the tests
cover each. The same waveforms, measured again, gave 0 bad pulses and 1.0 to
2.0% duty error.

The waveforms are from schematic simulation of the whole circuit.
