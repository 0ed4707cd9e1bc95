Switched-polarity charge pump
=============================

.. note::

   Built and simulated so far: the two pump stage cells and the sizing module, with the chain of four extracted stages in steady state under ideal clocks and an ideal VSTART (``signoff run signoff/stages.toml``, see the notes on the chain testbenches); the start-up cell, alone with VPOL toggled (``startup_unit`` in the same run); the cold starts of both polarities on the start-up cell and four extracted stages (``cold_pos`` and ``cold_neg`` in the same run, section Cold start); and the flip study, the start-up cell with the four extracted stages into 10 pF through a cold start, both flips, brown-outs and VPOL pulses at three corners, clocked from bench sources in place of the driver (``make flip-study``, section Flip study). The oscillator, driver, POR and the whole block are not built. The flip study misses its forward-bias and pair limits in every case, so the sequence below is a starting point, and the figures of the current limit credited to the design review come from its short partial benches with sizes chosen for the review.

``spot_chargepump`` makes a positive or a negative bias for a high-ohmic actuator input (10 pF, at most 100 nA) from a 1.8 V supply. VPOL selects the polarity. It follows the daisy-chained cross-switch scheme of "A ±25 V Charge Pump With Switchable Polarity in 3.3 V CMOS Technology" (Section II), moved from SOI to bulk sky130A, which changes how the wells are biased and limits how deep the negative branch can go.

.. list-table::
   :header-rows: 1
   :widths: 12 12 22 54

   * - Port
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 1.8 V
     - oscillator, bias, logic and POR
   * - VDRV
     - supply
     - 0.9 V
     - rail of the clock drivers, sets the swing of every stage
   * - VSS
     - supply
     - 0 V
     - ground and substrate
   * - VPOL
     - input
     - 0 or 1.8 V
     - high for a positive output, low for a negative one
   * - VOUT
     - output
     - about +3.3 V or -1.6 V
     - pump output
   * - PORB
     - output
     - 0 or 1.8 V
     - high once VDD is valid, for observation only

The signal chain runs from the POR through the bias and the ring oscillator to the driver, which gates the clocks and shifts them down to VDRV. The driver clocks the start-up cell and four pump stages in series. Stage 1 starts from VSS and the output of stage 4 is VOUT.

Pump stage
----------

Each stage is a cross-coupled doubler followed by a cross-switch. The doubler holds vp - vn at one stage swing, V = VDRV/(1 + β), where β is the parasitic capacitance of an x node over the flying capacitance. The cross-switch is steered by vpol, which is the vin of the previous stage (VSTART for stage 1). When vpol sits V below vin, Mp23 and Mp24 conduct and the stage adds +V. When vpol sits V above vin, Mn23 and Mn24 conduct and the stage adds -V. Every control node is a node of the chain, so no cross-switch gate sees more than 2V (1.8 V at VDRV = 0.9 V) as long as every stage keeps its swing.

Stages 1 and 2 are ``spot_cp_stage``. Stages 3 and 4 are ``spot_cp_stage_bypass``, which adds Mb, Mh and Mv. Device names follow the reference paper.

.. list-table::
   :header-rows: 1
   :widths: 16 24 40 20

   * - Device
     - Type
     - Connection
     - Body
   * - Mn21, Mn22
     - nfet_01v8_lvt
     - cross-coupled, sources at vn, drains x1, x2
     - vn (isolated p-well)
   * - Mp21, Mp22
     - pfet_01v8_lvt, long channel
     - cross-coupled, sources at vp, drains x1, x2
     - w
   * - C21, C22
     - cap_mim_m3_1
     - top plates x1, x2, bottom plates fp, fn
     -
   * - Mn23
     - nfet_01v8_lvt
     - vp to vin, gate vpol
     - vn
   * - Mn24
     - nfet_01v8_lvt
     - vn to vout, gate vpol
     - vn
   * - Mp23
     - pfet_01v8_lvt
     - vp to vout, gate vpol
     - w
   * - Mp24
     - pfet_01v8_lvt
     - vn to vin, gate vpol
     - w
   * - Mw1
     - pfet_01v8_lvt
     - vp to w, gate vpol in stages 1 and 2, bgate in stages 3 and 4
     - w
   * - Mw2
     - pfet_01v8_lvt
     - wprev to w, gate vout
     - w
   * - Mw3
     - pfet_01v8
     - vin to w, gate w
     - w
   * - Mb (stages 3, 4)
     - nfet_01v8_lvt
     - vin to vout, gate bgate
     - vn
   * - Mh (stages 3, 4)
     - nfet_01v8_lvt
     - vp to vin, gate bgate
     - vn
   * - Mv (stages 3, 4)
     - nfet_01v8_lvt
     - vn to vin, gate bgate
     - vn
   * - Mx1, Mx2 (stages 3, 4)
     - nfet_01v8_lvt
     - x1, x2 to vn, gate bgate
     - vn

The low-side cross-switch devices get only V of gate drive against V of body bias, so they are lvt. The doubler PMOS carry the whole output charge and, in negative mode, sit up to 2V below their grounded well, where a plain pfet_01v8 is far too weak at ss and -40 C. They are lvt as well. The lvt device leaks at ff and 125 C, and one PMOS of each doubler always sits at Vgs = 0, so their length was chosen by a sweep at ss_cold and ff_hot (see Stage cells below). The doubler nfets are lvt and wide, so that they are the stronger half of the doubler at the small swings of a cold start (see Cold start below).

Stage cells
-----------

The sizing module holds the device table and writes each stage's schematic from it. The layout generator reads only the sizes from that table and states its own connections, so LVS compares two descriptions (design review R10). Both cells are flat. Each has its nfets in one isolated p-well (vn) and its pfets in the n-well of the same deep n-well island (w), with C22 below the island and C21 above it. The layout is described in the notes on the pump stage layout.

.. list-table:: Sizes by role (w per finger)
   :header-rows: 1
   :widths: 26 22 14 14 24

   * - Devices
     - Model
     - w (um)
     - l (um)
     - Fingers
   * - Mn21, Mn22
     - nfet_01v8_lvt
     - 4
     - 0.15
     - 2
   * - Mp21, Mp22
     - pfet_01v8_lvt
     - 2
     - 1.0
     - 1
   * - Mn23, Mn24
     - nfet_01v8_lvt
     - 1
     - 0.15
     - 1
   * - Mp23, Mp24
     - pfet_01v8_lvt
     - 2
     - 0.35
     - 1
   * - Mw1
     - pfet_01v8_lvt
     - 1
     - 1.5
     - 1
   * - Mw2
     - pfet_01v8_lvt
     - 1
     - 2
     - 1
   * - Mw3
     - pfet_01v8
     - 0.55
     - 0.5
     - 1
   * - Mb, Mh, Mv, Mx1, Mx2
     - nfet_01v8_lvt
     - 1
     - 0.15
     - 1
   * - C21, C22
     - cap_mim_m3_1
     - 22.195
     - 22.195
     - 1

The first sizes (Mw1 and Mw2 1/0.35, Mp21 and Mp22 two fingers of 2/0.5) failed at ff_hot. In ``signoff run signoff/stages.toml`` on the extracted cells of those sizes, the chain reached only 2.23 V unloaded and -0.58 V in negative mode there, because every PMOS at Vgs = 0 leaks. The largest leak was not the doubler but Mw2, which in positive mode sits at Vgs = 0 across a whole stage swing in every stage, so a longer doubler PMOS alone could not mend it. Mw1 and Mw2 are therefore 2 um long. They still pull w1 down within 0.12 us in negative mode at ss_cold (design review R2, ``well_fall`` in signoff run signoff/stages.toml at the merge of the pump stage). With the well selector mended, the length sweep of design review R4 takes the shortest doubler length that holds the drive at ss_cold and the unloaded stage gain at ff_hot, each with 50 mV to spare. That is 0.75 um for two fingers of 1 um. The sweep and its criteria are in the notes on the unit cases of the pump stage.

The cold start changed the doubler (see Cold start below). Mn21 and Mn22 became nfet_01v8_lvt, two fingers of 4 um, so that at the small swings of a cold start the nfets are the stronger half of each doubler. Mp21 and Mp22 became one 2 um finger at 1.0 um, longer than the sweep's 0.75 um, which keeps them the weaker half at small swings and wins back part of the leakage that the lvt nfets add at ff and 125 C. Both R4 rows still hold on the drawn cell (``char_doubler_neg_slow_gain`` 0.750 V against at least 0.6 V, ``char_doubler_pos_gain`` 0.788 V against at least 0.7 V, signoff run signoff/stages.toml at the merge of the cold start work).

``spot_cp_stage`` covers 1872 um2 and ``spot_cp_stage_bypass`` 1980 um2 (CELL.area_um2 in signoff run signoff/stages.toml at the merge of the cold start work), of which the two flying capacitors take about 1000 um2 by their drawn size. The bypass cell is 20 um2 under the 2000 um2 of its own area row. Four stages come to about 7,700 um2 of the 40,000 um2 stretch row.

Wells and the bypass stages
---------------------------

In bulk the n-wells and deep n-wells sit on the grounded substrate and must never go more than 0.2 V below VSS. Each stage has its own deep n-well island. The isolated p-well is tied to vn, and the n-well with the deep n-well forms the node w. The well selector drives w to the highest of vp, wprev and vin, where wprev is the w of the previous stage (VSS for stage 1):

* Mw1 passes vp. Its gate sits two stage swings below vp in positive mode, which is vpol in stages 1 and 2 (VSTART and VSS) and bgate, the well two stages back, in stages 3 and 4. It therefore follows vp with twice the drive of a gate on wprev at the small swings of a cold start, and in negative mode its gate is at or above w, so it is off.
* Mw2 passes wprev, with its gate on vout. In positive mode vout equals vp, and in negative mode vout is the low side of the stage, which gives Mw2 enough drive to pull w to 0 V even in stage 1.
* Mw3 is a plain-threshold diode from vin to w. It holds vin within one threshold of w where the stage is not yet steered, and it never pulls w down.

So every w equals its own vp in positive mode and sits at 0 V in negative mode. vout has no device of its own: in positive mode Mp23 joins it to vp, and in negative mode it is the lowest node of the stage. A fourth device for it did not fit the bypass cell's area row, and no run of the cold start showed vout above w.

No PMOS terminal can go below -2.0 V, because its well stays above -0.2 V and no pair may exceed 1.8 V. Stage 3 would put vn at -2.7 V in negative mode, so stages 3 and 4 stop pumping in negative steady state. Their clocks are stopped and they are bypassed by nfets on the gate bgate, which is the w of the stage two places back (w1 for stage 3, w2 for stage 4):

* Mb joins vin to vout.
* Mh ties vp to vin, so the unsteered stage 4 has no floating rail.
* Mv ties vn, and with it the isolated p-well, to vin.
* Mx1 and Mx2 tie x1 and x2 to vn, so that the x nodes of a stopped stage are not dragged through their junctions when the chain moves.

Mv is needed in stage 4. Its cross-switch gates sit at vin3, level with vin4 and vout4, so Mn24 is off and Mp24 would only hold vn4 a PMOS threshold above vin3. Without Mv the p-well would sit 0.4 V or more above its n+ diffusions. In stage 3 the cross-switch already holds vn, and Mv does no harm there.

In positive mode bgate sits V below vin, so all five devices are off with -V of gate drive, and vn equals vin through Mp24 in any case. In negative mode bgate is at 0 V against a source near -1.7 V, so all five are on.

.. list-table:: Ideal node voltages at V = 0.9 V (real levels are lower by 1/(1 + β))
   :header-rows: 1
   :widths: 10 45 45

   * - Stage
     - Positive: vin, vout, vpol, w
     - Negative: vin, vout, vpol, w
   * - 1
     - 0, 0.9, -0.9, 0.9
     - 0, -0.9, +0.9, 0
   * - 2
     - 0.9, 1.8, 0, 1.8
     - -0.9, -1.8, 0, 0
   * - 3
     - 1.8, 2.7, 0.9, 2.7
     - -1.8, -1.8, -0.9, 0 (bypassed)
   * - 4
     - 2.7, 3.6, 1.8, 3.6
     - -1.8, -1.8, -1.8, 0 (bypassed)

The negative output is therefore -2V/(1 + β), about -1.75 V at the extracted β of 0.030, and the chain testbench gives -1.70 V at tt. The stretch row of the specification asks for -2.0 V, which lies exactly on the well limit above, so it is out of reach in this release.

Start-up cell
-------------

``spot_cp_startup`` contains two single-stage units between VSS and VSTART. The positive unit makes VSTART = +V and serves negative mode, and the negative unit makes VSTART = -V and serves positive mode. The latched VPOL gates the clocks of the unit not in use. A follower drives the n-type wells of both units (ws) to max(VSTART, 0), and a cross-coupled nfet selector drives the p-wells of both units (pw) to min(VSTART, 0). The idle unit is parked with its x nodes clamped to its own VSS-side rail by long plain-threshold clamps gated from VSTART, pfets in the positive unit and nfets in the negative one. Left floating, it would keep the x nodes it had when its clocks stopped, and those forward-bias its junctions after the next VPOL edge.

The wells also follow the x nodes of the running unit. Mfn1 and Mfn2 take the higher x node of the negative unit to mn, Mfp1 and Mfp2 take that of the positive unit to mp, and Mfn3 and Mfp3 join mn and mp to ws. The gate of Mfn3 is VSTART and that of Mfp3 is VSS, so each path is off in the mode where its unit is parked, and ws is never pulled down to a parked unit's x nodes. Msx1 and Msx2 take pw to the lower x node of the negative unit. The positive unit's nfets sit in a p-well on pw as well, because on VSS its parked x nodes follow VSTART down below their p-well through the leakage of Mpp1 and Mpp2 at ff and 125 C.

.. list-table:: Start-up cell devices (w per finger, one finger each)
   :header-rows: 1
   :widths: 24 26 10 10 30

   * - Devices
     - Model
     - w (um)
     - l (um)
     - Connection
   * - Mnp1, Mnp2, Mnn1, Mnn2
     - nfet_01v8_lvt
     - 1
     - 0.5
     - cross-coupled, sources VSS (positive unit) or VSTART (negative unit), body pw
   * - Mpp1, Mpp2, Mpn1, Mpn2
     - pfet_01v8_lvt
     - 1
     - 1
     - cross-coupled, sources VSTART (positive unit) or VSS (negative unit), body ws
   * - Mcp1, Mcp2
     - pfet_01v8
     - 0.42
     - 1
     - x of the positive unit to VSS, gate VSTART, body ws
   * - Mcn1, Mcn2
     - nfet_01v8
     - 0.42
     - 1
     - x of the negative unit to VSS, gate VSTART, body pw
   * - Mf1, Mf2
     - pfet_01v8_lvt
     - 2
     - 1
     - ws to VSTART (gate VSS) and to VSS (gate VSTART)
   * - Ms1, Ms2
     - nfet_01v8_lvt
     - 2
     - 0.15
     - pw to VSTART (gate VSS) and to VSS (gate VSTART)
   * - Mfn1, Mfn2, Mfp1, Mfp2
     - pfet_01v8_lvt
     - 0.42
     - 1
     - cross-coupled from the x nodes to mn (negative unit) or mp (positive unit), body ws
   * - Mfn3, Mfp3
     - pfet_01v8_lvt
     - 0.42
     - 1
     - ws to mn (gate VSTART) and to mp (gate VSS), body ws
   * - Msx1, Msx2
     - nfet_01v8_lvt
     - 0.42
     - 0.5
     - cross-coupled from pw to the x nodes of the negative unit, body pw
   * - Cp1, Cp2, Cn1, Cn2
     - cap_mim_m3_1
     - 12
     - 12
     - x to its plate

The unit devices are lvt so that a unit rectifies at a small swing, and long so that the idle unit's devices at Vgs = 0 leak little at ff and 125 C. With the first sizes (lvt follower and selector at 0.5 um, unit pfets at 0.75 um) the ff_hot leakage into VSTART held it at -0.67 V, in an ngspice run of the unit's schematic made while sizing it (outside CI, deck not kept). In steady state one device of each pick pair (Mfn1 and Mfn2, or Mfp1 and Mfp2) sits at Vgs = 0 across the running unit's swing, and Mfn3 sits at Vgs = 0 across VSTART in negative mode, so they have the unit pfet's length at the least width. Other sizes were tried on the extracted cell with ``signoff sim signoff/stages.toml startup_unit`` while sizing (outside CI, sizes not kept). Picks of 1/0.5 with a 2/0.35 Mfp3 lowered the largest forward bias at ss_cold by only 0.05 V and dropped VSTART to -0.61 / +0.62 V at ff_hot, below the 0.65 V rows. A 2/0.35 Mfp3 alone left the forward bias at ss_cold unchanged, and Msx1 and Msx2 at 1/0.15 raised the forward bias of the negative unit's start from 0.165 to 0.175 V at tt. The reason for each size is kept with the device table in ``spotbiaslib.sizing.startup``.

The cell is drawn as two deep n-well islands on ws, each with its nfets in a p-well on pw. The lower island holds the negative unit with its clamps, Ms1, Ms2, Msx1 and Msx2 in its nfet row, and Mfn1, Mfn2, Mfp3 and the follower in its pfet row. The upper island holds the positive unit with its clamps, Mfp1, Mfp2 and Mfn3. Both pfet rows hold seven devices, and the devices on x nodes come first in each row, next to the risers, because the wiring of an x node lowers the swing of its unit. The x nodes carry 27 fF (positive unit) and 33 to 35 fF (negative unit) of extracted wiring capacitance, against about 24 fF before the feeds were added. The cell measures 28.7 x 69.0 um (1979 um2, ``spot_cp_startup.area_um2`` in ``signoff run signoff/stages.toml`` at the x-node feed change) and is clean in DRC, LVS and extraction. Its width is set by the pfet rows and the risers, 2.9 um more than the two capacitors side by side.

The start-up unit case (``startup_unit`` in ``signoff/stages.toml``) runs the extracted cell alone into 20 fF for the vpol gates of stage 1: the positive unit from cold, a flip to the negative unit and a flip back, each unit ramped over 40 us through 1 kOhm of driver resistance. The plates of each unit idle on the side of its fixed rail, so that its x nodes start inside its rails. The positive unit (VSS its low rail) idles with its plates at 0 V and swings up. The negative unit (VSS its high rail) is parked with its plates at VDRV and swings down from there, fp = VDRV·(1 - A(t)·(1 - sq)) and fn = VDRV·(1 - A(t)·sq) for a ramp A(t) and the phase sq. The case prints every x node against each well it sits in, the largest of these over the run (``max_x_forward_v``) and the stress of each window.

.. list-table:: Start-up unit case on the extracted cell (``signoff run signoff/stages.toml`` at the x-node feed change)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - VSTART, positive / negative mode (V)
     - -0.752 / +0.766
     - -0.780 / +0.798
     - -0.672 / +0.696
   * - Largest forward bias, cold start (V)
     - 0.161
     - 0.336
     - 0.138
   * - Largest forward bias, flip to the negative unit (V)
     - 0.165
     - 0.171
     - 0.129
   * - Largest forward bias, flip back (V)
     - 0.162
     - 0.313
     - 0.139
   * - Largest MOS pair (V)
     - 0.828
     - 0.833
     - 0.838

Every largest forward bias is an x node. At ff_hot the parked positive unit no longer falls below its p-well (0.226 V before the change), and at tt the largest figure fell from 0.198 to 0.165 V. VSTART is 0.01 to 0.04 V lower than before, from the added devices and their wiring on the x nodes, and keeps 22 mV to the 0.65 V rows at ff_hot. At ss_cold the p+ drain of the positive unit (xp1) still rides above ws while the unit starts, by 0.336 V at a cold start and 0.313 V after the flip back. Before the unit rectifies, its x nodes swing with the plates, and the only paths that lift ws are pfets in weak inversion at -40 C (Mpp1 and Mf1 through VSTART, or a pick and Mfp3 through mp). They carry too little current to charge the 157 fF of ws at the pace of a 40 us ramp, so ws stays near 50 mV while xp1 reaches 0.38 V. The 0.2 V limit is therefore still missed at ss_cold, the forward bias is printed and not a row, and the case stays listed as ``misses:startup_unit_forward``. A well driven ahead of the unit by the driver, at VDRV while the positive unit runs, would remove the p+ case but leave 1.77 V between that well and the negative unit's x nodes (by hand, 0.9 V + 0.87 V), so it was not tried. The case takes 8.2 to 8.8 s a corner on one core (``signoff sim`` under ``taskset``).

Output and budget
-----------------

The sizing module uses Vout = N·VDRV/(1 + β) - Iout·Rout with Rout = N/(fC(1 + β)). Here C is the capacitance a stage transfers per period, which is 2·Cfly because the two flying capacitors of a doubler transfer on alternate half periods. β is read from the extracted netlists of the two stage cells. It counts the wiring and the device capacitance on an x node, while the wiring between the two plates of a capacitor is added to Cfly, since it lies in parallel with it. The worst x node gives β = 0.0498 with Cfly = 1.042 pF, higher than the 0.030 of the former cells because the lvt doubler nfets of 8 um add gate and junction capacitance to the x nodes.

The table compares the relations with the chain testbench, four extracted stages with ideal clocks and VSTART. The predicted figures are those that ``python3 -m spotbiaslib.sizing`` printed, and the simulated ones come from ``signoff run signoff/stages.toml`` in the CI run of a clean clone, both at the merge of the cold start work.

.. list-table::
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - Figure
     - Predicted at 1 MHz
     - tt
     - ss_cold
     - ff_hot
   * - Unloaded positive VOUT (V)
     - 3.429
     - 3.295
     - 3.398
     - 3.093
   * - VOUT at 100 nA (V)
     - 3.247
     - 3.149
     - 3.235
     - 2.965
   * - Rout, positive (MOhm)
     - 1.83
     - 1.46
     - 1.63
     - 1.28
   * - Ripple at 100 nA (mV p-p)
     - 5.0
     - 5.0
     - 3.7
     - 8.0
   * - Unloaded negative VOUT (V)
     - -1.723
     - -1.633
     - -1.684
     - -1.518

The unloaded outputs agree with the relations within 6 % at tt. Rout is 25 % lower in the chain than by the relation, which is past the 15 % that our agreement test allows, so that test is a listed miss. The clock edges account for most of it (see the sizing notes). The testbench ripple includes the spikes at the clock edges.

In these steady states the largest MOS terminal-pair voltage is 1.796 V (ss_cold, positive, unloaded, Mn24 of stage 1 against the bench's ideal VSTART) and the largest junction forward bias is 0.110 V (ff_hot, positive, 100 nA drawn). The stage 4 p-well stays within 2.1 mV of its n+ diffusions in negative mode at ss_cold, with Mv in place. The edges move the pair as well: a copy of the positive testbench with 1 ns edges, run once at tt outside CI, reached 1.812 V, so the pair limit must be checked again once the driver sets the real edges (``misses:chain_pair_fast_edges``).

Mismatch moved the chain very little with the cells of the merge of the pump stage. In 40 fixed-seed samples at tt (``signoff sim signoff/stages.toml chain_pos --corner tt --samples 40``, outside CI, not repeated since) the unloaded output ranged from 3.395 to 3.403 V, the output at 100 nA from 3.240 to 3.248 V and the ripple from 5.8 to 6.4 mV, and the largest pair stayed at or below 1.764 V.

The chain was run at the low-supply crossing, outside CI, with ``signoff sim signoff/stages.toml chain_pos --corner ff_hot --at vdrv=0.81`` and the same for chain_neg, at the merge of the cold start work. At ff and 125 C with VDRV = 0.81 V it gave 2.832 V unloaded, 2.694 V at 100 nA and -1.394 V in negative mode, every row still met, but with only 32 mV above the 2.8 V unloaded limit (99 mV with the former cells), and the stage 4 p-well sits 6.3 mV forward of its n+ diffusions. The ss_cold crossing at VDRV = 0.81 V was not run again (3.148 V and 2.969 V with the former cells). The other crossings (passives against transistors) were not run.

The chain time constant is N·Cload/(2·Cfly·(1 + β)) cycles, 18.3 cycles for four stages into 10 pF by the sizing table that python3 -m spotbiaslib.sizing printed at the merge of the cold start work. The oscillator may run 40% slow at ss and -40 C, which stretches Rout and every settling time by the same factor. The supply current of both rails was estimated at 3.1 uA at tt and 7.2 uA at ff and 125 C in the architecture, and is not simulated yet.

Cold start
----------

A reset, and the second half of every polarity flip, is a cold start: the chain starts discharged, every node at 0 V, and its swing ramps up under the current limit. Through the first part of the ramp the devices of every stage are in weak inversion, up to a swing of about 0.45 V at tt and 0.6 V at ss_cold, and the stages cannot carry the charge that the rising rails ask of their flying capacitors. The shortfall of a stage, its swing less vp - vn, then stands across one of its junctions, on the side of its weaker device. Three measures keep it off the junctions or under a well that follows.

The doubler is sized so that the shortfall lands on the p side. With nfet_01v8 doubler nfets (2/0.15) and lvt PMOS (2/0.75), the PMOS carries 14 times the current of the nfet at 0.3 V of gate drive at tt and 70 times at ff_hot (DC sweep of both devices in ngspice at the three corners, outside CI), so in every stage whose rails rose the x nodes kept their reset charge and sat up to 0.65 V under the p-well. With Mn21 and Mn22 nfet_01v8_lvt of 8 um and Mp21 and Mp22 at 1.0 um long, the nfet is the stronger half: the low x node follows vn, and the high x node rises above vp, where the well selector takes w with it. The rails of the PMOS are vp and w, and Mw1 follows vp with two stage swings of gate drive.

Each group of plates idles on the side of the rail that stays put. A plate is driven to VDRV·(idle + swing·(phase - idle)), so a group with an idle level of 0 ramps up from the bottom and one at 1 ramps down from the top. The idle level sets where the x nodes start within the rails. In a positive start the rails of stages 1 to 4 rise, so their plates idle low. In a negative start the rails of stages 1 and 2 fall, and their plates idle at 0.7·VDRV. Idling low, the unsteered stage 2 pumped vout2 up to +0.34 V before stage 1 steered it, and the stage 3 p-well followed vin3 up while vout3 and the x nodes of stage 3 stayed, which forward-biased them by 0.35 to 0.58 V. Idling at VDRV, stage 1 kept its low x node 0.27 V under vn1 at ss_cold. The running start-up unit idles on the side of VSS: the negative unit's plates start at VDRV and the positive unit's at 0 V.

The start-up cell's wells take its x nodes, and the positive unit's p-well is pw (see Start-up cell).

.. list-table:: Cold start sequence of the driver, in oscillator cycles from the release
   :header-rows: 1
   :widths: 28 36 36

   * - Group
     - Positive (VPOL high)
     - Negative (VPOL low)
   * - Start-up unit of the mode
     - negative unit, plates idle at VDRV, swing 0 to 40
     - positive unit, plates idle at 0, swing 0 to 40
   * - Other start-up unit
     - positive unit, plates at 0
     - negative unit, plates rise to VDRV from 60 to 80
   * - Stages 3 and 4
     - idle at 0, swing 40 to 190
     - not clocked, plates at 0
   * - Stages 1 and 2
     - idle at 0, swing 60 to 210
     - idle at 0.7·VDRV, swing 60 to 210

Stages 3 and 4 start 20 cycles ahead of stages 1 and 2 in a positive start. Started with them, the upper stages lagged at ss_cold, the n+ on vout3 sat 0.29 V under the stage 3 p-well while Mb3 handed over, and started 40 or more cycles ahead they pulled vout2 under the stage 2 p-well instead.

The testbenches ``cold_pos`` and ``cold_neg`` of ``signoff/stages.toml`` run this sequence on the extracted start-up cell and four extracted stages into 10 pF for 360 us, with 1 kOhm in series with each plate. Their decks are written by ``python3 -m spotbiaslib.study.cold write benches``, and the post prints the end level, the settle time into 10 % of it and the stress of the whole window from the stress command. The end level and the largest pair are rows. The largest forward bias is printed and is not a row while it misses.

.. list-table:: Cold starts on the extracted cells (tt / ss_cold / ff_hot)
   :header-rows: 1
   :widths: 28 36 36

   * - Figure
     - cold_pos
     - cold_neg
   * - VOUT at 360 us (V)
     - 3.301 / 3.394 / 3.113
     - -1.643 / -1.690 / -1.531
   * - Settle into 10 % of it (us)
     - 222 / 277 / 205
     - 216 / 255 / 205
   * - Largest MOS pair (V)
     - 1.705 / 1.752 / 1.620
     - 1.676 / 1.712 / 1.575
   * - Largest forward bias (V)
     - 0.283 / 0.372 / 0.216
     - 0.225 / 0.336 / 0.216

The figures are those of signoff run signoff/stages.toml at the merge of the cold start work. The forward-bias limit of 0.2 V is still missed at every corner. At tt and ff_hot the worst junction is a high x node of stage 1 or 2 over its well at a clock edge, for less than 0.3 us at a time, while the chain catches up with the ramp after the weak zone and carries about 0.5 uA. At ss_cold it is x1 of stage 4 over w4 for 39 us in the positive start, while stages 3 and 4 pump before stage 2 steers them and Mw1 has only the small step of stage 2 as gate drive, and the positive start-up unit's p+ over ws in the negative start (see Start-up cell). Both cases are listed as misses (``misses:startup_forward_bias``, ``misses:cold_start_negative_forward``). With the figures of the flip study's cold start at the merge of the start-up layout (0.514 / 0.715 / 0.293 V) the change lowers the worst figure at every corner, and it removes every case that lasted tens of microseconds at tt and ff_hot.

The unloaded positive output of the chain testbench at ff_hot with VDRV at 0.81 V is 2.832 V (``signoff sim signoff/stages.toml chain_pos --corner ff_hot --at vdrv=0.81`` at the same merge), 31 mV above the 2.8 V limit, against 2.899 V with the former sizes. The lvt doubler nfets leak at Vgs = 0 and cost most of that, which is why the doubler PMOS is 1.0 um long and not the sweep's 0.75 um.

Each remedy was first tried in ngspice on copies of the flip study's cold start deck and of the cold start decks, on the extracted cells of the merge of the start-up layout with the changed devices edited into the extracted netlist text and an ideal well where named (a behavioural source), run outside CI with the settings of signoff's .spiceinit. Those scripts were not kept. The table gives the largest forward bias of each attempt at tt / ss_cold / ff_hot, with the start-up cell's own figure apart where it set the worst.

.. list-table:: Attempts on the cold start forward bias (V, tt / ss_cold / ff_hot)
   :header-rows: 1
   :widths: 52 24 24

   * - Attempt
     - Positive
     - Negative
   * - Flip study cold_pos, stages 3 and 4 at half swing while VOUT is near 0 V
     - 0.514 / 0.715 / 0.293
     -
   * - Stages 3 and 4 clocked at full swing from the release
     - 0.391 / 0.632 / 0.292
     -
   * - And an ideal well selector of max(vp, vin, vout, wprev)
     - 0.315 / 0.361 / 0.325
     -
   * - And the start-up unit ramped over 15 cycles ahead of the stages
     - 0.316 / 0.427 unit / 0.324
     -
   * - And doubler nfets nfet_01v8_lvt 2/0.15
     - 0.273 / 0.427 unit (0.337 stages) / 0.255
     -
   * - A 250-cycle ramp in place of 150
     - 0.308 / 0.427 unit / 0.293
     -
   * - Ideal selector taking x1 and x2 too, lvt nfets of 4 um, PMOS 1.5 um long, unit ramp 40
     - 0.206 / 0.379 unit / 0.225
     -
   * - Negative start with the former cells, plates idling at 0
     -
     - 0.348 / 0.512 / 0.248
   * - And the sizes and ideal selector of the seventh row
     -
     - 0.366 / 0.576 / 0.000
   * - And stages 1 and 2 idling at VDRV
     -
     - 0.000 / 0.337 unit (0.304 stages) / 0.000
   * - Idle levels of 0.25, 0.4, 0.55, 0.7 and 0.85 of VDRV, at ss_cold
     -
     - 0.432, 0.335, 0.240, 0.247, 0.259
   * - Ideal stage and start-up wells, lvt nfets of 8 um, PMOS 1.0 um, the final sequence
     - 0.000 / 0.292 / 0.000
     - 0.000 / 0.231 / 0.000
   * - The same with transistor selectors close to those drawn (an lvt vin diode)
     - 0.268 / 0.307 / 0.205
     - 0.223 / 0.313 / 0.229
   * - And plate edges of 40 ns in place of 15 ns
     - 0.204 / 0.348 / 0.000
     - 0.217 / 0.266 / 0.212
   * - And 0.3 pF from vp to w in each stage
     - 0.227 / 0.305 / 0.000
     - 0.285 / 0.563 / 0.000
   * - Drawn cells, cold_pos and cold_neg (table above)
     - 0.283 / 0.372 / 0.216
     - 0.225 / 0.336 / 0.216

Slower plate edges remove the edge cases but cost the output: with 40 ns edges the unloaded output at ff_hot fell to 2.853 V and with 80 ns to 2.643 V, because both devices of a doubler conduct during a slow edge. A capacitor from vp to w lets w follow the edges in a positive start, but in a negative start it couples w4 down with the falling chain, 0.563 V below ground at ss_cold. Neither was kept. The exploratory crossing runs at ff_hot with VDRV at 0.81 V chose the doubler: 2.899 V unloaded with the former doubler, 2.860 V with lvt nfets of 4 um, 2.805 V with 8 um, and 2.845 V with 8 um and the PMOS 1.5 um long, which did not fit the bypass cell's area row with the well selector.

Flip sequencer and reset
------------------------

Every change of polarity passes through a discharged chain. The driver ramps the swing down in the old mode, ties every stage out through the discharge network (see the notes on the discharge network), lets the start-up unit of the new mode lead, and ramps the stages up as in a cold start. The table below is the specification of the driver for this sequence. The counts come from the cycle model ``spotbiaslib.study.zero`` (notes on the flip sequence through zero) and the key line shapes from the discharge study. Flips with this sequence have not been run on the extracted cells yet, because the network is not in the cell layouts.

.. list-table:: Driver specification, counts in oscillator cycles
   :header-rows: 1
   :widths: 26 74

   * - Signal or phase
     - Specification
   * - Plates at power-up
     - Every plate is held at 0 V while VDD and VDRV rise, and reaches its idle level only through the reset discharge, with the ties closed. The plates are the chain's only connection to VDRV, so it then sees nothing of that rail before the release. A plate that rises with VDRV to a high idle level (the negative unit's in positive mode, those of stages 1 and 2 at 0.7·VDRV in negative mode) kicks the x nodes of the open chain through the flying capacitors and forward-biases junctions far past the 0.2 V limit, which the discharge after the release cannot undo.
   * - VPOL deglitch
     - 4 cycles. A shorter pulse is ignored.
   * - Ramp down
     - Every running plate group ramps its swing linearly to zero at 1/40 of full swing a cycle, so 40 cycles from full swing. Stages 3 and 4 ramp with stages 1 and 2 in positive mode.
   * - Zero
     - 2 cycles at zero swing.
   * - Key lines
     - VDD swing with edges of about 15 ns. Static while the chain is settled (dkb low, dkbb high, every key high and its complement low). From the start of any phase in which the chain moves (ramp down, discharge, lead, ramp up, cold start) dkb runs with the clock and every key in antiphase to it.
   * - Discharge, stage ties
     - The old mode's key (dkp after a positive output, dkn after a negative one) ramps to zero swing over the last 3 cycles before the close, changes to in phase with dkb, and ramps back to full swing over 20 cycles. The ties stay closed for 35 cycles. The other group stays in antiphase.
   * - Discharge, VSTART tie
     - dks closes in the same way 15 cycles after the stage ties and opens with them.
   * - Plates in the discharge
     - From 20 cycles after the close, ramp to the idle levels of the new mode's cold start at 10 cycles for the whole swing. A step at the close, before the ties were on, forward-biased x nodes by 0.62 to 0.64 V in the flip cases of the discharge study run before the ramp was added, and by 0.50 V (ss_cold) and 0.58 V (tt) in the decks of review finding D5 (``tests/cases/review15``).
   * - Lead and ramp up
     - The cold start of the new mode (section Cold start): its start-up unit ramps over 40 cycles and leads by 20, stages 1 and 2 ramp over 150 cycles, stages 3 and 4 start 20 cycles earlier in positive mode and stay stopped in negative mode.
   * - Opening the ties
     - The key returns to antiphase with a ramp to zero swing and back, as at the close.
   * - Second VPOL edge
     - Honoured in any phase. In the ramp down or zero an edge back to the old mode ramps every group up again from where it is and nothing is discharged. That reversal needs no discharge network, and it fails the forward-bias limit: its ramp back forward-biases junctions of the extracted cells past 0.2 V. In the discharge it only changes the target. In the lead or ramp up of the new mode it starts a new ramp down with the new mode's key for the discharge.
   * - Brown-out
     - Swings drop to zero as VDD falls. Closed ties stay closed, because their gates keep their charge (finding D2 of the review of the discharge network). At the release the key lines run for 3 cycles, then a discharge with the key of the mode the chain held (both keys when it was through zero) is followed by a cold start of the mode VPOL asks for. A reset is the same release with both keys.
   * - Driver output
     - 1 kOhm in series with each plate in the testbenches. Without it, and with steps above 5 ns, ngspice stalled when a unit was reversed.
   * - Phases fp and fn
     - fp and fn of a group switch together, as in the testbenches, which drive each phase and its exact complement. Their skew is not bounded yet. A lag of a few nanoseconds, as one more inverter on VDRV gives, already fails the 1.8 V pair limit at ss_cold.

Without the discharge the flip study below missed every case, because its sequence reversed the chain while the output still held the old level. That sequence stopped stages 3 and 4 on the sensed zero crossing of vin3, as planned. On the extracted cells at tt it put 2.44 V across a stage 4 device and forward-biased junctions by 0.68 V, because the swing ramp-down stalls. Below about half of VDRV the doubler devices no longer conduct backwards, so VOUT stayed near 2.2 V at zero swing at tt (2.8 V at ss_cold in the review run below), and vin3 crossed zero 36.5 us before VOUT at tt (review run). Stopping on the sign of VOUT instead, the stage 3 and 4 gate starts to move (the first 1 % of its travel) at VOUT = +0.03 V after a fall and -0.04 V after a rise at every corner, inside the K1 window of +0.8 to -0.3 V. It did not lower the stress. The 2.44 V at tt comes 21 to 51 us before that stop, while stages 3 and 4 are still clocked and hold VOUT up as vout2 goes negative (finding F1 of the review of the flip study). Counted K1 and K2 windows were not run on the extracted cells.

Flip study
----------

The flip study still follows the earlier sequence without a discharge. Its cases have not been rerun with the sequence through zero, because that needs the discharge network in the extracted cells. ``make flip-study`` runs nine cases at tt, ss_cold and ff_hot, each as a deck of ``signoff/flip.toml`` on the extracted start-up cell and four extracted stages into 10 pF. Bench sources stand in for the driver and follow the envelopes of a cycle model of the sequencer (``spotbiaslib.study.sequencer``). Each window starts at a reset release or an accepted flip. Its settle time runs from the VPOL edge it answers until VOUT stays within 10 % of the final value of the chain testbench of the same corner (``chain_pos`` unloaded or at 100 nA, ``chain_neg`` unloaded), and a window that ends outside that band reports its whole length. The stress of each window comes from the stress command on the extracted netlist and the well records of the generators (see the notes on device stress). One corner took 425 to 441 s on one core (``make flip-tt`` and the others under ``taskset``, one core each), within the 8 minutes of design review R5.

.. list-table:: Cases of the flip study
   :header-rows: 1
   :widths: 20 14 66

   * - Case
     - Review cases
     - What it runs
   * - cold_pos
     - S3
     - cold start with VPOL high
   * - cold_neg
     - S2, S3
     - cold start with VPOL low: the rise, a settling count, then the fall
   * - flip_neg
     - C1, C4
     - fall from the predicted positive state
   * - flip_pos
     - C1, C2
     - rise from the predicted negative state
   * - short_pulse
     - S1
     - VPOL high for 10 us from negative (a rise, then the fall held to the end of the rise's count) and a 3 us pulse that the deglitch drops
   * - brownout_vpol_low
     - S2
     - brown-out from positive with VPOL falling during a 30 us dip
   * - brownout_negative
     - C5
     - brown-out in negative mode
   * - held_rise
     - C3
     - a rise 6 us after an accepted fall, 100 nA drawn
   * - vpol_glitch
     - C6
     - VPOL glitches inside the fall's count and just after it

The results below are those of ``make flip-study`` on the merge of the start-up layout (``build/flip/report.md``), with the stage 3 and 4 change read again from the same runs by the final post. Every case misses at least one pass condition at every corner.

.. list-table:: Flip study, worst window of each case (tt / ss_cold / ff_hot)
   :header-rows: 1
   :widths: 18 27 27 28

   * - Case
     - Settle from the VPOL edge (us)
     - Largest MOS pair (V)
     - Largest forward bias (V)
   * - cold_pos
     - 175 / 212 / 157
     - 1.750 / 1.747 / 1.684
     - 0.514 / 0.715 / 0.293
   * - flip_neg
     - 252 / 306 / 219
     - 2.445 / 2.590 / 1.802
     - 0.678 / 0.849 / 0.473
   * - flip_pos
     - 236 / 290 / 204
     - 1.752 / 2.014 / 1.745
     - 0.681 / 0.782 / 0.499
   * - cold_neg, fall
     - 448 / 499 / 415
     - 2.444 / 2.592 / 1.802
     - 0.676 / 0.836 / 0.473
   * - short_pulse, fall
     - 439 / 448 / 409
     - 2.414 / 2.014 / 1.802
     - 0.681 / 0.782 / 0.499
   * - brownout_vpol_low
     - 468 / 522 / 435 (fall)
     - 2.444 / 2.588 / 1.805
     - 0.677 / 0.849 / 0.473
   * - brownout_negative
     - 0 / 0 / 143
     - 2.078 / 2.285 / 1.669
     - 0.679 / 0.750 / 0.273
   * - held_rise, rise
     - 442 / not within 464 / 406
     - 1.864 / 2.469 / 1.700
     - 0.690 / 0.771 / 0.519
   * - vpol_glitch
     - 252 / 306 / 219
     - 2.445 / 2.590 / 1.802
     - 0.678 / 0.849 / 0.473

What the study shows:

* The forward-bias limit is missed in every window, by 0.29 to 0.85 V. At a cold start it is an x node of stage 3 or 4 against its p-well, or a p+ diffusion of stage 4 above its n-well, while the swing is below the doubler thresholds and the chain current has not been held. A linear ramp of 150 cycles holds the mean chain current near 0.3 uA but not the edge overshoot of the stages that start late. S3 and C1 stay missed (``misses:startup_forward_bias``, ``misses:flip_forward_bias``).
* The pair limit is missed after a fall at tt and ss_cold (2.44 and 2.59 V on a stage 4 device, 33 and 51 us before stages 3 and 4 stop) and after a rise at ss_cold (2.01 V). The stop itself comes at VOUT = +0.03 V, inside the planned K1 window, yet the fall still fails (``misses:k1_window_mb4``).
* At a rise the stage 3 p-well still leads its n+ diffusions. The largest forward bias of flip_pos is the n+ on vout3 of stage 3 under its p-well at tt (0.68 V) and an x node of stage 3 at ss_cold and ff_hot (0.78 and 0.50 V), so restarting stages 3 and 4 on the sign of VOUT does not settle C2 (``misses:rise_handover_stage3_pwell``).
* The flips settle in 204 to 306 us, the fall at ss_cold 6 us past the 300 us limit. A rise settles in 236 us at tt, longer than the 200-cycle settling count, so a held second edge is sampled before the first flip has settled. A rise held behind a fall takes 406 to 464 us or more from its own edge (C3, ``misses:flip_budget_held_edge``), and the fall of a VPOL pulse 439 to 448 us (S1, ``misses:lifecycle_vpol_short_pulse``).
* The sequencer model drops a 3 us pulse and a 2 us glitch and takes a pulse inside a count as at most one flip, so vpol_glitch runs exactly the flip_neg sequence (C6). Its analog window misses as flip_neg does, so ``misses:vpol_glitch`` stays.
* A brown-out stops the clocks at once. In brownout_negative at tt stage 1 then holds vout1 near -1.24 V with its x nodes apart, and the restart ramp drives x1 0.68 V above w1. In brownout_vpol_low the rise after the release forward-biases stage 4 by 0.35 to 0.45 V (C5 and S2, ``misses:brownout_negative_resume``, ``misses:lifecycle_reset_vpol_low``).

Slower ramps were tried once at tt, on copies of the decks with changed counts run by ``signoff sim`` outside ``make flip-study`` (the copies were not kept). A reset ramp of 300 cycles lowered the cold start's forward bias only from 0.51 to 0.48 V and stretched its settling to 296 us. Fall ramps of 200 and 100 cycles gave 0.61 V and 2.24 V, against 0.68 V and 2.45 V, and the fall then settled in 320 us, past the limit. Stages 3 and 4 slewing over 40 cycles in place of 10 changed nothing (0.68 V and 2.45 V). The ramps are therefore not the lever, and the misses point at the stage junctions themselves: the x nodes of a stage that starts late, and the stage 3 and 4 wells while the output crosses zero.

None of these cases was made to pass by a weaker design. The study leaves the driver issue with the counts above as a starting point and these misses as its open work.

Current limit at start-up and flips
-----------------------------------

A stage overshoots its rails by about I/(2·f·Cfly·(1 + β)) on every edge, 0.45 V per uA at 1 MHz, where I is the current the chain carries. The overshoot forward-biases the x-node junctions, on the n+ side (vn - x) as much as on the p+ side. In a partial bench of one doubler, run for the design review with sizes chosen there, the 0.2 V forward-bias limit of the specification was reached near 0.5 uA at tt and near 0.34 uA at ss and -40 C, and a flip at full swing, where each stage drops about 1.6 V, gave 0.85 V. The chain current is therefore held below about 0.3 uA whenever the output has to move, which is at every reset, every clock restart (stages 3 and 4 after K2, and a start-up unit leaving its parked state) and every flip.

The driver does this by ramping the clock swing. After a reset the swing ramps from zero up to VDRV. At a flip it ramps down in the old polarity, the start-up cell reverses, and it ramps up in the new one. No ramp may be shorter than Cload·ΔV/(Ilim - Iload), where ΔV is the change of VOUT it makes. A cold start at ss_cold needs about 10 pF x 3 V / 0.24 uA, about 125 us. The w of each stage is also driven up ahead of its vp, so that no p+ drain leads its well.

The flip study chose the ramps above. Forward bias through start-up and both flips is one of its pass conditions, and it is missed at every corner (see Flip study).

The rise handover of stage 3 is not solved yet. During a rise Mb3 stops conducting once vout3 reaches w1 - Vth, about 0.4 V, while stages 1 and 2 keep lifting vin3 and, through Mp24, the p-well vn3. The n+ diffusions on vout3 are then forward-biased by 0.4 to 0.7 V for 8 to 70 us in a partial bench of stage 3 run for the design review, for every K2 and ramp tried, and Mv makes no difference. Every cold start runs this rise. A bgate tied to w1 cannot both keep Mb3 on up to vout3 of about 1 V and hold it V below vin3 in positive steady state, The flip study restarted stages 3 and 4 on the sign of VOUT under the current limit, and the n+ on vout3 still sits 0.68 V under the stage 3 p-well at tt, so the handover stays open. A sequenced, level-shifted bgate was not tried. The stress command lists vn - vout of stages 3 and 4 with every other junction.

Clock path and POR
------------------

``spot_ringosc`` has five current-starved inverters on VDD and runs at 1 MHz at tt on about 0.5 uA, copied from a res_xhigh_po ladder by the mirror with dummies. Its output ramps take about 200 ns, so a starved Schmitt stage squares them before any logic to avoid crowbar current. ``spot_driver`` holds the sequencer and the clock gating in the VDD domain and drives the phases fp and fn through inverters on VDRV.

``spot_por`` holds the oscillator off until VDD is valid. Its nfet trip voltage rises by about 1.2 times from tt to ss at -40 C, so it must release below 1.7 V at ss_cold in every mismatch sample, which puts the tt release near 1.40 V. Every pump testbench checks that PORB is high and counts oscillator edges before it measures anything.
