# Layout: spacing between guard rings

## Design

Every block of the core has its own rings. A pMOS block sits in its own NWell
with an n+ well ring at the edge of its device area, and a p+ substrate ring
0.84 um outside the NWell ring, so that two NWells on different nets are at
least 1.8 um apart (NW.b1). An nMOS or resistor block has a substrate ring
only. Blocks are placed with a fixed gap between their outer rings.

## Failure

With a 0.3 um gap between the outer rings of neighbouring blocks, the pSD that
encloses each p+ ring by 0.03 um left only 0.24 um between the two rings'
implants, against 0.31 um for pSD.b (22 markers along every pair of facing
rings). The driver's pMOS and nMOS blocks were 0.3 um apart for the same
reason (1 marker).

## Fix

The gap between blocks is 0.4 um (0.34 um between implants), and the driver's
rows are 10.28 um apart. Neighbouring substrate rings are joined in M1 across
the gap, or by via stacks to the vss rail, so no ring relies on the substrate
for its connection to vss.

Runs: DRC of the whole core in the kit's KLayout deck through signoff, layout
against the comparator as committed at a3a885b, 2026-12-20. Clean after the
fix.
