# Detector: decisions under mismatch

## Observation

On the detector testbench at tt with two mismatch samples (schematic, real driver, `--samples 2`), one sample decided high at the strobe with 79% duty after a step from 90%. The margin there is about 10.5 mV (12 mV for 1% of duty less the unsettled 0.12% of duty). The nominal corners make no wrong decision.

## Status

The first cross-coupled pair was 1 um by 0.13 um, whose mismatch alone is about 11 mV per device. It was enlarged to 2 um by 0.3 um and the input pair to 4 um by 0.5 um, and the same sample still failed. The offset source has not been isolated yet. The candidates are the remaining small devices of the latch (reset switches, tail), the mismatch of c2 against its replica under the 74 mV common-mode kickback, and the divider ratio. The next step is a slow differential ramp on this block alone over 20 seeds, to find the sigma and the device that dominates it.
