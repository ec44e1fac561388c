# Core at the crossed corners

## Failure

The block benches at the eight crossed corners (`make crossed`, schematic,
2026-12-20, the core without wire-load capacitors) keep bias, pulse, ramp and
detector within their rows, but core misses two rows on the edges testbench.

| crossing | delay_max_ps | start_step_mv | constant_term_pct |
| --- | --- | --- | --- |
| ss 1.32 V -40 C, wcs | 607.3 | 6.43 | -2.87 |
| ff 1.08 V 105 C, bcs | 600.2 | 6.63 | -2.86 |
| sf 1.2 V 27 C | 613.8 | 6.49 | -2.58 |
| fs 1.2 V 27 C | 619.5 | 5.92 | -2.89 |
| tt, res bcs, cap bcs | 588.2 | 6.09 | -2.84 |
| tt, res wcs, cap wcs | 643.6 | 6.21 | -2.56 |
| tt, res bcs, cap wcs | 587.6 | 5.10 | -2.30 |
| tt, res wcs, cap bcs | 644.8 | 7.31 | -3.17 |

The crossing delay is over 600 ps at six of the eight, and the constant term
is outside ±2.5% at seven. An earlier run on the schematic with its estimated
wire loads (commit a3a885b) read 610 to 670 ps and missed at all eight.

## Cause

- The comparator's tails follow ngate, which is vbot / R. A wcs resistor
  lowers their current by about 10%, and the delay rises by about 56 ps at tt
  whatever the capacitor.
- The start step is kickback from the comparator's input pair onto the ramp.
  The charge is set by the pair, so a smaller (bcs) ramp capacitor gives a
  larger step, 7.3 mV against 6.2 mV with the wcs capacitor at the same
  resistor. With res wcs and cap bcs both effects add, which makes this
  crossing the worst of all corners run so far for the constant term.

## Status

Both rows miss at the locked corners too and stay on the pending list. tt with
res wcs and cap bcs is the worst case, and no locked corner combines a high
resistor with a small capacitor. A row of the project's configuration cannot
set its own passive corner, so the case is listed on the pending list
(crossed_core) and is run by `make crossed`.
