# Driver edges and delay skew

## Design

The driver is two inverters at L = 0.13 um (5/30 um, then 30/44 um) after the
blanking NOR, so pwm follows the NOR output. The first stage's pMOS and the
second stage's nMOS carry the timed falling edge and are the wide ones. The falling edge of pwm is timed by
the comparator through the NOR's nMOS. The rising edge is timed by blank
falling, through the NOR's blank pMOS, which sits next to the output so that
the series node is already at vdd.

## Result

Edges bench, schematic, 2026-12-19:

| corner | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- |
| 10-90% edge, worst | 106 ps | 161 ps | 146 ps | 72 ps |
| t_rise (rst end to pwm rising), worst | 591 ps | 783 ps | 780 ps | 467 ps |
| t_fall (crossing to pwm falling), worst | 639 ps | 763 ps | 709 ps | 551 ps |
| worst skew over the periods | 50 ps | 33 ps | 90 ps | 84 ps |

## Failure: blank delay set for the plan's comparator

The pulse block first ended blank 0.21 ns after rst, as the plan's comparator
would need. With the real comparator t_fall was 0.71 ns and t_rise 0.42 ns at tt,
a skew of 0.29 ns and a constant duty term of about +4%, which left 3.2% of
error at 15% duty after calibration (pwm bench, tt). The width of the starved
device that sets the blank delay was swept on the edges bench at tt (2, 1.2 and
0.8 um gave skews of 137, 42 and 240 ps). At 1.3 um the skew is within 86 ps at
every corner, because the starved stage and the comparator's tails both follow
the bias current.

## Failure: one corner sets the blank delay

After the driver was resized for the falling edge, the rise path got slower,
and the blank delay was swept again at tt (1.6, 2 and 2.5 um gave skews of 87,
27 and 43 ps). At 2 um tt was balanced, but ss_cold read 153 ps and ff_cold
31 ps, because the difference t_rise - t_fall moves by about 165 ps over the
corners (positive at the slow corners, negative at ff_cold). The width was then
set to 2.6 um, which centres that spread, leaving 90 ps at ss_cold and 84 ps at
ff_cold. The margin to the 100 ps limit is small at both ends.
