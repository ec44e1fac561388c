# Comparator: nMOS stage after a high common-mode stage

## Failure

Design 8 (doc/notes/comparator-delay.md) loads the second pMOS stage to a
common mode of about half the supply and follows it with an nMOS pair on an
ngate tail into a pMOS mirror, one stage fewer than design 5. On the private
testbench (schematic, 2026-12-20) it was the slowest chain tried:

| second stage common mode | t_fall ss_hot, raw | t_fall ss_cold, raw |
| --- | --- | --- |
| 0.55 V | 1104 ps | 1318 ps |
| 0.62 V | 1052 ps | 1110 ps |
| 0.55 V, nMOS pair without tail | 1086 ps | 1302 ps |

## Cause

The second stage's common mode is a resistor ratio, so it stays put over the
corners, while an nMOS device at a useful current density needs about 0.5 V of
gate-source voltage at ss_cold. With env at 0.13 V the second stage's outputs
sat at 0.52 to 0.58 V at ss_cold and the nMOS tail node at 6 to 17 mV
(operating point), so the tail was in triode and the stage starved. Without a
tail the current follows the corner instead. The larger load resistance also
doubles the second stage's lag together with its gain, because on a ramp a
single-pole stage lags by V_R C / I, so nothing is gained even where the
headroom exists.

## Fix

None. Every stage before the output stays a pMOS pair with its outputs near
0.28 V.
