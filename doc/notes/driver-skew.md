# Driver edges and delay skew

## Design

The driver is two inverters at L = 0.13 um (6/15 um, then 24/60 um) after the
blanking NOR, so pwm follows the NOR output. The falling edge of pwm is timed by
the comparator through the NOR's nMOS. The rising edge is timed by blank
falling, through the NOR's blank pMOS, which sits next to the output so that
the series node is already at vdd.

## Result

Edges bench, schematic, 2026-12-19:

| corner | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- |
| 10-90% edge, worst | 83 ps | 125 ps | 113 ps | 58 ps |
| t_rise (rst end to pwm rising) | 701 ps | 863 ps | 885 ps | 596 ps |
| worst skew over the periods | 48 ps | 59 ps | 86 ps | 42 ps |

## Failure: blank delay set for the plan's comparator

The pulse block first ended blank 0.21 ns after rst, as the plan's comparator
would need. With the real comparator t_fall was 0.71 ns and t_rise 0.42 ns at tt,
a skew of 0.29 ns and a constant duty term of about +4%, which left 3.2% of
error at 15% duty after calibration (pwm bench, tt). The width of the starved
device that sets the blank delay was swept on the edges bench at tt (2, 1.2 and
0.8 um gave skews of 137, 42 and 240 ps). At 1.3 um the skew is within 86 ps at
every corner, because the starved stage and the comparator's tails both follow
the bias current.
