# Comparator delay

## Design

The comparator is a chain of four pMOS-input stages and the blanking NOR. The
first three stages are differential pairs into rppd loads, which put far less
capacitance on each node than MOS loads of the same matching. The fourth is a
pair into an nMOS mirror that turns the difference into one node (stop). The
tails mirror a local diode fed by two ngate units, so their gate area sits on a
local node and not on the shared pgate line.

Each resistor-loaded stage's common mode must stay near 0.3 V or below, or the
next pMOS pair loses its tail headroom at 1.08 V. That caps each stage's gain
near 4, so the chain needs three such stages before the output stage.

## Result

Crossing of env by the ramp to pwm 50% falling, edges bench with the real bias,
pulse and ramp, code set for 28 mV/ns, schematic, 2026-12-19:

| corner | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- |
| t_fall | 639 ps | 763 ps | 709 ps | 551 ps |

The limit is 600 ps at every corner, and the plan's target 550 ps at ss_hot.
The row stays open, met only at ff_cold. At ss_hot the three resistor-loaded
stages cross zero 164, 243 and 332 ps after the ramp (private bench, ideal ramp
at 28 mV/ns), and the output stage, NOR and driver take the rest. The NOR and
driver alone need 140 ps on a sharp edge but 304 ps in the circuit, because stop
rises slowly through the NOR's threshold.

## Designs tried

| # | design | t_fall, private bench, ss_hot | offset sigma, 20 seeds, tt |
| --- | --- | --- | --- |
| 1 | pair into diode and cross-coupled nMOS loads, mirrored second stage, threshold copy, NOR | 1.37 ns | 1.49 mV |
| 2 | three pMOS stages (two on rppd loads, one into a mirror), 64/0.13 um pair | 0.86 ns | not run |
| 3 | four stages as now, all L = 0.13 um, 1.2 mA of tails | 0.72 ns | 2.46 mV |
| 4 | four stages, first two at L = 0.2 um, 96/0.2 um pair, tails later moved to a local reference and trimmed to 1.27 mA | 0.84 ns | 1.17 mV |
| 5 | design 4 with 100 uA moved from the second stage to the output stage, a wider NOR pull-down and a resized driver (kept) | 0.76 ns | 1.19 mV |

Design 1 spent its time on the first-stage node, which carried about 20 um² of
L = 0.5 um load gate for offset. Design 3 was the fastest, but its offset
missed the limit. The kit's MOS mismatch holds an absolute length sigma of 2 nm
a device, so L = 0.13 um devices mismatch far more than their area suggests.
Moving the first two stages to L = 0.2 um and doubling the pair brought the
offset to 1.17 mV at the cost of 0.12 ns.

## Failure: tails on pgate

Design 4 first took its tail bias straight from pgate with about 1 mm of
L = 0.5 um gate. That put about 4 pF on pgate, which slowed the bias loop so much
that the ramp slope still rose from 21 to 35 mV/ns between 100 and 300 ns after
power-up (edges bench, tt). The slope read by the edges bench's first run was
then far too low, and it set code 63. The tails now mirror a local diode at
L = 0.25 um, and the slope is steady from 100 ns.

Design 5 and the trials around it are in doc/notes/comparator-speed.md. Each
trial there was judged with its systematic offset taken out, because a
comparator that trips a few mV early reads as faster on this row while the
calibration removes the difference.

## What would close it

The linear chain alone lags 332 ps at ss_hot, so the limit needs faster stages
rather than a better output stage: more tail current, which the power row
leaves little room for, or a small fast input pair with an offset trim. Both
change the power or the calibration and need their own review.
