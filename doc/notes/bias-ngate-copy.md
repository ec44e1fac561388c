# Bias: ngate master current

## Failure

In the first version the ngate diode (2 um, L = 0.5 um) was fed by a plain pMOS copy of pgate, left without a cascode so that it could not lock up with pcasc at power-up. On the private DC testbench an nMOS unit at ngate with 0.5 V across it carried 13.9 uA at tt and 16.9 uA at ff_cold against 10.7 and 11.9 uA in a cascoded pMOS unit. The copy sat at 0.8 V drain-source voltage against about 0.2 V in the master, and L = 0.5 um devices have a large channel-length modulation.

## Fix

pcasc now comes from a pMOS diode with its own rppd to vss, so it exists as soon as the supply does and does not depend on the loop. The ngate copy is cascoded from pcasc like every other pgate consumer. In the bias_loop testbench a cascoded pMOS unit and the nMOS master now carry the same current to within 0.5%.

The nMOS side still has the usual drain-voltage dependence. An nMOS unit at ngate carries about 20% more than the master when it has 0.8 V across it instead of the diode's 0.4 V, so ngate consumers should either cascode or sit near 0.4 V.

Every figure in this note comes from schematic simulation (private testbenches or the project benches named above, 2026-12-19).
