Switched-polarity charge pump
=============================

.. note::

   The two pump stage cells and the sizing module are built, and the chain of four extracted stages has been simulated in steady state with ideal clocks and an ideal VSTART (``signoff run signoff/stages.toml`` at the merge of the pump stage, see the notes on the chain testbenches). The start-up cell, oscillator, driver, POR and the whole block are not built yet, so nothing on this page has been simulated through a start-up or a flip. The figures of the flip sequence and the current limit below are design targets and estimates. The few figures credited to the design review come from its short partial benches, with device sizes chosen for the review (see the design review page).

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
     - nfet_01v8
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
     - vp to w, gate wprev
     - w
   * - Mw2
     - pfet_01v8_lvt
     - wprev to w, gate vout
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

The low-side cross-switch devices get only V of gate drive against V of body bias, so they are lvt. The doubler PMOS carry the whole output charge and, in negative mode, sit up to 2V below their grounded well, where a plain pfet_01v8 is far too weak at ss and -40 C. They are lvt as well. The lvt device leaks at ff and 125 C, and one PMOS of each doubler always sits at Vgs = 0, so their length was chosen by a sweep at ss_cold and ff_hot (see Stage cells below).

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
     - nfet_01v8
     - 2
     - 0.15
     - 1
   * - Mp21, Mp22
     - pfet_01v8_lvt
     - 1
     - 0.75
     - 2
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
   * - Mw1, Mw2
     - pfet_01v8_lvt
     - 1
     - 2
     - 1
   * - Mb, Mh, Mv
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

``spot_cp_stage`` covers 1830 um2 and ``spot_cp_stage_bypass`` 1866 um2 (CELL.area_um2 in signoff run signoff/stages.toml at the merge of the pump stage), of which the two flying capacitors take about 1000 um2 by their drawn size. Four stages come to about 7,400 um2 of the 40,000 um2 stretch row.

Wells and the bypass stages
---------------------------

In bulk the n-wells and deep n-wells sit on the grounded substrate and must never go more than 0.2 V below VSS. Each stage has its own deep n-well island. The isolated p-well is tied to vn, and the n-well with the deep n-well forms the node w. Mw1 and Mw2 drive w to max(vp, wprev), where wprev is the w of the previous stage (VSS for stage 1). The gate of Mw2 comes from vout rather than vp. In positive mode the two are equal, and in negative mode vout is the low side of the stage, which gives Mw2 enough drive to pull w to 0 V even in stage 1. So every w equals its own vp in positive mode and sits at 0 V in negative mode.

No PMOS terminal can go below -2.0 V, because its well stays above -0.2 V and no pair may exceed 1.8 V. Stage 3 would put vn at -2.7 V in negative mode, so stages 3 and 4 stop pumping in negative steady state. Their clocks are stopped and they are bypassed by three nfets on the gate bgate, which is the w of the stage two places back (w1 for stage 3, w2 for stage 4):

* Mb joins vin to vout.
* Mh ties vp to vin, so the unsteered stage 4 has no floating rail.
* Mv ties vn, and with it the isolated p-well, to vin.

Mv is needed in stage 4. Its cross-switch gates sit at vin3, level with vin4 and vout4, so Mn24 is off and Mp24 would only hold vn4 a PMOS threshold above vin3. Without Mv the p-well would sit 0.4 V or more above its n+ diffusions. In stage 3 the cross-switch already holds vn, and Mv does no harm there.

In positive mode bgate sits V below vin, so all three devices are off with -V of gate drive, and vn equals vin through Mp24 in any case. In negative mode bgate is at 0 V against a source near -1.7 V, so all three are on.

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

``spot_cp_startup`` contains two single-stage units between VSS and VSTART. The positive unit makes VSTART = +V and serves negative mode, and the negative unit makes VSTART = -V and serves positive mode. The latched VPOL gates the clocks of the unit not in use. A follower drives the n-type wells of both units to max(VSTART, 0), and a cross-coupled nfet selector drives the p-well of the negative unit to min(VSTART, 0). The idle unit is parked with its x nodes clamped to its own VSS-side rail. Left floating, it would keep the x nodes it had when its clocks stopped, and those forward-bias its junctions after the next VPOL edge.

Output and budget
-----------------

The sizing module uses Vout = N·VDRV/(1 + β) - Iout·Rout with Rout = N/(fC(1 + β)). Here C is the capacitance a stage transfers per period, which is 2·Cfly because the two flying capacitors of a doubler transfer on alternate half periods. β is read from the extracted netlists of the two stage cells. It counts the wiring and the device capacitance on an x node, while the wiring between the two plates of a capacitor is added to Cfly, since it lies in parallel with it. The worst x node gives β = 0.030 with Cfly = 1.042 pF.

The table compares the relations with the chain testbench, four extracted stages with ideal clocks and VSTART. The predicted figures are those that ``python3 -m spotbiaslib.sizing`` printed, and the simulated ones come from ``signoff run signoff/stages.toml``, both at the merge of the pump stage.

.. list-table::
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - Figure
     - Predicted at 1 MHz
     - tt
     - ss_cold
     - ff_hot
   * - Unloaded positive VOUT (V)
     - 3.495
     - 3.398
     - 3.476
     - 3.183
   * - VOUT at 100 nA (V)
     - 3.308
     - 3.244
     - 3.305
     - 3.043
   * - Rout, positive (MOhm)
     - 1.86
     - 1.54
     - 1.72
     - 1.40
   * - Ripple at 100 nA (mV p-p)
     - 5.0
     - 6.1
     - 4.2
     - 11.6
   * - Unloaded negative VOUT (V)
     - -1.748
     - -1.700
     - -1.738
     - -1.607

The unloaded outputs agree with the relations within 3 % at tt. Rout is 21 % lower in the chain than by the relation, which is past the 15 % that our agreement test allows, so that test is a listed miss. The one-stage check of the same relation is 9 % high, and with 1 ns clock edges instead of 15 ns the chain comes within 4 % (see the sizing notes), so the relations miss the effect of the edges. The testbench ripple includes the spikes at the clock edges.

The edges matter for the stress as well. With 1 ns edges the largest pair at tt rises from 1.761 V to 1.789 V (the same copy of the testbench), so the pair limit must be checked again once the driver sets the real edges. In these steady states the largest MOS terminal-pair voltage is 1.775 V (ss_cold, positive, unloaded) and the largest junction forward bias is 0.135 V (ff_hot, positive, 100 nA drawn). The stage 4 p-well stays within 2.4 mV of its n+ diffusions in negative mode at ss_cold, with Mv in place.

Mismatch moves the chain very little. In 40 fixed-seed samples at tt (``signoff sim signoff/stages.toml chain_pos --corner tt --samples 40``, outside CI) the unloaded output ranged from 3.395 to 3.403 V, the output at 100 nA from 3.240 to 3.248 V and the ripple from 5.8 to 6.4 mV, and the largest pair stayed at or below 1.764 V.

The chain was also run once at the low-supply crossing, outside CI, with ``signoff sim signoff/stages.toml chain_pos --corner ff_hot --at vdrv=0.81`` and the same for chain_neg and for ss_cold. At ff and 125 C with VDRV = 0.81 V it gave 2.899 V unloaded, 2.750 V at 100 nA and -1.472 V in negative mode, every row still met, but with only 99 mV above the 2.8 V unloaded limit, and the stage 4 p-well then sits 0.146 V forward of its n+ diffusions. At ss_cold with VDRV = 0.81 V it gave 3.148 V and 2.969 V. The other crossings (passives against transistors) were not run.

The chain time constant is N·Cload/(2·Cfly·(1 + β)) cycles, 18.6 cycles for four stages into 10 pF by the sizing table that python3 -m spotbiaslib.sizing printed at the merge of the pump stage. The oscillator may run 40% slow at ss and -40 C, which stretches Rout and every settling time by the same factor. The supply current of both rails was estimated at 3.1 uA at tt and 7.2 uA at ff and 125 C in the architecture, and is not simulated yet.

Flip sequencer and reset
------------------------

A stage must never lose its swing while the 10 pF output still holds the old level. An unclocked doubler has no DC path, and its inner nodes (1 to 2 pF) move five to ten times faster than VOUT. The held stages would then carry the whole old level across their devices. Every flip therefore keeps all four stages clocked until the chain has walked VOUT through zero, and only then changes how many stages pump. The sequencer in ``spot_driver`` counts oscillator cycles after each accepted VPOL change.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Change
     - Sequence
   * - VPOL falls
     - The swing ramps down, the start-up cell reverses, and the swing ramps up again at the current limit below. All four stages keep running for K1 cycles while VOUT falls through zero, then the stage 3 and 4 clocks stop. Mb, Mh and Mv of both stages turn on by themselves as vin3 falls below -Vth, since w1 and w2 are already at 0 V.
   * - VPOL rises
     - The swing ramps down, the start-up cell reverses, and the swing ramps up again. Stages 1 and 2 pull vin3 up, and VOUT with it through Mb3 and Mb4. The stage 3 and 4 clocks restart after K2 cycles. How stage 3 is handed over is still open, see below.

K1 must end while VOUT lies between +0.8 V and about -0.3 V. The later end is set by Mb4 and Mv4, not by Mb3. Their gate is w2 = 0 V while their source and body sit at VOUT, so they start to short the still clocked stage 4 once VOUT falls a threshold below zero, and at ff and 125 C they pass 0.46 uA at VOUT = -0.3 V. With the chain time constant of 18 cycles and no ramp this leaves a window of about 9 to 14 cycles after the edge (the ramps below move both ends later), which is narrow enough that the sensed zero crossing of vin3 is the first choice and the count the fallback. If K1 ends too early, the held stages still carry too much of the old level. If it ends too late, a doubler shorted while it pumps drives its x nodes below its own rail. The flip study of delivery step 3 sets K1 and K2, or the sensed crossing, on the schematic at all three corners.

Both counts assume that the flip starts from a settled state. A VPOL pulse of a few microseconds would break that, because the falling edge would then clock stages 3 and 4 while Mb still shorts them. We therefore deglitch VPOL over a few oscillator cycles and hand it to the sequencer as a level. The sequencer samples that level only when the settling count since the last start or flip has run out, so any number of edges inside one count gives at most one flip, to the level found at its end. The count is kept for each direction, one after a fall and one after a rise, because the current limit below makes the rise the slower flip. The flip study of delivery step 3 chooses both counts. A change that arrives just after a flip was accepted waits for that flip's count and then takes its own flip, and the two together must meet the 300 us flip limit of the specification at ss_cold with the oscillator 40% slow and 100 nA drawn. Worked by hand with a current limit of 0.34 uA, a held rise after a fall comes to about 255 to 270 us, so there is little margin, and a count that ends on a sensed settle of VOUT is the fallback.

Reset uses the same mechanism. While PORB is low the oscillator is stopped and the sequencer is held. At release it reads the sign of vin3, with the same sensor as the zero crossing. If vin3 is negative and VPOL is low, stages 3 and 4 are already bypassed and the pump resumes in negative mode. Otherwise, from a cold start or from a brown-out that left the output positive, it runs the rise sequence, lets VOUT settle positive for one settling count, and only then samples VPOL, so that a low VPOL becomes an ordinary fall. A reset straight into negative mode with the output still positive would leave stages 3 and 4 unclocked while a brown-out keeps about 3.2 V on the output, and a reset into a K1 count would drive a cold pump well past the end of the K1 window. The datasheet will state the behaviour after a reset in both polarities.

Current limit at start-up and flips
-----------------------------------

A stage overshoots its rails by about I/(2·f·Cfly·(1 + β)) on every edge, 0.45 V per uA at 1 MHz, where I is the current the chain carries. The overshoot forward-biases the x-node junctions, on the n+ side (vn - x) as much as on the p+ side. In a partial bench of one doubler, run for the design review with sizes chosen there, the 0.2 V forward-bias limit of the specification was reached near 0.5 uA at tt and near 0.34 uA at ss and -40 C, and a flip at full swing, where each stage drops about 1.6 V, gave 0.85 V. The chain current is therefore held below about 0.3 uA whenever the output has to move, which is at every reset, every clock restart (stages 3 and 4 after K2, and a start-up unit leaving its parked state) and every flip.

The driver does this by ramping the clock swing. After a reset the swing ramps from zero up to VDRV. At a flip it ramps down in the old polarity, the start-up cell reverses, and it ramps up in the new one. No ramp may be shorter than Cload·ΔV/(Ilim - Iload), where ΔV is the change of VOUT it makes. A cold start at ss_cold needs about 10 pF x 3 V / 0.24 uA, about 125 us. The w of each stage is also driven up ahead of its vp, so that no p+ drain leads its well.

The flip study of delivery step 3 chooses the ramps and the way w is driven ahead, and forward bias through start-up and both flips is one of its pass conditions. Every ramp must keep every junction within 0.2 V at every corner, and the flips that include one must still meet the 300 us flip limit.

The rise handover of stage 3 is not solved yet. During a rise Mb3 stops conducting once vout3 reaches w1 - Vth, about 0.4 V, while stages 1 and 2 keep lifting vin3 and, through Mp24, the p-well vn3. The n+ diffusions on vout3 are then forward-biased by 0.4 to 0.7 V for 8 to 70 us in a partial bench of stage 3 run for the design review, for every K2 and ramp tried, and Mv makes no difference. Every cold start runs this rise. A bgate tied to w1 cannot both keep Mb3 on up to vout3 of about 1 V and hold it V below vin3 in positive steady state, so the flip study must choose between a sequenced, level-shifted bgate and another handover, such as restarting stages 3 and 4 at the rise under the current limit. vn - vout of stages 3 and 4 joins the stress bench.

Clock path and POR
------------------

``spot_ringosc`` has five current-starved inverters on VDD and runs at 1 MHz at tt on about 0.5 uA, copied from a res_xhigh_po ladder by the mirror with dummies. Its output ramps take about 200 ns, so a starved Schmitt stage squares them before any logic to avoid crowbar current. ``spot_driver`` holds the sequencer and the clock gating in the VDD domain and drives the phases fp and fn through inverters on VDRV.

``spot_por`` holds the oscillator off until VDD is valid. Its nfet trip voltage rises by about 1.2 times from tt to ss at -40 C, so it must release below 1.7 V at ss_cold in every mismatch sample, which puts the tt release near 1.40 V. Every pump testbench checks that PORB is high and counts oscillator edges before it measures anything.
