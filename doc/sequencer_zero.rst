Flip sequence through zero
==========================

Every change of polarity now passes through a discharged chain. The driver ramps the running plate groups down to zero swing, closes the tie switches of the old polarity until every stage has discharged, and then runs the cold start of the new mode as it would after a reset. The chain therefore never has to carry the old output level through the stages of the new mode.

The cycle model ``spotbiaslib.study.zero`` writes this sequence as piecewise-linear envelopes from 0 to 1, which bench sources can follow in place of the driver. A cycle is one oscillator period of 1 us. The plate groups are those of the cold start (stages 1 and 2, stages 3 and 4, the positive and the negative start-up unit), each with a swing envelope and an idle envelope, and a plate is driven to VDRV·(idle + swing·(phase - idle)).

Normal operation
----------------

A flip to mode M runs these phases. The lead and ramp up are the cold start of M from the notes on the switched-polarity charge pump (section Cold start), started when the ties open.

.. list-table:: Phases of a flip, in cycles
   :header-rows: 1
   :widths: 18 12 70

   * - Phase
     - Cycles
     - What the envelopes do
   * - Ramp down
     - 40
     - Every running group ramps its swing from its present level to 0. A group below full swing ramps at the same rate, 1/40 of full swing a cycle, so it takes proportionally fewer cycles.
   * - Zero
     - 2
     - Every swing is held at 0.
   * - Discharge
     - 35
     - The tie key of the old mode is closed. The VSTART tie closes 15 cycles after it and opens with it. From 20 cycles after the close the plates ramp to the idle levels of the new mode's cold start at 10 cycles for the whole swing. A step at the close, before the ties were on, forward-biased x nodes by 0.62 to 0.64 V in the flip cases of the discharge study run before the ramp was added, and by 0.50 V (ss_cold) and 0.58 V (tt) in the decks of review finding D5 (``tests/cases/review15``).
   * - Lead
     - 60
     - The start-up unit of M ramps its swing over 40 cycles and runs 20 more cycles alone.
   * - Ramp up
     - 150
     - Stages 1 and 2 ramp to full swing. In a positive start stages 3 and 4 start 20 cycles earlier, and in a negative start the parked negative unit's plates rise to VDRV over 20 cycles.

.. list-table:: Tie keys (1 = closed)
   :header-rows: 1
   :widths: 22 78

   * - Envelope
     - Closed
   * - ``ties_positive``
     - through the discharge after a positive output
   * - ``ties_negative``
     - through the discharge after a negative output
   * - ``ties_vstart``
     - from 15 cycles into the discharge to its end

The chain holds the old mode until the ties close. From then on it is through zero, and the ties open on whichever mode is the target at the end of the discharge.

As an example, take the pump settled positive with VPOL falling at 10 us. The edge is accepted at 14 us, the swing reaches zero at 54 us, and the positive ties close at 56 us. The VSTART tie follows at 71 us. At 91 us the ties open and the negative cold start begins, and every group is at full swing at 301 us. The flip thus puts 81 cycles ahead of the cold start. With the 277 us that the cold start takes to settle at ss_cold (notes on the switched-polarity charge pump, section Cold start), a flip would settle near 358 us from its VPOL edge, past the 300 us budget, as case CS4 of the design review (section Review of the cold start) expects. That sum is arithmetic, not a run.

VPOL is deglitched. A level counts at the end of a cycle once it has held over the last 4 whole cycles. A pulse shorter than 4 cycles never counts, one of 5 cycles or more always counts, and one in between counts if it covers 4 whole cycles. After a reset or a brown-out those 4 cycles must all come after the release.

Second edges and brown-outs
---------------------------

A VPOL edge is honoured in whatever phase it arrives, so no count has to run out first. An edge accepted at the end of a cycle counts in the phase that ran through that cycle. An edge accepted in the cycle in which the ties would close therefore still reverses the ramp, and one accepted a cycle later lets the discharge run.

A brown-out stops the clocks at once. Every swing drops to 0 and the idle levels hold. The model opens every tie key, but the tie gates keep their charge when the key lines stop, so a tie that was closed stays closed through the dip (finding D2 of the review of the discharge network, where the gates held at vn + 0.57 to 0.96 V). The sequencer is held until the first cycle boundary at or after the end of the dip. Then the deglitch starts afresh, the ties close with the key in the table below 3 cycles after the release (so that the key lines run and ramp before a close), and when the discharge has run the cold start of the mode that VPOL then asks for follows. A reset is the same release with the chain state unknown, so it closes both stage keys. If VPOL has no level when the discharge count runs out, the ties stay closed until it has one.

.. list-table:: What a second edge or a brown-out does in each phase
   :header-rows: 1
   :widths: 18 52 30

   * - Phase
     - Accepted VPOL edge
     - Brown-out, key at the release
   * - Steady state
     - Starts a flip.
     - The key of the mode held.
   * - Ramp down
     - The edge can only ask for the old mode. Every group ramps back to full swing from where it is, at the same rate, and nothing is discharged. The ramp down has carried charge back through the doublers, so the ramp back is a partial cold start at four times the stage ramp rate of a cold start, and on the extracted cells it forward-biases junctions past the 0.2 V limit. A short pulse therefore fails the stress rows.
     - The key of the old mode.
   * - Zero
     - As in the ramp down, with the groups starting from zero swing.
     - The key of the old mode.
   * - Discharge
     - The target changes. The discharge runs to its end, the plates step to the new target's idle levels, and the new target's cold start follows.
     - Both stage keys.
   * - Lead of M
     - The running groups ramp down from their present swing, and zero and a discharge with the key of M follow, because the chain now holds M's polarity, partly built.
     - The key of M.
   * - Ramp up of M
     - As in the lead.
     - The key of M.
   * - Ramping back up after a reversal
     - A new ramp down from the present swing.
     - The key of the mode held.

Both stage keys close at a brown-out through zero because the sequencer does not know how far the cut discharge had gone, and the two keys together cover whatever charge is left of either polarity. This assumes that the tie switches of both polarities can be closed together on a chain near 0 V, which must be checked once the discharge network is drawn.

A reversal of a ramp down that had cut a cold start short ramps every group to full swing at 1/40 of full swing a cycle. That is about four times the rate of the stage ramp of a cold start, on a chain that is only partly built, and it has not been checked against the current limit.

Cycle model
-----------

``ZeroSequencer(plan).run(vpol, end, start, brownouts)`` takes VPOL as a list of (time in s, level) with a bool level and a first point at 0 s, the end time, the start state (``positive``, ``negative`` or ``reset``) and the brown-outs as (start, length) in seconds. Unsorted or repeated VPOL times, a level that is not a bool, a negative time, an end at or before 0 s, a brown-out of zero or negative length and overlapping brown-outs raise ``SequenceError``. So does a plan with a count that is not a whole number of cycles, a ramp of 0 cycles, or a VSTART delay that does not fall inside the discharge.

.. list-table:: The returned schedule
   :header-rows: 1
   :widths: 22 78

   * - Attribute
     - Contents
   * - ``swing``, ``idle``
     - an envelope for each plate group (``12``, ``34``, ``positive_unit``, ``negative_unit``)
   * - ``ties``
     - an envelope for each tie key (``positive``, ``negative``, ``vstart``)
   * - ``actions``
     - (time in s, text) for every decision and phase change
   * - ``flips``
     - (VPOL edge, acceptance, new mode) for every accepted edge, reversals and target changes included

Envelope times are kept in cycles as exact fractions, so a group that ramps down from 49/150 of full swing reaches 0 after 13.07 cycles. A phase ends on the first whole cycle by which every group has reached its level. ``Envelope.pwl()`` writes the points for an ngspice ``pwl()`` source in microseconds, with the second point of each step 1 ps after the first, because ngspice needs rising times. ``envelopes()`` gives them by the source names of the cold start decks (``swing_12``, ``idle_12`` and so on) and ``ties_positive``, ``ties_negative`` and ``ties_vstart``.

The tests of the model (``tests/test_zero.py``) were run. The flip cases of the discharge study follow these envelopes with the network at schematic level (notes on the discharge network, section Discharge study). The reversal of a ramp down needs no network, because nothing is discharged, so the built cells already decide it, and it fails the forward-bias limit (table What a second edge or a brown-out does in each phase, row Ramp down). No bench of the project runs that case yet.
