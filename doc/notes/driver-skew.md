# Driver edges and delay skew

## Design

The driver is two inverters at L = 0.13 um (6/15 um, then 24/60 um) after the blanking NOR, so pwm follows the NOR output. The falling edge of pwm is timed by the comparator through the NOR's nMOS. The rising edge is timed by blank falling, through the NOR's blank pMOS, which sits next to the output so that the series node is already at vdd.

## Result

The edges testbench (real bias, pulse and ramp blocks at code 30, 0.5 pF load) gave at env = 0.20 V:

| corner | 10-90% rise | 90-10% fall | t_rise (rst end to pwm) | t_fall (crossing to pwm) | skew |
| --- | --- | --- | --- | --- | --- |
| ss_hot | 124 ps | 122 ps | 0.69 ns | 1.53 ns | 0.84 ns |
| tt | 83 ps | 79 ps | 0.55 ns | 1.21 ns | 0.65 ns |

The edges meet the 200 ps limit with margin. At ss_hot the NOR and driver take 0.33 ns from blank falling to pwm rising, and 0.35 ns from the comparator output to pwm falling on a standalone schematic testbench, so the two paths are balanced from the NOR inputs onward.

## Failure

The skew limit of 100 ps is missed by the comparator alone, whose delay the note on comparator delay explains. Ending blank 0.85 ns later would restore the balance at 50%, but at 85% duty the crossing comes only 0.35 ns before the next clock edge at ss_hot, so the next blank would still end the pulse instead of the comparator. The skew can only close once the comparator delay does.
