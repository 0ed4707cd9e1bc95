Design review
=============

The plan of the library and the charge pump went through a design review before any design work. Each finding came with a failing case, and each was fixed in the architecture. A figure marked "simulated" comes from a short single-thread ngspice run on the kit's models at schematic level, made for the review. The rest were worked out by hand or by reasoning, as marked. None of those runs was repeated for this page, which was written from the specification, the architecture and the design review of the architecture.

The MOS primitives, the matched groups, the MIM array, the ladder, the two pump stage cells, the sizing module and the start-up cell are built, the flip study has run, and the cold start has testbenches of its own. A test named below that belongs to a later step of the architecture (section Delivery order) is marked as not built yet.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 27 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - Flip to negative at tt with the stage 3 and 4 clocks stopped at the VPOL edge. VOUT still holds 3.27 V on 10 pF while vin3 drops to 0 V within a few cycles, which puts 3.27 V across gate and source of Mp23 in stage 4 and at least 2.8 V across gate and drain of Mb4 (worked by hand). The flip back stretches stage 2 across 2.1 V or more.
     - high
     - Every flip passes through zero. All four stages stay clocked after a VPOL edge until the chain has carried VOUT through zero, and a sequencer counting K1 or K2 oscillator cycles then stops or restarts stages 3 and 4. If the count window fails at any corner, a sensed zero crossing of vin3 replaces it.
     - The flip study (``make flip-study``) prints the largest pair voltage and the device that sets it for every window at tt, ss_cold and ff_hot. Stopping stages 3 and 4 on the sensed sign of vin3 put 2.44 V across a stage 4 device at tt, because VOUT lagged vin3 by 36.5 us (review run). The study now stops them on the sign of VOUT, and the pair still reaches 2.45 V at tt and 2.59 V at ss_cold after a fall, before the stop (see the pump notes, Flip study). The stress_mos_pair row follows with the stress bench of step 6.
   * - R2
     - Negative mode at ss and -40 C. In stage 1, vp1 and wprev1 are both 0 V, so the well selector has no gate drive and w1 falls only from 0.82 V to 0.46 V in 400 us (simulated, 0.3 pF on w1). Mb3, Mb4 and the PMOS of stages 2 to 4 then see about 2.1 V.
     - high
     - The gate of Mw2 is taken from the stage's vout instead of vp. This gives it V or more of gate drive in negative mode and changes nothing in positive mode, where vout equals vp.
     - The ``well_fall`` testbench on the extracted ``spot_cp_stage``, with the rows ``char_stage_w1_fall`` (at most 20 us) and ``char_stage_w1_settled`` (at most 50 mV at 20 us) in ``signoff/stages.toml``. In ``signoff run signoff/stages.toml`` at the merge of the pump stage, w1 fell through 50 mV after 0.12 us at ss_cold. The fault ``well_selector_gate_vp`` puts the gate of Mw2 back on vp, and the case then leaves w1 at about 250 mV after 20 us. The lifecycle bench of step 5 will report w1 to w4 over the negative window.
   * - R3
     - The POR trip nfet (W/L 1/1 at 20 nA) needs 0.47 V at tt and 0.56 V at ss and -40 C (simulated). A release set to 1.55 V at tt moves to about 1.85 V at ss_cold, above VDD, and the oscillator never starts. The pump benches would not notice, because they start from the predicted output level.
     - high
     - The POR must release below 1.7 V at ss_cold in every mismatch sample, which puts the tt release near 1.40 V and may leave the stretch window missed. Every pump bench checks that PORB is high and counts oscillator edges before it measures, and fails without them.
     - POR, delivery step 4, with the por bench at three corners and 40 samples at ss_cold. Pump benches of step 5, with a planted case that ties the oscillator enable low and must fail the output and settle rows. Not built yet.
   * - R4
     - Negative mode at ss and -40 C. The plain pfet_01v8 doubler devices of stage 2 (0.82 V of gate drive, 0.82 V of body bias) pass 4 to 6 nA/um (simulated), so settle_to_neg would need widths near 85 um. The lvt device is strong enough there but leaks about 0.5 uA/um at Vgs = 0 at ff and 125 C, where a 3 um wide lvt stage gave only 0.52 V unloaded.
     - high
     - Mp21 and Mp22 are pfet_01v8_lvt. Their channel length is set by a sweep at ss_cold (negative mode, well at 0 V, 100 nA drawn) and at ff_hot (unloaded level).
     - The ``doubler_length`` command testbench sweeps the length from 0.35 to 2 um at ss_cold (stage 2 in negative mode, well at 0 V, 100 nA) and ff_hot (unloaded stage gain), and runs the drawn cell. The rows ``char_doubler_neg_slow_gain`` and ``char_doubler_pos_gain`` hold the drawn cell. The sweep showed that the well selector Mw2 leaked more than the doubler at ff_hot, so Mw1 and Mw2 were made 2 um long, and the sweep then chose 0.75 um for two 1 um fingers. Step 5 then holds settle_to_neg at ss_cold and vout_unloaded_pos at ff_hot.
   * - R5
     - One doubler with its two driver inverters (10 MOS) took 6.2 s of one core for 60 us (simulated), about 1.5 s per simulated microsecond for the whole block. A 1.2 ms lifecycle run would then cost more than 30 core-minutes before extraction, and the planned sign-off about 4 core-hours against 60 minutes on 2 cores.
     - high
     - One positive run serves all four mismatch rows. The lifecycle bench runs three windows from predicted states, in chunks of a fixed number of cycles. Every bench is timed on one core as soon as it exists, within 30 s for the positive bench and 8 minutes for one lifecycle corner.
     - Step 1 has one bench, the MOS threshold characterisation (``benches/mos.sp``). Under ``taskset -c 0``, ``signoff sim signoff/primitives.toml mos`` took 5.0 s at tt, 6.1 s at ss_cold and 6.6 s at ff_hot, extraction included, and the whole ``signoff run signoff/primitives.toml`` took 36 s. Every later bench gets the same timed single-core run in the issue that adds it, and the whole CI is timed on 2 cores before the block is closed in step 5. The stage testbenches took, each at one corner under ``taskset -c 7`` with extraction (``signoff sim signoff/stages.toml`` at the merge of the pump stage): chain_pos 7.4 to 8.0 s, chain_neg 4.6 to 5.7 s (80 cycles), well_fall 1.5 s, doubler_length 11.1 to 14.3 s, sizing_check 3.3 s and sizing_check_bypass 3.5 to 3.7 s. The positive chain testbench thus stays within the 30 s of a positive run. The flip study took 425 to 441 s for one corner on one core (nine cases, 3670 us simulated), within the 8 minutes of a lifecycle corner, and the start-up unit case 8 s a corner. The pump benches with the clock path are not built yet.
   * - R6
     - Flip to negative. The p-well of the idle negative start-up unit follows VSTART up to +0.82 V while its x nodes stay at -0.82 V and 0 V, which forward-biases n+ to p-well by 0.39 to 0.74 V, and still by 0.30 to 0.56 V after 380 us (simulated). The flip back gives 0.35 to 0.54 V across p+ to n-well.
     - high
     - The idle unit is parked with its x nodes clamped to its own VSS-side rail, and the p-well of the negative unit is driven to min(VSTART, 0) by an nfet selector.
     - The ``startup_unit`` testbench of ``signoff/stages.toml`` runs the extracted start-up cell alone with VPOL toggled and prints every x node against its wells. With the clamps and the plates of the parked negative unit held at VDRV, the flips stay within 0.2 V at tt, but the start of the positive unit reaches 0.34 V at ss_cold and a parked x node 0.23 V at ff_hot (``misses:startup_unit_forward``). The stress_junction row follows in step 6.
   * - R7
     - At ff and 125 C a gate fed by the 200 ns ramps of the starved ring draws 4.1 uA (1.1 uA at tt, simulated), and Vtn + \|Vtp\| is down to 0.79 V, so the VDRV inverters carry crowbar current too. With leakage the total reaches 10 to 11 uA against the 10 uA limit.
     - medium
     - A starved Schmitt stage squares the ring output before any logic. The current budget carries an ff column that includes doubler leakage, and current is measured by rail and by block at ff_hot.
     - Clock path, delivery step 4, with supply current at ff_hot split by rail and by block. The supply_unloaded_pos row follows on the positive bench of step 5. Not built yet.
   * - R8
     - Rout was planned a factor of 2 too high. The two capacitors of a doubler transfer on alternate half periods, and a one-stage run at tt lost 37 to 40 mV at 100 nA (0.37 to 0.41 MOhm) where the plan expected 0.91 MOhm (simulated). The sizing check would have failed a correct circuit, and a model built on that Rout would miss model_settle by about 2x.
     - medium
     - C in Rout = N/(fC(1 + β)) is defined as the capacitance a stage transfers per period, 2·Cfly. The time constants of the Verilog-A model are fitted for each polarity from the extracted tt run.
     - The ``sizing_check`` command testbench holds the hand β and Rout of the extracted ``spot_cp_stage`` against a one-stage simulation at tt (rows ``char_beta_hand_over_simulated`` and ``char_rout_hand_over_simulated``, 0.7 to 1.4). At the merge of the pump stage the Rout ratio was 1.09. The fault ``sizing_rout_single_cfly`` drops the factor 2 and must fail it. ``tests/after_signoff/test_chain_agreement.py`` holds the relations against the chain testbench at tt within 15 %. The unloaded outputs pass, and Rout is 21 % high there, a listed miss (``misses:rout_relation_chain``). The vamodel bench at tt follows in step 7.
   * - R9
     - Settle rows measured against the run's own end value give 0 us to a pump that never runs (R3) and to one left unsteered by the opened vpol link. The opened link leaves a gate-only net that ngspice may settle near 0 V, which steers stage 3 correctly in both modes (reasoned), so the flip row may pass with the fault in place.
     - medium
     - Expected final values come from the positive and negative benches at the same corner, and a run that misses them reports the whole window. The outcome of the vpol-open fault on the flip row is recorded at three corners and listed as a miss if the row still passes. The design is not changed to make it fail.
     - Lifecycle bench and pump faults, delivery step 5, with one case of flat VOUT and one with the end level 30% low (both must fail both settle rows), and the vpol-open patch at three corners. Not built yet.
   * - R10
     - LVS cannot see a fault planted in shared connectivity. If one connection list both draws a strap and writes the schematic, netgen matches. The ring check passes vacuously when a cut ring is no longer recognised as a ring (reasoned).
     - medium
     - Every block has a schematic whose connectivity the layout generator never reads, and fault patches touch only the drawing. Generators record the rings they draw, and a recorded ring that is missing or cut fails.
     - Ring half, delivery step 1: ``tests/test_rings.py`` (a 0.3 um gap and a deleted ring must each fail) and the guard ring gap fault (``tests/faults/guard_ring_gap.patch``, a ``[[fault]]`` in ``signoff/primitives.toml``). Schematic half: the stage cells have schematics written by the sizing module from its device table, and the layout generator reads only the sizes from it. The fault ``stage_vp_vn_short_lvs`` shorts vp to vn in the drawing of ``spot_cp_stage_bypass`` and fails its LVS, and the same patch as ``bypass_vp_vn_short_vout`` fails the unloaded output row of the chain testbench. The vpol-open and vp-vn short patches of the whole pump in step 5 are not built yet. The primitives keep one description by design, because their SPICE is written from the same parameters as the drawing. A fault in a primitive shows up in DRC, in LVS against the kit devices, or in the ring check.

No limit of the specification was eased in answer to these findings. The negative output of about -1.64 V that follows from the well limit in bulk stays a missed stretch row.

Second review of the plan
-------------------------

Four more cases were found by reading the plan against the specification. None of them was simulated, because the pump, driver and POR are not built yet. Each is now a rule of the pump design, given in the design description of the charge pump under the section named below, and each stays on the pending list as a ``misses:`` row until the bench that holds it exists and passes.

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 20 13 17

   * - No.
     - Failing case
     - Severity
     - Rule in the design
     - Status
     - Bench that will hold it
   * - S1
     - A VPOL pulse shorter than a flip. From steady negative (VOUT = -1.64 V), VPOL goes high for 3 us and low again. VOUT has only reached about -1.3 V, Mb3 and Mb4 still conduct, and the falling edge clocks all four stages for K1 (about 16) cycles. Stages 3 and 4 then pump while shorted, and their x nodes go to about -2.1 V or lower. That puts more than 1.8 V between an x node and its n-well at 0 V, and forward-biases the p-well. A fall 5 us after a positive start fails too, since VOUT is already below -1.0 V when K1 ends.
     - high
     - VPOL is deglitched and sampled as a level only when the settling count since the last start or flip has run out, with one count for each direction (section Flip sequencer and reset).
     - Run in the flip study (case short_pulse), still missed. Listed as ``misses:lifecycle_vpol_short_pulse``.
     - Lifecycle bench of delivery step 5, with short-pulse cases added. The count itself is chosen in the flip study of step 3.
   * - S2
     - No reset state of the sequencer is safe for both a cold start and a brown-out with VPOL low. Running positive at 3.27 V, VDD dips, PORB stops the oscillator and VPOL goes low during the dip, while the unloaded 10 pF still holds about 3.2 V. A reset into steady negative leaves stages 3 and 4 unclocked while stages 1 and 2 pull vin3 negative, and Mb4 sees more than 3 V drain to source. A reset into a K1 count instead runs four stages from 0 V on a cold start and drives VOUT toward about -1.9 V, past the -1.0 V bound of the K1 window.
     - high
     - At release the sequencer reads the sign of vin3. A negative vin3 with VPOL low resumes negative mode. Every other reset runs the VPOL rise sequence and lets the output settle positive, and a low VPOL is then applied as an ordinary fall (section Flip sequencer and reset).
     - Run in the flip study (cases cold_neg, brownout_vpol_low), still missed. Listed as ``misses:lifecycle_reset_vpol_low``.
     - Lifecycle bench of delivery step 5, with a cold start at VPOL low and a brown-out with VPOL falling during the dip added.
   * - S3
     - Full-swing clocks into a discharged pump. With VDRV at 0.9 V, the first edge after PORB lifts x1 to about +0.8 V while w1 is still 0 V, so the p+ drain of Mp21 is forward-biased by 0.8 V, and the other x node drops to about -0.8 V in a p-well at 0 V. Mw1 cannot raise w1 until vp1 passes its threshold. Later edges overshoot the rails by I/(2·f·Cfly·(1 + β)), 0.45 V per uA, and the charging current into 10 pF starts near 1.8 uA, so the overshoot stays above 0.2 V for about 25 cycles.
     - high
     - The clock swing is ramped after reset, at every clock restart and at every flip, holding the chain current below about 0.3 uA, and w is driven up ahead of vp (section Current limit at start-up and flips).
     - Run in the flip study (case cold_pos), still missed: 0.51 to 0.72 V at tt and ss_cold. Listed as ``misses:startup_forward_bias``.
     - Flip study of delivery step 3, with forward bias through start-up and both flips made a pass condition. The max_forward_v figure of the lifecycle bench follows in step 5.
   * - S4
     - The isolated p-well of stage 4 floats in negative mode. Mh ties vp4 to vin4, but nothing ties vn4. After the stage 4 clocks stop near VOUT = 0 V, Mb3, Mb4 and Mh take vin4, vout4 and vp4 to -1.64 V. The gates of Mn24 and Mp24 sit at vin3, level with vin4 and vout4, so Mn24 is off and Mp24 conducts only once vn4 is a PMOS threshold (raised by body effect) above vin3. The p-well lags its n+ diffusions by 0.4 V or more, worst at ss and -40 C.
     - high
     - An nfet Mv from vn to vin with its gate on bgate is added to ``spot_cp_stage_bypass`` (section Wells and the bypass stages).
     - Steady state holds. The negative chain testbench starts the stage 4 p-well at 0 V, and with Mv it ends 2.4 mV forward of its n+ diffusions at ss_cold (row ``char_chain_stage4_pwell_neg``). Without Mv the steady p-well also stays within 0.2 V, so this row does not show that Mv is needed. The lag while the chain falls after the stage 4 clocks stop is a transient. In the flip study (flip_neg) the stage 4 p-well rises 0.30 V above x2 of stage 4 at tt and 0.32 V at ff_hot after the stop, so it stays listed as ``misses:stage4_pwell_float``.
     - Flip study of delivery step 3 for the transient. The max_forward_v figure of the lifecycle bench follows in step 5.

Review of the added rules
-------------------------

The rules added for S1 to S4 changed the architecture, so they went through the same kind of review, by a reviewer who had no part in them and read only the requirements and the design description of the charge pump. The reviewer ran short single-thread ngspice partial benches on the kit's models, with device sizes of its own choosing (nfet_01v8 4/0.15, pfet_01v8_lvt 8/0.5 in the doubler, lvt switches 2/0.15 and 4/0.35, an ideal 1 pF flying capacitor, β = 0.1), and no simulation of the whole pump. Those benches were not kept in the repository and were not repeated for this page. The design description now carries each fix, and each case is on the pending list until the bench that holds it exists and passes.

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 23 10 17

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Status
     - Bench that will hold it
   * - C1
     - Both flips forward-bias every stage. Reversing the start-up cell at full swing makes each stage drop about 1.6 V while 10 pF follows, and the edge overshoot of I/(2·f·Cfly·(1 + β)) forward-biases the x-node junctions on the n+ side as much as on the p+ side. One doubler reached 0.2 V of forward bias near 0.5 uA at tt and 0.34 uA at ss and -40 C, and 0.85 V at a 1.6 V drop (simulated, partial bench). The ramp of S3 covered only resets and restarts.
     - high
     - The chain current is held below about 0.3 uA at every reset, restart and flip by ramping the swing, down in the old polarity and up in the new one, and no ramp is shorter than Cload·ΔV/(Ilim - Iload) (section Current limit at start-up and flips).
     - Run in the flip study (flip_neg, flip_pos), still missed: 0.47 to 0.85 V. Listed as ``misses:flip_forward_bias``.
     - Flip study of delivery step 3, then the max_forward_v figure of the lifecycle bench.
   * - C2
     - The rise handover forward-biases the p-well of stage 3 against vout3. Mb3 stops conducting once vout3 reaches w1 - Vth, about 0.4 V, while stages 1 and 2 keep lifting vin3 and, through Mp24, vn3. vn3 - vout3 peaked at 0.61 V at tt and 0.38 to 0.73 V at ss and -40 C, above 0.2 V for 8 to 70 us for every K2 and ramp tried, and 0.60 V for 45 us from a cold start (simulated, partial bench of stage 3). Mv made no difference.
     - high
     - Not fixed yet. A bgate tied to w1 cannot serve both the rise and positive steady state, so the flip study chooses between a sequenced, level-shifted bgate and another handover, and vn - vout of stages 3 and 4 joins the stress bench (section Current limit at start-up and flips).
     - Run in the flip study (flip_pos), still missed: 0.68 V at tt. Listed as ``misses:rise_handover_stage3_pwell``.
     - Flip study of delivery step 3, then the lifecycle bench.
   * - C3
     - With the flips current-limited, one settling count for both directions leaves no margin. At ss_cold with 100 nA drawn and the limit at 0.34 uA, the rise takes 134 to 151 us, so a rise held behind a just-accepted fall takes 268 to 302 us against the 300 us limit (worked by hand).
     - medium
     - One count for each direction, about 255 to 270 us for the worst pair by the same hand calculation, with a count ending on a sensed settle of VOUT as the fallback (section Flip sequencer and reset).
     - Run in the flip study (held_rise), still missed: 406 us or more. Listed as ``misses:flip_budget_held_edge``.
     - Lifecycle bench of delivery step 5, with a rise just after an accepted fall at ss_cold.
   * - C4
     - The later end of the K1 window is about -0.3 V, not -1.0 V. Mb4 and Mv4 have their gate at w2 = 0 V and their source and body at VOUT, so they short the still clocked stage 4 once VOUT falls a threshold below zero. At ff and 125 C Mb4 passed 0.46 uA at VOUT = -0.3 V and 2.4 uA at -0.4 V (simulated). The chain time constant by its own relation is 18 cycles, not 22, and the window shrinks to about 9 to 14 cycles.
     - medium
     - The window is set by Mb4 and Mv4, the time constant corrected, and the sensed zero crossing of vin3 made the first choice with the count as fallback (section Flip sequencer and reset).
     - Run in the flip study (flip_neg): the stop starts at VOUT = +0.03 V, inside the window, but the pair reaches 2.59 V before it. Listed as ``misses:k1_window_mb4``.
     - Flip study of delivery step 3, at the three corners.
   * - C5
     - After a brown-out in negative mode the output swings positive. With VOUT settled at -1.5 V and VPOL low, a reset into the rise sequence drives the output to +2.7 V or more and holds it for a whole settling count, about 400 us in all before it is negative again (worked by hand).
     - medium
     - At release the sequencer reads the sign of vin3, and a negative vin3 with VPOL low resumes negative mode. The datasheet states the behaviour after a reset in both polarities (section Flip sequencer and reset).
     - Run in the flip study (brownout_negative), still missed: it resumes negative with 0.68 V forward at tt. Listed as ``misses:brownout_negative_resume``.
     - Lifecycle bench of delivery step 5, with a brown-out in negative mode.
   * - C6
     - The wording of the VPOL latch left open whether an edge inside a count is held or dropped. If both edges of a short glitch are kept, the glitch causes two flips (worked by hand).
     - low
     - VPOL is deglitched over a few cycles and sampled as a level when the count runs out, so a count gives at most one flip (section Flip sequencer and reset).
     - Run in the flip study (vpol_glitch), one flip taken, which misses as flip_neg does. Listed as ``misses:vpol_glitch``.
     - Lifecycle bench of delivery step 5, with a glitch inside and one after a count.

Where the reviewer could not break a rule, it said so. Level sampling keeps every edge away from the sequencer during K1 and K2, so the short-pulse case S1 is gone. After a brown-out from +3.2 V the rise sequence leaves stages 3 and 4 with their normal share of about 1.6 V and Mb3 off, and a reset into a K1 count does reach -1.19 V within 10 cycles of a cold start, as S2 said. A ramp at reset is needed and, with the bound of C1, is enough for the reset itself. Mv is needed in stage 4, is off by V in positive steady state, and sees at most 1.64 V from gate to body in negative mode.


Review of the pump stage
------------------------

The pump stage cells, the sizing module and the stage testbenches changed the verification plan (the testbenches start short of their level, and β counts the wiring between the plates of a flying capacitor as part of Cfly), so they went through the same kind of review. The reviewer had no part in the work and read only the requirements and the change. Its cases ran in ``signoff sim`` or plain ngspice on the extracted stage cells of the merge, and the decks it wrote for them were not kept in the repository. Every finding is fixed, and the fixes ran in ``signoff run signoff/stages.toml`` at the merge of the pump stage.

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 27 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - The negative chain testbench started at its predicted final level. With the clocks of stages 1 and 2 held low it held -1.677 V at tt and passed every negative row, and the agreement test passed it too. A chain that does not pump was invisible at tt and ss_cold.
     - high
     - The negative testbench starts at half the predicted swing and runs 80 cycles, so a chain must pump itself down to its level. The positive testbench starts at three quarters for the same reason.
     - Fault ``stage_x1_x2_short_neg`` (x1 shorted to x2 in stages 1 and 2) fails ``char_chain_vout_unloaded_neg`` at -0.84 V, and ``stage_x1_x2_short_lvs`` fails LVS.
   * - P2
     - The settled-output measurement extrapolated without a bound. A window still rising 0.5 mV a cycle (r = 0.995) was extrapolated by 0.41 V to 3.006 V and called settled, past the 2.8 V row.
     - medium
     - No extrapolation when r exceeds 0.9 (a time constant above 38 cycles) or the extrapolation exceeds 50 mV. The last cycle mean is then reported with ``settled = 0``, which fails the settled rows.
     - ``tests/test_steady.py``, with cases just either side of both bounds.
   * - P3
     - The notes of the chain testbenches, the stage layout, the sizing and the unit cases printed figures and sizes from before the merge (for example 2.23 V at ff_hot and five failing rows, where the run gave 3.18 V and none).
     - medium
     - The four notes were rewritten from the runs at the merge, each figure with its run.
     - Read against ``spec/values.csv`` of the final run.
   * - P4
     - The row ``char_stage_w1_settled`` had only a maximum. A stage with Mw2's source on vout pulls w1 to -0.31 to -0.48 V, which forward-biases the deep n-well to the substrate, and passed. The positive case of the doubler length sweep started above its 0.7 V limit, so a stage that does not pump passed at 1.0 um and longer.
     - low
     - The row holds w1 within 50 mV on both sides of ground. The positive case of the sweep starts half a swing up.
     - Fault ``stage_well_source_vout`` failed ``char_stage_w1_settled`` (w1 at -0.38 to -0.52 V). Since the cold start work wprev has no other device, so the fault is ``stage_well_drive_vout`` (Mw1 drawn from vout), which fails the same row (w1 at -96, -65 and -134 mV at tt, ss_cold and ff_hot in ``signoff sim signoff/stages.toml well_fall`` with the patch applied).

The reviewer also showed, without a failing row, that the clock edges move the figures. A copy of the positive chain testbench with 1 ns edges gave a Rout within 4 % of the relation (the 21 % miss of ``misses:rout_relation_chain`` is mostly the 15 ns edges) and a largest pair of 1.789 V at tt against 1.761 V. The one-stage check of β ran on ``spot_cp_stage`` only, and it now runs on ``spot_cp_stage_bypass`` as well. The extracted stage netlists contain no well diodes, so a forward-biased well junction (the p-well vn against w, or w against the substrate) draws no current in these testbenches and is a node voltage only. The drain and source junctions of every MOS are simulated as currents, since each extracted MOS carries its diffusion areas and perimeters (Device stress of a run, section What it does not see). A forward bias beyond 0.2 V is caught by its row in both cases.


Review of the flip study
------------------------

The flip study changed the plan: stages 3 and 4 stop and restart on the sign of VOUT in place of K1, K2 or vin3, the swing ramps differ by direction, the parked negative start-up unit holds its plates at VDRV, and a reset decides its sequence from the output's sign. One reviewer who had no part in the change read only the requirements and the change, and ran its cases with ``signoff sim`` on the extracted cells (decks and cases in ``tests/cases/review9``, with their own rows in ``tests/cases/review9/review9.toml``, not run in CI). None of the findings is fixed yet. Each is listed on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 45 8 42

   * - No.
     - Failing case
     - Severity
     - Status
   * - F1
     - flip_neg at ss_cold: with stages 3 and 4 clocked after the start-up cell reverses, VOUT is held near 2.85 V while vout2 goes negative, so a stage 4 device sees 2.59 V and a junction 0.85 V forward, and the fall settles in 306 us. The ramp-down stalls at 2.82 V at ss_cold, and vin3 crosses 0 V 36.5 us before VOUT at tt, more than the change assumed. A 0.3 uA bleed on VOUT during the ramp-down brought the pair to 1.76 V but left 0.66 V forward.
     - high
     - Open, ``misses:k1_window_mb4``, ``misses:flip_forward_bias``, ``misses:flip_settle_fall_ss_cold``.
   * - F2
     - flip_pos at ss_cold: 2.01 V across a stage 4 device and 0.78 V forward on an x node of stage 3. The reviewer suggests restarting stages 3 and 4 before vout2 leaves 0 V, not on VOUT (not tried).
     - high
     - Open, ``misses:rise_handover_stage3_pwell``.
   * - F3
     - A rise 6 us after a fall waits for the 200-cycle count and then 60 + 120 cycles of ramp, so the swing reaches 90 % 366 us after the edge. An opposite VPOL must end the count, or count, ramps and settling must fit 300 us.
     - high
     - Open, ``misses:flip_budget_held_edge``.
   * - F4
     - The study's sequencer model takes the output's sign at a release from the mode, so a brown-out inside a fall resumes negative with VOUT at +2.83 V, where the rule asks for the rise. The release must be decided from the simulated VOUT.
     - medium
     - Open, ``misses:brownout_negative_resume``.
   * - F5
     - cold_pos: the input of stage 4 rises ahead of its n-well on the 150-cycle reset ramp (vout3 1.01 V against w4 0.38 V), 0.71 V forward at ss_cold.
     - medium
     - Open, ``misses:startup_forward_bias``.

Review of the cold start
------------------------

The cold start work changed the stage cells (lvt doubler nfets, a well selector with its vp device gated two stage swings down and a vin diode, x-node holds in the bypass cell), the start-up cell (both p-wells on pw, the x nodes feeding ws and pw) and the driver's sequence (plate idle levels, the start-up unit leading, stages 3 and 4 ahead in a positive start). One reviewer who had no part in the change read only the requirements and the change, and ran its cases with ``signoff sim`` on the extracted cells and a fresh clone of CI on two cores (decks and configuration in ``tests/cases/review14``, not run in CI).

.. list-table::
   :header-rows: 1
   :widths: 5 45 8 42

   * - No.
     - Failing case
     - Severity
     - Status
   * - CS1
     - The R2 fault planted as the vin diode drawn from vout was not caught: w1 stayed within 17 mV of ground at every corner, because Mw2 holds w1 against a plain pfet with 0.79 V of drive, and CI failed on it.
     - high
     - Fixed. The fault is ``stage_well_drive_vout`` (Mw1 drawn from vout), which fails ``char_stage_w1_settled`` at every corner; faults 13 of 13 in the CI run of a clean clone at the merge. The uncaught case stays in ``tests/cases/review14`` and is listed as ``misses:review14_diode_fault_rows``.
   * - CS2
     - cold_neg at ss_cold: the wells of the bypassed stages are dragged under ground by their falling p+ nodes, w4 to -0.294 V and w3 to -0.198 V (tt: w4 -0.167 V). Mw1 is off in negative mode and Mw2 of stage 4 waits for VOUT, the slowest node.
     - high
     - Open, listed in ``misses:cold_start_negative_forward``. No gate of Mw2 that is off in positive mode falls earlier than vout, and a capacitor from w to VSS does not fit the area rows.
   * - CS3
     - ``startup_unit`` at ff_hot with VDRV at 0.81 V: VSTART -0.611 V and +0.636 V against the 0.65 V rows (-0.648 and +0.660 V before the start-up change).
     - medium
     - Open, ``misses:startup_vstart_crossing``. The cold start at the same crossing still ends at 2.841 V.
   * - CS4
     - The cold start settles in 277 us at ss_cold, so a flip through zero that adds its ramp-down cannot fit 300 us. An 80-cycle ramp settles in 172, 219 and 152 us (positive) and 160, 196 and 147 us (negative) at tt, ss_cold and ff_hot, but raises the forward bias to 0.330, 0.421 and 0.302 V and 0.306, 0.336 and 0.299 V (``signoff sim`` of the cold start decks written with that ramp, outside CI).
     - medium
     - Open, ``misses:cold_start_flip_budget``, for the flip-through-zero work.
   * - CS5
     - The cold start forward-bias misses stood only in a comment of the configuration.
     - low
     - Fixed: ``misses:startup_forward_bias`` and ``misses:cold_start_negative_forward`` carry the figures of the cold start testbenches.

The reviewer found the pair limit, the chain rows, the doubler length rows and the plate drive current (0.40 uA unloaded at ff_hot) sound, and the chain at the fast and hot crossing at 2.832 V unloaded and 2.694 V at 100 nA.


Review of the discharge network
-------------------------------

The discharge network and its gate drive (notes on the discharge network) and the flip sequence through zero (notes on the flip sequence through zero) went to one reviewer who had no part in them. The reviewer read the requirements and the change, and ran single-thread ngspice decks built with the study's writer on the extracted cells with the network added, at schematic level. The decks are in ``tests/cases/review15``.

.. list-table:: Findings
   :header-rows: 1
   :widths: 5 45 8 42

   * - No.
     - Failing case
     - Severity
     - Status
   * - D1
     - The cold start after a discharge, with the network present and the key lines running as the notes ask: at ss_cold cold_pos puts up to 2.03 V on a transfer of stage 3 (12 to 193 us over 1.8 V) and cold_neg 2.13 V on one of stage 2. The running lines bounce vn of stage 2 from -0.33 to +0.23 V. With the lines static a B clamp of the start-up cell holds 1.92 V from 33 us to the end.
     - high
     - Open, ``misses:discharge_cold_start_key_lines``. The flip cases of the discharge study show the same at ss_cold (2.14 V on a transfer of stage 2 at 157 us). Neither key line regime is clean in a cold start, so the front ends need less charge per edge and a bound to their well.
   * - D2
     - A brown-out in the middle of the discharge at ss_cold: the tie gates keep vn + 0.57 to 0.96 V, so the ties stay on, and when VDD returns the B front end of stage 4 stays latched with kb1 at vn and kb2 swinging 2.1 to 3.7 V over vn, 3.77 V on a transfer.
     - high
     - Open, ``misses:discharge_brownout_latch``. The notes on the sequence and the driver table now say that closed ties stay closed through a dip. A reset of the latched pair is not designed.
   * - D3
     - VDD lost from the settled state with static lines: nodes of the front ends of stage 1 fall 0.40 V under vn at tt (0.43 V under pw in the start-up cell), and after VDD returns the high nodes sit at 1.47 to 1.69 V over vn.
     - medium
     - Open, ``misses:discharge_vdd_loss``.
   * - D4
     - Static front ends leak away at ff_hot: kp1 falls from 1.20 to 0.14 V over vn in 30 us, after which no transfer holds the gate. From that state the study's key start reaches 1.82 V and 0.22 V.
     - medium
     - Open, ``misses:discharge_static_leak``. The settled window of the study starts from the ideal levels, which is optimistic at ff_hot.
   * - D5
     - The plates stepped to the new idle levels as the ties closed: 0.50 V forward and 1.93 V at ss_cold.
     - medium
     - Fixed. The sequence ramps the idle levels from 20 cycles after the close at 10 cycles for the whole swing (``tests/test_zero.py``). The flip cases of the study ran with it.
   * - D6
     - A release closed the ties in its own cycle, with no cycles for the key lines to start and ramp, and a second close inside the key ramp of the first was refused by the study's key shapes.
     - medium
     - Fixed. A close follows a release after 3 cycles (``key_lead``), and a close inside the ramp of the one before ramps down from there (``tests/test_discharge.py``).
   * - D7
     - By reasoning: the key lines need their own ramped supplies, exact complements and a bounded skew to B, and the study drives them from ideal sources.
     - low
     - Open. The driver table lists the key line shapes; skew and output resistance are not specified or modelled.
   * - D8
     - Hand calculation: running lines draw about 1.16 uA from VDD, static lines nothing, open ties a few nA.
     - low
     - Open until the supply row of the block exists.

The four findings of the review of the change to flips through zero that this work carries are answered as follows.

.. list-table:: Findings Z1, Z3, Z4 and Z5
   :header-rows: 1
   :widths: 6 94

   * - No.
     - Status
   * - Z1
     - The tie gates are referenced to the stage's own vn, so there is no second level to switch in and no stall near -Vth after a negative output. In the discharge cases of the study (both outputs, with and without 100 nA, tt, ss_cold and ff_hot) every stage step and VOUT end within 9 mV of zero, and VOUT is within 50 mV 12 to 17 us after the close. The network is at schematic level only.
   * - Z3
     - The cycle model reverses a ramp down on an edge back to the old mode without a discharge (``tests/test_zero.py``). On the extracted cells that reversal fails the forward-bias limit (notes on the flip sequence through zero, section Second edges and brown-outs). No bench of the project runs it yet.
   * - Z4
     - The kit's ff card at 125 C gives 0.09 to 0.55 nA for an open tie at Vgs = 0 and 0.9 V (``signoff sim tests/cases/discharge/devices.toml leak --corner ff_hot``), not the 0.2 uA per 0.42 um of the finding. chain_pos at ff_hot with the network in place was not run, because the network is not in the extracted cells.
   * - Z5
     - No device connects a tie gate to a ground-referenced level. The MIM capacitors of the front ends carry the difference. The study measures every network device in the settled state with static key lines and from the ramp down on. The steady chain benches with the network were not run, and D1 to D4 show states the study did not cover.
