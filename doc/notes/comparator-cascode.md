# Comparator: common-gate cascode under the input pair

## Failure

A common-gate pMOS with its gate at vss, placed between each input device and
its rppd load, was meant to take the pair's drain junction and Miller
capacitance off the load node and to cut the kickback onto the ramp. On a
private testbench at ss_hot (28 mV/ns ramp, 14 fF of wire on each load node,
schematic, 2026-12-20) the first stage's differential output crossed zero
later, not earlier:

| first stage | zero crossing after the ramp, ss_hot |
| --- | --- |
| no cascode | 194 ps |
| 24 um cascode | 196 ps |
| 48 um cascode | 209 ps |

On the whole chain of design 9 (doc/notes/comparator-delay.md) the 48 um
cascode added 44 ps offset-free at ss_hot, and the offset sigma on 20 seeds at
tt rose from 1.49 to 1.84 mV.

## Cause

The load node loses about 39 fF of pair drain but gains the cascode's own
drain. The inner node then carries the pair's drain and the cascode's
gate-source capacitance, about 200 fF at ss_hot, against 1/gm of the cascode,
so it adds a pole of about 60 ps. Headroom is short as well. At ss_cold with
the inputs at 0.13 V and 200 uA in each side, the pair keeps 0.06, 0.09 and
0.11 V of drain-source voltage with 24, 48 and 96 um cascodes (operating
point, same date).

## Fix

None. The cascode was dropped.
