MOS primitives
==============

The two MOS generators draw every transistor of the pump. ``nfet_iso`` places an nfet_01v8 or nfet_01v8_lvt in an isolated p-well inside deep n-well, so that the body of each pump stage can follow its own vn. ``pfet_ring`` places a pfet_01v8 or pfet_01v8_lvt in an n-well whose n+ guard ring is also its body tap. Both take the model, the finger width w, the channel length l and the number of fingers, and return the GDS cell, a SPICE subcircuit with one kit device per finger, the port list and a record of every ring drawn. Layer numbers come from the kit's KLayout layer file under ``$PDK_ROOT``, and every spacing and enclosure comes from ``spotbiaslib.tech.rules``, where it is kept under its rule name.

Device core
-----------

The fingers stand side by side in one diffusion, with vertical gates and a contacted source or drain column between each pair of gates. Columns alternate source and drain from the left, so an even finger count has sources at both ends. Each column is a stack of licons under li1 with mcons on top. Source columns drop in met1 to a strap below the device, drain columns rise in met1 to a strap above it, and the gates join in a poly bar between the diffusion and the drain strap. The gate bar is contacted over its whole length under npc, and its li1 runs out to a met1 pad at the left. The lvt models get an lvtn layer over the whole diffusion.

.. list-table:: Ports, labelled on met1 in the top cell
   :header-rows: 1
   :widths: 10 25 65

   * - Port
     - Generators
     - Where
   * - d
     - both
     - drain strap above the gate bar
   * - g
     - both
     - pad at the left end of the gate bar
   * - s
     - both
     - source strap below the diffusion
   * - b
     - both
     - met1 of the body ring (p+ ring of the p-well, or the n+ guard ring)
   * - w
     - nfet_iso
     - met1 of the n+ ring that ties the n-well and deep n-well

The ports sit inside the rings. A block reaches them in met2 across the ring.

Rings
-----

``pfet_ring`` has one ring: n+ tap with nsdm, a licon row on every side, li1 and met1 with mcons, and the n-well 0.18 um (difftap.10) beyond the tap.

``nfet_iso`` has two rings and the deep n-well:

* a p+ tap ring with psdm around the device, the body b;
* the n-well ring, whose hole is the isolated p-well. The hole starts 0.13 um (difftap.11) outside the p+ ring, and the ring is 1.43 um wide, so that it overlaps the deep n-well edge by 1.03 um inside (nwell.6) and 0.40 um outside (nwell.5);
* an n+ tap ring with nsdm inside the n-well ring, 0.18 um from the hole (difftap.10), which ties the n-well and the deep n-well to w.

Every ring is drawn as four overlapping sides, so its corners cannot open. Each generator records, for every ring, the device it encloses and the outer box and width of each layer band (tap, implant, li1, met1, and the n-well band of the isolated cell). ``make`` writes these records to ``build/rings/CELL.json``.

The n+ ring of the isolated cell also records the deep n-well, as a band from its edge in to the diffusion. We added this after a probe showed that an nfet_iso with its deep n-well deleted passes DRC and LVS alike: the p-well then simply becomes substrate, and nothing in the extracted netlist changes at a port. With the band in the record, a missing or shrunk deep n-well fails the ring check (``tests/test_primitives.py``).

The ring continuity check (``python3 -m spotbiaslib.checks.rings``, run by ``make check-rings``) reads each record and its GDS with KLayout. Every recorded band must be covered by its layer without a gap, form one closed loop, and hold the device's diffusion inside. A gap of any size, a missing ring, a ring moved from its recorded place and a missing device fail, and so does an input that cannot be used: a missing or garbled record or GDS, a record without rings, a GDS with no top cell or more than one. A strap from a ring to the device is clipped away before the loop test, so a body tie is no fault. Its tests are in ``tests/test_rings.py``. The planted fault ``tests/faults/guard_ring_gap.patch`` cuts a 0.3 um gap through the pfet guard ring, and its ``[[fault]]`` entry in ``signoff/primitives.toml`` expects the check to report ``band tap: gap``.

Refused parameters
------------------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Parameter
     - Limit in the error
   * - w below 0.42 um
     - difftap.2, or the smallest model bin for the lvt models
   * - l below 0.15 um (0.35 um for pfet_01v8_lvt)
     - poly.1a, or the smallest model bin for pfet_01v8_lvt
   * - w or l above 100 um
     - the largest model bin
   * - w or l off the 0.005 um grid
     - the grid
   * - fingers below 1 or not a whole number
     - at least 1
   * - a model other than the four above, or of the other type
     - the known models

Cells
-----

``make`` builds the eight library cells below and 32 range cells, each model at the corners of w (its minimum and 7 um), l (its minimum and 4 um) and fingers (1 and 8). All 40 are listed in ``signoff/primitives.toml`` and pass drc, lvs and pex there. The range cells hold the generators to the kit's rules over their whole parameter space, and a sweep of 40 random sizes (seed 7) through drc and lvs, run once outside CI while the generators were written, found the li.5 corner fault of the ring contacts that is now fixed.

.. list-table:: Library cells, from ``signoff run signoff/primitives.toml`` of delivery step 1
   :header-rows: 1
   :widths: 46 18 18 18

   * - Cell
     - Fingers x w/l (um)
     - Area (um2)
     - Wiring (fF)
   * - spot_nfet_iso_01v8_w1p00_l0p15_f1
     - 1 x 1/0.15
     - 35.7
     - 8.8
   * - spot_nfet_iso_01v8_w2p00_l0p50_f4
     - 4 x 2/0.5
     - 61.8
     - 18.3
   * - spot_nfet_iso_01v8lvt_w1p00_l0p15_f1
     - 1 x 1/0.15
     - 35.7
     - 8.8
   * - spot_nfet_iso_01v8lvt_w1p00_l1p00_f2
     - 2 x 1/1
     - 49.6
     - 13.4
   * - spot_pfet_ring_01v8_w1p00_l0p15_f1
     - 1 x 1/0.15
     - 10.2
     - 3.0
   * - spot_pfet_ring_01v8_w2p00_l0p50_f4
     - 4 x 2/0.5
     - 26.0
     - 8.6
   * - spot_pfet_ring_01v8lvt_w1p00_l0p35_f1
     - 1 x 1/0.35
     - 11.0
     - 3.1
   * - spot_pfet_ring_01v8lvt_w3p00_l1p00_f2
     - 2 x 3/1
     - 28.3
     - 8.2

The isolated nfet costs about 25 um2 more than the pfet of the same size, almost all of it in the n-well ring and the deep n-well rules.

Characterisation
----------------

The bench ``benches/mos.sp`` measures the threshold of each library cell on its extracted netlist as the gate-source voltage at which the drain current reaches 0.1 uA x W/L with 0.1 V across drain and source (magnitudes for the pfets). Its rows in ``signoff/primitives.toml`` are our own characterisation, not rows of the specification. Their bands are wide on purpose and are there to catch a lost threshold marker, a wrong device or an open terminal. The two step rows require each lvt model to sit below its standard model.

.. list-table:: Threshold (V), from ``signoff run signoff/primitives.toml`` of delivery step 1
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Cell
     - tt
     - ss_cold
     - ff_hot
     - Band
   * - spot_nfet_iso_01v8_w1p00_l0p15_f1
     - 0.680
     - 0.772
     - 0.588
     - 0.45 to 0.95
   * - spot_nfet_iso_01v8_w2p00_l0p50_f4
     - 0.587
     - 0.661
     - 0.493
     - 0.45 to 0.95
   * - spot_nfet_iso_01v8lvt_w1p00_l0p15_f1
     - 0.597
     - 0.706
     - 0.459
     - 0.25 to 0.85
   * - spot_nfet_iso_01v8lvt_w1p00_l1p00_f2
     - 0.455
     - 0.536
     - 0.355
     - 0.25 to 0.85
   * - spot_pfet_ring_01v8_w1p00_l0p15_f1
     - 0.730
     - 0.946
     - 0.420
     - 0.3 to 1.25
   * - spot_pfet_ring_01v8_w2p00_l0p50_f4
     - 0.945
     - 1.091
     - 0.736
     - 0.3 to 1.25
   * - spot_pfet_ring_01v8lvt_w1p00_l0p35_f1
     - 0.324
     - 0.571
     - 0.029
     - 0 to 0.8
   * - spot_pfet_ring_01v8lvt_w3p00_l1p00_f2
     - 0.466
     - 0.681
     - 0.211
     - 0 to 0.8

Note the pfet_01v8_lvt at its minimum length at ff_hot. It reaches 0.29 uA/um with only 29 mV of gate drive, so at Vgs = 0 it leaks a good fraction of that. This is the leakage that sets the length of the doubler PMOS in the flip study. Under ``taskset -c 0``, ``signoff sim signoff/primitives.toml mos`` took 5.0 s at tt, 6.1 s at ss_cold and 6.6 s at ff_hot, extraction included.
