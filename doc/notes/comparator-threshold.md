# Comparator threshold stage

## Design

The second stage balances where its output equals the gate of the pMOS mirror that feeds it. The stage after it is a half-size copy of that mirror device and of its nMOS feed, so it switches at exactly that balance, at every corner and supply.

## Failure and fix

The first version drove a plain inverter from the second-stage output. The inverter's threshold sits well away from the mirror gate voltage and moves with the corner, and the analog gain ahead of it (about 25) was too low to hide that. The static trip point, swept by DC with env at 0.20 V, moved as follows.

| corner | plain inverter | threshold copy |
| --- | --- | --- |
| ss_hot | -9.7 mV | 1.7 mV |
| ss_cold | -6.7 mV | 1.0 mV |
| tt | -4.7 mV | 0.7 mV |
| ff_cold | -1.1 mV | 0.2 mV |

The 8.6 mV spread of the plain inverter is about 4% of duty, well beyond the ±1.5% that the constant duty term may move between corners, and the early trip also made the delay look about 0.35 ns shorter than it was at ss_hot. With the threshold copy the spread is 1.6 mV on that sizing. On the sizing kept the static trip lies between -0.04 and 0.14 mV at the four corners.

The comparator that replaced this design has no threshold stage. Its output
stage is a pair into an nMOS mirror, whose switching point is the balance of
its own inputs.

Every figure in this note comes from schematic simulation (private testbenches or the project benches named above, 2026-12-19).
