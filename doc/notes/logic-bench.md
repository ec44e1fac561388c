# Logic bench and reset test

The command bench `logic` (`make -s -C tb`) compiles and runs two Icarus
testbenches and prints `failures` and `reset_unknowns`. It exits non-zero when a
compile or a run fails, or when either figure line is missing. Build products
go to $SIGNOFF_DIR/tb under signoff and to build/tb otherwise.

## SAR bench

tb/scaduty_cal_tb.sv runs rtl/scaduty_cal.sv around model/scaduty_model.sv in 68
searches side by side on one clock of 7.142 ns (two 3.571 ns halves at 1 ps
resolution). Each search has its own logic and model. The model reads ideal
blocks from the plusargs in tb/Makefile (no offsets, no start step, equal rise
and fall delays, the filter at its design values of 30, 240 and 30 ns), and each
search then sets the ramp slope by hierarchical assignment before the first
edge:

    S(code) = S0 (0.75 + code/128),  S0 = 0.2 V / (T (0.75 + (target + 0.5)/128))

so the duty at 0.26 V crosses 80% halfway between the target and the next code.
Searches 0 to 63 cover every target. Four more (targets 5, 28, 49 and 58) are
reset asynchronously mid-cycle after 30, 81, 124 and 200 edges of a first search,
the second of them in the strobe cycle of bit 4, and are held low for three
edges before the checked search. After done the logic's decision input is
driven from a pseudo-random sequence, so a code that is not frozen will move.

Outputs are sampled mid-cycle. Cycle n follows the n-th rising edge after rst_n
rises.

| check | expected | failures counted |
| --- | --- | --- |
| precharge | hold high in cycles 0 to 17, low from 18 on | one a search |
| warm-up | trim 100000 and no strobe in cycles 0 to 17 | one each a search |
| strobe | exactly one strobe cycle in each bit, its last (49, 81, 113, 145, 177, 209), none after 209 | one a bit, one after |
| trial code | trim equal to the SAR trial code over all 32 cycles of each bit | one a bit |
| done | rises in cycle 211 and stays high | one each |
| final code | trim equal to the target in cycle 211 | one |
| frozen | trim unchanged from cycle 210 to 251 | one |
| reset values | trim 100000, hold 1, strobe 0 and done 0 while rst_n is low | one a reset search |

Every failure prints one line naming the search. A search that does not reach
its checks counts as a failure too.

## Reset test

tb/scaduty_cal_reset_tb.sv runs the RTL alone. rst_n is low before the first
clock edge and is released mid-cycle. After a whole calibration, rst_n is pulled
low asynchronously at several phases (after done, in the synchroniser, in the
warm-up, inside a bit, in a strobe cycle), with runt pulses released before the
next edge and a train of twelve short pulses, and a second whole calibration
closes the run. The detector input is a pseudo-random known sequence. From the
first edge on, every cycle in which trim, hold, strobe or done is x or z, at any
change or at the edge that ends the cycle, is counted. The run stops with an
error if a calibration does not finish or fewer than 422 cycles were checked.

## Planted fault

tests/faults/sar_wrong_decision.patch inverts the SAR's decision, so a bit is
cleared when the average is high. Applied to a copy of the repository, the
bench reads `failures = 408`, with the final code wrong in all 68 searches.
