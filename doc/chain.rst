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

The clocks are ideal sources at 1 MHz swinging from 0 to VDRV (0.9 V) with 15 ns edges. The start-up cell is not built yet, so VSTART is an ideal source at -VDRV in positive mode and +VDRV in negative mode. The start-up unit will give about ±V = ±VDRV/(1 + β), so VSTART here lies about 0.07 V further out, and the pairs of stage 1 that see vpol are that much higher than they will be in the pump.

Testbenches and windows
-----------------------

``benches/chain_pos.sp`` runs all four stages clocked. It runs 100 cycles with no load, then draws 100 nA from VOUT for 60 more cycles. ``benches/chain_neg.sp`` clocks stages 1 and 2 only, and holds fp and fn of stages 3 and 4 at 0 V, so those two are bypassed by Mb, Mh and Mv through bgate. It runs 40 cycles with no load.

Both start from the predicted steady state with ``.ic`` on every chain net and on vp, vn, x1 and x2 of each stage. The levels are those of the sizing module's prediction (``spotbiaslib.sizing.chain.ic_lines``) at β = 0.07, which is what the schematic settles to at tt (stage swing 0.84 V), and the chain nets carry the sizing module's names (vout1 to vout3, w1 to w4). ``tests/test_chain_decks.py`` holds the wiring and the levels of both decks to that module. The x nodes start at the phase where fp is low, x1 at vn and x2 at vp. In negative mode the stage 4 p-well alone starts at 0 V instead of at vin4, since that is where the stage 4 clocks leave it (second review of the plan, case 4), and the window then shows whether Mv has pulled it down.

The chain time constant is about 18 cycles in positive mode, so the window lengths are a trade between run time and how settled the figures are. On the schematic at ss_cold, a first version with a 30 cycle unloaded window read the largest pair as 1.7852 V, against 1.8007 V after 200 cycles, because the chain was still settling. With 100 cycles it reads 1.8003 V.

At the end of every window the deck writes every chain net and the inner nets vp, vn, x1 and x2 of every stage (probed as ``v(xs1.vp)`` and so on) over the last 9 cycles to ``steady_unloaded.txt`` or ``steady_loaded.txt`` in the run folder. The writer is shared by both decks in ``benches/steady_windows.inc``. The post script ``benches/chain_steady.py`` then calls ``spotbiaslib.checks.steady`` on these files and prints the settled output and the stress of each window.

Settled output
--------------

The output is taken as the mean over a whole cycle, which removes the ripple. We take the cycle means m0, m4 and m8 of cycles 1, 5 and 9 of the last 9 and extrapolate with Aitken's formula, which is exact for a first-order approach:

   V = m8 + d2 r/(1 - r), with d1 = m4 - m0, d2 = m8 - m4 and r = d2/d1

If m8 moves less than 0.2 mV from m4, m8 itself is the settled value. If r is not between 0 and 1, the output is running away or ringing, and the measurement stops with an error, so the row fails instead of getting a number. ``ripple_mv`` is the peak-to-peak of VOUT over the last 2 cycles of the loaded window, measured in the deck. It includes the spikes at the clock edges and any drift left in the window, which can only make it larger.

We compared the extrapolation once with runs of the same decks in which every window was 300 cycles long, so that the output had long settled. Both were run on the extracted stage layouts described under Figures below.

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
     - 3.3205
     - 3.3203
     - 3.4466
     - 3.4475
     - 2.2329
     - 2.2365
   * - vout_loaded, positive
     - 3.1822
     - 3.1811
     - 3.2854
     - 3.2851
     - 2.1166
     - 2.1196
   * - vout_unloaded, negative
     - -1.6617
     - -1.6616
     - -1.7297
     - -1.7298
     - -0.5796
     - -0.5898

The testbench agrees within 1.2 mV at tt and ss_cold. At ff_hot it is off by 3 to 10 mV, because there the chain starts far from its final level and the approach is not first order. The pair and forward-bias figures of the long runs agree with the testbench within 3 mV, and the ripple within 0.4 mV.

Stress in steady state
----------------------

``spotbiaslib.checks.steady`` reads the stage instances from the deck itself and the devices of each stage from the device table of the sizing module (``spotbiaslib.sizing.stage.devices``), which is the schematic that LVS matches to the layout. Each port of an instance maps to the chain net on that line of the deck, and every other net of the table is an inner net of the instance. So the measurement lists no device of its own, and a device added to the table is measured at once.

For each window it prints three figures:

* ``max_pair_v_WINDOW``, the largest voltage between any two of drain, gate, source and body of any MOS, over all six pairs.
* ``max_forward_v_WINDOW``, the largest forward bias of any junction, or 0 when every junction stays reversed.
* ``stage4_pwell_forward_v_WINDOW`` in negative mode, the largest forward bias of the n+ diffusions in the stage 4 p-well.

Each figure is followed by a line that names the device and pair, or the junction, and the stage and time that set it, for example ``max_pair_v_unloaded set by Mn24 d-g in stage 4 (xs4) at 97.010 us``.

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
   * - char_chain_vout_unloaded_neg
     - chain_neg.vout_unloaded
     - -2.0 to -1.2 V
   * - char_chain_stage4_pwell_neg
     - chain_neg.stage4_pwell_forward_v_unloaded
     - at most 0.2 V, at ss_cold

The band of the negative output catches a chain that has lost a stage (about -0.8 V) and one in which a bypassed stage still pumps (about -2.5 V, past the -2.0 V that the wells allow). The stage 4 p-well row is held at ss_cold, the corner that the second review names for its case 4, and the figure is printed at every corner.

Note that this row does not prove that Mv is needed. In a run outside CI at ss_cold on the schematic with Mv taken out of stage 4, the p-well ended 0.068 V above its n+ diffusions when it started at the predicted level, and 0.124 V above them when it started at 0 V, both within 0.2 V. The forward-biased junctions and Mp24 discharge it within the window (reasoned, not isolated by a run). With Mv in place the figure is 0.003 V. The lag that case 4 describes happens while the stage 4 clocks stop, which is a transient for the lifecycle testbench.

Figures
-------

The extracted figures come from ``signoff run signoff/stages.toml`` on the stage layouts of the main line, merged into this change, which passed drc, lvs and pex in the same run. The figures that no row holds come from ``signoff sim`` of the same cells. The schematic figures come from ``signoff sim signoff/stages.toml BENCH --corner CORNER --schematic``.

.. list-table:: Positive mode, extracted (schematic in parentheses)
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - vout_unloaded (V)
     - 3.3205 (3.3615)
     - 3.4466 (3.5005)
     - 2.2329 (2.2271)
   * - vout_loaded (V)
     - 3.1822 (3.2173)
     - 3.2854 (3.3275)
     - 2.1166 (2.1066)
   * - ripple_mv (mV)
     - 9.38 (9.20)
     - 5.61 (6.00)
     - 32.58 (32.71)
   * - max_pair_v_unloaded (V)
     - 1.7506 (1.7839)
     - 1.7667 (1.8003)
     - 1.6067 (1.6307)
   * - max_forward_v_unloaded (V)
     - 0.0605 (0.0477)
     - 0.0366 (0.0413)
     - 0.1761 (0.1437)
   * - max_pair_v_loaded (V)
     - 1.7259 (1.7456)
     - 1.7471 (1.7657)
     - 1.5997 (1.6253)
   * - max_forward_v_loaded (V)
     - 0.0808 (0.0644)
     - 0.0544 (0.0378)
     - 0.1856 (0.1507)

.. list-table:: Negative mode, extracted (schematic in parentheses)
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - vout_unloaded (V)
     - -1.6617 (-1.6779)
     - -1.7297 (-1.7537)
     - -0.5796 (-0.5807)
   * - max_pair_v_unloaded (V)
     - 1.7597 (1.8030)
     - 1.7669 (1.7767)
     - 1.6305 (1.6368)
   * - max_forward_v_unloaded (V)
     - 0.0543 (0.0514)
     - 0.0191 (0.0129)
     - 0.3481 (0.3102)
   * - stage4_pwell_forward_v_unloaded (V)
     - 0.0315 (0.0148)
     - 0.0027 (0.0028)
     - 0.0884 (0.0317)

Extracted, every row holds at tt and ss_cold. At ff_hot five rows fail: the positive output with and without load, the ripple, the negative output and the negative forward bias. Each stage there holds only about 0.56 V in positive mode and 0.29 V in negative mode, against 0.83 V at tt. The cause is leakage of lvt PMOS devices held at Vgs = 0 across a stage swing, as the design review predicted for the doubler (finding R4), but the well selector leaks more than the doubler. In positive mode Mw2 sits at Vgs = 0 between w and wprev, in negative mode Mw1 between w and vp. Runs outside CI on the schematic at ff_hot, with lengths changed in a copy of the netlist, showed this:

* Mw1 and Mw2 at 1.0 um instead of 0.35 um raised the unloaded positive output from 2.23 V to 2.81 V.
* With the doubler PMOS at 1.0 um as well, every chain row held at ff_hot (3.16 V unloaded, 3.02 V loaded, 12.3 mV ripple, -1.57 V negative, 0.11 V forward bias), and still held at ss_cold.
* Longer switch PMOS (Mp23, Mp24) or doubler nfets changed the output by less than 20 mV.

The sizes themselves are chosen by the sizing module and its length sweep, not here. The ripple at ff_hot is almost all edge spikes, since the last 2 cycles of the unloaded window already show 30.1 mV peak to peak (6.4 mV at tt). The negative forward bias is p+ x2 of Mp22 in stage 1, which overshoots vp1 = w1 = 0 V at the clock edges.

On the schematic, two pair figures pass 1.8 V, 1.8003 V at ss_cold in positive mode (Mp23 of stage 4, gate to body, where 2V is 1.75 V) and 1.8030 V at tt in negative mode (Mn24 of stage 1, gate to drain, where VSTART adds 0.07 V). Both come from spikes of 50 to 75 mV at the clock edges. On the extracted cells, with a larger β and more capacitance on every net, both fall below 1.8 V, with 33 mV and 40 mV to spare. Extracted, the largest pair is set by Mn23 of stage 1 against VSTART in every window but the unloaded positive one at tt, where it is Mn24 of stage 4.

Planted fault
-------------

The fault ``bypass_vp_vn_short_vout`` applies the layout's patch ``tests/faults/stage_vp_vn_short.patch``, which shorts vp to vn in ``spot_cp_stage_bypass`` and so in stages 3 and 4, and expects ``char_chain_vout_unloaded_pos`` to fail. With the fault in place, the output at tt was still falling by 0.35 mV a cycle at the end of the unloaded window (cycle means 2.9453, 2.9439 and 2.9424 V), so the measurement refused to extrapolate and the row got no value, which fails it. At ff_hot it read 1.168 V. Because the row already fails at ff_hot without the fault, signoff reports that the fault can catch nothing until the ff_hot output is mended.

Run time
--------

Under ``taskset -c 4``, on a machine that other jobs shared, ``signoff sim signoff/stages.toml chain_pos --corner CORNER`` took 8 to 15 s on the extracted cells at every corner over four rounds, and ``chain_neg`` 3.5 to 6 s, extraction included. On the schematic they took 8 to 10 s and 4 s. The whole ``signoff run signoff/stages.toml`` took about 60 s on two cores, the planted faults included.
