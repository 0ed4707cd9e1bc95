Pump stage layout
=================

``spotbiaslib.blocks.stage`` draws the two stage cells of the pump, ``spot_cp_stage`` (stages 1 and 2) and ``spot_cp_stage_bypass`` (stages 3 and 4, with Mb, Mh, Mv, Mx1 and Mx2). Both are flat cells built from our own pieces: the MOS device core of the MOS primitives, their ring functions, and one unit of ``mim_array`` for each flying capacitor. The device rows, the island, the channels and the router are shared with the start-up cell. The generator reads only the sizes by role and the capacitor side from the sizing module. Which terminal of which device goes to which net is written out again in the generator itself, so LVS compares the drawing against a schematic that was written apart from it (see "Switched-polarity charge pump", section Pump stage).

Floorplan
---------

The cell is a column of three parts. C22 (top plate x2, bottom plate fn) sits at the bottom, the transistor island in the middle, and C21 (top plate x1, bottom plate fp) at the top. The capacitors are 1 pF units of 22.195 um a side and take about half of the area. The island is wider than a capacitor and stands out about 5 um beyond the capacitors on the right (5.5 um in the bypass variant). In ``spot_cp_stage`` its width is set by the pfet row of seven devices, four of them 1 to 2 um long. In the bypass variant the nfet row of nine devices is as long, and the deep n-well around its p-well sets the width. The risers sit at the left of the island, under the left part of the capacitors.

Inside the island the nfets stand in one row at the bottom and the pfets in one row above it, each row side by side on one baseline, 0.8 um apart. The nfet row is Mn22, Mn21, Mn23, Mn24, then Mb, Mh, Mv, Mx1 and Mx2 on the bypass variant. The pfet row is Mp22, Mp21, Mp23, Mp24, Mw1, Mw2 and Mw3. The doubler devices are placed at the left of each row, next to the risers, which keeps the x nodes short. Mx1 and Mx2 stand at the far end of the nfet row, so the x-node tracks above that row run its whole length in the bypass variant.

A ``spot_cp_stage`` must keep at least 0.135 um from the cell on its left. Its deep n-well starts 5.10 um from its left edge (5.54 um in the bypass variant) and ends 1.065 um short of the right edge in both variants, so two cells abutted with ``spot_cp_stage`` on the right have their deep n-wells 6.165 um apart, under the 6.3 um of dnwell.2. A ``spot_cp_stage_bypass`` may be abutted on the right of either variant. Pairs were drawn in scratch layouts from the cells of the merge of the cold start work and run through ``signoff run --only drc`` (the layouts were not kept). Abutted pairs with the bypass variant on the right passed, as did pairs 0.135 um and 0.6 um apart. Abutted pairs with ``spot_cp_stage`` on the right, a pair 0.13 um apart and a pair overlapped by 1 um failed the deep n-well spacing in KLayout and Magic, and nothing else. With the cells of the merge of the pump stage every abutted pair had passed.

Wells and rings
---------------

Every nfet sits in one isolated p-well, the body vn, with one p+ tap ring around the row. Every pfet has the body w. One deep n-well rectangle covers the p-well and the pfet row, and the n-well covers all of it (0.4 um beyond, nwell.5) except the hole of the p-well. The rings around the nfet row are the ones ``nfet_iso`` draws: the p+ ring, the hole 0.13 um outside it, the n+ ring w 0.18 um further out, and the deep n-well 1.03 um beyond the hole (nwell.6). The pfet row has the n+ guard ring of ``pfet_ring`` inside the same n-well, which keeps every p-diffusion within the latch-up reach of an n-tap (LU.3). A p+ substrate ring, labelled VSS, surrounds the n-well 0.13 um away (difftap.11). It gives the VSS port a pin and ties the substrate next to the island.

The guard ring must stand at least 0.63 um from the n+ ring of the p-well, so that their nsdm bands are 0.38 um apart (nsd.2). In practice the routing channels between the rows put it 4.3 um away (5.6 um in the bypass variant).

The four rings are recorded for the ring check (``make check-rings``) under the names below. The deep n-well and n-well bands of the two MOS generators stay in the records, so a missing deep n-well fails the check here too.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Ring
     - Net
     - Encloses
   * - pwell_tap
     - vn
     - the nfet row
   * - nwell_tap
     - w
     - the p-well hole, with the n-well band and the deep n-well band
   * - guard
     - w
     - the pfet row, with its n-well band
   * - substrate_tap
     - VSS
     - the whole island

Routing
-------

Every terminal has a via1 on its met1: the gate on a landing widened 0.02 um to the left of its pad, the drain in the middle of its strap, the source in the middle of its strap. Gates and drains leave upwards in met2, sources downwards, each stub 0.28 um wide to the one met3 track of its net in the channel next to its row. There are four channels: nfet sources below the nfet row, nfet gates and drains above it, pfet sources below the pfet row and pfet gates and drains above it. Each holds one track for every net it serves, 0.33 um wide at a 0.65 um pitch, and the stub of a net meets only its own track, with a via2. The tracks may pass over the rings and wells, since nothing else in the island is met3. A ring reaches its track by a stub from a via1 on its left side.

Nets in more than one channel are joined by met2 risers, 0.44 um apart, in a zone 0.6 um to the left of the substrate ring. The generator checks every pair of met2 shapes of two nets against m2.2 as it draws them and refuses a layout in which two come too close.

A top plate reaches its x node by a 0.5 um met4 strap that runs straight from the plate to a via3 on the x-node track nearest to it, 0.6 um left of the riser. C22 is reached from the track above the nfet row, C21 from the track above the pfet row. Every met3 track keeps 1.2 um from the bottom plates (capm.2b).

Ports
-----

The ports are in the order of the schematic. Each is labelled once, on met3 at the left edge of the cell.

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - Port
     - Layer
     - Where
   * - vin, vpol, vout, wprev, w, VSS
     - met3
     - the first track of the net, run out to the left edge
   * - fp, fn
     - met3
     - the bottom plate of C21 (fp) or C22 (fn), at its left edge
   * - bgate
     - met3
     - the track above the nfet row, at the left edge (bypass variant only)

The inner nets vp, vn, x1 and x2 are labelled on one of their tracks, so that a testbench can probe them on the extracted netlist.

Area and x-node capacitance
---------------------------

The figures below come from signoff run signoff/stages.toml in the CI run of a clean clone at the merge of the cold start work, with the default "c" extraction. The x-node figures are summed from the coupling capacitors of build/signoff/stages/netlists/CELL.spice, and they equal the "other wiring" column of the sizing table. The own capacitance of one 22.195 um MIM unit, extracted alone from ``spot_mim_array_w22p195_l22p195_r1c1_g0`` with ``signoff extract signoff/primitives.toml`` on the primitives of the same merge, is 42.1 fF from top to bottom plate and 3.1 fF from top plate to substrate. Both appear in the stage netlists too. The first is parallel to the flying capacitor, and only the rest adds to β.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - spot_cp_stage
     - spot_cp_stage_bypass
   * - Bounding box (um)
     - 27.205 x 68.82
     - 27.975 x 70.77
   * - CELL.area_um2
     - 1872.2
     - 1979.8
   * - Island to the outer edge of the substrate tap (um)
     - 22.92 x 19.12
     - 23.25 x 20.42
   * - x1 to every net but fp (fF)
     - 13.0
     - 16.8
   * - x2 to every net but fn (fF)
     - 14.7
     - 19.4
   * - of which x1 to x2 (fF)
     - 3.6
     - 5.2

Without the 3.1 fF of the MIM unit itself, the routing adds about 10 fF to x1 and 12 fF to x2 in ``spot_cp_stage``, and 14 fF and 16 fF in the bypass variant, whose x-node tracks run on to Mx1 and Mx2. With the gates on each x node (28.9 fF by hand) and the junctions, β comes to 0.045 for ``spot_cp_stage`` and 0.050 for the bypass variant (see the pump sizing notes, section Sizing table). The bypass cell is 20 um2 under the 2000 um2 of its area row.

Sizes and refusals
------------------

``stage(variant, sizes=None, cfly_side=None)`` draws from ``SIZES`` and ``CFLY_SIDE`` of the sizing module unless other values are given, so a changed size redraws the cell. Every device size is checked as in the MOS primitives (model and type, grid, smallest and largest bins). Each ring refuses a diffusion past its latch-up reach, with LU.2.1 for the nfet row and LU.3 for the pfet row.

On the bypass variant at the sizes of the cold start work, the widest finger accepted is 27.88 um with 12 doubler pfet fingers and 27.92 um with 16 bypass nfet fingers. Both limits were checked against Magic at the merge of the cold start work, outside CI, with the refusal taken out in the interpreter. Drawn at those widths, both cells passed ``signoff run --only drc,lvs``. Drawn one grid step and ten grid steps wider, all four failed Magic's LU.3 or LU.2.1, and still matched in LVS. ``tests/test_stage_layout.py`` keeps the refusal one grid step past the widest.

A random draw is a score, not a gate. ``scripts/draw_stages.py`` draws a model, w, l and finger count for every role and a capacitor side with seed 20261223, alternating the two variants, and writes each cell with the schematic of the sizing module for the same sizes. At the merge of the cold start work, with the roles added for the cold start among those drawn, none of the 12 draws was refused, and all 12 cells passed ``signoff run build/draw_stages.toml --only drc,lvs,pex``.

Checks
------

``tests/test_stage_layout.py`` reads the stage cells back from their GDS. It checks that every port is one label on met3 at the cell edge, that the gates (poly over diffusion, typed by implant and lvtn) equal the device table of the sizing module in model, w, l and count, that both capacitors have the table's side, and that the four rings are recorded and closed, while a gap cut in the guard ring or a removed deep n-well or n-well fails the ring check. It also checks that the cell follows changed sizes, that the drawing still builds the same netlist when the table's connectivity is removed, and each new shared piece: the device row, the island, the channels and the router.

The planted fault ``tests/faults/stage_vp_vn_short.patch`` joins vp and vn of the bypass variant with a met4 bar between their tracks, and its ``[[fault]]`` entry ``stage_vp_vn_short_lvs`` in ``signoff/stages.toml`` expects LVS of ``spot_cp_stage_bypass`` to fail. Two more faults draw a wrong gate on the devices added for the cold start. ``stage_hold_gate_vn_lvs`` puts the gate of Mx1 on vn instead of bgate in ``spot_cp_stage_bypass``, and ``stage_well_drive_wprev_lvs`` puts the gate of Mw1 in ``spot_cp_stage`` back on wprev, where it was before the cold start work. In signoff run signoff/stages.toml at the merge of the cold start work, LVS failed all three. With the short, vp and vn came out as one net. With the hold gate on vn, port bgate lacked an nfet gate, and with Mw1 on wprev, port vpol lacked a pfet gate that wprev had.
