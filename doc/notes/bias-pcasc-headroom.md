# Bias: cascode gate headroom

## Failure

The ramp at ss_cold lost linearity at high codes. On the private ramp testbench (bias, pulse and ramp, 100 fF standing in for the comparator input) at code 63 the ramp ended 4.3 mV below the straight line through its first 5 ns, and the start step read +2.6 mV. The mirror devices of the ramp source had only 0.09 V across them at ss_cold, because the pcasc diode (1.5/0.5 um at about 8 uA) left too little room, so they ran in triode. pcasc also moved by 45 mV through each period, kicked through the drain-gate capacitance of the cascodes as the source node follows the ramp, and in triode that moved the current.

## Fix

- The pcasc diode became 1/1 um, so the mirror devices see 0.19 V at ss_cold, 0.25 V at ss_hot, 0.27 V at tt and 0.29 V at ff_cold.
- A 0.6 pF pMOS capacitor holds pcasc.
- The steering switches went from 1 to 2 um, which keeps the source node lower at the top of the ramp.

After the change the same run at ss_cold and code 63 ends 0.33 mV below the line and the start step is within the budget (see the note on the ramp start step).

Every figure in this note comes from schematic simulation (private testbenches or the project benches named above, 2026-12-19).
