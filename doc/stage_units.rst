Unit cases of the pump stage
============================

Two findings of the design review concern a single stage, and each has a testbench of its own on ``spot_cp_stage``: the well selector of stage 1 in negative mode (R2) and the channel length of the doubler PMOS Mp21 and Mp22 (R4). Both run in ``signoff run signoff/stages.toml``. Until the stage layout is merged they run on the schematic that ``python -m spotbiaslib.sizing write`` produces, and every figure below comes from ``signoff sim signoff/stages.toml BENCH --corner CORNER --schematic`` in the worktree, with the sizes of the device table as they stand (Mw1 and Mw2 pfet_01v8_lvt 1/0.35, Mp21 and Mp22 two fingers of pfet_01v8_lvt 2/0.5). No figure here has been simulated on an extracted netlist yet.

Well selector in negative mode (R2)
-----------------------------------

In negative mode stage 1 has vp1 = wprev1 = 0 V, so a plain maximum selector has no gate drive and w1 stays near the positive level it had before the flip. Mw2 therefore takes its gate from vout, which sits V below ground in negative mode. The ``well_fall`` testbench (``benches/well_fall.sp``) checks that this brings w1 down.

.. list-table:: Conditions of ``well_fall``
   :header-rows: 1
   :widths: 30 70

   * - Node
     - Drive or start
   * - vin, wprev, VSS
     - 0 V
   * - vpol (VSTART)
     - ideal source at +VDRV
   * - fp, fn
     - complementary ideal clocks, 1 MHz, VDRV swing, 10 ns edges, fp high at t = 0
   * - vout
     - 10 pF standing in for the rest of the chain, started at -VDRV/1.1
   * - vp, vn, x1, x2
     - started at 0 V, -VDRV/1.1, 0 V and -VDRV/1.1
   * - w
     - started at 0.82 V, with 0.3 pF to ground

The 0.3 pF on w stands for the wprev of stage 2, the bgate of stage 3 and the island's junction to the substrate, which the schematic does not contain. Magic extracts that junction as well, so on the extracted netlist it will be counted twice, which makes the case slower than the real one.

The bench writes w over 30 us, and ``python3 -m spotbiaslib.checks.crossing`` prints the first time w falls through 50 mV (``w1_fall_us``, interpolated between the simulator's points) and the level at 20 us (``w1_20us_mv``). A w that never falls through 50 mV reports the whole 30 us window, which fails the row, and a wave that ends before 20 us or cannot be read is an error.

.. list-table:: ``well_fall`` on the schematic
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - w1_fall_us
     - w1_20us_mv
     - One-core time
   * - tt
     - 0.010
     - 2.9
     - 1.9 s
   * - ss_cold
     - 0.014
     - 1.6
     - 2.0 s
   * - ff_hot
     - 0.008
     - 4.5
     - 1.7 s

The rows ``char_stage_w1_fall`` (at most 20 us) and ``char_stage_w1_settled`` (at most 50 mV) hold at all three corners. The fall takes nanoseconds because Mw2 starts with 1.64 V of gate drive. With Mw1 and Mw2 made 1/1.0 lvt, or 1/0.15 pfet_01v8, w1 still falls through 50 mV in 49 ns and 122 ns at ss_cold (single ngspice runs of the same deck with the kit's ss library, outside signoff).

With Mw2's gate on vp instead, as planned before the review, the same deck leaves w1 at 249 mV after 20 us and never below 50 mV within 30 us (a run with the kit's ss library at -40 C). ``tests/test_units.py`` runs the deck with both gate connections, and reads the fall a second time with ngspice's own crossing measure, which agrees within 2 %. The fault ``well_selector_gate_vp`` plants the old connection in the device table, where the schematic case of that test must fail.

Doubler PMOS length (R4)
------------------------

The doubler PMOS carry the whole output charge. In negative mode stage 2 has its PMOS sources at vp = -V with the well at 0 V, so they see V of gate drive against V of body bias, which is their weakest point at ss and -40 C. At ff and 125 C one PMOS of each doubler sits at Vgs = 0 across the full swing and leaks. The ``doubler_length`` command bench (``python -m spotbiaslib.sizing.length run``) builds two decks at the corner that signoff sets, each with the drawn cell from ``$SIGNOFF_NETLIST`` and one schematic variant for each length of 0.35, 0.5, 0.75, 1.0, 1.5 and 2.0 um. The variants come from the device table with only the doubler PMOS length changed.

.. list-table:: Cases of ``doubler_length``
   :header-rows: 1
   :widths: 20 80

   * - Case
     - Bias
   * - neg
     - stage 2 in negative mode: vin = -VDRV/1.1 and vpol = 0 V from ideal sources, wprev = 0 V, so the selector holds w at 0 V
   * - pos
     - stage 1 in positive mode: vin = 0 V, vpol = -VDRV/1.1, wprev = 0 V, so w follows vp

Each case runs 25 periods unloaded and 25 periods with 100 nA drawn towards the input, into 10 pF, starting from the predicted levels. Each level is the mean over the last period of its window. The gain is the unloaded step from vin to vout and the drop is the change under load. Windows of 60 and 120 periods at tt, and of 80 and 160 at ff_hot, moved no figure of the drawn cell or of the lengths 0.35 and 2.0 um by more than 0.3 mV. The drop at tt, 37.5 mV for the drawn cell, is 0.38 MOhm a stage, against 0.45 to 0.5 MOhm from 1/(2·f·Cfly·(1 + β)) with Cfly = 1 pF and β between 0 and 0.1. A 2 pF load gave a leak-limited level at ff_hot 30 mV higher, so the smaller load would flatter the stage.

The criteria share the specification's binding rows evenly among the four stages of positive mode:

* At ss_cold, ``neg_slow_gain`` = neg gain - 1.4 x neg drop must reach 0.6 V, a quarter of the 2.4 V loaded limit. The factor 1.4 is the oscillator running 40 % slow, which raises Rout by the same factor. Scaling the drop measured at 1 MHz overstates it where the charge transfer is incomplete within a half period, so this errs on the safe side.
* At ff_hot, the unloaded ``pos_gain`` must reach 0.7 V, a quarter of the 2.8 V unloaded limit, which is 78 % of VDRV.

The sweep runs the schematic, which lacks the wiring on the x nodes. A β of 0.05 from extraction lowers a stage by about 40 mV, so ``python -m spotbiaslib.sizing.length choose --ss-cold LOG --ff-hot LOG`` takes the shortest length that meets both criteria with 50 mV to spare, from the bench's printouts at the two corners (its ``command.log``).

.. list-table:: ``doubler_length`` on the schematic, device table as it stands
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - L (um)
     - neg_gain, ss_cold (V)
     - neg_drop_mv, ss_cold
     - neg_slow_gain, ss_cold (V)
     - pos_gain, ff_hot (V)
   * - 0.35
     - 0.881
     - 41.2
     - 0.823
     - 0.492
   * - 0.5 (drawn)
     - 0.883
     - 42.0
     - 0.824
     - 0.571
   * - 0.75
     - 0.883
     - 42.8
     - 0.823
     - 0.632
   * - 1.0
     - 0.882
     - 44.4
     - 0.819
     - 0.643
   * - 1.5
     - 0.879
     - 46.2
     - 0.814
     - 0.645
   * - 2.0
     - 0.876
     - 49.5
     - 0.807
     - 0.642

The drive criterion holds with more than 200 mV to spare at every length, so the lvt device is strong enough in negative mode at ss_cold. It does tell a weak device apart: with Mp21 and Mp22 as plain pfet_01v8 (``run --size doubler_p.model=pfet_01v8`` at ss_cold), the drop at 100 nA grows to 203 mV at every length and neg_slow_gain falls to 0.54 V, which ``tests/test_units.py`` checks at the drawn length. The leakage criterion fails at every length, and no length is chosen. Lengthening Mp21 and Mp22 beyond 1 um gains nothing, because the larger leak is elsewhere. In positive mode w equals vp and wprev is the w of the stage below, one swing lower, while Mw2's gate is on vout, level with w. So Mw2 sits at Vgs = 0 across a full swing in every stage. Making Mw1 and Mw2 1/1.0 raises pos_gain at the drawn length from 0.571 V to 0.708 V, while lengthening the doubler PMOS alone reaches at most 0.645 V. The row ``char_doubler_pos_gain`` (0.571 V against at least 0.7 V at ff_hot) therefore fails on the schematic and stays listed as a miss. The row ``char_doubler_neg_slow_gain`` (0.824 V against at least 0.6 V at ss_cold) holds.

With Mw1 and Mw2 at 1/1.0 lvt the sweep gives the following figures (``run --size well.l=1.0``, with ``--size doubler_p.fingers=...`` or ``--size doubler_p.w=...`` for the other widths, each as the command of a bench in a scratch configuration run by ``signoff sim`` at ss_cold and ff_hot with ``--schematic``):

.. list-table:: pos_gain at ff_hot (V) with Mw1 and Mw2 at 1/1.0 lvt
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Doubler PMOS
     - 0.35
     - 0.5
     - 0.75
     - 1.0
     - 1.5
     - 2.0
   * - 2 fingers of 2 um (as drawn)
     - 0.536
     - 0.708
     - 0.788
     - 0.803
     - 0.808
     - 0.805
   * - 1 finger of 2 um
     - 0.578
     - 0.776
     - 0.823
     - 0.833
     - 0.837
     - 0.835
   * - 2 fingers of 1 um
     - 0.560
     - 0.742
     - 0.811
     - 0.826
     - 0.830
     - 0.834
   * - 3 fingers of 2 um
     - 0.520
     - 0.652
     - 0.759
     - 0.778
     - 0.783
     - 0.778

In all four the drive criterion at ss_cold stays at 0.79 V or more. The choice gives 0.75 um at the drawn width (88 mV to spare), 0.5 um for one finger of 2 um (76 mV), 0.75 um for two fingers of 1 um (112 mV) and 0.75 um for three fingers of 2 um (59 mV). We recommend Mw1 and Mw2 at 1/1.0 lvt and Mp21 and Mp22 at two fingers of 1/0.75 lvt. That gives the largest margin at ff_hot, with half the gate capacitance of the drawn width on the x nodes, while the drive at ss_cold is still 0.82 V against 0.6 V. Keeping the drawn width at 0.75 um would also pass, by 88 mV. At the crossing of ff and 125 C with VDRV = 0.81 V (``--at vdrv=0.81``, ff_hot) the recommended sizes give a pos_gain of 0.736 V and the drawn width at 0.75 um gives 0.716 V, while the drawn cell as it stands gives 0.517 V. At ss_cold with VDRV = 0.81 V the drawn cell's neg_slow_gain is 0.710 V. The device table belongs to the sizing module, and neither change is made here.

Running the cases
-----------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Command
     - What it does
   * - ``signoff sim signoff/stages.toml well_fall --corner ss_cold``
     - R2 case at one corner, add ``--schematic`` before the layout exists
   * - ``signoff sim signoff/stages.toml doubler_length --corner ff_hot``
     - R4 sweep at one corner, printing every length's figures
   * - ``python -m spotbiaslib.sizing.length choose --ss-cold A --ff-hot B``
     - the length, from the ``command.log`` of the two runs above

One-core times of ``doubler_length`` (``taskset -c 6``, schematic) were 13.4 s at tt, 11.5 s at ss_cold and 11.9 s at ff_hot. In ``signoff run`` it runs at ss_cold and ff_hot only, the corners of its rows.
