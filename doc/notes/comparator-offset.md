# Comparator offset

## Design

The pair is 12.5 um² a device, the diode loads 6 um² and the cross-coupled devices 5 um², all as separate instances. The cross-coupled pair raises the first-stage gain, so the second-stage mirrors add little and the threshold stage nothing. The offset testbench holds env at 0.20 V, sweeps the other input from 0.18 to 0.22 V and back over 3.2 us, and reads both trip points.

## Result

On 20 mismatch seeds at tt the offset sigma is 1.49 mV (limit 2 mV, design target 1.5 mV), with offsets from -2.3 to 2.6 mV and 0.25 mV of hysteresis from the sweep rate. An earlier run against a previous version of the bias block gave 1.40 mV on the same seeds, so the figure moves by about 0.1 mV with the seeds' draw.

A DC run that shifts each device's gate by 1 mV, weighted by 2.2 mV·um (pMOS) and 3.9 mV·um (nMOS), predicted 1.43 mV and agrees with the seeds. Its split at tt:

| devices | input-referred sigma |
| --- | --- |
| input pair | 0.88 mV |
| diode loads | 0.75 mV |
| cross-coupled loads | 0.73 mV |
| second-stage nMOS mirrors | 0.38 mV |
| second-stage pMOS mirror | 0.19 mV |
| threshold stage and NOR | below 0.01 mV |

## Failure and fix

The fastest sizing tried had 0.8 um² loads at L = 0.13 um and gave 4.2 mV sigma on the same 20 seeds, because each load's mismatch reaches the input at nearly the ratio of its gm to the pair's. Loads of 6 um² with a 4 um² cross-coupled pair brought it to 2.1 mV. The kept sizing adds pair area and a 4 um² pMOS mirror at L = 0.25 um for 1.5 mV. Each step cost delay, which the note on comparator delay tabulates.
