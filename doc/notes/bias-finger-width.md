# Bias: mirror finger width

## Failure

The first ramp trim sweep put the typical corner at code 35 and ss_hot at code 61, two codes from the top, while the spread of rppd and cap_cmim alone should leave about six codes at each end. The ramp's pMOS sources were drawn in 0.77 um fingers and the pgate master as one 8 um finger.

A DC run of the bias with three cascoded loads at pgate (one 8 um finger, ten 0.8 um fingers, one 0.8 um device) showed the narrow fingers carrying more current per um than the wide one: 13% more at tt, 11% at ss_hot and 18% at ff_cold. This is the narrow-width effect of the lv pMOS, and it changes with the corner, so it does not cancel in the trim.

## Fix

The pgate master and its copies are drawn in 0.8 um fingers (8 um as ng = 10), and the ramp units are 0.85 um fingers (0.91 um since the ramp current was raised by 7% for the comparator's load). After the change a 0.8 um finger and the 8 um master agree to within 0.1% at every corner.

Every pgate consumer should use fingers of about 0.8 um, otherwise it gets up to 18% less current per um than the contract says, and a different amount at each corner. The same holds in a smaller way for ngate, whose master is drawn in 1 um fingers; a single 2 um finger carries 8% more.

Every figure in this note comes from schematic simulation (private testbenches or the project benches named above, 2026-12-19).
