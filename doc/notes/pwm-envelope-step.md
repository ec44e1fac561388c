# pwm testbench: envelope step inside a period

## Failure

On the trim-range run over mismatch seeds (`make seeds`, schematic, frozen
netlists of commit a3a885b, 2026-12-20), ff_cold seed 10 counted two bad pulses.
Every other seed at ss_hot and ff_cold counted none. Both bad periods sit at the
step from 30 to 50% duty.

The testbench moves the envelope in 1 ns ramps at `sweep + k*dwell`, which lands
2.9 ns after a rising clock edge. In that period the ramp had already crossed
0.16 V and pwm fell at 1833.34 ns while env was still rising. env then passed
0.20 V, above the ramp, so the comparator turned back and pwm rose again at
1834.16 ns and fell at 1834.48 ns when the ramp reached 0.20 V. That is a
0.32 ns second pulse in one period. On the other seeds pwm fell after the step
and the pulse only grew longer.

## Cause

The comparator is continuous in time, so an envelope that rises faster than the
ramp crosses it twice in one period. The testbench step climbs 40 mV/ns against
a ramp of 28 mV/ns. The envelope of the application, 10 MHz over 0.2 V, moves
at most about 6 mV/ns, so the circuit never sees this case. Whether a seed trips
it only depends on how the pwm fall and the step race each other, and a faster
comparator will move that race toward the locked corners.

## Fix

A rerun of the same seed (same netlist and mismatch draw, ngspice run by hand in
the run folder) with `sweep = 1701.55n` and `stop = 2071.55n`, which puts every
envelope step 0.1 ns after a rising clock edge inside rst, counted no bad pulse,
with the same code (12) and a duty error of 1.456% against 1.454%.

The pwm testbench now steps the envelope 0.1 ns after a rising clock edge, in
50 ps, as the edges testbench does (`sweep` follows `clock_start`), and the
held-code testbench of the drift run does the same. This moves the figures that
CI judges slightly, and the results in the README come from runs of the
changed testbench. The seed table in doc/longer_runs.md keeps the miss as it
was found, with this cause.
