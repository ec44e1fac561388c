# Comparator and driver speed

## Design

The comparator keeps its four-stage pMOS chain: a 96u/0.2u pair on 400 uA into rppd loads, two rppd-loaded stages, and a pair into an nMOS mirror that drives the blanking NOR. Tail current was moved from the second stage (300 to 200 uA, loads raised to 2.1 kohm to keep the common mode) to the output stage (200 to 300 uA), because the output stage current sets how fast stop leaves ground. The NOR pull-down on stop went from 3u to 6u. In the driver the devices on the timed edge were widened (xp1 15u to 30u, xn2 24u to 30u) and the output pMOS was reduced from 60u to 44u to lighten mid.

## Result

The crossing delay limit (0.6 ns at every corner, 0.55 ns at ss_hot on the schematic) is met only at ff_cold. Figures are from a private testbench (ramp at 28 mV/ns through 100 ohm with reset, env at 0.13, 0.20 and 0.27 V through 100 ohm, blank, ideal 10 uA into unit mirrors for the bias, driver into 0.5 pF), ramp crossing to pwm at 50%. The systematic offset is read on a slow triangle without mismatch, on the same testbench header.

| corner | t_fall before, env 0.20 V | t_fall, env 0.20 V | t_fall, worst env | systematic offset |
| --- | --- | --- | --- | --- |
| tt | 771 ps | 654 ps | 663 ps | -1.11 mV |
| ss_hot | 905 ps | 760 ps | 771 ps | -2.23 mV |
| ss_cold | | 720 ps | 731 ps | -1.42 mV |
| ff_cold | | 579 ps | 588 ps | -0.29 mV |

A negative systematic offset makes the comparator trip before the crossing, so part of the delay figure is offset. At ss_hot the offset was -1.24 mV before and is -2.23 mV now. With the offset taken out at 28 mV/ns the ss_hot delay went from 949 to 840 ps, so about 110 ps of the 145 ps gain is real speed.

| figure | value | test |
| --- | --- | --- |
| offset sigma, 20 seeds | 1.19 mV | offset testbench, tt |
| comparator supply current | 1.277 mA | real bias, tt, static |
| pwm fall and rise, 10 to 90% | 90 and 160 ps | private testbench, ss_hot |
| blank falling to pwm rising | 412 ps (302 ps before) | private testbench, ss_hot |
| blank falling to pwm rising | 268 ps (197 ps before) | private testbench, tt |

The rising path is slower because the driver's first nMOS now drives a wider output stage. The blanking delay must shrink by about 0.1 ns to keep the two edges matched.

## Cause

The chain is a set of single-pole stages, and on a ramp each stage lags its input by its own time constant whatever the slope. At ss_hot the three rppd-loaded stages cross zero 164, 243 and 332 ps after the ramp. In the earlier sizing their gains there were only 3.6, 1.6 and 1.8, because the output common mode must stay near 0.3 V or below for the next pMOS pair, and at 1.3 mA there is no current left to raise their bandwidth. The NOR and the driver alone take 140 ps at ss_hot on a 10 ps input edge, but 304 ps in the circuit, because stop rises slowly through the NOR threshold. The lag and the logic together leave less than 80 ps for the output stage to swing stop, against 124 ps now.

## Trials that did not help

All at ss_hot, env 0.20 V, same testbench:

| change | t_fall | reason |
| --- | --- | --- |
| mirror output inverted and buffered by a 1u/3u inverter before the NOR | 956 ps | the inverter trips near 0.3 V on a slowly falling node |
| cross-coupled nMOS load (width ratio 1.1 and 1.2, L 0.2 um) on the output pair, common-source nMOS with 40 uA pull-up | 2.0 ns | the latch devices sit near threshold at ss_hot and regenerate slowly, and the 1.5 um output device could not pull against 40 uA |
| output pair 12u/0.25u and mirror at L 0.25 um | 1089 ps | the larger gates delayed the third stage by 50 ps |
| pMOS feedback from out to stop, limited to 40 uA | 847 ps against 834 ps | the switch loads out, and 40 uA is small against the tail |
| nMOS feedback from stop into the mirror diode, limited to 30 uA | 857 ps against 849 ps, offset removed | regeneration is too weak to matter |
| third stage removed, output stage at 550 uA | 415 ps | systematic offset of -12.5 mV, 862 ps with the offset removed |
| mirror nMOS 3u instead of 4u | 742 ps | systematic offset of -2.9 mV, 845 ps with the offset removed |

The last two rows show that the raw delay can be bought with systematic offset, so every trial was judged with the offset removed.

## What would close it

The lag of the linear chain is 332 ps at ss_hot before stop can move, so the limit needs faster stages rather than a better output stage. The options are more current (bandwidth of these stages scales with tail current at fixed common mode) or a small fast input pair with an offset trim. Both change the power or the calibration and need their own review.
