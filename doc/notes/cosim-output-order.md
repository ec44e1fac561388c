# d_cosim output order

The tool notes said that ngspice's d_cosim with Icarus drops the top bit of an
output vector and shifts the rest by one node, so the first wrapper gave the
calibration logic a constant spare bit on top of its output.

A 1.6 us run of the wrapped logic alone in ngspice 45 (clock, reset and a
detector input from sources, outputs through dac_bridge) showed the opposite:
the ten listed nodes took out[9:0] one to one, most significant first, so the
spare landed on the first node and every other signal sat one node late (hold
read as trim5).

Fix: the wrapper's output is exactly {done, strobe, hold, trim[5:0]} with no
spare, listed most significant first. The same run then showed hold falling
18 cycles after reset release, strobes in the last cycle of each bit, and done
211 cycles after release.

The run simulated the RTL alone in ngspice, with no circuit.
