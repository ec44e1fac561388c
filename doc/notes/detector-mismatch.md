# Detector: offset under mismatch

## Observation

On the detector testbench at tt with two mismatch samples (schematic, real driver, `--samples 2`), one sample decided high at the strobe with 79% duty after a step from 90%. The nominal corners made no wrong decision.

The detector offset testbench isolates the cause. It holds pwm at a DC level through 50 ohm, steps it by 0.5 mV per strobe from 20 mV below 0.8 vdd to 20 mV above and back, with one strobe every 32 periods as in the calibration, and reads the pwm level at which the decision flips in each direction. The offset is the mean of the two flip points against 0.8 vdd, so it holds the latch, the divider and any kickback left from the previous strobe. With the first StrongARM (pair 4u/0.5u, cross-coupled pairs 2u/0.3u, tail 2u/0.13u) the offset sigma over 20 seeds at tt was 9.1 mV, from -18.8 to +14.0 mV. Nearly all of it was at the latch input, because the flip points read as filt2 - ref2 had the same sigma.

## Cause

The tail switch was strong, so the pair ran at a large overdrive during the integration phase. Its gm/I and the gain ahead of the cross-coupled pair were then low, and the cross-coupled nMOS mismatch reached the input almost undivided. A first enlargement (pair 16u/1u, cross-coupled nMOS 8u/0.5u, pMOS 4u/0.5u, tail 8u/0.13u) still gave 4.8 mV over 20 seeds. Runs with mismatch left on one group of devices at a time (`mm_ok=0` on the rest, six seeds each) split that as follows.

| devices with mismatch | offset, rms over six seeds (mV) |
| --- | --- |
| input pair | 2.3 |
| cross-coupled nMOS | 2.4 |
| cross-coupled pMOS | 0.7 |
| everything else (divider, filter, reset switches, buffers) | 0.5 |

The divider and the filter are not a significant term.

## Fix

The pair is now 32u/0.5u (16 um² per device) and the tail 2u/0.5u. The long tail limits the current, so the pair runs at low overdrive, its own current-factor and length mismatch count for less, and the cross-coupled mismatch is divided by a larger gain. The cross-coupled nMOS are 16u/0.5u and the pMOS 8u/0.5u. The reset switches were doubled to suit the larger output nodes.

The wider pair adds gate capacitance on filt2, which slowed the second filter section (residual 3.83% at ss_hot with the old c2 of 116 fF). c2 and its replica on ref2 are now 78 fF, so r2 with c2 and the latch input stays near 30 ns.

| testbench, schematic | corner | figure | before | after |
| --- | --- | --- | --- | --- |
| detector offset, 20 seeds | tt | offset sigma (mV) | 9.1 | 1.79 |
| detector offset, 20 seeds | tt | offset range (mV) | -18.8 to 14.0 | -3.2 to 3.5 |
| detector offset, 20 seeds | tt | hysteresis (mV) | within ±0.3 | within ±0.3 |
| detector | ss_hot | decide_ns | 0.61 | 1.32 |
| detector | ss_cold | decide_ns | 0.63 | 1.11 |
| detector | tt | decide_ns | | 0.78 |
| detector | ff_cold | decide_ns | | 0.48 |
| detector | tt | residual_pct | 1.08 | 0.83 |
| detector | ss_hot | residual_pct | 2.73 | 2.09 |

The delay runs from the strobe to the fall of setb or resetb. The hysteresis is below the 0.5 mV step of the testbench. Both inputs see the same pair, switch, r2 and c2, so the kickback stays common mode.

On the detector testbench at tt with four seeds, two seeds decided wrongly at the 81% strobe, where the latch input was only 0.6 and 1.0 mV. That margin is set by the driver's duty loss (see Detector testbench: margin of the 81% strobe), not by the latch, and lies within one sigma of the new offset.

With the testbench's widths now set on the pwm average (see Detector
testbench: margin of the 81% strobe), four tt seeds decide correctly,
with 9.8 to 10.6 mV at the latch input, and the offset testbench repeats
1.79 mV sigma on 20 seeds (`make detector`, frozen netlists of commit a3a885b,
schematic, 2026-12-20).
