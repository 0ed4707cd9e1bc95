Pump chain testbenches
======================

The chain testbenches put the four pump stages in series, as they sit in ``spot_chargepump``, and hold each mode in steady state: the output with and without load, the ripple, and the stress on every device. Two ``spot_cp_stage`` cells (stages 1 and 2) and two ``spot_cp_stage_bypass`` cells (stages 3 and 4) are instantiated by cell name, so signoff runs them on the extracted stage layouts, or on the schematics with ``--schematic``.

.. list-table:: Connections of stage k
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Net
   * - vin
     - VSS for stage 1, else vout of stage k - 1
   * - vpol
     - VSTART for stage 1, else vin of stage k - 1
   * - wprev
     - VSS for stage 1, else w of stage k - 1
   * - bgate
     - w1 for stage 3, w2 for stage 4
   * - fp, fn
     - complementary clocks, one pair for stages 1 and 2 and one for stages 3 and 4
   * - vout
     - vout of stage 4 is VOUT, loaded by 10 pF

The clocks are ideal sources at 1 MHz swinging from 0 to VDRV (0.9 V) with 15 ns edges. VSTART is an ideal source at -VDRV in positive mode and +VDRV in negative mode, in place of the start-up cell. In its unit case (``startup_unit``, signoff run signoff/stages.toml at the merge of the cold start work) the start-up cell gives -0.752 V, -0.780 V and -0.672 V in positive mode and +0.766 V, +0.798 V and +0.696 V in negative mode at tt, ss_cold and ff_hot. The ideal VSTART therefore lies 0.10 to 0.23 V further out, and the pairs of the stage 1 devices gated by vpol (Mn23, Mn24, Mp23, Mp24 and Mw1) are that much higher than they will be in the pump.

Testbenches and windows
-----------------------

``benches/chain_pos.sp`` runs all four stages clocked. It runs 100 cycles with no load, then draws 100 nA from VOUT for 60 more cycles. ``benches/chain_neg.sp`` clocks stages 1 and 2 only, and holds fp and fn of stages 3 and 4 at 0 V, so those two are bypassed by Mb, Mh and Mv through bgate. It runs 80 cycles with no load. In stages 3 and 4, Mx1 and Mx2 then hold the x nodes on vn.

Both decks set ``.ic`` on every chain net and on vp, vn, x1 and x2 of each stage, with the levels of the sizing module's prediction (``spotbiaslib.sizing.chain.ic_lines``) and the sizing module's net names (vout1 to vout3, w1 to w4). ``tests/test_chain_decks.py`` holds the wiring and the levels of both decks to that module. The x nodes start at the phase where fp is low, x1 at vn and x2 at vp.

The positive deck starts at three quarters of the predicted swing (the prediction at VDRV = 0.675 V and β = 0.07, 2.52 V at the output), and the chain must pump itself up to its level. An unloaded output started at its final level holds it with no stage working, because nothing discharges the 10 pF, so a chain that cannot reach its level would pass. The negative deck starts at half the predicted swing (the prediction at VDRV = 0.45 V and β = 0.07, -0.84 V at the output) for the same reason, since a copy of the earlier deck, started at its level with the clocks of stages 1 and 2 held low, held -1.68 V and passed every row at tt and ss_cold (``signoff sim`` of the copy, made for the design review of the stage). In negative mode the stage 4 p-well alone starts at 0 V instead of at vin4, since that is where the stage 4 clocks leave it (second review of the plan, case 4), and the window then shows whether it has been pulled down.

The chain time constant is 18.3 cycles in positive mode and 9.2 cycles in negative mode (the sizing table at the merge of the cold start work), so the windows are a trade between run time and how settled the figures are. The positive output is still rising at the end of its unloaded window, and the extrapolation below adds 2 to 9 mV to the last cycle mean. It moves the loaded output by 3 to 10 mV and the negative output by up to 13 mV.

At the end of every window the deck writes every chain net and the inner nets vp, vn, x1 and x2 of every stage (probed as ``v(xs1.vp)`` and so on) over the last 9 cycles to ``steady_unloaded.txt`` or ``steady_loaded.txt`` in the run folder. The writer is shared by both decks in ``benches/steady_windows.inc``. The post script ``benches/chain_steady.py`` then calls ``spotbiaslib.checks.steady`` on these files and prints the settled output and the stress of each window.

Settled output
--------------

The output is taken as the mean over a whole cycle, which removes the ripple. The cycle means m0, m4 and m8 of cycles 1, 5 and 9 of the last 9 are extrapolated with Aitken's formula, which is exact for a first-order approach:

   V = m8 + d2 r/(1 - r), with d1 = m4 - m0, d2 = m8 - m4 and r = d2/d1

If m8 moves less than 0.2 mV from m4, m8 itself is the settled value. If r is not between 0 and 0.9, the output is running away, ringing or creeping with a time constant above 38 cycles, and if the extrapolation would move the output by more than 50 mV, the window is too short for it. A small error in r then moves the result by volts (a window written for the design review of the stage, still rising 0.5 mV a cycle at r = 0.995, was extrapolated by 0.4 V and called settled before these bounds). The measurement then takes m8 as the output and prints ``settled_WINDOW = 0`` (1 otherwise), and the rows ``char_chain_settled_...`` (at least 1) fail such a run. ``ripple_mv`` is the peak-to-peak of VOUT over the last 2 cycles of the loaded window, measured in the deck. It includes the spikes at the clock edges and any drift left in the window, which can only make it larger.

The testbenches were compared with runs in which every window was 300 cycles long, so that the output had long settled. The long decks are copies of the two decks in a scratch folder with only the times changed, so they start where the testbenches start. In the positive copy the load steps at 300 us, the run ends at 600 us and the ripple is taken from 598 to 600 us, and the negative copy ends at 300 us. A scratch configuration with the same library and the same post script ran them with ``signoff sim CONFIG BENCH --corner CORNER`` on the extracted stage cells of the merge of the cold start work. The testbench figures are from signoff run signoff/stages.toml in the CI run of a clean clone at the same merge.

.. list-table:: Settled output (V), testbench against 300 cycle windows
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - tt
     - long
     - ss_cold
     - long
     - ff_hot
     - long
   * - vout_unloaded, positive
     - 3.2947
     - 3.2947
     - 3.3980
     - 3.3980
     - 3.0933
     - 3.0932
   * - vout_loaded, positive
     - 3.1490
     - 3.1490
     - 3.2345
     - 3.2347
     - 2.9653
     - 2.9650
   * - vout_unloaded, negative
     - -1.6327
     - -1.6327
     - -1.6844
     - -1.6839
     - -1.5181
     - -1.5184

The testbench agrees within 0.6 mV everywhere. The pair figures of the long runs agree with the testbench within 6 mV, the forward-bias figures within 11 mV, the ripple within 0.5 mV and the stage 4 p-well figure within 0.1 mV. In the unloaded positive window the testbench reads the pair up to 3.4 mV below the long run, and the largest, at ss_cold, is 1.7993 V in the long run against 1.7959 V in the testbench.

Stress in steady state
----------------------

``spotbiaslib.checks.steady`` reads the stage instances from the deck itself and the devices of each stage from the device table of the sizing module (``spotbiaslib.sizing.stage.devices``), which is the schematic that LVS matches to the layout. Each port of an instance maps to the chain net on that line of the deck, and every other net of the table is an inner net of the instance. So the measurement lists no device of its own, and a device added to the table is measured at once.

For each window it prints three figures:

* ``max_pair_v_WINDOW``, the largest voltage between any two of drain, gate, source and body of any MOS, over all six pairs.
* ``max_forward_v_WINDOW``, the largest forward bias of any junction, or 0 when every junction stays reversed.
* ``stage4_pwell_forward_v_WINDOW`` in negative mode, the largest forward bias of the n+ diffusions in the stage 4 p-well.

Each figure is followed by a line that names the device and pair, or the junction, and the stage and time that set it, for example ``max_pair_v_unloaded set by Mn24 d-g in stage 1 (xs1) at 99.504 us``.

.. list-table:: Junctions of a stage
   :header-rows: 1
   :widths: 40 30 30

   * - Junction
     - Forward when
     - From
   * - n+ drain or source in the p-well vn
     - v(vn) > v(diffusion)
     - every nfet of the table
   * - p+ drain or source in the n-well w
     - v(diffusion) > v(w)
     - every pfet of the table
   * - p-well vn to deep n-well w
     - v(vn) > v(w)
     - the island of the stage
   * - deep n-well w to the substrate
     - v(VSS) > v(w)
     - the island of the stage

The n+ diffusions on vout of stages 3 and 4 are among them, so vn - vout, which the rise handover of the flip sequence must hold, is measured here in steady state. A junction between the same two nets is measured once. The p-well to deep n-well junction shares its nets with the p+ source of Mp24 on vn, so its worst case is reported under that name.

A deck without a stage instance, an instance with the wrong number of nets, a device table without a MOS or a junction, a node that is not in the file, and a file that is missing, empty or garbled (no header, a short row, a value that is not a number or not finite, a time that does not rise, fewer than 9 cycles) all stop the script with an error and a non-zero exit, so no figure is printed. ``tests/test_steady.py`` covers each of these, a pair just past 1.8 V, a junction just past 0.2 V, and the worst of two unequal values in both orders.

Rows
----

The rows in ``signoff/stages.toml`` are our own characterisation, named ``char_chain_...``, and hold at all three corners unless stated.

.. list-table::
   :header-rows: 1
   :widths: 36 34 30

   * - Row
     - Figure
     - Limit
   * - char_chain_vout_unloaded_pos
     - chain_pos.vout_unloaded
     - at least 2.8 V
   * - char_chain_vout_loaded_pos
     - chain_pos.vout_loaded
     - at least 2.4 V
   * - char_chain_ripple_pos
     - chain_pos.ripple_mv
     - at most 30 mV
   * - char_chain_pair_unloaded_pos, char_chain_pair_loaded_pos, char_chain_pair_neg
     - max_pair_v of each window
     - at most 1.8 V
   * - char_chain_forward_unloaded_pos, char_chain_forward_loaded_pos, char_chain_forward_neg
     - max_forward_v of each window
     - at most 0.2 V
   * - char_chain_settled_unloaded_pos, char_chain_settled_loaded_pos, char_chain_settled_neg
     - settled of each window
     - at least 1
   * - char_chain_vout_unloaded_neg
     - chain_neg.vout_unloaded
     - -2.0 to -1.2 V
   * - char_chain_stage4_pwell_neg
     - chain_neg.stage4_pwell_forward_v_unloaded
     - at most 0.2 V, at ss_cold

The band of the negative output catches a chain that has lost a stage (about -0.8 V) and one in which a bypassed stage still pumps (about -2.5 V, past the -2.0 V that the wells allow). The stage 4 p-well row is held at ss_cold, the corner that the second review names for its case 4, and the figure is printed at every corner.

The stage 4 p-well row shows that the p-well of a bypassed stage 4 comes down from 0 V and stays within 0.2 V of its n+ diffusions in steady state. It does not show that Mv is needed. At the merge of the pump stage the negative chain was run on the schematics of that time at ss_cold with Mv taken out of stage 4 only. A scratch copy of ``benches/chain_neg.sp`` instantiated stage 4 as a copy of the ``spot_cp_stage_bypass`` schematic without its Mv line, and a scratch configuration ran it with ``signoff sim CONFIG BENCH --corner ss_cold --schematic``, with the post script reading the unchanged ``benches/chain_neg.sp`` for the wiring. This was run with the negative deck as it then stood, 40 cycles from the full prediction. Started at 0 V, the p-well was 0.125 V above vout (the n+ drain of Mn24) at the start of the last 9 cycles and 0.119 V at their end, falling by about 1 mV a cycle. Started at its predicted level, it rose slowly and ended at 0.057 V. With Mv in place the same schematic run gave 0.003 V. Both runs without Mv stayed within 0.2 V, so the steady state alone does not need Mv. Which path discharges the p-well without it was not isolated, and the case has not been run again on the stage cells of the cold start work. The lag that case 4 describes happens while the chain falls after the stage 4 clocks stop, which is a transient for the flip study.

Figures
-------

The figures come from signoff run signoff/stages.toml in the CI run of a clean clone at the merge of the cold start work, on the extracted stage cells, which passed drc, lvs and pex in the same run. Every row holds at all three corners.

.. list-table:: Positive mode, extracted
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - vout_unloaded (V)
     - 3.2947
     - 3.3980
     - 3.0933
   * - vout_loaded (V)
     - 3.1490
     - 3.2345
     - 2.9653
   * - ripple_mv (mV)
     - 5.01
     - 3.69
     - 8.00
   * - max_pair_v_unloaded (V)
     - 1.7751
     - 1.7959
     - 1.7227
   * - max_forward_v_unloaded (V)
     - 0.0681
     - 0.0592
     - 0.0768
   * - max_pair_v_loaded (V)
     - 1.7355
     - 1.7551
     - 1.6873
   * - max_forward_v_loaded (V)
     - 0.0705
     - 0.0575
     - 0.1097

.. list-table:: Negative mode, extracted
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - vout_unloaded (V)
     - -1.6327
     - -1.6844
     - -1.5181
   * - max_pair_v_unloaded (V)
     - 1.7430
     - 1.7535
     - 1.7322
   * - max_forward_v_unloaded (V)
     - 0.0266
     - 0.0217
     - 0.0818
   * - stage4_pwell_forward_v_unloaded (V)
     - 0.0039
     - 0.0021
     - 0.0077

Every window settled. The largest pair is set in stage 1 in every window, by Mn24 from drain to gate or Mn23 from gate to body, whose gates sit on the ideal VSTART. The closest, 1.7959 V at ss_cold, leaves 4 mV, and the 300 cycle run of the same window leaves less than 1 mV. At ss_cold the ideal VSTART lies 0.12 V beyond the -0.78 V of the start-up cell. With the start-up cell in place, the positive cold start ``cold_pos`` of the same run stays at or below 1.752 V at ss_cold (see "Switched-polarity charge pump", section Cold start). A copy of the positive testbench with 1 ns clock edges, run once at tt (see the pump sizing notes, section Check against the chain), reached 1.812 V in its unloaded window, so the pair must be checked again once the driver sets the edges.

The largest forward bias of the unloaded positive window is the n+ vin of Mn23 under the stage 1 p-well. With the load it is the p+ x2 of Mp22 over its n-well in stage 3 or 4, which overshoots at the clock edges, and it is highest at ff_hot (0.110 V). In negative mode it is x2 of Mp22 in stage 1.

Planted faults
--------------

The fault ``bypass_vp_vn_short_vout`` applies the layout's patch ``tests/faults/stage_vp_vn_short.patch``, which shorts vp to vn in ``spot_cp_stage_bypass`` and so in stages 3 and 4, and expects ``char_chain_vout_unloaded_pos`` to fail. Because the chain starts below its level, the faulty chain cannot reach it. In signoff run signoff/stages.toml at the merge of the cold start work, the unloaded output with the fault read 1.686 V at tt, 2.011 V at ss_cold and 1.559 V at ff_hot, all below 2.8 V, so the fault is caught. No unloaded window settled with the fault, and neither did the loaded windows at tt and ss_cold.

The fault ``stage_x1_x2_short_neg`` shorts x1 to x2 in ``spot_cp_stage`` with a met4 bar (``tests/faults/stage_x1_x2_short.patch``), so stages 1 and 2 pump nothing, and expects ``char_chain_vout_unloaded_neg`` to fail. The negative chain then stays near its start and read -0.838 V at tt, -0.839 V at ss_cold and -0.407 V at ff_hot in the same run, outside the band, so the fault is caught. The same patch as ``stage_x1_x2_short_lvs`` fails LVS of ``spot_cp_stage``.

Run time
--------

Each bench was timed once at every corner with ``taskset -c N signoff sim signoff/stages.toml BENCH --corner CORNER`` on the extracted cells of the merge of the cold start work, extraction included, with two benches running at a time on cores 2 and 3 of a shared machine.

.. list-table:: One-core wall time (s)
   :header-rows: 1
   :widths: 34 22 22 22

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - chain_pos
     - 8.7
     - 6.6
     - 9.1
   * - chain_neg
     - 5.8
     - 4.1
     - 4.4
   * - well_fall
     - 1.9
     - 1.8
     - 1.8
   * - doubler_length
     - 10.7
     - 9.7
     - 10.7
   * - sizing_check
     - 3.7
     - 4.0
     - 3.8
   * - sizing_check_bypass
     - 3.4
     - 3.3
     - 3.7

The 300 cycle decks took 23.6 to 26.3 s (positive) and 11.8 to 13.7 s (negative) on one core. The positive cold start ``cold_pos``, on the start-up cell and four stages, took 39.7 s at ss_cold under ``taskset -c 1``, extraction included. In the CI run of a clean clone at the merge of the cold start work, the whole ``signoff run signoff/stages.toml`` reported 162 s for its benches and rows and 45 s for the planted faults.
