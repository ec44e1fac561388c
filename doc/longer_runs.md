# Longer runs

These runs cover what CI does not reach in its 30 minutes: the duty error when
the temperature moves after calibration, the trim range under mismatch, start-up
with a late clock or an early reset release, the crossed corners of the block
testbenches, and the detector testbench on corners and seeds. Each is one make
target with its own configuration in sweeps/, which CI never reads.

| target | configuration | testbenches | runs | time |
| --- | --- | --- | --- | --- |
| `make drift` | sweeps/drift.toml | pwm, held_code | 4 | 9 min on 2 cores |
| `make seeds` | sweeps/seeds.toml | pwm | 20 | 42 min on 3 cores |
| `make startup` | sweeps/startup.toml | pwm | 3 | 15 min on 1 core |
| `make crossed` | sweeps/crossed.toml | bias_loop, edges, offset, detector | 32 | 19 min on 1 core |
| `make detector` | sweeps/detector.toml | detector, detector_offset | 28 | 12 min on 2 cores |

Every target reads the block netlists from `SPICE` (default spice/), writes
under `RUNS` (default build/runs) and runs `JOBS` simulations side by side
(default 3). It ends with a table of the figures of every run, and signoff
prints its own verdict on the rows of the configuration.

We made the figures below on 2026-12-20 from the schematic, with the block
netlists of commit a3a885b copied into build/work_runs/spice_today, so that the
comparator redesign under way did not reach them. Each target was run as
`make TARGET SPICE=build/work_runs/spice_today RUNS=build/work_runs`, with the
JOBS given in the table above. The top level (spice/scaduty.spice) is not a
listed cell and was read from the working tree, where it was unchanged from
a3a885b during every run.

## Temperature drift after calibration

The pwm testbench calibrates the whole circuit at one end of the temperature
range with the logic in d_cosim. The held_code testbench then runs the circuit
at the other end with that code on the trim pins, driven through the kit's
sg13g2_buf_1 cells as in the pwm testbench. It holds 80% for 250 ns while the
bias settles and then steps through 15, 30, 50, 70 and 85% for ten periods
each, about 1.5 minutes a run. tools/held_code_post.py measures the duty per
period at 50% of vdd against (Venv - 0.1 V) / 0.2 V as the pwm testbench does,
over the last five 80% periods and the sweep. Both ends are at the ss process
and 1.08 V (the ss_cold and ss_hot corners).

| calibrated at | code | run at | duty error | 15% | 30% | 50% | 70% | 80% | 85% |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold | 46 | ss_cold | 1.84% | 13.16 | 28.83 | 49.71 | 70.40 | 80.61 | 85.33 |
| ss_cold | 46 | ss_hot | 2.41% | 13.83 | 29.69 | 50.74 | 71.83 | 82.41 | 86.26 |
| ss_hot | 49 | ss_hot | 1.51% | 13.49 | 29.02 | 49.63 | 70.25 | 80.61 | 85.40 |
| ss_hot | 49 | ss_cold | 2.20% | 12.81 | 28.15 | 48.59 | 68.87 | 78.85 | 83.90 |

The level columns are mean duties in percent. The worst duty error with the
code held at the other end is 2.41%, at ss_hot with the code found at -40 C,
against the 4% limit. No run had a bad pulse.

The worst level is 80%, not 85% as the plan expected, because the 85% pulses
at ss_hot are cut by the next blank. The held_code testbench prints the mean
delay from the ramp crossing to the pwm fall at each level (fall_delay_85_ps
and so on) and the latest pwm fall after the next blank has risen
(fall_after_blank_ps).

| run | fall_delay_70_ps | fall_delay_80_ps | fall_delay_85_ps | fall_after_blank_ps |
| --- | --- | --- | --- | --- |
| code 46 at ss_hot | 769.6 | 772.1 | 654.2 | 230.0 |
| code 49 at ss_cold | 711.9 | 714.9 | 717.8 | 70.1 |

With the code found at -40 C the ramp reaches the 85% envelope just before the
clock edge, and the next blank ends the pulse 118 ps before the comparator
would. That is 1.6% of duty, which keeps the 85%
error at 1.26%. Without the cut it would be about 2.9%, still within the
limit. At ss_cold the 85% fall keeps the comparator's delay, although it also
comes after blank has risen. A model that takes the duty from the ramp alone
will not show this cut.

## Trim range on mismatch seeds

The pwm testbench runs on ten fixed mismatch seeds at ss_hot and at ff_cold,
the corners that land nearest the ends of the trim range without mismatch
(codes 49 and 10). The code must stay at least 3 from each end (3 to 60).

| seed | ss_hot code | ss_hot duty error | ff_cold code | ff_cold duty error | ff_cold bad pulses |
| --- | --- | --- | --- | --- | --- |
| 1 | 54 | 0.52% | 14 | 0.52% | 0 |
| 2 | 46 | 1.58% | 7 | 0.79% | 0 |
| 3 | 49 | 1.60% | 11 | 0.58% | 0 |
| 4 | 48 | 1.83% | 8 | 1.32% | 0 |
| 5 | 53 | 0.51% | 12 | 1.12% | 0 |
| 6 | 47 | 2.08% | 9 | 1.28% | 0 |
| 7 | 48 | 2.24% | 9 | 1.03% | 0 |
| 8 | 48 | 1.35% | 7 | 0.73% | 0 |
| 9 | 51 | 1.67% | 12 | 0.87% | 0 |
| 10 | 49 | 2.59% | 12 | 1.45% | 2 |

Every code lies between 7 and 54, so the trim range holds on all 20 seeds with
at least 7 codes to the bottom and 9 to the top. Over these seeds the code
spreads by 2.6 codes sigma at ss_hot and 2.4 at ff_cold, which agrees with the
plan's estimate of about ±7 codes at three sigma. No ss_hot seed had a bad
pulse, and every duty error is within the 4% limit, the worst being 2.59% at
ss_hot seed 10.

ff_cold seed 10 is a listed miss of the pulses row: two bad pulses in the
period where the envelope steps from 30 to 50%. The testbench's envelope step
lands inside that period and climbs faster than the ramp, so the comparator
crosses twice (see pwm testbench: envelope step inside a period). The same
seed with every step moved inside the reset, run by hand from the same run
folder, has no bad pulse.

## Late clock and early reset release

Two start-up cases run the pwm testbench at tt against a normal run. The clock
must run from before rst_n rises until done, so these cases show what a part
does when that rule is broken.

| case | clock starts | rst_n rises | final code | normal code | calibration time | duty error |
| --- | --- | --- | --- | --- | --- | --- |
| normal | 30 ns | 100 ns | 29 | 29 | 1.502 us | 1.03% |
| clock 200 ns late | 300 ns | 100 ns | 29 | 29 | 1.700 us | 1.03% |
| release while the bias settles | 20 ns | 25 ns | 29 | 29 | 1.502 us | 1.03% |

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
| sf | 72.1 | 7.58 | 44.4 | 150.0 | 10.20 | 10.01 |
| fs | 74.3 | 7.35 | 45.7 | 153.9 | 10.22 | 10.35 |
| tt_res_bcs_cap_bcs | 68.3 | 8.61 | 44.6 | 143.9 | 11.34 | 11.26 |
| tt_res_wcs_cap_wcs | 77.7 | 6.56 | 45.6 | 159.4 | 9.28 | 9.30 |
| tt_res_bcs_cap_wcs | 73.6 | 7.14 | 44.6 | 144.9 | 11.34 | 11.26 |
| tt_res_wcs_cap_bcs | 72.3 | 7.90 | 45.6 | 159.4 | 9.28 | 9.30 |

Pulse, ramp and core (edges): crossing delay at most 600 ps, skew at most
100 ps, edges at most 200 ps, constant term within ±2.5%, no cut pulse.

| crossing | delay_max_ps | delay_skew_ps | edge_max_ps | start_step_mv | constant_term_pct | cut_pulses | trim code |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ss_1v32_cold | 631.1 missed | 44.7 | 98.1 | 6.70 | -2.79 missed | 0 | 54 |
| ff_1v08_hot | 623.6 missed | 59.7 | 109.1 | 6.70 | -2.69 missed | 0 | 9 |
| sf | 637.7 missed | 70.4 | 98.9 | 6.66 | -2.45 | 0 | 32 |
| fs | 643.5 missed | 25.1 | 113.4 | 6.13 | -2.78 missed | 0 | 30 |
| tt_res_bcs_cap_bcs | 611.3 missed | 37.9 | 106.2 | 6.27 | -2.74 missed | 0 | 8 |
| tt_res_wcs_cap_wcs | 668.6 missed | 58.5 | 106.2 | 6.40 | -2.43 | 0 | 56 |
| tt_res_bcs_cap_wcs | 610.4 missed | 37.2 | 106.2 | 5.26 | -2.19 | 0 | 26 |
| tt_res_wcs_cap_bcs | 669.9 missed | 59.6 | 106.2 | 7.54 | -3.06 missed | 0 | 33 |

The trim code is the edges testbench's own, set for 28 mV/ns.

Core alone (offset): no row at a single corner. The trip points were found at
every crossing.

| crossing | offset_mv | hysteresis_mv |
| --- | --- | --- |
| ss_1v32_cold | -0.59 | 0.16 |
| ff_1v08_hot | -1.90 | 0.15 |
| sf | -1.22 | 0.16 |
| fs | -0.97 | 0.16 |
| tt_res_bcs_cap_bcs | -1.39 | 0.16 |
| tt_res_wcs_cap_wcs | -0.84 | 0.16 |
| tt_res_bcs_cap_wcs | -1.39 | 0.16 |
| tt_res_wcs_cap_bcs | -0.84 | 0.16 |

Detector (detector): no wrong decision. The plan's targets, 3% residual and
1 mV ripple, are printed but gate nothing.

| crossing | decision_errors | residual_pct | ripple_mv | margin_mv | decide_ns |
| --- | --- | --- | --- | --- | --- |
| ss_1v32_cold | 0 | 1.99 | 0.89 | 9.92 | 0.66 |
| ff_1v08_hot | 0 | 0.36 | 1.49 above target | 10.05 | 0.88 |
| sf | 0 | 0.81 | 1.16 above target | 10.36 | 0.76 |
| fs | 0 | 0.82 | 1.16 above target | 9.78 | 0.75 |
| tt_res_bcs_cap_bcs | 0 | 0.23 | 1.75 above target | 10.84 | 0.74 |
| tt_res_wcs_cap_wcs | 0 | 1.97 | 0.79 | 9.01 | 0.76 |
| tt_res_bcs_cap_wcs | 0 | 0.67 | 1.28 above target | 10.05 | 0.75 |
| tt_res_wcs_cap_bcs | 0 | 0.87 | 1.09 above target | 10.41 | 0.75 |

Bias, pulse, ramp and detector keep their rows at every crossing, so none of
them was changed. Core misses the crossing delay at all eight crossings and the
constant term at five, which Core at the crossed corners explains. The worst
case for both is tt with res wcs and cap bcs (669.9 ps, -3.06%), which no
locked corner covers, and it should become a corner of the edges rows in the
project's own configuration. The bias loop's lowest phase margin (61.6 deg) and
DC gain (37.1 dB) are at ff 1.08 V 105 C, below every locked corner (67.3 deg
at ss_hot), which makes it the candidate corner for the stability row.

## Detector testbench

The detector testbench now drives pwm through core, as the circuit does (see
Detector testbench: margin of the 81% strobe). A first run sets every pulse
width so that the pwm average in the 81% segment is 81% of vdd, so the counted
strobes test 1% of resolution at every corner.

| run | decision_errors | residual_pct | ripple_mv | margin_mv | decide_ns | width_adjust_ps | duty_81_pct |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0 | 0.82 | 1.15 | 9.96 | 0.75 | 162.0 | 80.98 |
| ss_hot | 0 | 2.05 | 0.69 | 7.19 | 1.31 | 287.5 | 80.93 |
| ss_cold | 0 | 1.99 | 0.73 | 7.38 | 1.08 | 292.4 | 80.94 |
| ff_cold | 0 | 0.28 | 1.95 | 12.36 | 0.47 | 79.0 | 80.94 |
| tt seed 1 | 0 | 0.80 | 1.15 | 10.31 | 0.75 | 170.8 | 81.02 |
| tt seed 2 | 0 | 0.81 | 1.15 | 10.15 | 0.80 | 165.6 | 81.03 |
| tt seed 3 | 0 | 0.81 | 1.16 | 10.61 | 0.76 | 166.7 | 81.00 |
| tt seed 4 | 0 | 0.82 | 1.14 | 9.78 | 0.78 | 168.1 | 81.06 |

The detector offset testbench on 20 seeds at tt gives offset_mv from -3.25 to
+3.50 mV with 1.79 mV sigma, and hysteresis within ±0.28 mV, which repeats the
earlier result.

The ripple is still above the 1 mV target at tt (1.15 mV) and ff_cold
(1.95 mV), and at five of the eight crossings, so that item stays open. The
mismatch item holds on these runs: no corner or seed decides wrongly, and the
smallest margin on the seeds is 9.8 mV, five times the offset sigma.
