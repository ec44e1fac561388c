# Detector testbench: margin of the 81% strobe

## Observation

The detector testbench drives the real driver with 81% and 79% pulses and counts a decision error when the strobe after each does not read high and low. At the ss corners it now reports one decision error, and the original latch (schematic of the first StrongARM, private run of the same testbench) reports the same error.

The filter output settled at 81% shows why. The driver delivers less duty than its input pulse, so the pwm average sits well below the nominal 81% of vdd.

| corner | filt2 settled at 81% (V) | 0.8 vdd (V) | duty seen by the detector (%) | margin_mv |
| --- | --- | --- | --- | --- |
| tt | 0.9622 | 0.960 | 80.2 | 1.3 |
| ss_hot | 0.8608 | 0.864 | 79.7 | -5.8 |
| ss_cold | 0.8613 | 0.864 | 79.8 | -5.0 |
| ff_cold | 1.0618 | 1.056 | 80.4 | 6.3 |

At tt the 50% crossings of pwm give 80.2% for an 81% input, which agrees with the filter.

## Cause and status

The input of the latch at the 81% strobe is below ref2 at both ss corners, so the latch decides correctly on what it is given. The decision_errors figure is therefore not a test of 1% resolution at those corners. The calibration loop measures the pwm average itself, so the driver's duty loss does not enter the trim result.

The testbench now prints margin_mv, the smallest latch input (filt2 - ref2) at the counted strobes, signed positive when it favours the expected decision. The decision delay is now taken from the strobe to the fall of setb or resetb, so it is found at every counted strobe whether or not high toggles.

To restore a 1% test, the counted segments must be set by the duty at pwm rather than at the driver input, for example by a first short run that measures the driver's duty loss at the corner and a second run with the pulse widths corrected.

## Fix

The testbench now drives pwm through core, as the circuit does. env is a pulse
train between 0.1 and 0.3 V through 100 ohm, the ramp pin is held at 0.2 V
through 100 ohm, blank is at vss and the bias block supplies ngate. A first
run of 490 ns measures the pwm average over 24 periods of the 81% segment,
and every pulse width moves by the shortfall (width_adjust_ps) before the main
run. The precharge now lasts 36 periods, until the bias has settled. The main
run prints the corrected average as duty_81_pct.

`make detector SPICE=build/work_runs/spice_today RUNS=build/work_runs`, frozen
netlists of commit a3a885b, schematic, 2026-12-20:

| corner | width_adjust_ps | duty_81_pct | margin_mv | decision_errors |
| --- | --- | --- | --- | --- |
| tt | 162.0 | 80.98 | 9.96 | 0 |
| ss_hot | 287.5 | 80.93 | 7.19 | 0 |
| ss_cold | 292.4 | 80.94 | 7.38 | 0 |
| ff_cold | 79.0 | 80.94 | 12.36 | 0 |

The margin at the counted strobes is now close to the 1% of vdd that the
testbench intends, less the filter's residual. The four tt seeds of the same
run decide correctly, with margins of 9.8 to 10.6 mV.
