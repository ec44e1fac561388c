# Detector: ripple on the filter output

## Observation

The filter output filt2 carries a ripple at 140 MHz of 1.09 mV peak to peak at tt and 1.90 mV at ff_cold, measured at 81% duty on the detector testbench (schematic, real driver). The target is below 1 mV. At ss_hot and ss_cold it is 0.64 and 0.67 mV.

| corner | ripple, peak to peak (mV) | residual after 31 periods (%) |
| --- | --- | --- |
| tt | 1.09 | 1.07 |
| ss_hot | 0.64 | 2.72 |
| ss_cold | 0.67 | 2.46 |
| ff_cold | 1.90 | 0.32 |

With the larger StrongARM and c2 reduced to 78 fF (see Detector: offset under mismatch), the ripple is 1.18 mV at tt, 0.72 mV at ss_hot, 0.76 mV at ss_cold and 1.97 mV at ff_cold, and the residual is 0.83, 2.09, 2.02 and 0.28%.

## Cause

With two sections the ripple scales with 1/(τ1 τ2) and the settling with the slow pole, which is at least sqrt(τ1 τ2). The sections are sized so that the slow pole is 52 ns at the wcs corners (residual 2.72% at ss_hot). Between the wcs and bcs corners each RC product moves by a factor of 1.5, and the supply is 1.32 V at ff_cold, so the ripple at ff_cold is about 1.75 times that at tt. No choice of the two time constants meets both the ripple target at ff_cold and the 3% settling at ss_hot.

## Effect and next step

The strobe is synchronous with the drive, so the ripple acts as a fixed offset at the sampling phase, at most its amplitude (0.55 mV at tt, 0.95 mV at ff_cold). This is within the 10 mV error budget but not within the ripple target. A third short section of about 5 ns after the second would cut the ripple by about four, at a settling cost of a few ns. That changes the detector structure and has not been done.
