Pump sizing
===========

``spotbiaslib.sizing`` sizes the four-stage pump from the Dickson relations, with β read from the extracted stage cells. It chooses the flying capacitor, states the device sizes by role, writes the stage schematics, the chain subcircuit and one ngspice deck for each corner and polarity, and predicts every node voltage so that benches can start near steady state.

Relations
---------

Each stage is a cross-coupled doubler. Its swing is V = VDRV/(1 + β), where β is the capacitance on an x node besides the flying capacitor, over the flying capacitor. With N stages pumping the relations are

* Vout = N·VDRV/(1 + β) - Iout·Rout,
* Rout = N/(f·C·(1 + β)) with C = 2·Cfly, because the two flying capacitors of a doubler transfer on alternate half periods (design review R8),
* ripple = Iout/(2·f·Cload), peak to peak,
* chain time constant = N·Cload/(2·Cfly·(1 + β)) clock cycles.

N is 4 in positive mode and 2 in negative mode, where stages 3 and 4 are bypassed. The negative figures are the mirror of the positive ones. As an example, Cfly = 1 pF, β = 0.1 and 1 MHz give 3.27 V unloaded, 1.82 MOhm, 3.09 V at 100 nA, 5 mV of ripple into 10 pF and 18 cycles, which the tests hold.

The corners and VDRV are read from the locked kit-and-corner file, and the limits of the binding rows from the locked specification of the pump, by row name. The conditions of the specification table (1 MHz, 10 pF, 100 nA) are constants of ``spotbiaslib.sizing.relations``.

β from extraction
-----------------

β is read from the flat netlist that ``signoff run signoff/stages.toml`` extracts for each stage cell (``build/signoff/stages/netlists/CELL.spice``). Both x nodes are found by name, and each has these parts:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - How it is valued
   * - MIM
     - every cap_mim_m3_1 between the x node and its bottom-plate net (fp for x1, fn for x2), by the hand value of the MIM generator from the kit's model
   * - plate wiring
     - the extracted capacitors between the x node and its own bottom-plate net, added to the flying capacitor
   * - other wiring
     - every other extracted capacitor on the x node, to any net (a capacitor between x1 and x2 counts on both)
   * - junction
     - each drain or source diffusion on the node, from Magic's ad and pd and the kit's BSIM4 card at tt
   * - gate
     - the gate of each MOS whose gate is on the node, from the same card

So β = (other wiring + junction + gate)/(MIM + plate wiring). The cell's β is the larger of its two x nodes. In positive mode the larger of the two cells is used, and in negative mode ``spot_cp_stage`` alone, since only stages 1 and 2 pump there.

The plate wiring sits in parallel with the MIM, and it is large. The extraction of the 1 pF unit alone writes 42 fF between its plates (``signoff extract signoff/primitives.toml spot_mim_array_w22p195_l22p195_r1c1_g0`` at the merge of the cold start work). Counted as parasitic it would more than double β. On the extracted ``spot_cp_stage`` of signoff run signoff/stages.toml in the CI run of a clean clone at the merge of the cold start work, the one-stage simulation below gives β = 0.0537 at tt, against 0.0449 by our rule and 0.0889 with the plate wiring counted as parasitic (the sizing table of the same merge). The command line prints both figures. Capacitors to the opposite plate net and between x1 and x2 move against the node and really weigh about twice their value, but they are a few fF and are counted once.

Device capacitance is computed by ``spotbiaslib.sizing.devicecap`` from the kit's continuous models (the set that signoff simulates). The bin is chosen by drawn w and l, exactly one bin must match, and the card's expressions are evaluated with the tt parameters. The approximations are these.

* The gate is taken as fully inverted, Coxe·Wcv·Lcv plus (cgso + cgdo + 2·cf)·Wcv, with Lcv = L - 2·dlc and Wcv = W - 2·dwc. This overstates the gate over the part of the swing where the device is off. Even so, the simulated β of the extracted stage comes out 20 % above the hand value at tt (table below).
* A junction is valued by its charge over a reverse bias from 0 to V, divided by V, for the area, the sidewall (pd less the gate edge, permod = 1) and the gate edge. V depends on β, so β and V are iterated to a fixed point.
* Temperature terms are left out, since the cards are written at 30 C.

A missing netlist, a missing x node, an x node without a MIM, a resistor that splits an x node, a device on the node whose capacitance is not known, a body on the node, and any line that does not parse are errors that name the file and line. None of them falls back to a default.

Check against simulation
------------------------

``python3 -m spotbiaslib.sizing.check NETLIST`` runs one stage of the netlist in positive mode from vin = 0 into 10 pF, first unloaded for 20 periods and then with 100 nA drawn for 20 more. Each window must have settled to within 2 mV over its last two periods. The unloaded level gives β, and the drop gives Rout, which are then compared with the hand values. The bench ``sizing_check`` of the stages configuration runs it on the extracted ``spot_cp_stage``, and the rows ``char_beta_hand_over_simulated`` and ``char_rout_hand_over_simulated`` hold both ratios between 0.7 and 1.4 at tt, since the hand values read the kit's cards at tt. The bench ``sizing_check_bypass`` runs the same check on ``spot_cp_stage_bypass``, with bgate held at vpol as in positive mode, because its x node sets β in positive mode. Its rows ``char_beta_hand_over_simulated_bypass`` and ``char_rout_hand_over_simulated_bypass`` gave 0.815 and 1.118 in signoff run signoff/stages.toml at the merge of the cold start work.

.. list-table:: One-stage check on the extracted spot_cp_stage
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - β by hand
     - β simulated
     - Rout by hand
     - Rout simulated
     - Vout unloaded
   * - tt
     - 0.0449
     - 0.0537
     - 0.459 MOhm
     - 0.413 MOhm
     - 0.854 V
   * - ss_cold
     - 0.0449
     - 0.0453
     - 0.459 MOhm
     - 0.419 MOhm
     - 0.861 V
   * - ff_hot
     - 0.0449
     - 0.0803
     - 0.459 MOhm
     - 0.411 MOhm
     - 0.833 V

The tt line is from signoff run signoff/stages.toml at the merge of the cold start work, where both rows pass (ratios 0.835 and 1.113). The ss_cold and ff_hot lines are from ``signoff sim signoff/stages.toml sizing_check --corner CORNER`` on the cells of the same merge. At ff_hot the β row would fail (0.559), because the lvt devices leak there and the relations do not model leakage. The lost level, 28 mV a stage against the hand value, is what the length sweep of design review R4 holds (see "Unit cases of the pump stage"). With the first sizes (well selector 1/0.35) a test netlist of the stage reached only 0.585 V there, because Mw2 leaked at Vgs = 0 across a stage swing, which is why Mw2 is 2 um long.

The clock edges in this bench are 1 ns. With slow edges a doubler loses part of its level to charge that crosses from vp to vn during each edge. That loss is not β, and the relations do not include it. The check's function was run on the extracted ``spot_cp_stage`` of the merge of the cold start work at tt with the edge set to 1 ns and to 10 ns (``compare()`` of ``spotbiaslib.sizing.check`` with ``EDGE`` changed in the interpreter, outside signoff). The unloaded level was 0.854 V with 1 ns edges and 0.832 V with 10 ns edges. The real driver's edges will decide how much of it the pump sees.

Check against the chain
-----------------------

``tests/after_signoff/test_chain_agreement.py`` (``make agreement``, run by ``make check`` after signoff) holds the relations against the chain testbench at tt within 15 %, with the values that the signoff run left in spec/values.csv. The chain Rout is the drop of the positive output at 100 nA over the load current.

.. list-table:: Relations against the chain testbench, tt
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Relations
     - Chain testbench
     - Error
   * - Vout unloaded, positive
     - 3.429 V
     - 3.295 V
     - +4.1 %
   * - Vout unloaded, negative
     - -1.723 V
     - -1.633 V
     - +5.5 %
   * - Rout, positive
     - 1.828 MOhm
     - 1.458 MOhm
     - +25.4 %

Both outputs agree. The Rout part misses, while the one-stage check of the same relation is 11 % high, so it is an xfail(strict) test and a listed miss (rout_relation_chain). The clock edges account for most of it. A copy of the chain testbench with 1 ns edges instead of 15 ns, run once by ``signoff sim`` at tt on the extracted cells of the merge of the cold start work, gave 3.404 V unloaded and 3.229 V at 100 nA, so 1.754 MOhm, within 5 % of the relation. The relations have no term for the edges, and the chain testbench keeps its 15 ns edges until the driver exists and sets them. The chain figures are from signoff run signoff/stages.toml at the merge of the cold start work, and the relation figures from the sizing table below.

Choice of the flying capacitor
------------------------------

The choice must hold at the slow case, with the oscillator 40 % slow (0.6 MHz) at ss_cold. Every binding row that the relations predict must hold with 10 % of its limit to spare: unloaded positive Vout at least 3.08 V, Vout at 100 nA at least 2.64 V, and ripple at most 27 mV. The module tries 1 to 4 units of the ``CFLY_SIDE`` square (22.195 um, 1 pF) per x node and takes the fewest that meet every row. The extracted parasitic is held constant while larger capacitors are tried, which favours them a little, so the extraction of the chosen cell is what counts. Ripple does not depend on Cfly, so a ripple row that fails cannot be mended by the choice, and the module then reports that no choice exists.

With the extracted β of 0.0498 the choice is one unit, with 3.429 V, 3.125 V and 8.3 mV predicted at 0.6 MHz. The loaded row would need about 2.6 times the load current before a second unit is needed.

Device sizes
------------

The sizes by role are those of the cold start work. The reason for each is also kept with the table in ``spotbiaslib.sizing.choice`` and printed with the sizing table.

.. list-table::
   :header-rows: 1
   :widths: 14 16 14 56

   * - Role
     - Model
     - W/L (um), fingers
     - Reason
   * - doubler_n (Mn21, Mn22)
     - nfet_01v8_lvt
     - 4/0.15, 2
     - moves the stage charge from vn to the low x node. lvt and two 4 um fingers make it the stronger half of the doubler at the small swings of a cold start, so the x nodes follow vn as the rails rise and the shortfall of the stage lands on the p side, under the well.
   * - doubler_p (Mp21, Mp22)
     - pfet_01v8_lvt
     - 2/1.0, 1
     - moves the charge on the high side. It is lvt because its well sits up to 2V above its source in negative mode. The sweep of design review R4 gives 0.75 um as the shortest length that holds the drive at ss_cold and the leakage at ff_hot. 1.0 um keeps it the weaker half at cold-start swings and wins back part of the leakage of the lvt doubler nfets at ff_hot with VDRV at 0.81 V.
   * - switch_n (Mn23, Mn24)
     - nfet_01v8_lvt
     - 1/0.15, 1
     - passes only the output current (100 nA), so narrow. It is lvt since Mn23 has V of drive against V of body bias in negative mode.
   * - switch_p (Mp23, Mp24)
     - pfet_01v8_lvt
     - 2/0.35, 1
     - the p side of the cross-switch with the same duty, at the shortest lvt length and twice the width for the lower hole mobility
   * - well_drive (Mw1)
     - pfet_01v8_lvt
     - 1/1.5, 1
     - passes vp with its gate two stage swings below vp in positive mode, so it follows vp at the small swings of a cold start. It is 1.5 um long because it sits at Vgs = 0 across up to 2V in negative mode.
   * - well (Mw2)
     - pfet_01v8_lvt
     - 1/2.0, 1
     - charges only the well capacitance of w, so narrow. It sits at Vgs = 0 across a stage swing in positive mode, and its leakage at ff_hot loads the stage, so it is 2 um long. It still pulls w1 down within 0.13 us at every corner (design review R2).
   * - well_vin (Mw3)
     - pfet_01v8
     - 0.55/0.5, 1
     - a diode that holds vin within one plain threshold of w and never pulls w down. The plain threshold keeps its leakage at Vgs = 0 negligible, and 0.55 um is the narrowest plain pfet with a bin in the kit's cards.
   * - bypass (Mb, Mh, Mv)
     - nfet_01v8_lvt
     - 1/0.15, 1
     - carries the output current through stages 3 and 4 in negative mode with 1.6 V of drive, so the smallest lvt device
   * - hold (Mx1, Mx2)
     - nfet_01v8_lvt
     - 1/0.15, 1
     - holds the x nodes of a bypassed stage on vn and carries only junction and leakage current. It has the size of the bypass devices, since the kit's lvt nfet has no bin for 0.42 um at 0.15 um.

Chain netlist and decks
-----------------------

``python3 -m spotbiaslib.sizing write BUILD`` (run by ``make``) writes the two stage schematics and the chain ``spot_cp_chain`` to ``BUILD/spice``. The chain has the ports ``vstart vout fp12 fn12 fp34 fn34 VSS`` and one instance of a stage cell for each stage, ``xs1`` to ``xs4``.

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - Stage
     - vin
     - vout
     - vpol
     - wprev
     - bgate
     - clocks
   * - 1
     - VSS
     - vout1
     - vstart
     - VSS
     -
     - fp12, fn12
   * - 2
     - vout1
     - vout2
     - VSS
     - w1
     -
     - fp12, fn12
   * - 3
     - vout2
     - vout3
     - vout1
     - w2
     - w1
     - fp34, fn34
   * - 4
     - vout3
     - vout
     - vout2
     - w3
     - w2
     - fp34, fn34

The same command writes ``BUILD/sizing/chain_MODE_CORNER.sp`` for both modes and every corner of the kit-and-corner file, with a ``.spiceinit`` for one thread. Each deck loads the kit's ``sky130.lib.spice`` once with ``.lib`` at the corner's process, sets the temperature, and drives the chain with ideal 1 MHz clocks of VDRV swing and 10 ns edges. In negative mode the stage 3 and 4 clocks are held at 0 V. VSTART is an ideal source at -V in positive mode and +V in negative mode, in place of the start-up cell, and the output has 10 pF. The deck starts from the predicted node voltages and runs 10 periods, then prints ``vout``, its mean over the last period. β in the decks is the extracted one when the netlists exist and otherwise the estimate 0.1, as the deck's second line says.

Predicted node voltages
-----------------------

``spotbiaslib.sizing.nodes.predicted_nodes(mode, vdrv, beta)`` gives vin, vout, vp, vn, w, vpol, bgate and the two levels of x1 and x2 for each stage. In positive mode every stage adds V, vp is its vout, vn its vin and w its vp. In negative mode stages 1 and 2 subtract V with vp at vin, vn at vout and w at 0 V, while stages 3 and 4 sit at vin3 with every inner node there. vpol is the vin of the previous stage, and bgate the w of the stage two places back. ``spotbiaslib.sizing.chain.ic_lines`` turns them into ``.ic`` lines for a chain instance, with fp low at t = 0, so x1 starts at vn and x2 at vp.

Sizing table
------------

``python3 -m spotbiaslib.sizing`` prints the table. It needs the extracted netlists and stops with "no extracted netlist yet" without them. With ``--beta-estimate`` it prints the design estimate β = 0.1 and marks it as such. The figures below are as printed by ``python3 -m spotbiaslib.sizing`` after signoff run signoff/stages.toml in the CI run of a clean clone at the merge of the cold start work. Cfly includes the 42 fF of plate wiring.

.. list-table:: β by x node (MIM in pF, the rest in fF)
   :header-rows: 1
   :widths: 24 8 10 12 12 10 8 8 8

   * - Cell
     - Node
     - MIM
     - Plate wiring
     - Other wiring
     - Junction
     - Gate
     - β
     - β, plate as parasitic
   * - spot_cp_stage
     - x1
     - 0.9999
     - 42.16
     - 13.01
     - 3.17
     - 28.85
     - 0.0432
     - 0.0872
   * - spot_cp_stage
     - x2
     - 0.9999
     - 42.16
     - 14.73
     - 3.17
     - 28.85
     - 0.0449
     - 0.0889
   * - spot_cp_stage_bypass
     - x1
     - 0.9999
     - 42.16
     - 16.77
     - 3.64
     - 28.85
     - 0.0473
     - 0.0914
   * - spot_cp_stage_bypass
     - x2
     - 0.9999
     - 42.16
     - 19.36
     - 3.64
     - 28.85
     - 0.0498
     - 0.0940

Positive mode takes β = 0.0498 from x2 of ``spot_cp_stage_bypass``, and negative mode β = 0.0449 from x2 of ``spot_cp_stage``. The gate column has nearly doubled since the merge of the pump stage (15.87 fF then), from the wider doubler nfets and the larger doubler PMOS gate, and the holds Mx1 and Mx2 add their drains to the junctions of the bypass variant.

.. list-table:: Sizing with the extracted β, Cfly = 1.042 pF
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - positive, 1 MHz
     - negative, 1 MHz
     - positive, 0.6 MHz
     - negative, 0.6 MHz
   * - Vout unloaded
     - 3.429 V
     - -1.723 V
     - 3.429 V
     - -1.723 V
   * - Rout
     - 1.828 MOhm
     - 0.918 MOhm
     - 3.047 MOhm
     - 1.531 MOhm
   * - Vout at 100 nA
     - 3.247 V
     - -1.631 V
     - 3.125 V
     - -1.570 V
   * - Ripple at 100 nA
     - 5.0 mV
     - 5.0 mV
     - 8.3 mV
     - 8.3 mV
   * - Chain time constant
     - 18.3 cycles
     - 9.2 cycles
     - 18.3 cycles
     - 9.2 cycles
