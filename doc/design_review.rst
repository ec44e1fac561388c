Design review
=============

The architecture was reviewed before any design work by reviewers who had only
the requirements and the plan. Each finding below comes with a failing case that
was worked by hand, the fix that went into the plan, and the bench or run that
covers it. A second round of cases followed the first circuits.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A delay in series with the blanking input lets the comparator recover
       before blank arrives, so pwm pulses for 0.1 to 0.2 ns inside its low
       time at ss_hot, 50 to 85% duty.
     - blocks pulses and skew
     - blank = rst OR delayed rst, so only the end of blanking is delayed.
       blank leaves at least 0.15 ns of the 1.07 ns low time at 85%.
     - pwm bench, bad_pulses at every corner; edges bench at 85%
   * - 2
     - The NOR and an even chain into 0.5 pF take 0.35 to 0.39 ns at the slow
       corner, and a comparator sized for offset another 0.43 ns, about 0.7 ns
       against the 0.6 ns limit.
     - blocks crossing delay
     - NOR and chain budgeted at 0.35 ns, comparator at 0.2 ns with up to
       1.2 mW, a clamped low-gain first stage, and the comparator proven at
       ss_hot before the rest.
     - edges bench, delay_max_ps at every corner
   * - 3
     - Resistor and capacitor spread plus the resistor's temperature
       coefficient need 0.80 to 1.23 times the typical current. With typical
       at code 28 and the constant term moving by 3%, ff_cold falls below
       code 0 or ss_hot reaches 62 to 63.
     - blocks calibration code
     - Typical centred at code 30, cascoded ramp source, constant term held
       within 1.5% between corners, bias OTA offset 1 mV sigma. A
       clock-switched capacitor bias is the fallback.
     - pwm bench, cal_code at every corner
   * - 4
     - The ramp current through a 50 to 100 ohm reset switch and the residual
       charge injection leave a start step of 2.5 to 6 mV, and the plan had
       its sign wrong in the duty equation.
     - eats the margin at 15%
     - Ramp current steered into vbot during reset, start step budgeted as a
       signed term and subtracted in the duty equation.
     - edges bench, start_step_mv at every corner
   * - 5
     - Two 35 ns sections with R2 = 4 R1 leave 3.8% of a code step (6.9% at
       the wcs corners) at the strobe, about two thirds of a step at bit 4.
     - eats gain margin
     - Sections of about 30 ns with R2 at least 8 R1, strobe in the last
       cycle of each bit.
     - detector bench at every corner
   * - 6
     - A sigma from 20 seeds spreads by about 16%, so a design at exactly
       2.0 mV fails the offset row about half the time.
     - eats offset margin
     - Design target 1.5 mV, pair at least 8 um² a device, loads 6 um².
     - offset bench on 20 seeds
   * - 7
     - A clock that starts late, or a bias still settling at reset release,
       leaves the filter far from its average at the first strobe, and a wrong
       first bit leaves the code up to 5 off.
     - minor at the corners, gross for a part that is hit
     - Precharge held by the synchronised reset and through 16 cycles of
       warm-up, which brings calibration to 211 cycles (1.507 us).
     - ``make startup``: the clock 200 ns late and rst_n released while the
       bias settles both end at the normal code (doc/longer_runs.md)

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With typical at code 30, ss_hot needs code 59. Bias OTA and comparator
       offset (1.4% of current together) and the allowed 1.5% shift of the
       constant term can push a mismatched ss_hot part to code 63.
     - blocks calibration code on seeds
     - No change needed. On ten mismatch seeds at ss_hot and ten at ff_cold
       the code stays between 7 and 54, at least 7 codes from either end. The
       clock-switched capacitor bias stays the fallback. The model's seeds
       must still carry bias, mirror, comparator and latch mismatch.
     - ``make seeds`` (doc/longer_runs.md); pwm bench, cal_code at every
       corner
   * - 2
     - A bump after the fall that stays below 50% leaves one edge pair per
       period and both rails reached, so the first definition of a bad pulse
       missed it.
     - hides a runt on every period
     - A period is good only when pwm goes low, through the middle, high,
       through the middle and low again, exactly once. Any other excursion
       more than 10% of vdd from a rail is a bad pulse.
     - pwm bench, bad_pulses; measurement tests with a runt and a dip
   * - 3
     - Calibrated at -40 C and run at 105 C, the rppd drift of 2.5% moves 85%
       duty by 2.1%, and with the search step and the latch error the error
       reaches about 5%.
     - blocks duty error over temperature
     - No change needed. With the code found at one end of the range held at
       the other (ss, 1.08 V), the worst duty error is 2.31%, against 4%.
     - ``make drift`` (doc/longer_runs.md); a drift row of the model is to
       follow with the model

Third round
-----------

The third round reviewed the revision of the comparator chain, the drawn core
and the drift run after the first circuits.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - At ss_hot the comparator is near 840 ps once its -2.23 mV systematic
       offset is taken out. Removing the NOR, a little more current and a
       smaller pair land near 600 ps on the schematic, not below.
     - blocks crossing delay
     - The chain itself was opened: a common-gate pMOS under the pair, a
       high common-mode stage with an nMOS stage after it, blank inside the
       output stage with a fan-out 4 taper, more current, and a folded first
       stage with nMOS gain stages. None met 600 ps within the power limit,
       so design 5 is kept and the row stays open with its records.
     - designs 6 to 11 in doc/notes/comparator-delay.md and
       comparator-folded.md; edges bench at every corner, extracted
   * - 9
     - The pair with its dummies and the interdigitated loads add about
       14 fF to each first-stage node, which eats the 80 ps left for
       extraction.
     - eats extraction margin
     - The first extraction set the room. The kit's MOS model already
       carries a layout allowance (pre_layout), so the extracted core came
       within 8 ps of the schematic without wire loads at every corner. The
       core's schematic lost its wire loads.
     - doc/notes/layout-wire-loads.md; edges bench on the schematic and on
       the extracted core
   * - 10
     - A whole-circuit calibration and a run with the code held at the other
       temperature take about 13 minutes a corner, beyond the CI budget.
     - eats CI time
     - The drift runs on transistors as a make target at the ss supply, and
       becomes a row of the model in CI once the model exists.
     - ``make drift`` (doc/longer_runs.md); model drift row with the model

Fourth round
------------

The fourth round took the time of the whole check with the core extracted and
the model in place, which was 58 to 59 minutes on an 8-core machine against the
30 minutes that CI aims at. Cases 11 and 12 came with the changes to the
benches, and cases 13 to 15 from a review of those changes made with only the
requirements and the changes at hand, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The supply-step bench calibrated the whole circuit with the logic
       before its steps, 1.7 us of whole-circuit time and 13 to 15 minutes a
       corner with the extracted core. signoff starts it after the model
       benches, so it set the end of the check.
     - eats CI time
     - The supply steps run on transistors with the code that the model's
       calibration finds at the corner, as the model bench's held-code run
       does, from the operating point. The pwm bench keeps the calibration
       on transistors at every corner. At tt the duty shift was 0.650% the
       old way and 0.661% the new way on the extracted core.
     - supply_step bench at every corner; doc/notes/bench-run-time.md
   * - 12
     - The block benches started from a supply ramp and waited out the bias
       start-up at their finest time step (150 ns of 306 on the edges bench,
       400 ns of 3.6 us on the offset bench).
     - eats CI time
     - The edges, offset and held-code decks and the StrongARM parameter deck
       start from the operating point. The pwm bench keeps the supply ramp and
       shows the start-up.
     - edges figures equal to 0.01 ps at every corner; offsets within 0.02 mV
       on three seeds; StrongARM offsets within 0.2 uV on 20 seeds
   * - 13
     - Both configurations side by side at 1.5 times the cores each, with the
       model benches running three decks on one job, can put more than 24
       simulations on 8 cores, and the pwm runs, which need 11 to 13 minutes
       of their own, come near their 30-minute limit.
     - can fail CI
     - The parameter decks run one after another, so every bench is one
       simulation at a time, and the core's configuration has only its four
       edges runs.
     - whole check on a clean clone, 29.9 and 30.4 minutes here and 29.2
       minutes in the project's CI (doc/notes/bench-run-time.md)
   * - 14
     - At 0.2 mV/ns the offset bench's up trip minus down trip holds about
       0.7 mV of comparator delay, so a figure called hysteresis no longer
       measures hysteresis.
     - misleads
     - The figure is printed as trip_spread_mv.
     - offset bench
   * - 15
     - The supply-step bench printed the model's code as cal_code, the pwm
       bench's name for the transistor calibration's.
     - misleads
     - It prints model_code, and the datasheet says that the code comes from
       the model's calibration.
     - supply_step bench; doc/datasheet.md


Fifth round
-----------

The fifth round reviewed the plan's second revision (a regenerative output
stage and a quieter input) before any design work, with the circuits as built
and the comparator, start-step, offset and skew notes. Nothing was simulated
for it. The output stage that was built is described in
doc/notes/comparator-regeneration.md and doc/notes/comparator-hold.md.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The delay budget counted design 5's early trip (2.25 mV, about 80 ps
       at ss_hot) as speed. Offset-free, the output stage took 155 to 180 ps
       from the last linear zero to the NOR threshold, so the budget could
       not add up to 550 ps.
     - blocks crossing delay
     - Stage times are recorded offset-free. The output pair works into
       diode loads with a cross-coupled share of 0.75, and push-pull mirrors
       drive stage4, so stage4 balances where the pair does. The systematic
       offset is within 0.4 mV at every corner and crossing. The row is
       still missed (769 ps at ss_hot, extracted) and stays on the pending
       list.
     - edges bench, delay_max_ps at every corner, core extracted; stage times
       and ten designs in doc/notes/comparator-regeneration.md
   * - 17
     - Feedback from stop through a pMOS has no loop gain until stop reaches
       mid-rail, which is where the driver switches anyway.
     - blocks crossing delay
     - No feedback from stop shapes the edge. Capacitive feedback from
       stage4 or stop onto the light output-pair nodes was tried and gave
       under 10 ps. The only feedback is hold, which switches the output
       tail off once stop has fallen, arms only after stop has risen behind
       blank, and is cleared by blank, so the trip point and the next period
       are untouched.
     - edges bench, cut_pulses and delay_skew_ps; offset bench (both trips);
       fault cross_coupled_wide on the delay-skew row
   * - 18
     - b could not meet 1.5% at the revision's own allowances at ss_cold.
     - eats the duty-error margin
     - The blanking delay runs on 15 starve units instead of 12. On the
       extracted core t_fall - t_rise is 11 to 68 ps, not 30 ps, and the
       start step fell from 4.1 to 4.8 mV to 0.9 to 1.9 mV, not to 1 mV. The
       two partly cancel, and b is within 0.4% at every corner.
     - edges bench, constant_term_pct (the project's row) and start_step_mv
       at every corner; ``make vbot``
   * - 19
     - Releasing the ramp later takes time straight out of the 85% pulse.
     - eats a margin
     - rst keeps its width. The step is cut on the drain side with a pair of
       two thirds of the area, and blank turns the output tail on at once, so
       the output stage settles while rst still holds the ramp. Cross-coupled
       neutralising devices of a quarter to the whole pair were tried and did
       not help, because the off-side drain hardly moves while the on-side
       drain recovers.
     - edges bench, cut_pulses at every corner; pwm bench, bad_pulses
   * - 20
     - A larger ramp capacitor does not fit the power target.
     - minor
     - The lever is dropped. The ramp is unchanged, and power at tt is
       1.87 mW with the core extracted.
     - pwm bench, power_mw at tt
