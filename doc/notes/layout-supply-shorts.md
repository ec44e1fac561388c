# Layout: shorts to the supplies

## Failure: vdd label on a substrate ring

The first LVS run of the whole core reported vdd and vss shorted. The vdd text
had been placed on the outer ring of the tail row, which is its p+ substrate
ring and so vss. The well ring is the inner one.

## Failure: via stacks across crossing wires

The vss rail is on M5, over the substrate rings between the pairs and the tail
row, and reaches the rings through stacks of vias from M1 to M5 every 2.5 um.
Each stack has a pad on every metal. The first runs shorted blank, then ptail,
stage4 and mid to vss (LVS: 20 nets in the layout against 23 in the
schematic), because stacks landed where other wires cross the same ring:

- the reference's ptail riser on M3, at the left end of the tail row,
- the stage4 wire on M4 from the output stage to the NOR, which runs along the
  rings in the channel between the driver's rows,
- the driver's gate links and the stop and mid wires on M2 in that channel.

## Fix

- Supply text is placed on the M5 rails only.
- A row of stacks skips the x of every wire that crosses its ring, and ends
  1 um short of the stage4 wire.
- The driver's pMOS substrate ring joins the nMOS ring below it in M1 at both
  ends instead of through stacks, since the channel between them carries the
  gate links.

Runs: LVS of the whole core through signoff (Magic extraction and netgen)
against the comparator as committed at a3a885b with its wire-load capacitors
removed, 2026-12-20. The core matches after the fix.
