# Pulse: current-starved delays

## Design

rst is the NOR of the inverted clock and a delayed copy of the clock, buffered by two inverters onto the reset switch. The delay is one current-starved inverter whose falling edge is limited by an nMOS at nbias, followed by a plain inverter that squares the edge. blank is the NAND of preb (the inverted pulse) and a copy of preb whose rising edge passes through a second starved inverter. nbias is a short nMOS diode fed by half a pgate unit (5 uA), so both delays scale with Iu like the comparator's bias.

## Failure: starved stages on the bias density

The first version starved two inverters in each path directly with devices at the pgate and ngate densities (L = 0.5 um). On the private pulse testbench (clock through 50 ohm with 50 ps edges, real bias, a 60 um nMOS gate as the rst load) the rst pulse was 0.74 ns wide at tt and 1.15 ns at ss_cold, and delta was 1.1 to 1.8 ns. Larger starve devices made both longer, not shorter. Two causes:

- At 1.25 uA/um the starve device's own drain capacitance dominates its output node, so the delay cannot drop below about 0.2 ns a stage whatever its width.
- The starve devices' gate-drain capacitance kicked the undecoupled local bias node by up to 0.15 V on every edge.

## Fix

The starve devices now mirror a dense L = 0.2 um diode (10 uA/um), nbias has a 0.1 pF MOS capacitor, and each delay is a single starved stage followed by a squaring inverter. Chains of two starved stages had given slow edges into the NOR, which then produced a mushy pulse that at ss_hot missed the third clock edge altogether.

## Result

Private ramp testbench (bias, pulse, ramp at code 30, 15 fF on blank for the comparator NOR input), schematic:

| corner | rst width (ps) | delta (ps) | blank ahead of rst (ps) |
| --- | --- | --- | --- |
| tt | 334 | 212 | 7.8 |
| ss_hot | 414 | 210 | 10.1 |
| ss_cold | 418 | 226 | 9.9 |
| ff_cold | 273 | 187 | 6.3 |

The rst width spread is 1.5 to 1 over the corners, inside the 0.25 to 0.45 ns window with 23 ps to spare at ff_cold and 32 ps at ss_cold. About half of the width is plain gate delay, which does not track the bias, so the spread cannot shrink much further in this structure.

delta is set by the width of xmb1s. The default of 6 um gives about 0.21 ns at tt. 3 um gives about 0.3 ns, and widths above 6 um buy little, because the squaring inverter and the NAND take about 0.15 ns of the total. delta for the matched rise and fall delays has to be set with the comparator in place.

At ss_hot blank covers 0.62 ns from the start of rst (width plus delta), which leaves 0.45 ns of the 1.07 ns low time at 85% duty.
