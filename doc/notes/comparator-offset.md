# Comparator offset

## Design

Offset is set mainly by the first two stages. The input pair is 96/0.2 um a
device (19 um²), its rppd loads 22 um² each, and the second pair 16/0.2 um.
Every matched device is its own instance.

## Result

On 20 mismatch seeds at tt (offset bench, schematic, 2026-12-19) the offset
sigma is 1.17 mV against 2 mV, with the plan's design target at 1.5 mV.

An earlier sizing of the same chain was split by switching off the mismatch of
all but one group of devices (mm_ok = 0), on the same 20 seeds:

| devices with mismatch | sigma |
| --- | --- |
| first stage (pair and loads) | 1.30 mV |
| second stage | 0.83 mV |
| third and output stages | 1.19 mV |

## Failure: short devices

With every stage at L = 0.13 um and a 64/0.13 um pair (8.3 um², above the
plan's 8 um²), the sigma was 2.46 mV. The kit draws an absolute length
mismatch of 2 nm for each device, which is 1.5% of L at 0.13 um whatever the
width, so area alone did not set the offset. The first two stages moved to
L = 0.2 um and the pair to 19 um².

## Failure: MOS loads

The first comparator used diode and cross-coupled nMOS loads. With 0.8 um²
loads at L = 0.13 um its sigma was 4.2 mV, and the 6 um² loads that brought it to
1.5 mV made it far too slow (doc/notes/comparator-delay.md). rppd loads of
22 um² mismatch by about 0.3%, which adds only about 0.3 mV at the input.
