# StrongARM parameter deck: time step too small on a seed

## Failure

In the first run of the whole check with the model benches (clean clone,
2026-12-20), model_cal stopped at sample 5. Its StrongARM parameter deck
(benches/param_strongarm.sp, mismatch seed 1005) ended with "Timestep too
small" on xdet.filt1 at 1.34 us, so the calibration rows on seeds had no value
for that sample. Seeds 1001 to 1020 were then run alone: with a 1 ns step
limit seed 1017 still stopped, on pwm at 1.66 us.

## Fix

The deck sets `rshunt=1e12`, a 1 Tohm conductance from every node to ground.
With it all 20 seeds from 1001 to 1020, 1005 and 1017 among them, finish
without a step limit. On seed 1001, which finishes either way, the StrongARM
offset read 0.24316 mV without the shunt and 0.24307 mV with it.
