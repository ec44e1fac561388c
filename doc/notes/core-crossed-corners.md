# Core at the crossed corners

## Failure

The block benches at the eight crossed corners (`make crossed`, frozen
netlists of commit a3a885b, schematic, 2026-12-20) keep bias, pulse, ramp and
detector within their rows, but core misses two rows on the edges testbench.

| crossing | delay_max_ps | start_step_mv | constant_term_pct |
| --- | --- | --- | --- |
| ss 1.32 V -40 C, wcs | 631.1 | 6.70 | -2.79 |
| ff 1.08 V 105 C, bcs | 623.6 | 6.70 | -2.69 |
| sf 1.2 V 27 C | 637.7 | 6.66 | -2.45 |
| fs 1.2 V 27 C | 643.5 | 6.13 | -2.78 |
| tt, res bcs, cap bcs | 611.3 | 6.27 | -2.74 |
| tt, res wcs, cap wcs | 668.6 | 6.40 | -2.43 |
| tt, res bcs, cap wcs | 610.4 | 5.26 | -2.19 |
| tt, res wcs, cap bcs | 669.9 | 7.54 | -3.06 |

The crossing delay is over 600 ps at all eight, and the constant term is
outside ±2.5% at five.

## Cause

- The comparator's tails follow ngate, which is vbot / R. A wcs resistor
  lowers their current by about 10%, and the delay rises by about 58 ps at tt
  whatever the capacitor.
- The start step is kickback from the comparator's input pair onto the ramp.
  The charge is set by the pair, so a smaller (bcs) ramp capacitor gives a
  larger step, 7.5 mV against 6.4 mV with the wcs capacitor at the same
  resistor. With res wcs and cap bcs both effects add, which makes this
  crossing the worst of all corners run so far for the constant term.

## Status

Core is being redesigned, and these are the figures of the design it
replaces. tt with res wcs and cap bcs should be kept as a corner of the edges
testbench for the crossing delay and the constant term, because no locked
corner combines a high resistor with a small capacitor.
