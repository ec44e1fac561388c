# Core layout and its wiring loads

## Design

layout/core.py draws the cell core from the kit's PCells (`make layout` writes
build/gds/core.gds, `make layout-plot` the picture doc/core_layout.png). The
drawing is of the comparator as committed at a3a885b.

- The input pair is 24 units of 8/0.2 um, 12 on each side, each with two
  fingers around its own drain. They sit in four rows of six (ABABAB, BABABA, BABABA, ABABAB, A on the
  ramp), with a dummy unit at each row end and a full dummy row above and
  below. Neighbours share their source strips. The drains leave on M3 tracks
  and are collected by two M4 straps in the middle of the array.
- Each first-stage load (2/11 um) is two 1 um stripes in parallel, in the
  order D A B B A D. The second stage's loads are drawn the same way, the
  third stage's as D A B D.
- Each pair has its own NWell tied to its tail. Every NWell has a well ring at
  its edge and a substrate ring outside it, and every resistor and nMOS area
  has a substrate ring.
- The tails and the bias diode share one vdd well across the top. The NOR and
  the driver are a pMOS row above an nMOS row with the gates linked across the
  channel. pwm leaves on a 1.6 um M3 bus. vdd and vss run on M5, with 3 um M5
  straps from the driver's source tracks.

The core is 74.5 um wide and 68.0 um tall (5066 um², signoff's core.area_um2).

## Result

Wiring capacitance from Magic's extraction (sum over every coupling of the
net), against the wire-load capacitors of the schematic at a3a885b. Run:
`signoff run` on the core with its layout, DRC clean and LVS matched,
2026-12-20, extracted layout.

| net | schematic (fF) | extracted (fF) | of which to vdd and vss (fF) | largest couplings (fF) |
| --- | --- | --- | --- | --- |
| a1r | 3 | 22.1 | 2.9 | tail1 11.9, a1e 3.3, ramp 1.9 |
| a1e | 3 | 20.4 | 1.6 | tail1 11.1, a1r 3.3, env 1.8 |
| tail1 | 8 | 58.5 | 14.7 | a1r 11.9, a1e 11.1, env 9.6 |
| ptail | 10 | 38.2 | 30.0 | tail1 3.3, tail4 2.0 |
| b2r, b2e | 2 | 6.4, 6.8 | 1.6, 1.7 | tail2 1.7 to 2.3, each other 1.5 |
| c3r, c3e | 2 | 4.7, 4.8 | 1.3, 1.0 | tail3 1.1 to 1.5, each other 1.1 |
| tail2, tail3, tail4 | 4, 3, 3 | 17.1, 12.5, 19.0 | 8.7, 7.2, 13.0 | |
| mirror | 1 | 4.2 | 2.2 | tail4 1.3 |
| stage4 | 2 | 6.0 | 3.9 | tail4 1.2 |
| nor | 1 | 1.8 | 1.0 | stop 0.6 |
| stop | 4 | 6.5 | 4.6 | mid 0.7 |
| mid | 2 | 12.3 | 10.4 | pwm 1.2 |
| pwm | 4 | 13.7 | 12.5 | mid 1.2 |

env and ramp carry 16.0 and 14.3 fF of wiring. By the M1 sidewall figure of
Magic's extraction rules, about 8 fF of each first-stage node is the coupling
between drain and source strips along the 4 um fingers, which any layout of
this pair has. The dummies put the tail node
at 211 um² of junction against 69 um² in the schematic.

Edges bench at ss_hot (`signoff sim ... edges --corner ss_hot`, 2026-12-20):

| netlist | delay_max_ps | delay_skew_ps | edge_max_ps | start_step_mv | constant_term_pct |
| --- | --- | --- | --- | --- | --- |
| extracted layout | 741.3 | 18.9 | 161.3 | 4.38 | -2.08 |
| schematic, wire loads removed | 736.3 | 49.1 | 159.3 | 4.90 | -2.80 |
| schematic with its wire loads | 766.2 | 37.0 | 160.9 | 4.99 | -2.63 |
| schematic, wire loads removed, pre_layout=0 on every MOS | 555.8 | 105.0 | 144.3 | 2.32 | -2.43 |

The offset bench at ss_hot reads -2.27 mV on the extracted layout and -2.25 mV
on the schematic without wire loads, so the layout adds no early trip.

Crossing delay (delay_max_ps) at the four corners. The extracted figures come
from the `signoff run` above, the schematic ones from `signoff sim ... edges
--schematic` on the schematic at a3a885b with and without its wire loads, all
of 2026-12-20.

| netlist | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- |
| extracted layout | 615.2 | 741.3 | 692.4 | 524.4 |
| schematic, wire loads removed | 616.9 | 736.3 | 684.8 | 532.4 |
| schematic with its wire loads | 640.8 | 766.2 | 711.4 | 552.0 |
| extracted layout, delay_skew_ps | 54.4 | 18.9 | 70.6 | 78.9 |

## Failure: the schematic counts the wiring twice

The schematic's wire loads are 3 fF on each first-stage node, and the layout
puts 20 to 22 fF there, yet at ss_hot the extracted core is 25 ps faster than
the schematic with its wire loads and only 5 ps slower than the schematic
without them. The kit's MOS model carries pre_layout=1 by default, which
lengthens the gate overlap (lov, by about 9 nm) and the charge length (dlq, by
20 to 30 nm) as an allowance for layout. The
extracted netlist sets pre_layout=0 and supplies the wiring instead. Taken
out of the schematic, that allowance is worth 180 ps at ss_hot (555.8 against
736.3 ps), about what the drawn wiring costs back.

So, for the comparator as drawn, the schematic with no wire-load capacitors
predicts the extracted crossing delay to within 8 ps at every corner, and the
wire loads of the schematic overstate it by 19 to 28 ps. A new chain should be
sized on the schematic without extra wire loads, or with loads set from the
table above and pre_layout=0 on its devices, and then checked on its
extraction.

## Second output stage, first drawing

The first drawing of the second revision's output stage (2026-12-21) put
xpd4/xpu4 in the tail row and the hold latch beside it. Its extraction was
30 ps slower than the schematic at ss_hot (788 against 758 ps), and the edges
testbench counted four cut pulses at 85% at ss_hot and at ss_cold, because the
fall then came after the next blank (`signoff run signoff/core.toml`). A
schematic run with wire capacitors added one at a time put the cost on stage4
(7.5 fF, 23 ps), out4e (5.3 fF, 10 ps), out4r (5.2 fF, 7 ps) and stop
(12.7 fF, 8 ps). The fix moved xpd4/xpu4 over xo4r next to the NOR, gave the
hold latch its own block below the NOR, and drew the timed nets at 0.2 um.
stage4 fell to 3.4 fF and stop to 8.9 fF, and the extraction came to 769 ps at
ss_hot, 11 ps above the schematic, with no cut pulse at any corner.
