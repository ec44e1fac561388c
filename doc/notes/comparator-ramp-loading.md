# Comparator load on the ramp

## Design

The ramp pin drives the gate of a 96 um wide input device whose source is the common tail node, which follows the ramp at about half its rate. Its gate capacitance is therefore part of the ramp capacitance, and its share changes with the current the device carries.

## Result

The edges testbench at tt, code 30 and env = 0.20 V was run twice: once as written, and once as a trial with the comparator's ramp pin fed from the ramp node through an ideal unity buffer. The ramp above vbot after the end of rst read as follows.

| time after rst end | comparator connected | comparator buffered |
| --- | --- | --- |
| 0.5 ns | 19.5 mV | 17.8 mV |
| 1.0 ns | 34.3 mV | 33.7 mV |
| 2.0 ns | 62.5 mV | 64.8 mV |
| slope, 1 to 2 ns | 28.2 mV/ns | 31.1 mV/ns |
| intercept at rst end | 6.1 mV | 2.5 mV |

The pair lowers the slope by about 9%, which the trim absorbs, and adds about 3.6 mV to the start step as extrapolated from 1 to 2 ns. That is more than the ±1.5 mV allowed for the start step, and it comes from the comparator rather than from the reset switch. A smaller pair would reduce it but costs offset, as the note on comparator offset shows.

With the present comparator (96/0.2 um pair) the edges bench reads a start step
of 4.7 to 6.7 mV over the four corners (2026-12-19), against 0.3 to 0.8 mV for
the ramp with a 100 fF stand-in. The step grows with env, since the pair's
tail node has further to recover after each reset. It stays open in
signoff/pending.

Every figure in this note comes from schematic simulation (private testbenches or the project benches named above, 2026-12-19).
