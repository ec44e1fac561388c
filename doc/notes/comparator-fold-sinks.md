# Comparator: sinks of the folded stage

## Failure

Two failures of the folded candidate (doc/notes/comparator-folded.md) came
from its nMOS sinks.

- Offset. fc5 had 50/0.5 um sinks on the tails' reference. Its DC trip point
  on 20 seeds at tt had a sigma of 2.62 mV. With mismatch on one group of
  devices at a time (10 seeds each) the sinks alone gave 1.73 mV, the pair
  0.93 mV, the common-gate devices 0.61 mV and the second stage 0.83 mV.
  Private testbench of doc/notes/comparator-delay.md, schematic, 2026-12-20.
- Kickback and recovery. A sizing with 250 uA sinks under a 300 uA tail read
  a start step at 85% of 5.5 mV at ss_hot and 7.3 mV at ss_cold, a constant
  term of -4.6% at ss_cold and four cut pulses at each ss corner (`signoff
  sim CONFIG edges`, schematic, 2026-12-20, CONFIG as in the candidate's
  note). With 300 uA sinks under a 425 uA tail, one fold node rose from
  0.32 V to 0.67 V when the ramp stood 170 mV above env (operating point,
  ss_hot), and at 15% the first stage recovered only 50 ps after blank ended
  (private testbench, ss_hot).

## Cause

- A sink's share of the offset is its gm over the pair's gm times its own
  threshold mismatch. The sinks carry half the tail plus the cascode current
  at an overdrive that the 0.3 V fold node keeps low, so their gm is as large
  as the pair's, and nMOS match worse than pMOS (3.9 against 2.2 mV um).
- A sink that carries less than the whole tail cannot hold its fold node
  when the pair switches fully. The node climbs to the tail, the pair device
  enters triode, and on reset the node swings back through the pair's
  gate-drain capacitance into the ramp and recovers slowly.

## Fix

- The sinks are 55/1.5 um (82 um2) and mirror a reference of their own at
  L = 1.5 um, and the cascode gate's rppd lifts the fold nodes to 0.27 to
  0.35 V to keep them in saturation. Offset sigma is 1.57 mV on 20 samples (`signoff
  sim CONFIG offset --corner tt --samples 20`, schematic, 2026-12-20). The
  longer sinks cost 5 to 15 ps at ss_hot on the private testbench.
- The sinks carry close to the whole tail (280 uA each against 300 uA at
  tt). The start step stays at 2.5 to 3.6 mV and the constant term within
  -2.4% at every corner (edges bench, same date).
