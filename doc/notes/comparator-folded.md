# Comparator: folded first stage (attempt 11)

## Design

Attempt 11 replaces design 5's three pMOS stages with a folded first stage and
two nMOS stages. It is a candidate only. The product netlists in spice/ still
hold design 5, and the candidate was run from a scratch copy of the circuit
whose configuration is signoff/scaduty.toml with the schematic pointed at that
copy and the core's layout entry removed. Nothing of it is drawn.

- The input pair (96/0.2 um, 300 uA tail) folds into nMOS sinks of 55/1.5 um
  that carry 280 uA each, close to the whole tail. nMOS common-gate devices of
  16/0.13 um carry the remaining 130 uA each up into 2.6 kohm rppd loads at
  vdd. The pair's drains then sit at a low impedance, and the stage's output
  sits 0.3 to 0.4 V below vdd, where an nMOS pair can follow.
- The common-gate devices' gate is a diode copy of them on an rppd that
  carries one unit, so the fold nodes sit at 0.27 to 0.35 V over the
  corners. The sinks mirror a reference of their own at L = 1.5 um, and the
  other tails mirror one at L = 0.5 um. Every reference takes one unit.
- Two nMOS pairs on rppd loads (180 and 230 uA tails) follow, then an nMOS
  pair into a pMOS mirror (250 uA tail) that drives sense.
- blank opens the output stage's tail through an nMOS switch and pulls sense
  high through a pMOS, so the hold does not fight the tail current. An
  inverter skewed for the falling stop drives stop, and two inverters
  (11/20 and 36/44 um) drive the gate.
- The blanking starve device in pulse.spice (xmb1s) goes from 2.6 to 6 um,
  which shortens delta from about 330 to 190 to 210 ps. The rise after blank
  is slower than design 5's because of the skewed inverter.

## Result

Runs of 2026-12-20, all on the schematic without wire loads. The
candidate's runs are `signoff sim CONFIG edges --corner
tt,ss_hot,ss_cold,ff_cold -j 3`, `offset --corner tt --samples 20`, `offset
--corner tt,ss_hot,ss_cold,ff_cold --samples 0` and `pwm --corner tt` and
`--corner ss_hot`, with CONFIG the scratch configuration above. Design 5 is
the committed spice/ run through the same configuration on the same day.
Offset-free delays add the static offset at 35.7 ps/mV.

| figure | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- |
| delay_max_ps, attempt 11 | 543 | 720 | 652 | 434 |
| delay_max_ps, design 5 | 617 | 736 | 685 | 532 |
| offset-free, attempt 11 | 542 | 708 | 640 | 439 |
| offset-free, design 5 | 655 | 817 | 732 | 545 |
| t_rise_ps, attempt 11 | 532 | 678 | 694 | 419 |
| delay_skew_ps, attempt 11 | 19 | 55 | 42 | 23 |
| delay_skew_ps, design 5 | 33 | 49 | 105 | 69 |
| edge_max_ps, attempt 11 | 93 | 142 | 129 | 62 |
| edge_max_ps, design 5 | 105 | 159 | 145 | 71 |
| start_step_mv, attempt 11 | 2.50 | 2.57 | 3.59 | 2.57 |
| start_step_mv, design 5 | 6.17 | 4.90 | 4.75 | 7.28 |
| constant_term_pct, attempt 11 | -1.05 | -0.56 | -2.32 | -1.03 |
| constant_term_pct, design 5 | -2.70 | -2.80 | -3.53 | -2.98 |
| cut_pulses, attempt 11 | 0 | 4 | 4 | 0 |
| cut_pulses, design 5 | 0 | 0 | 0 | 0 |
| static offset (mV), attempt 11 | +0.01 | +0.34 | +0.33 | -0.15 |
| static offset (mV), design 5 | -1.07 | -2.25 | -1.31 | -0.37 |

| figure | attempt 11 | design 5 |
| --- | --- | --- |
| offset sigma, 20 samples, tt | 1.57 mV | 1.19 mV |
| power at 50% duty, tt (pwm) | 1.83 mW | 1.87 mW |
| duty error, tt (pwm) | 0.52% | 1.09% |
| duty error, ss_hot (pwm) | 0.19% | 1.69% |
| bad pulses, tt and ss_hot (pwm) | 0 and 0 | 0 and 0 |
| calibration code, tt and ss_hot (pwm) | 25 and 49 | 28 and 49 |

Private testbench of doc/notes/comparator-delay.md (rows 6 onwards) without
wire loads, env 0.20 V, ss_hot, raw times after the ramp crosses env:

| node | attempt 11 | design 5 |
| --- | --- | --- |
| fold nodes, differential zero | 133 ps | |
| first stage output, differential zero | 198 ps | 160 ps |
| second stage | 261 ps | 234 ps |
| third stage | 302 ps | 318 ps |
| sense at mid-rail | 457 ps | |
| stop at mid-rail | 566 ps | 581 ps |
| pwm at mid-rail | 711 ps | 730 ps |

The candidate is faster than design 5 at every corner, by 16 ps raw and
109 ps offset-free at ss_hot, and it takes less power. It trips within
0.35 mV of env at every corner, and its pair kicks the ramp less, so the
constant duty term and the duty error drop. It is still 120 ps over the
600 ps limit at ss_hot. Its offset sigma is higher, and the edges bench
counts four cut pulses at ss_hot and at ss_cold, so it is not better than
design 5 on every row.

## Attempts

Private testbench as above, schematic, 2026-12-20. Current is the supply
current of the testbench at tt, which includes the bias block and the
driver. Design 5 draws 1.42 mA there, which is 1.87 mW on the pwm bench, so
the 1.9 mW limit leaves about 25 uA. Offset sigma is the DC trip point on 20
seeds at tt.

| attempt | change | t_fall ss_hot, raw / offset-free | t_fall ss_cold, raw / offset-free | current, tt | offset sigma |
| --- | --- | --- | --- | --- | --- |
| fc5 (start) | folded stage with an ideal cascode gate, two nMOS stages | 676 / 674 ps | 641 / 639 ps | 1.85 mA | 2.62 mV |
| 11a | fc5 at design 5's current, real cascode gate, 1 um sinks, mirrors in unit fingers | 752 / 748 ps | 719 / 713 ps | 1.43 mA | 1.53 mV |
| 11b | 11a searched within the current and offset limits, inverter and driver skewed for the falling pwm | 664 / 667 ps | 628 / 625 ps | 1.44 mA | 1.50 mV |
| 11c | 11b with the rise after blank held within reach of delta, blank opening the output tail, 1.5 um sinks on their own reference (the candidate) | 711 / 699 ps | 642 / 631 ps | 1.40 mA | 1.57 mV |
| 11b, current not limited | the search of 11b with 1.85 mA allowed | 615 / 616 ps | 570 / 567 ps | 1.72 mA | 1.58 mV |

11b is the fastest within the limits, but its rise after blank is about
300 ps too slow for any delta. A variant with its sinks near the tail current
read a crossing delay of 682 ps and a skew of 304 ps on the edges bench at
ss_hot with the 2.6 um starve device (`signoff sim CONFIG edges --corner
ss_hot`, schematic, 2026-12-20).

## Why it does not close the row

- The fold costs current. Its common-gate devices need about 130 uA each on
  top of the pair, and design 5 already sits 25 uA under the power limit, so
  the later stages get less than in fc5. Even so the fold nodes carry the
  pair's drain, the sink's drain and the cascode's source, and they lag
  about 130 ps at ss_hot against the cascode's 1/gm.
- The sinks carry almost the pair's current at a higher gm, so they add to
  the offset as much as the pair does. Long sinks restore the offset and
  cost 5 to 15 ps at ss_hot (doc/notes/comparator-fold-sinks.md).
- From the third stage's zero crossing to pwm still takes about 410 ps at
  ss_hot. Skewing the inverter and driver for the falling pwm saves about
  45 ps but slows the rise after blank, and the skew row limits how far
  delta can shrink (doc/notes/comparator-blank-tail.md).
- The search with the current limit lifted (it used 1.72 mA) reached 615 ps
  at ss_hot on the private testbench, before the rise-path limit, so 560 ps
  on the schematic is out of reach within 1.9 mW.
- The cut pulses come from timing, not from a failure of the comparator. At
  85% the crossing on the edges bench comes 139 ps later than design 5's,
  because the candidate's start step is smaller and its trip is not early,
  and the fall then lands 16 ps (ss_hot) and 9 ps (ss_cold) after the next
  blank starts. The pwm bench, which calibrates the slope, shows no bad
  pulses at ss_hot.

Design 5 stays in spice/. The candidate would need a new layout, and the
planted faults that name design 5's lines (the pair pattern in layout/core.py
and the 2.6 um starve device in pulse.spice) would need new patches.
