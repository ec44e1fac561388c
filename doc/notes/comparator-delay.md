# Comparator delay

## Design

This note covers the first revision. Design 5 of the table below was the
comparator until the second revision replaced its output pair, mirror and
input pair (doc/notes/comparator-regeneration.md). In design 5 three pMOS pairs drive rppd
loads, an output pair drives an nMOS mirror (stage4), and the blanking NOR
drives stop. Two inverters drive the 0.5 pF gate. Each resistor-loaded stage
keeps its output common mode near 0.28 V so that the next pMOS pair keeps its
tail headroom at 1.08 V. That holds each stage's gain near 3.5, and on a ramp
each stage lags by its own RC.

## Result

Edges bench at every corner, 2026-12-20. The schematic run is `signoff sim
signoff/scaduty.toml edges --schematic`, with the core as committed (no
wire-load capacitors, since the core is drawn). The extracted run is the same
bench on the drawn core, from the first extraction
(doc/notes/layout-wire-loads.md) of the same devices.

| figure | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- |
| t_fall (delay_max_ps), schematic | 617 ps | 736 ps | 685 ps | 532 ps |
| t_fall, extracted layout | 615 ps | 741 ps | 692 ps | 524 ps |
| t_rise_ps, schematic | 585 ps | 772 ps | 771 ps | 464 ps |
| delay_skew_ps, schematic | 33 ps | 49 ps | 105 ps | 69 ps |
| delay_skew_ps, extracted layout | 54 ps | 19 ps | 71 ps | 79 ps |
| edge_max_ps, schematic | 105 ps | 159 ps | 145 ps | 71 ps |
| start_step_mv, schematic | 6.17 mV | 4.90 mV | 4.75 mV | 7.28 mV |
| slope_mv_ns, schematic | 27.2 | 27.8 | 27.8 | 25.8 |
| constant_term_pct, schematic | -2.70% | -2.80% | -3.53% | -2.98% |
| cut_pulses, schematic | 0 | 0 | 0 | 0 |

The crossing delay limit of 600 ps is missed at every corner but ff_cold, by
141 ps at ss_hot on the extracted layout. The skew row holds on the extracted
core, where the rows are judged, but the schematic reads 105 ps at ss_cold.
The changes that the revised plan opened (designs 6 to 10) and a folded
first stage with nMOS gain stages (design 11) were simulated. None brings t_fall near
600 ps within the power limit. Design 11 is 16 ps faster than design 5 raw at
ss_hot and 109 ps faster offset-free, but its offset sigma is higher and the
edges bench counts cut pulses at 85%, so design 5 is kept and the row is
counted out of reach for this chain.

The stages pass zero at these times after the ramp crosses env (private
testbench below, with the first estimate of wire loads, env 0.20 V,
offset-free):

| node | ss_hot | ss_cold |
| --- | --- | --- |
| first stage differential zero | 245 ps | 206 ps |
| second stage | 323 ps | 284 ps |
| third stage | 412 ps | 362 ps |
| stage4 at mid-rail | 509 ps | 470 ps |
| stop (NOR) at mid-rail | 694 ps | 620 ps |
| pwm at mid-rail | 842 ps | 752 ps |

At ss_hot the offset-free times are counted from 80 ps before the raw
crossing, because the systematic offset of -2.25 mV trips the comparator that
much early. The comparator alone (stage4) therefore takes 509 ps at ss_hot and
470 ps at ss_cold against the plan's 330 ps. The NOR and the driver take
147 ps at ss_hot from a 30 ps edge on stage4 (private run), so they lose about
190 ps to its slow edge.

## Designs tried

Rows 1 to 5 are the records of 2026-12-19, with 2 to 3 fF wire loads and their
own private testbench. Rows 6 onwards come from a private testbench of
2026-12-20. It drives the core with a 28 mV/ns sawtooth through 100 ohm, env
through 100 ohm, blank from a source with 50 ps edges, and an ideal unit
current vbot / rppd into an ngate master, with env at 0.20 V. These rows carry
the first estimate of the drawn core's wiring (14 fF on each first-stage node,
5 fF on each later stage node, 4 fF on stop, 3 fF inside the driver), which
counts the wiring twice (doc/notes/core-wire-loads.md). Their ranking holds,
but their delays are about 70 ps pessimistic at ss_hot. Offset-free times add
the static trip point, read at pwm by a DC sweep. Offset sigma is the DC trip
point on 20 seeds at tt, and the current is the core's static supply current
at tt on the ideal unit current (design 5 draws 1.28 mA on the real bias).
Every figure is from the schematic.

| # | design | t_fall ss_hot, offset-free / raw | t_fall ss_cold, offset-free / raw | offset sigma, tt | current, tt |
| --- | --- | --- | --- | --- | --- |
| 1 | pair into diode and cross-coupled nMOS loads, mirrored second stage, threshold copy, NOR | 1.37 ns raw | not run | 1.49 mV | not run |
| 2 | three pMOS stages (two on rppd loads, one into a mirror), 64/0.13 um pair | 0.86 ns raw | not run | not run | not run |
| 3 | four stages as now, all L = 0.13 um, 1.2 mA of tails | 0.72 ns raw | not run | 2.46 mV | not run |
| 4 | four stages, first two at L = 0.2 um, 96/0.2 um pair, tails on a local reference | 0.84 ns raw | not run | 1.17 mV | 1.27 mA |
| 5 | design 4 with 100 uA moved to the output stage, wider NOR pull-down, resized driver (kept) | 0.76 ns raw | not run | 1.19 mV | 1.28 mA |
| 6 | design 5 without the NOR: blank holds stop high through a pMOS and opens the mirror's sink, three inverters (1.5/3, 6/12, 30/44 um) | 966 / 890 ps | 870 / 825 ps | 1.44 mV | 1.25 mA |
| 7 | design 9 with a 48 um common-gate pMOS (gate at vss) between each input device and its load | 892 / 873 ps | 800 / 777 ps | 1.84 mV | 1.25 mA |
| 8 | design 5's first stage, second stage loaded to 0.55 V common mode, nMOS pair on an ngate tail into a pMOS mirror, blank as in 6 | 1085 / 1104 ps | 1313 / 1318 ps | 1.17 mV | 0.89 mA |
| 9 | 600 uA first stage on 0.93 kohm loads, one 16/0.13 um second stage, output pair into an 8/0.2 um mirror driving stop, blank as in 6, three inverters (2.5/2, 5/15, 40/44 um) | 848 / 832 ps | 779 / 756 ps | 1.49 mV | 1.25 mA |
| 10 | design 5 with the estimated wiring, the reference for rows 6 to 9 | 887 / 806 ps | 794 / 746 ps | 1.55 mV | 1.25 mA |
| 11 | folded first stage (96/0.2 um pair into nMOS sinks and common-gate devices on rppd loads at vdd), two nMOS stages, an nMOS pair into a pMOS mirror, blank opening its tail, inverter and two-stage taper (doc/notes/comparator-folded.md; no wire loads, real benches) | 708 / 720 ps | 640 / 652 ps | 1.57 mV | 1.40 mA on this testbench, 1.83 mW on the pwm bench |

Variants of these rows, same testbench:

- Design 6 with the taper skewed for the falling pwm (2/2, 4/16, 40/48 um):
  910 / 819 ps at ss_hot.
- Design 8 at 0.62 V of common mode: 1021 / 1052 ps at ss_hot and
  1097 / 1110 ps at ss_cold. Without the nMOS tail: 1063 / 1086 ps and
  1300 / 1302 ps.
- Design 9s, design 9 with a stronger skew (4/1.5, 4/18, 48/40 um):
  808 / 778 ps at ss_hot, 740 / 713 ps at ss_cold.
- An earlier sizing of design 9s (819 ps offset-free at ss_hot) with every
  stage current scaled by 1.5 and by 2, loads scaled to keep the common mode:
  762 and 748 ps offset-free at ss_hot, with 1.5 and 1.9 mA drawn from the
  supply at tt including the driver.

Design 9 on the edges bench (`signoff sim signoff/scaduty.toml edges`, all four
corners, estimated wiring, 2026-12-20) read t_fall of 682, 835, 764 and 582 ps
at tt, ss_hot, ss_cold and ff_cold, skews of 57, 185, 192 and 43 ps, and four
cut pulses at ss_hot. Over all judged periods t_rise - t_fall spanned 235 ps,
so no blank delay brings its skew below 117 ps.

## Why the revised levers fall short

- The common-gate cascode (design 7) makes the first stage slower and leaves
  the pair 0.06 to 0.11 V of drain-source voltage at ss_cold
  (doc/notes/comparator-cascode.md).
- A high common-mode second stage with an nMOS stage after it (design 8) has no
  tail headroom at ss_cold, and its lag doubles with its gain
  (doc/notes/comparator-nmos-stage.md).
- Without the NOR (designs 6 and 9) stop rises at about 1 V/ns on the output
  pair's own gain, and the rise path after blank comes to depend on the analog
  state and on the taper's skew, which breaks the skew row
  (doc/notes/comparator-output-stage.md).
- More current helps little. Twice every stage current still leaves 748 ps
  offset-free at ss_hot.

## What would close it

Two things dominate: the first stage's lag (about 165 ps at ss_hot, set by the
96 um pair's drain and the next gate on a 1.4 kohm load) and the slow edge at
the comparator's output, which costs the NOR and driver about 190 ps over a
sharp edge. Closing 600 ps on the extracted core needs an architecture change
with its own design review, such as a regenerative output stage that blank
arms each period, or zeros that cancel the stage lags. A source-degenerated second stage
moved that stage's zero crossing 50 to 90 ps earlier in a private run, but pwm
came no earlier because the lower gain slowed the edge at stop, so it would
need the regenerative output as well. Design 11 moved the pair's drain
capacitance onto a folded low-impedance node and reached 615 ps at ss_hot on
the private testbench only with 1.72 mA, above the power limit
(doc/notes/comparator-folded.md).

At ss_hot a crossing delay near 835 ps cuts the 85% pulse on the edges bench
(design 9 cut four, a trial at 833 ps cut none). That leaves design 5 about
90 ps of room on its extraction, and any slower chain puts the pulses row at
risk.
