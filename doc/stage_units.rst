Unit cases of the pump stage
============================

Two findings of the design review concern a single stage, and each has a testbench of its own on ``spot_cp_stage``: the well selector of stage 1 in negative mode (R2) and the channel length of the doubler PMOS Mp21 and Mp22 (R4). Both run in ``signoff run signoff/stages.toml`` on the extracted cell, with the sizes of the cold start work. The well selector is Mw1 (pfet_01v8_lvt 1/1.5, vp to w, gate vpol), Mw2 (pfet_01v8_lvt 1/2.0, wprev to w, gate vout) and the diode Mw3 (pfet_01v8 0.55/0.5, vin to w, gate w). Mp21 and Mp22 are one finger of pfet_01v8_lvt 2/1.0, and Mn21 and Mn22 two fingers of nfet_01v8_lvt 4/0.15. Every figure below comes from signoff run signoff/stages.toml in the CI run of a clean clone at the merge of the cold start work unless another run is named.

Well selector in negative mode (R2)
-----------------------------------

In negative mode stage 1 has vp1 = wprev1 = vin1 = 0 V, so a plain maximum selector has no gate drive and w1 stays near the positive level it had before the flip. Mw1 is off there, with its gate on VSTART at +V, and the diode Mw3 only pulls w up. Mw2 therefore takes its gate from vout, which sits V below ground in negative mode. The ``well_fall`` testbench (``benches/well_fall.sp``) checks that this brings w1 down.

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

The 0.3 pF on w stands for the wprev of stage 2, the bgate of stage 3 and the island's junction to the substrate. Magic extracts that junction as well, so on the extracted netlist it is counted twice, which makes the case slower than the real one.

The bench writes w over 30 us, and ``python3 -m spotbiaslib.checks.crossing`` prints the first time w falls through 50 mV (``w1_fall_us``, interpolated between the simulator's points) and the level at 20 us (``w1_20us_mv``). A w that never falls through 50 mV reports the whole 30 us window, which fails the row, and a wave that ends before 20 us or cannot be read is an error.

.. list-table:: ``well_fall`` on the extracted cell
   :header-rows: 1
   :widths: 34 33 33

   * - Corner
     - w1_fall_us
     - w1_20us_mv
   * - tt
     - 0.086
     - 1.7
   * - ss_cold
     - 0.127
     - 1.7
   * - ff_hot
     - 0.071
     - 1.4

The rows ``char_stage_w1_fall`` (at most 20 us) and ``char_stage_w1_settled`` (within 50 mV of ground on either side) hold at all three corners. The lower bound is there because a well pulled below ground forward-biases the deep n-well to the substrate. The fault ``stage_well_drive_vout`` draws Mw1 from vout, with its gate on vout, in ``spot_cp_stage``, so in negative mode it joins w1 to vout1 against Mw2. In that fault's run within the same signoff run, w1 sat at -96 mV at tt, -65 mV at ss_cold and -134 mV at ff_hot after 20 us, which fails the row at every corner. The fall takes about 0.1 us, even with Mw2 2 um long, because Mw2 starts with 1.64 V of gate drive. The one-core times of the case are in the notes on the chain testbenches, section Run time.

With Mw2's gate on vp instead, as planned before the review, w1 is still at 458 mV after 20 us and never falls below 50 mV within 30 us. That figure and the schematic one with the gate on vout (a fall in 100 ns, 0.2 mV at 20 us) come from the deck helper of ``tests/test_units.py`` at ss and -40 C with the sizes of the cold start work, run once from the interpreter outside signoff. The test runs the deck with both gate connections, and reads the fall a second time with ngspice's own crossing measure, which must agree within 2 %. The fault ``well_selector_gate_vp`` plants the old connection in the device table, and in the signoff run the schematic case of that test fails with it ("w1 never fell below 50 mV within 20 us"). The fault ``stage_well_gate_vp`` draws the old connection in ``spot_cp_stage`` itself, and the extracted ``well_fall`` case then fails ``char_stage_w1_fall``. In that fault's run, w1 never fell below 50 mV within 30 us at tt and ss_cold (234 mV and 468 mV at 20 us), and took 4.0 us at ff_hot.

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

Each case runs 25 periods unloaded and 25 periods with 100 nA drawn towards the input, into 10 pF. The negative case starts from the predicted levels. The positive case starts half a swing up and must pump itself the rest of the way, because a stage that does not pump would hold a level it was started at and pass the leakage criterion. Each level is the mean over the last period of its window. The gain is the unloaded step from vin to vout and the drop is the change under load. At tt the drawn cell drops 35.6 mV in the positive case, which is 0.36 MOhm a stage against 0.46 MOhm from 1/(2·f·Cfly·(1 + β)) with the extracted Cfly and β (``signoff sim signoff/stages.toml doubler_length --corner tt`` on the cells of the merge of the cold start work).

The criteria share the specification's binding rows evenly among the four stages of positive mode:

* At ss_cold, ``neg_slow_gain`` = neg gain - 1.4 x neg drop must reach 0.6 V, a quarter of the 2.4 V loaded limit. The factor 1.4 is the oscillator running 40 % slow, which raises Rout by the same factor. Scaling the drop measured at 1 MHz overstates it where the charge transfer is incomplete within a half period, so this errs on the safe side.
* At ff_hot, the unloaded ``pos_gain`` must reach 0.7 V, a quarter of the 2.8 V unloaded limit, which is 78 % of VDRV.

The variants are schematics, which lack the wiring on the x nodes, so ``python -m spotbiaslib.sizing.length choose --ss-cold LOG --ff-hot LOG`` takes the shortest length that meets both criteria with 50 mV to spare, from the bench's printouts at the two corners (its ``command.log``). The drawn cell at 1.0 um comes out 19 mV below its schematic variant at ss_cold and 9 mV below it at ff_hot.

The table comes from the ``doubler_length`` runs at ss_cold and ff_hot of signoff run signoff/stages.toml at the merge of the cold start work. Its variants are the doubler PMOS of the cold start work, one finger of 2 um, at each length.

.. list-table:: ``doubler_length`` at the sizes of the cold start work, schematic variants and the drawn cell
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - L (um)
     - neg_gain, ss_cold (V)
     - neg_drop_mv, ss_cold
     - neg_slow_gain, ss_cold (V)
     - pos_gain, ff_hot (V)
   * - 0.35
     - 0.844
     - 32.4
     - 0.799
     - 0.545
   * - 0.5
     - 0.846
     - 33.7
     - 0.798
     - 0.747
   * - 0.75
     - 0.845
     - 42.5
     - 0.786
     - 0.789
   * - 1.0
     - 0.845
     - 54.2
     - 0.769
     - 0.797
   * - 1.5
     - 0.844
     - 64.6
     - 0.753
     - 0.801
   * - 2.0
     - 0.842
     - 78.1
     - 0.733
     - 0.800
   * - 1.0, drawn cell
     - 0.835
     - 60.5
     - 0.750
     - 0.788

``choose`` on the two printouts of those runs gives ``chosen_l_um = 0.75`` with ``margin_mv = 88.7``. At 0.5 um the leakage criterion misses its 50 mV margin by 3 mV. The drive criterion holds with more than 130 mV to spare at every length. Past 1 um the drive falls, while the gain at ff_hot rises by less than 5 mV. The drawn length is 1.0 um and not the sweep's 0.75 um, because the longer PMOS stays the weaker half of the doubler at the small swings of a cold start and wins back part of the leakage of the lvt doubler nfets at ff_hot with VDRV at 0.81 V (see "Switched-polarity charge pump", section Stage cells). The rows ``char_doubler_neg_slow_gain`` (0.750 V against at least 0.6 V at ss_cold) and ``char_doubler_pos_gain`` (0.788 V against at least 0.7 V at ff_hot) hold on the drawn cell.

Until the cold start work the sweep's 0.75 um was drawn, as two fingers of 1 um. The first sizes (Mw1 and Mw2 1/0.35, doubler PMOS two fingers of 2/0.5) failed the leakage row at ff_hot on the schematic with 0.571 V, because Mw2 sits at Vgs = 0 across a full stage swing in positive mode and leaks, and no doubler length alone raised it past 0.645 V.

Running the cases
-----------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Command
     - What it does
   * - ``signoff sim signoff/stages.toml well_fall --corner ss_cold``
     - R2 case at one corner, on the extracted cell (``--schematic`` for the schematic)
   * - ``signoff sim signoff/stages.toml doubler_length --corner ff_hot``
     - R4 sweep at one corner, printing every length's figures
   * - ``python -m spotbiaslib.sizing.length choose --ss-cold A --ff-hot B``
     - the length, from the ``command.log`` of the two runs above

``doubler_length`` runs at ss_cold and ff_hot only in ``signoff run``, the corners of its rows. Its one-core times are in the notes on the chain testbenches, section Run time.
