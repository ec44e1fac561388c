# Comparator delay at ss_hot

## Design

The comparator is a pMOS pair on a 500 uA tail into diode loads with a cross-coupled pair at 0.83 of the diode strength. Both load currents are mirrored onto the second-stage node, and a half-size copy of the pMOS mirror and of its nMOS feed forms a threshold stage that switches where the second-stage node equals the mirror gate. The NOR with blank follows, then the two-stage driver into 0.5 pF. Static power at tt is 1.10 mW.

## Result

The delay budget is not met. On a standalone schematic testbench (ramp rising at 28 mV/ns through 100 ohm, env through 100 ohm, 10 uA into a unit pMOS standing in for the bias, real driver into 0.5 pF) the figures at env = 0.20 V were, from the ramp crossing:

| corner | to pwm falling | to threshold-stage output | then NOR | then driver |
| --- | --- | --- | --- | --- |
| ss_hot | 1.37 ns | 1.03 ns | 0.15 ns | 0.20 ns |
| ss_cold | 1.20 ns | 0.88 ns | 0.13 ns | 0.19 ns |
| tt | 1.15 ns | 0.92 ns | 0.10 ns | 0.13 ns |
| ff_cold | 0.99 ns | 0.83 ns | 0.08 ns | 0.09 ns |

The budget is 0.2 ns to the NOR input and 0.55 ns in all. The NOR and driver together stay within their 0.35 ns. At 85% duty the crossing comes 6.37 ns after the clock edge, so with 1.37 ns of delay the comparator never fires before the next reset at ss_hot. The next blank ends the pulse instead.

The edges testbench with the real bias, pulse and ramp blocks at code 30 shows what this does to the pulse train at tt:

| env | rst end | blank end | crossing | pwm rise | pwm fall |
| --- | --- | --- | --- | --- | --- |
| 0.13 V | 0.56 ns | 0.86 ns | 1.38 ns | none | none |
| 0.20 V | 0.56 ns | 0.86 ns | 3.94 ns | 1.11 ns | 5.15 ns |
| 0.27 V | 0.56 ns | 0.86 ns | 6.61 ns | 1.07 ns | next blank |

Times are from the rising clock edge. At 15% the reset leaves the ramp at most 30 mV below env for about 1 ns, which is shorter than the comparator takes to swing back, so its output is still high when blank ends and every pulse is missing. At 85% it fires after the period has ended, so blank ends every pulse. Only the 50% segment gives a crossing delay (1.21 ns at tt).

## Cause

The ramp moves 28 mV/ns, so every stage sees a slow input and lags it by about its own gain over its gain-bandwidth. The first-stage node carries about 20 um² of L = 0.5 um gate (diode, cross-coupled device, second-stage mirror and threshold copy), which the offset needs, against 3.3 mS of pair gm at ss_hot. Once the threshold stage moves it swings from 20 to 80% in 0.17 ns, so most of the 1.03 ns is the lag of the first two stages behind the ramp.

The trade between offset and delay was measured on three sizings, each at 400 to 500 uA of tail current and within the 1.2 mW comparator budget:

| first-stage loads | pair | crossing to pwm, ss_hot | offset sigma, 20 seeds, tt |
| --- | --- | --- | --- |
| 0.8 um² at L = 0.13 um | 8.3 um² | 0.94 ns | 4.2 mV |
| 6 and 4 um² at L = 0.5 um | 8.3 um² | 1.18 ns | 2.1 mV |
| 6 and 5 um² at L = 0.5 um (kept) | 12.5 um² | 1.37 ns | 1.5 mV |

Even the fastest sizing, which misses the offset limit by a factor of two, is 0.4 ns over budget. More tail current moved the delay by about 8% per 100 uA and runs into the power budget. Stronger positive feedback in the loads raises the first-stage gain at the same capacitance, so the delay did not improve (0.91 to 0.98 ns over cross-coupled ratios of 0.5 to 0.92 on the fastest sizing, before wire loads).

## What would close it

The sizing kept here meets the offset row. Closing the delay needs a change of architecture rather than of sizes, for example an offset trim on a small fast pair (the 0.94 ns sizing with trim would still need a faster second stage), or a steeper ramp. Either change needs its own review.
