# Layout: notches beside via pads

## Failure

Via pads are 0.4 um squares on M2 and above. The first drawing of the input
stage joined the load resistors' heads with M2 bars 0.3 um wide, so every pad
stood 0.05 um proud of its bar. Where a pad on one bar came within a pad's
width of a pad on the neighbouring bar, or of a second pad on the same bar, the
steps left gaps of 0.02 to 0.2 um, and the kit's deck flagged them as M2.b
(4 markers at the a1r and a1e bars, then 2 after the bars were moved apart).
The same happened at the end of the pwm tracks in the driver, where three vias
into the 1.6 um pwm bus stuck out past the end of the 0.6 um track (2 markers).

## Fix

- Bars and tracks that carry pads side by side are drawn as wide as the pads
  (0.4 um), so pads never stand proud on the side that faces another wire.
- A track that ends in a row of vias runs 0.2 um past the last pad (the pwm
  tracks end 0.8 um past the bus centre line).

Runs: DRC of the drawn input stage and of the whole core in the kit's KLayout
deck through signoff, layout against the comparator as committed at a3a885b,
2026-12-20. After the fix both are clean.
