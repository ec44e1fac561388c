# Supply-step measurement: start of the judged periods

## Failure

The first supply-step measurement took done's first rise after time zero, and
started the judged periods where env first fell below 0.19 vdd after that. In the
whole sign-off run of 2026-12-19 it read a 26% duty shift at ff_cold, where the
waveforms show 49.9%, 48.8% and 49.8% at 1.32, 1.08 and 1.32 V. Two things went
wrong. done passes mid-supply during power-up, before the logic leaves its
unknown state, so the first rise came at 5 ns. And at 1.32 V the threshold
(0.251 V) sits only 9 mV below the calibration envelope of 0.26 V, which the
comparator's kickback on env crosses at every reset. The first segment then
began during calibration and averaged 80% periods with 50% ones.

## Fix

done is now taken after rst_n rises, as in the pwm measurement, and only the
periods whose mean envelope is within 2 mV of 0.20 V are judged. A test holds
80% pulses at the calibration envelope ahead of the 50% segment and fails if they
are counted. The same waveforms then read 0.74, 0.65, 1.30 and 1.11% at tt,
ss_hot, ss_cold and ff_cold.

The waveforms are from schematic simulation of the whole circuit.
