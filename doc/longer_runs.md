# Longer runs

These runs cover what CI does not reach in its 30 minutes: the duty error when
the temperature moves after calibration, the trim range under mismatch, start-up
with a late clock or an early reset release, the crossed corners of the block
testbenches, and the detector testbench on corners and seeds. Each is one make
target with its own configuration in sweeps/, which CI never reads.

| target | configuration | testbenches | runs | time |
| --- | --- | --- | --- | --- |
| `make drift` | sweeps/drift.toml | pwm, held_code | 4 | 9 min on 2 cores |
| `make seeds` | sweeps/seeds.toml | pwm, core extracted | 30 | 64 min on 7 cores |
| `make startup` | sweeps/startup.toml | pwm | 3 | 15 min on 1 core |
| `make crossed` | sweeps/crossed.toml | bias_loop, edges, offset, detector | 32 | 9 min on 5 cores |
| `make detector` | sweeps/detector.toml | detector, detector_offset | 28 | 12 min on 2 cores |
| `make vbot` | sweeps/vbot.toml | pwm, edges, core extracted | 16 | 29 min on 4 cores for the pwm runs |
| `make env` | sweeps/env.toml | pwm, core extracted | 12 | 92 min on 2 cores |

Every target reads the block netlists from `SPICE` (default spice/), writes
under `RUNS` (default build/runs) and runs `JOBS` simulations side by side
(default 3). It ends with a table of the figures of every run, and signoff
prints its own verdict on the rows of the configuration.

The drift and crossed-corner figures below were made on 2026-12-21 with the
circuits of commit dda72b9, which has the comparator's second output stage
(doc/notes/comparator-regeneration.md). The seeds, vbot and env targets ran on
the same circuits, partly on dda72b9 and partly on commit 19851c4, as each
section says. The startup and detector targets ran again on commit 7ca4411
(same circuits), as their sections say.
Except in the seeds, vbot and env runs the core is simulated from its
schematic here. With the second output stage its extraction is 11 ps slower
than the schematic in the crossing delay at ss_hot. The design-5 figures of
the whole-circuit testbenches ran at a relative tolerance of 1e-4. The decks
have since moved to 1e-3, which moves the duty by less than 0.1%
(doc/notes/whole-circuit-tolerance.md), and the runs of dda72b9 use the decks
as committed.

## Temperature drift after calibration

The pwm testbench calibrates the whole circuit at one end of the temperature
range with the logic in d_cosim. The held_code testbench then runs the circuit
at the other end with that code on the trim pins, driven through the kit's
sg13g2_buf_1 cells as in the pwm testbench. It holds 80% for about 250 ns while
the bias settles and then steps through 15, 30, 50, 70 and 85% for ten periods
each, about 1.5 minutes a run. tools/held_code_post.py measures the duty per
period at 50% of vdd against (Venv - 0.1 V) / 0.2 V as the pwm testbench does,
over the last five 80% periods and the sweep. Both ends are at the ss process
and 1.08 V (the ss_cold and ss_hot corners). The table was recorded when the
held_code deck still ramped the supply from 0 V and held 80% for about 250 ns.
The deck now starts from the operating point and holds 80% for 14 periods
(doc/notes/bench-run-time.md), which moved the duties at tt by at most 0.03%,
and `make drift` was not run again.

| calibrated at | code | run at | duty error | 15% | 30% | 50% | 70% | 80% | 85% |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold | 43 | ss_cold | 0.64% | 14.88 | 30.08 | 50.37 | 70.60 | 80.47 | 85.37 |
| ss_cold | 43 | ss_hot | 1.99% | 15.04 | 30.59 | 51.24 | 71.75 | 81.98 | 86.58 |
| ss_hot | 46 | ss_hot | 0.32% | 14.68 | 29.85 | 50.13 | 70.22 | 80.21 | 85.18 |
| ss_hot | 46 | ss_cold | 1.43% | 14.55 | 29.34 | 49.23 | 68.99 | 78.73 | 83.60 |

These come from `make drift RUNS=/tmp/w14/longer JOBS=2` on commit dda72b9's
circuits, 2026-12-21. The level columns are mean duties in percent. The worst
duty error with the code held at the other end is 1.99%, at ss_hot with the
code found at -40 C, against the 4% limit. No run had a bad pulse. With design
5 of the comparator the same run gave 2.31%.

The plan expected the worst error at 85% with the code found at -40 C. In that
case the 85% pulses at ss_hot are ended by the next blank. The held_code
testbench prints the mean delay from the ramp crossing to the pwm fall at each
level and the latest pwm fall after the next blank has risen.

| run | fall_delay_70_ps | fall_delay_80_ps | fall_delay_85_ps | fall_after_blank_ps |
| --- | --- | --- | --- | --- |
| code 43 at ss_hot | 756.4 | 763.0 | 713.7 | 222.6 |
| code 46 at ss_cold | 709.4 | 710.2 | 711.9 | 6.5 |

With the code found at -40 C the ramp reaches the 85% envelope just before the
clock edge, and the next blank ends the pulse about 50 ps before the
comparator would. The 85% level still reads 86.58%, above its ideal. A model
that takes the duty from the ramp alone will not show this cut.

## Trim range and pulse timing on mismatch seeds

The pwm testbench runs on ten fixed mismatch seeds at ss_hot and at ff_cold,
the corners that land nearest the ends of the trim range without mismatch,
and at ss_cold, where the pulse block's starved delays spread most. The code
must stay at least 3 from each end (3 to 60), and the duty error within 4% on
every seed. The rise is the mean delay from the rising clock edge to the pwm
rise over the periods judged after calibration.

With the second output stage the target was run on commit 19851c4, whose
circuits are those of dda72b9, as `signoff sim sweeps/seeds.toml pwm -j 4 -D
spice=spice` for ss_hot and ss_cold (stopped once it reached ff_cold) and
`signoff sim sweeps/seeds.toml pwm --corner ff_cold -j 2 -D spice=spice` for
ff_cold, core extracted, 2026-12-21. In that run only seeds 1 to 4 gave
figures at ff_cold: seeds 5 and 6 ended after about 20 minutes without a
waveform, while up to ten other pwm runs shared the machine, and seeds 7 to 10
were stopped. The sweep gives each pwm run 20 minutes, and a run at ff_cold
takes about 16.5 minutes with five runs on eight cores, so the limit is the
likely cause. All ten ff_cold seeds were then run again as `signoff sim
sweeps/seeds.toml pwm --corner ff_cold -j 5 -D spice=spice` on commit 7ca4411
(same circuits), core extracted, on an otherwise idle machine (2026-12-21):
every run ended, and seeds 1 to 4 repeat the first run's figures to the
printed digit.

Every duty error is within 1.08% and no seed had a bad pulse. No 85% level is
clipped, the lowest reading 85.02% (ss_cold seed 1). Codes lie between 41 and
49 at ss_hot and between 37 and 47 at ss_cold, but at ff_cold between 1 and 8,
and three of the ten ff_cold seeds (2, 4 and 8, codes 1, 2 and 2) come within
the three codes kept at the bottom of the trim range, so the sweep's
trim_margin_seeds row misses there. The trim range is no longer centred
(doc/notes/ramp-slope.md, signoff/pending trim_margin_seeds). The rise after
the edge lies within 1477 to 1536 ps at the slow corners and 882 to 919 ps at
ff_cold.

| corner | seed | code | duty error | 15% | 85% | rise after the edge |
| --- | --- | --- | --- | --- | --- | --- |
| ss_hot | 1 | 49 | 0.39% | 15.23% | 85.32% | 1536 ps |
| ss_hot | 2 | 41 | 0.71% | 14.98% | 85.65% | 1495 ps |
| ss_hot | 3 | 43 | 1.06% | 14.10% | 86.02% | 1509 ps |
| ss_hot | 4 | 42 | 0.96% | 14.30% | 85.91% | 1526 ps |
| ss_hot | 5 | 45 | 0.70% | 14.68% | 85.68% | 1536 ps |
| ss_hot | 6 | 44 | 0.44% | 14.59% | 85.39% | 1509 ps |
| ss_hot | 7 | 45 | 0.58% | 14.44% | 85.34% | 1517 ps |
| ss_hot | 8 | 44 | 0.33% | 15.21% | 85.25% | 1516 ps |
| ss_hot | 9 | 45 | 1.08% | 13.92% | 85.82% | 1528 ps |
| ss_hot | 10 | 46 | 0.68% | 15.04% | 85.64% | 1521 ps |
| ss_cold | 1 | 47 | 0.29% | 15.17% | 85.02% | 1525 ps |
| ss_cold | 2 | 37 | 0.44% | 14.84% | 85.39% | 1477 ps |
| ss_cold | 3 | 41 | 0.93% | 14.31% | 85.83% | 1492 ps |
| ss_cold | 4 | 40 | 0.64% | 14.44% | 85.57% | 1514 ps |
| ss_cold | 5 | 43 | 0.40% | 14.86% | 85.33% | 1529 ps |
| ss_cold | 6 | 41 | 0.65% | 14.43% | 85.38% | 1497 ps |
| ss_cold | 7 | 42 | 0.49% | 14.95% | 85.41% | 1495 ps |
| ss_cold | 8 | 40 | 0.69% | 15.18% | 85.56% | 1497 ps |
| ss_cold | 9 | 43 | 0.95% | 14.11% | 85.55% | 1512 ps |
| ss_cold | 10 | 43 | 0.60% | 14.76% | 85.44% | 1511 ps |
| ff_cold | 1 | 8 | 0.95% | 15.67% | 85.34% | 919 ps |
| ff_cold | 2 | 1 | 0.94% | 15.02% | 85.62% | 882 ps |
| ff_cold | 3 | 4 | 0.71% | 14.76% | 85.20% | 899 ps |
| ff_cold | 4 | 2 | 0.75% | 14.62% | 85.43% | 912 ps |
| ff_cold | 5 | 5 | 0.63% | 15.13% | 85.31% | 918 ps |
| ff_cold | 6 | 4 | 0.70% | 15.03% | 85.29% | 902 ps |
| ff_cold | 7 | 4 | 1.06% | 15.18% | 85.56% | 901 ps |
| ff_cold | 8 | 2 | 0.94% | 15.44% | 85.45% | 901 ps |
| ff_cold | 9 | 4 | 1.03% | 14.20% | 85.91% | 914 ps |
| ff_cold | 10 | 5 | 0.83% | 15.04% | 85.23% | 914 ps |

The table below is the earlier run with design 5 of the comparator.

These figures come from `make seeds RUNS=build/final JOBS=7` on a clean clone
of commit e7bc450, which moved the pulse block to matched starve units
(doc/notes/pulse-mismatch.md), with the core extracted, 2026-12-21. It took
64 minutes. The 15% and 85% columns are the mean duty at those levels.

| corner | seed | code | duty error | 15% | 85% | rise after the edge |
| --- | --- | --- | --- | --- | --- | --- |
| ss_hot | 1 | 52 | 1.01% | 14.00% | 85.43% | 1545 ps |
| ss_hot | 2 | 44 | 1.66% | 13.36% | 85.57% | 1510 ps |
| ss_hot | 3 | 50 | 1.45% | 13.58% | 85.10% | 1525 ps |
| ss_hot | 4 | 49 | 0.96% | 14.05% | 85.61% | 1543 ps |
| ss_hot | 5 | 48 | 1.90% | 13.11% | 85.68% | 1548 ps |
| ss_hot | 6 | 48 | 1.85% | 13.16% | 85.05% | 1530 ps |
| ss_hot | 7 | 52 | 0.78% | 15.05% | 85.50% | 1545 ps |
| ss_hot | 8 | 48 | 0.78% | 14.26% | 85.22% | 1512 ps |
| ss_hot | 9 | 51 | 1.07% | 13.95% | 85.60% | 1542 ps |
| ss_hot | 10 | 49 | 1.07% | 13.94% | 85.59% | 1535 ps |
| ss_cold | 1 | 51 | 1.23% | 13.79% | 85.22% | 1536 ps |
| ss_cold | 2 | 40 | 1.58% | 13.43% | 85.40% | 1494 ps |
| ss_cold | 3 | 47 | 1.53% | 13.48% | 85.17% | 1507 ps |
| ss_cold | 4 | 45 | 1.26% | 13.77% | 85.61% | 1531 ps |
| ss_cold | 5 | 46 | 2.00% | 13.00% | 85.43% | 1542 ps |
| ss_cold | 6 | 44 | 2.20% | 12.81% | 85.56% | 1520 ps |
| ss_cold | 7 | 48 | 0.52% | 14.48% | 85.41% | 1528 ps |
| ss_cold | 8 | 44 | 1.19% | 13.82% | 85.57% | 1497 ps |
| ss_cold | 9 | 48 | 1.32% | 13.71% | 85.63% | 1529 ps |
| ss_cold | 10 | 46 | 1.18% | 13.82% | 85.80% | 1523 ps |
| ff_cold | 1 | 12 | 1.07% | 14.70% | 86.05% | 944 ps |
| ff_cold | 2 | 5 | 0.94% | 14.06% | 85.54% | 910 ps |
| ff_cold | 3 | 10 | 0.63% | 14.37% | 85.00% | 922 ps |
| ff_cold | 4 | 8 | 0.85% | 14.64% | 85.67% | 939 ps |
| ff_cold | 5 | 9 | 1.17% | 13.83% | 85.45% | 946 ps |
| ff_cold | 6 | 9 | 0.93% | 14.09% | 85.49% | 934 ps |
| ff_cold | 7 | 11 | 0.68% | 15.55% | 85.17% | 936 ps |
| ff_cold | 8 | 7 | 0.62% | 14.52% | 85.39% | 921 ps |
| ff_cold | 9 | 12 | 0.44% | 14.59% | 85.03% | 941 ps |
| ff_cold | 10 | 9 | 1.26% | 14.48% | 86.20% | 937 ps |

Every code lies between 5 and 52, so the trim range holds on all 30 seeds with
at least 5 codes to the bottom (ff_cold seed 2) and 8 to the top. No seed had
a bad pulse, and every duty error is within the 4% limit, the worst being
2.20% at ss_cold seed 6, where the 15% level reads 12.81%. No 85% level is
clipped: the lowest reads 85.00% (ff_cold seed 3). The rise after the edge
spreads by 13.9, 16.3 and 11.6 ps sigma at ss_hot, ss_cold and ff_cold
(1494 to 1542 ps at ss_cold).

This target was not run at ss_cold on the earlier pulse block. On these
seeds at ss_cold its pulse testbench put the rise 1415 to 1858 ps after the
edge (128 ps sigma, doc/notes/pulse-mismatch.md). The earlier run of this
target at ss_hot and ff_cold, on that pulse block and the schematic core,
gave codes of 7 to 54 and duty errors of at most 2.77%, with no bad pulse.

## Late clock and early reset release

Two start-up cases run the pwm testbench at tt against a normal run. The clock
must run from before rst_n rises until done, so these cases show what a part
does when that rule is broken.

With the comparator's second revision (`make startup JOBS=3`, all blocks from
their schematics, commit 7ca4411, whose circuits are those of dda72b9,
2026-12-21):

| case | clock starts | rst_n rises | final code | normal code | calibration time | duty error |
| --- | --- | --- | --- | --- | --- | --- |
| normal | 30 ns | 100 ns | 24 | 24 | 1.502 us | 0.88% |
| clock 200 ns late | 300 ns | 100 ns | 24 | 24 | 1.700 us | 0.87% |
| release while the bias settles | 20 ns | 25 ns | 24 | 24 | 1.502 us | 0.89% |

With design 5 of the comparator (2026-12-20) the same cases gave code 28 in
all three, calibration times of 1.502, 1.700 and 1.502 us and a duty error of
1.09% in each.

In the third case rst_n rises as soon as the supply ramp ends, about 120 ns
before the bias unit current is within 1% (144 to 159 ns on bias_loop at the
typical-MOS crossings below). Both cases end at the normal code. The late
clock only adds its 200 ns to the calibration time, which then misses the
1.6 us limit, as it must for a part held without a clock.

## Crossed corners

Each block testbench runs once at eight crossings that the ranges allow but
the locked corners do not visit. The table marks a missed row with "missed".

| crossing | process | vdd | temp | res, cap |
| --- | --- | --- | --- | --- |
| ss_1v32_cold | ss | 1.32 V | -40 C | wcs, wcs |
| ff_1v08_hot | ff | 1.08 V | 105 C | bcs, bcs |
| sf | sf | 1.2 V | 27 C | typical |
| fs | fs | 1.2 V | 27 C | typical |
| tt_res_bcs_cap_bcs | tt | 1.2 V | 27 C | bcs, bcs |
| tt_res_wcs_cap_wcs | tt | 1.2 V | 27 C | wcs, wcs |
| tt_res_bcs_cap_wcs | tt | 1.2 V | 27 C | bcs, wcs |
| tt_res_wcs_cap_bcs | tt | 1.2 V | 27 C | wcs, bcs |

Bias (bias_loop): phase margin at least 45 deg. startup_ns is the time after
which the unit current stays within 1% of its final value.

| crossing | phase margin (deg) | unity gain (MHz) | DC loop gain (dB) | startup_ns | pMOS unit (uA) | nMOS unit (uA) |
| --- | --- | --- | --- | --- | --- | --- |
| ss_1v32_cold | 87.8 | 10.0 | 48.7 | 131.9 | 9.36 | 8.91 |
| ff_1v08_hot | 61.6 | 5.79 | 37.1 | 163.9 | 11.24 | 11.68 |
| sf | 72.2 | 7.58 | 44.4 | 150.0 | 10.20 | 10.01 |
| fs | 74.3 | 7.35 | 45.7 | 153.9 | 10.22 | 10.35 |
| tt_res_bcs_cap_bcs | 68.3 | 8.61 | 44.6 | 143.9 | 11.34 | 11.26 |
| tt_res_wcs_cap_wcs | 77.7 | 6.56 | 45.6 | 159.4 | 9.28 | 9.30 |
| tt_res_bcs_cap_wcs | 73.6 | 7.14 | 44.6 | 144.9 | 11.34 | 11.26 |
| tt_res_wcs_cap_bcs | 72.3 | 7.90 | 45.6 | 159.4 | 9.28 | 9.30 |

Pulse, ramp and core (edges): crossing delay at most 600 ps, skew at most
100 ps, edges at most 200 ps, constant term within ±2.5%, no cut pulse.

| crossing | delay_max_ps | delay_skew_ps | edge_max_ps | start_step_mv | constant_term_pct | cut_pulses | trim code |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ss_1v32_cold | 590.7 | 14.3 | 97.6 | 1.06 | -0.74 | 0 | 48 |
| ff_1v08_hot | 590.9 | 79.1 | 108.0 | 2.52 | 0.26 | 0 | 5 |
| sf | 596.4 | 59.9 | 98.5 | 1.17 | 0.53 | 0 | 27 |
| fs | 599.8 | 32.0 | 112.9 | 1.89 | -0.72 | 0 | 25 |
| tt_res_bcs_cap_bcs | 576.3 | 47.6 | 105.7 | 1.75 | -0.41 | 0 | 4 |
| tt_res_wcs_cap_wcs | 619.6 missed | 44.1 | 105.6 | 1.27 | -0.16 | 0 | 49 |
| tt_res_bcs_cap_wcs | 575.9 | 47.3 | 105.7 | 1.10 | 0.31 | 0 | 22 |
| tt_res_wcs_cap_bcs | 620.1 missed | 44.3 | 105.6 | 1.97 | -0.57 | 0 | 27 |

The trim code is the edges testbench's own, set for 28 mV/ns.

Core alone (offset): no row at a single corner. The trip points were found at
every crossing. trip_spread_mv is the spread of the two trips, most of which
is the comparator's delay on the 200 ns triangle.

| crossing | offset_mv | trip_spread_mv |
| --- | --- | --- |
| ss_1v32_cold | 0.02 | 0.60 |
| ff_1v08_hot | -0.40 | 0.66 |
| sf | -0.04 | 0.67 |
| fs | -0.04 | 0.64 |
| tt_res_bcs_cap_bcs | -0.01 | 0.66 |
| tt_res_wcs_cap_wcs | -0.06 | 0.64 |
| tt_res_bcs_cap_wcs | -0.01 | 0.66 |
| tt_res_wcs_cap_bcs | -0.06 | 0.64 |

Detector (detector): no wrong decision. The plan's targets, 3% residual and
1 mV ripple, are printed but gate nothing.

| crossing | decision_errors | residual_pct | ripple_mv | margin_mv | decide_ns |
| --- | --- | --- | --- | --- | --- |
| ss_1v32_cold | 0 | 1.98 | 0.90 | 9.69 | 0.66 |
| ff_1v08_hot | 0 | 0.35 | 1.50 above target | 9.97 | 0.87 |
| sf | 0 | 0.80 | 1.16 above target | 10.47 | 0.76 |
| fs | 0 | 0.81 | 1.15 above target | 10.37 | 0.75 |
| tt_res_bcs_cap_bcs | 0 | 0.22 | 1.74 above target | 11.13 | 0.75 |
| tt_res_wcs_cap_wcs | 0 | 1.99 | 0.79 | 8.73 | 0.76 |
| tt_res_bcs_cap_wcs | 0 | 0.67 | 1.28 above target | 10.66 | 0.75 |
| tt_res_wcs_cap_bcs | 0 | 0.88 | 1.08 above target | 10.27 | 0.75 |

Bias, pulse, ramp and detector keep their rows at every crossing. These figures
come from `make crossed RUNS=/tmp/w14/longer JOBS=3` on commit dda72b9's
circuits (schematic, 2026-12-21). Core misses only the crossing delay, at the
two crossings with res wcs and typical MOS (620.1 ps worst, with cap bcs),
which no locked corner covers. With design 5 it missed the crossing delay at
six crossings and the constant term at ff 1.08 V 105 C (-2.55%). The constant
term now lies within -0.74 to +0.53% at every crossing, and the comparator's
static offset within -0.40 to +0.02 mV. A row of the project's configuration
cannot choose its own passive corner, so the crossing-delay case is listed on
the pending list (crossed_core). The bias loop's lowest phase margin (61.6
deg) and DC gain (37.1 dB) are at ff 1.08 V 105 C, below every locked corner
(67.3 deg at ss_hot), so that crossing is a row of the project's configuration
(bias_stability_fast_hot).

The detector testbench now pulses blank for 0.3 ns as each period starts,
because the comparator holds each trip until blank
(doc/notes/comparator-hold.md). Its crossed-corner figures above are from that
testbench. The table below was made before that change.

## Detector testbench

The detector testbench now drives pwm through core, as the circuit does (see
Detector testbench: margin of the 81% strobe). A first run sets every pulse
width so that the pwm average in the 81% segment is 81% of vdd, so the counted
strobes test 1% of resolution at every corner.

These figures come from `make detector JOBS=4` on commit 7ca4411, whose
circuits are those of dda72b9 with the comparator's second revision, all
blocks from their schematics, 2026-12-21.

| run | decision_errors | residual_pct | ripple_mv | margin_mv | decide_ns | width_adjust_ps | duty_81_pct |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0 | 0.81 | 1.16 | 10.40 | 0.75 | 188.0 | 80.96 |
| ss_hot | 0 | 2.04 | 0.68 | 7.65 | 1.32 | 289.9 | 81.08 |
| ss_cold | 0 | 1.98 | 0.72 | 7.73 | 1.09 | 291.7 | 81.13 |
| ff_cold | 0 | 0.27 | 1.95 | 12.27 | 0.47 | 129.1 | 81.00 |
| tt seed 1 | 0 | 0.81 | 1.16 | 10.39 | 0.76 | 190.1 | 80.99 |
| tt seed 2 | 0 | 0.81 | 1.16 | 10.37 | 0.78 | 199.1 | 80.98 |
| tt seed 3 | 0 | 0.80 | 1.16 | 10.36 | 0.75 | 165.6 | 80.98 |
| tt seed 4 | 0 | 0.81 | 1.15 | 10.32 | 0.74 | 179.2 | 80.99 |

The detector offset testbench on 20 seeds at tt gives offset_mv from -3.25 to
+3.50 mV with 1.79 mV sigma, and hysteresis within ±0.28 mV, as with design 5.

With design 5 of the comparator (2026-12-20) the same runs gave ripple of 1.16
and 1.96 mV at tt and ff_cold, margins of 7.44 to 12.07 mV at the corners and
9.76 to 10.39 mV on the seeds, and pulse-width adjustments of 74 to 285 ps
(129 to 292 ps now).

The ripple is still above the 1 mV target at tt (1.16 mV) and ff_cold
(1.95 mV), so that item stays open. The mismatch item holds on these runs: no
corner or seed decides wrongly, and the smallest margin on the seeds is
10.32 mV, five times the offset sigma.

## Source impedance of vbot

The pwm and edges testbenches feed vbot through 20 ohm. `make vbot` runs both
at the four locked corners with 100 and 200 ohm instead, with the core
extracted. On commit dda72b9's circuits the pwm testbench ran at 100 ohm on
2026-12-21 (`signoff sim sweeps/vbot.toml pwm --corner
tt_100ohm,ss_hot_100ohm,ss_cold_100ohm,ff_cold_100ohm -j 2`), and at 200 ohm
and the edges testbench at both on the same circuits later that day (`signoff
sim sweeps/vbot.toml pwm --corner
tt_200ohm,ss_hot_200ohm,ss_cold_200ohm,ff_cold_200ohm -j 2` and `signoff sim
sweeps/vbot.toml edges -j 2`, commit 19851c4).

| run | duty_error_pct | bad_pulses | cal_code | constant_term_pct | start_step_mv |
| --- | --- | --- | --- | --- | --- |
| tt, 100 ohm | 0.95 | 0 | 20 | 1.638 | -1.803 |
| ss_hot, 100 ohm | 0.98 | 0 | 40 | 0.853 | -0.849 |
| ss_cold, 100 ohm | 0.70 | 0 | 38 | 0.689 | -1.513 |
| ff_cold, 100 ohm | 1.09 | 0 | 3 | 2.132 | -2.645 |
| tt, 200 ohm | 0.915 | 0 | 14 | 1.496 | -1.638 |
| ss_hot, 200 ohm | 2.264 | 0 | 33 | 0.448 | 1.086 |
| ss_cold, 200 ohm | 2.329 | 0 | 30 | -0.311 | 1.11 |
| ff_cold, 200 ohm | 2.16 | 0 | 0 | 1.957 | -2.464 |

The constant term and start step come from the edges testbench, which sets
its own code from a slope trial (code 0 at ff_cold at both impedances).
vbot rises by the sink current times the source resistance, 3.3 to 3.6 mV at
100 ohm. That raises the bias current (vbot over the bias resistor), which
lowers the codes, and it lifts the ramp's bottom against the envelope, which
calibration removes only at 80%. At 200 ohm every duty error holds, but the
code reaches 0 at ff_cold, the end of the trim range. The source impedance of
vbot must therefore stay at or below 100 ohm, where b is at most +2.13%
(ff_cold) against the project's 2.5% row. With design 5 (2026-12-20) the same
target gave at most 2.58% at 100 ohm, and at 200 ohm 4.10% at ss_hot, 4.66% at
ss_cold and code 0 at ff_cold.

## Source impedance of env

The pwm testbench feeds env through 100 ohm. `make env` runs it at the four
locked corners with 600, 800 and 1000 ohm instead, with the core extracted.

With design 5 (commit 8269fee, `make env RUNS=/tmp/wB/runs JOBS=2`, 92
minutes, 2026-12-21) every corner held at 800 ohm (worst 2.99% at ss_hot), and
at 1 kohm ss_hot missed with 4.06%. In every run the worst level was 15%,
which read low.

On commit dda72b9's circuits the 800 ohm corners were run first (`signoff sim
sweeps/env.toml pwm --corner tt_800ohm,ss_hot_800ohm,ss_cold_800ohm,ff_cold_800ohm
-j 2`, 2026-12-21). The 1 kohm corners and the same corners at 2 and 4 kohm
followed on commit 19851c4, whose circuits are the same (`--corner
tt_1000ohm,ss_hot_1000ohm,ss_cold_1000ohm,ff_cold_1000ohm`, alone and with
`--at renv=2000` and `--at renv=4000`, 2026-12-21).

| run | duty_error_pct | bad_pulses | cal_code | 15% | 85% |
| --- | --- | --- | --- | --- | --- |
| tt, 800 ohm | 0.72 | 0 | 24 | 15.44 | 85.24 |
| ss_hot, 800 ohm | 0.65 | 0 | 46 | 14.95 | 85.61 |
| ss_cold, 800 ohm | 0.75 | 0 | 43 | 15.18 | 85.65 |
| ff_cold, 800 ohm | 0.54 | 0 | 5 | 15.08 | 85.04 |
| tt, 1 kohm | 0.80 | 0 | 24 | 15.40 | 85.33 |
| ss_hot, 1 kohm | 0.71 | 0 | 46 | 14.76 | 85.68 |
| ss_cold, 1 kohm | 0.35 | 0 | 44 | 14.98 | 85.12 |
| ff_cold, 1 kohm | 0.59 | 0 | 5 | 15.06 | 85.13 |
| tt, 2 kohm | 2.34 | 0 | 25 | 12.67 | 85.03 |
| ss_hot, 2 kohm | 2.98 | 0 | 48 | 12.06 | 85.00 |
| ss_cold, 2 kohm | 3.01 | 0 | 45 | 12.05 | 85.13 |
| ff_cold, 2 kohm | 4.13 | 0 | 6 | 10.87 | 84.61 |

At 4 kohm pwm_post found no settled 15% level at any corner (nor 50% at
ss_cold), so those runs give no duty error and count as failed. At 2 kohm
ff_cold misses with 4.13%. The 15% level reads low. At 100 ohm the edges
testbench puts env back within 1 mV of its level 35 to 84 ps after rst ends
(datasheet, env). If that recovery scales with the source resistance, at
2 kohm it reaches the 15% crossing, about 1 ns after rst ends, which would
pull that crossing early. env itself was not probed at 2 kohm. The largest env source impedance that holds at every corner is therefore
1 kohm, with at most 0.80%.
