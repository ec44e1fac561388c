# Ramp: slope against trim code

## Design

The ramp source is a cascoded pMOS mirror of pgate in 0.85 um fingers at L = 0.5 um. 24 units are always on (96 LSB), and bits 5 to 2 switch 8, 4, 2 and 1 units. Bits 1 and 0 are stacks of two and four unit fingers, which keeps one finger geometry throughout. A bit switches its cascode gate between pcasc and vdd, so no switch sits in the current path. I0 was chosen so that the typical corner needs code 30 with 100 fF standing in for the comparator input and its wire.

## Result

Slope in mV/ns, private ramp testbench (bias, pulse and ramp, clock at 140 MHz through 50 ohm, vbot through 20 ohm), schematic, measured between 1 and 5 ns after the end of rst:

| corner | code 0 | code 16 | code 30 | code 48 | code 63 | code for 28 mV/ns |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 21.34 | 24.89 | 27.98 | 31.97 | 35.26 | 30.1 |
| ss_hot | 17.69 | 20.63 | 23.19 | 26.48 | 29.20 | 56.4 |
| ss_cold | 18.12 | 21.13 | 23.75 | 27.13 | 29.91 | 52.7 |
| ff_cold | 25.94 | 30.26 | 34.01 | 38.88 | 42.86 | 7.6 |

ff_cold lands 7.6 codes from the bottom and ss_hot 6.6 from the top, before the constant duty term moves the codes. Code 63 gives 1.65 times the slope of code 0 at every corner (design 1.656).

Linearity at ss_cold, code 63, with a 10 ns clock so the ramp passes 0.34 V: the slope between 0.30 and 0.34 V is 0.5% below the slope between 0.13 and 0.17 V. Within the 140 MHz period the ramp stays within 0.12 mV of its straight line at every corner and code.

The reset switch time constant, read from the discharge 80 to 120 ps after rst rises, is 17 to 20 ps at tt, 35 to 41 ps at ss_hot, 31 to 38 ps at ss_cold and 16 to 19 ps at ff_cold. It includes the tail of the gate's rising edge, so R_on C itself is lower.

## Mismatch

On 20 mismatch seeds at tt (bias_loop testbench) the bias OTA offset has 0.80 mV sigma, which is 0.8% of Iu or about one code. A cascoded pMOS unit at pgate spreads by 1.9% sigma, so the master-to-unit mirror mismatch adds about 1.7% on its own. The ramp source is 25 to 40 units, so its own share is smaller than a single unit's, but the master is a single 4 um² unit and its mismatch goes straight into the ramp current.

## Failure: centred on the stand-in load

With the real comparator connected, the edges bench's first run put tt at code
39 and ss_cold above code 63, where the slope at code 63 was 27.8 mV/ns against
28 mV/ns (edges, schematic, 2026-12-19). The comparator's 96/0.2 um pair loads
the ramp more than the 100 fF stand-in. The unit fingers went from 0.85 to
0.91 um, which raises I0 by 7% and keeps the DAC law. The pwm bench then
calibrated to codes 29, 49, 46 and 10 at tt, ss_hot, ss_cold and ff_cold.

## Failure: off centre after the second output stage

With the comparator's second revision the pwm bench calibrates to codes 23, 46,
43 and 4 at tt, ss_hot, ss_cold and ff_cold (core extracted, check of commit
dda72b9). On its ten mismatch seeds at ff_cold `make seeds` found codes 1 to
8, three of them (1, 2 and 2) inside the three codes that the trim range keeps
at each end, while ss_hot reached 49 (doc/longer_runs.md, commits 19851c4 and
7ca4411, 2026-12-21). The 64/0.2 um
input pair loads the ramp less than the 96/0.2 um pair that the fingers were
sized for, and the constant term b, which calibration at 80% folds into the
slope, moved from about -2% to within 0.4%. Both lower the codes; their shares
were not separated.

The fix is not made yet. Scaling I0 down by 5% (unit fingers of 0.865 um
instead of 0.91 um, the DAC law kept) would move the seeds' codes to about 6
to 57, six codes from each end. This was worked out
from the duty law, D proportional to 1 / (0.75 + code / 128), and was not
simulated. It changes every code and the constant term's balance, so it needs
the whole check and the seeds again. The item stays in signoff/pending as
trim_margin_seeds.
