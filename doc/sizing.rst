Pump sizing
===========

``spotbiaslib.sizing`` sizes the four-stage pump from the Dickson relations, with β read from the extracted stage cells. It chooses the flying capacitor, states the device sizes by role, writes the stage schematics, the chain subcircuit and one ngspice deck for each corner and polarity, and predicts every node voltage so that benches can start near steady state.

Relations
---------

Each stage is a cross-coupled doubler. Its swing is V = VDRV/(1 + β), where β is the capacitance on an x node besides the flying capacitor, over the flying capacitor. With N stages pumping we use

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

The plate wiring sits in parallel with the MIM, and it is large. The extraction of the 1 pF unit alone writes 42 fF between its plates (``signoff extract signoff/primitives.toml spot_mim_array_w22p195_l22p195_r1c1_g0``). Counted as parasitic it would more than double β. On the extracted ``spot_cp_stage`` of signoff run signoff/stages.toml at the merge of the pump stage, the one-stage simulation below gives β = 0.0330 at tt, against 0.0298 by our rule and 0.0732 with the plate wiring counted as parasitic. The command line prints both figures. Capacitors to the opposite plate net and between x1 and x2 move against the node and really weigh about twice their value, but they are a few fF and are counted once.

Device capacitance is computed by ``spotbiaslib.sizing.devicecap`` from the kit's continuous models (the set that signoff simulates). The bin is chosen by drawn w and l, exactly one bin must match, and the card's expressions are evaluated with the tt parameters. We approximate as follows.

* The gate is taken as fully inverted, Coxe·Wcv·Lcv plus (cgso + cgdo + 2·cf)·Wcv, with Lcv = L - 2·dlc and Wcv = W - 2·dwc. This overstates the gate over the part of the swing where the device is off. Even so, the simulated β of the extracted stage comes out 11 % above the hand value at tt (table below).
* A junction is valued by its charge over a reverse bias from 0 to V, divided by V, for the area, the sidewall (pd less the gate edge, permod = 1) and the gate edge. V depends on β, so β and V are iterated to a fixed point.
* Temperature terms are left out, since the cards are written at 30 C.

A missing netlist, a missing x node, an x node without a MIM, a resistor that splits an x node, a device on the node whose capacitance we do not know, a body on the node, and any line that does not parse are errors that name the file and line. None of them falls back to a default.

Check against simulation
------------------------

``python3 -m spotbiaslib.sizing.check NETLIST`` runs one stage of the netlist in positive mode from vin = 0 into 10 pF, first unloaded for 20 periods and then with 100 nA drawn for 20 more. Each window must have settled to within 2 mV over its last two periods. The unloaded level gives β, and the drop gives Rout, which are then compared with the hand values. The bench ``sizing_check`` of the stages configuration runs it on the extracted ``spot_cp_stage``, and the rows ``char_beta_hand_over_simulated`` and ``char_rout_hand_over_simulated`` hold both ratios between 0.7 and 1.4 at tt, since the hand values read the kit's cards at tt. The bench ``sizing_check_bypass`` runs the same check on ``spot_cp_stage_bypass``, with bgate held at vpol as in positive mode, because its x node sets β in positive mode. Its rows ``char_beta_hand_over_simulated_bypass`` and ``char_rout_hand_over_simulated_bypass`` gave 0.897 and 1.094 in signoff run signoff/stages.toml at the merge of the pump stage.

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
     - 0.0298
     - 0.0330
     - 0.466 MOhm
     - 0.426 MOhm
     - 0.871 V
   * - ss_cold
     - 0.0298
     - 0.0272
     - 0.466 MOhm
     - 0.434 MOhm
     - 0.876 V
   * - ff_hot
     - 0.0298
     - 0.0768
     - 0.466 MOhm
     - 0.422 MOhm
     - 0.836 V

The tt line is from signoff run signoff/stages.toml at the merge of the pump stage, where both rows pass (ratios 0.903 and 1.093). The ss_cold and ff_hot lines are from ``signoff sim signoff/stages.toml sizing_check --corner CORNER`` on the same cells. At ff_hot the β row would fail (0.387), because the lvt devices leak there and the relations do not model leakage. The lost level, 38 mV a stage against the hand value, is what the length sweep of design review R4 holds (see "Unit cases of the pump stage"). With the first sizes (well selector 1/0.35) a test netlist of the stage reached only 0.585 V there, because Mw2 leaks at Vgs = 0 across a stage swing, which led to the 2 um well selector.

The clock edges in this bench are 1 ns. With slow edges a doubler loses part of its level to charge that crosses from vp to vn during each edge. That loss is not β, and the relations do not include it. We ran the check's function on the extracted ``spot_cp_stage`` at tt with the edge set to 1 ns and to 10 ns (``compare()`` of ``spotbiaslib.sizing.check`` with ``EDGE`` changed in the interpreter, outside signoff). The unloaded level was 0.871 V with 1 ns edges and 0.856 V with 10 ns edges. The real driver's edges will decide how much of it the pump sees.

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
     - 3.495 V
     - 3.398 V
     - +2.9 %
   * - Vout unloaded, negative
     - -1.748 V
     - -1.700 V
     - +2.8 %
   * - Rout, positive
     - 1.863 MOhm
     - 1.541 MOhm
     - +20.9 %

Both outputs agree. The Rout part misses, while the one-stage check of the same relation is 9 % high, so it is an xfail(strict) test and a listed miss (rout_relation_chain). The clock edges account for most of it. A copy of the chain testbench with 1 ns edges instead of 15 ns, run once by ``signoff sim`` at tt on the same extracted cells, gave 3.484 V unloaded and 3.305 V at 100 nA, so 1.79 MOhm, within 4 % of the relation. The relations have no term for the edges, and the chain testbench keeps its 15 ns edges until the driver exists and sets them. The chain figures are from signoff run signoff/stages.toml at the merge of the pump stage, and the relation figures from the sizing table below.

Choice of the flying capacitor
------------------------------

The choice must hold at the slow case, with the oscillator 40 % slow (0.6 MHz) at ss_cold. Every binding row that the relations predict must hold with 10 % of its limit to spare: unloaded positive Vout at least 3.08 V, Vout at 100 nA at least 2.64 V, and ripple at most 27 mV. The module tries 1 to 4 units of the ``CFLY_SIDE`` square (22.195 um, 1 pF) per x node and takes the fewest that meet every row. The extracted parasitic is held constant while larger capacitors are tried, which favours them a little, so the extraction of the chosen cell is what counts. Ripple does not depend on Cfly, so a ripple row that fails cannot be mended by the choice, and the module then reports that no choice exists.

With the extracted β of 0.0301 the choice is one unit, with 3.495 V, 3.184 V and 8.3 mV predicted at 0.6 MHz. The loaded row would need about 2.7 times the load current before a second unit is needed.

Device sizes
------------

.. list-table::
   :header-rows: 1
   :widths: 12 16 14 58

   * - Role
     - Model
     - W/L (um), fingers
     - Reason
   * - doubler_n
     - nfet_01v8
     - 2/0.15, 1
     - moves the stage charge from vn to the low x node with the full swing of gate drive and no body bias, so a regular threshold and the shortest length
   * - doubler_p
     - pfet_01v8_lvt
     - 1/0.75, 2
     - moves the charge on the high side. It is lvt because its well sits up to 2V above its source in negative mode. The two 1 um fingers put half the gate of 2 um fingers on the x nodes, and 0.75 um is the shortest length of the R4 sweep that holds the drive at ss_cold and the leakage at ff_hot with 50 mV to spare.
   * - switch_n
     - nfet_01v8_lvt
     - 1/0.15, 1
     - passes only the output current (100 nA), so narrow. It is lvt since Mn23 has V of drive against V of body bias in negative mode.
   * - switch_p
     - pfet_01v8_lvt
     - 2/0.35, 1
     - the p side of the cross-switch with the same duty, at the shortest lvt length and twice the width for the lower hole mobility
   * - well
     - pfet_01v8_lvt
     - 1/2.0, 1
     - charges only the well capacitance of w, so narrow. Mw2 sits at Vgs = 0 across a stage swing in positive mode, and its leakage at ff_hot loads the stage, so it is 2 um long. It still pulls w1 down within nanoseconds (design review R2).
   * - bypass
     - nfet_01v8_lvt
     - 1/0.15, 1
     - carries the output current through stages 3 and 4 in negative mode with 1.6 V of drive, so the smallest lvt device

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

``python3 -m spotbiaslib.sizing`` prints the table. It needs the extracted netlists and stops with "no extracted netlist yet" without them. With ``--beta-estimate`` it prints the design estimate β = 0.1 and marks it as such. The figures below are as printed by ``python3 -m spotbiaslib.sizing`` after signoff run signoff/stages.toml at the merge of the pump stage. Cfly includes the 42 fF of plate wiring.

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
     - 12.01
     - 1.70
     - 15.87
     - 0.0284
     - 0.0717
   * - spot_cp_stage
     - x2
     - 0.9999
     - 42.16
     - 13.44
     - 1.70
     - 15.87
     - 0.0298
     - 0.0732
   * - spot_cp_stage_bypass
     - x1
     - 0.9999
     - 42.16
     - 12.30
     - 1.70
     - 15.87
     - 0.0287
     - 0.0720
   * - spot_cp_stage_bypass
     - x2
     - 0.9999
     - 42.16
     - 13.79
     - 1.70
     - 15.87
     - 0.0301
     - 0.0735

Positive mode takes β = 0.0301 from x2 of ``spot_cp_stage_bypass``, and negative mode β = 0.0298 from x2 of ``spot_cp_stage``.

.. list-table:: Sizing with the extracted β, Cfly = 1.042 pF
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - positive, 1 MHz
     - negative, 1 MHz
     - positive, 0.6 MHz
     - negative, 0.6 MHz
   * - Vout unloaded
     - 3.495 V
     - -1.748 V
     - 3.495 V
     - -1.748 V
   * - Rout
     - 1.863 MOhm
     - 0.932 MOhm
     - 3.105 MOhm
     - 1.553 MOhm
   * - Vout at 100 nA
     - 3.308 V
     - -1.655 V
     - 3.184 V
     - -1.593 V
   * - Ripple at 100 nA
     - 5.0 mV
     - 5.0 mV
     - 8.3 mV
     - 8.3 mV
   * - Chain time constant
     - 18.6 cycles
     - 9.3 cycles
     - 18.6 cycles
     - 9.3 cycles
