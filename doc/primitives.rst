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

Blocks use the same core. ``draw_mos`` takes the names of its drain, gate and source labels, or none, and returns the core's diffusion, extent, straps and gate pad, and ``isolated_rings`` and ``guard_ring`` can leave their port labels out for a block that names its nets itself. ``spotbiaslib/primitives/island.py`` places several cores side by side in one row and puts an nfet row and a pfet row into one deep n-well island: the nfets in one isolated p-well with one p+ tap ring, the pfets in an n+ guard ring in the n-well over the same deep n-well, and a p+ substrate ring around the whole. Every diffusion is held to the latch-up reach of its ring, and all four rings are recorded for the ring check. The pump stages are built on it (see the notes on the pump stage layout).

Rings
-----

``pfet_ring`` has one ring: n+ tap with nsdm, a licon row on every side, li1 and met1 with mcons, and the n-well 0.18 um (difftap.10) beyond the tap.

``nfet_iso`` has two rings and the deep n-well:

* a p+ tap ring with psdm around the device, the body b;
* the n-well ring, whose hole is the isolated p-well. The hole starts 0.13 um (difftap.11) outside the p+ ring, and the ring is 1.43 um wide, so that it overlaps the deep n-well edge by 1.03 um inside (nwell.6) and 0.40 um outside (nwell.5);
* an n+ tap ring with nsdm inside the n-well ring, 0.18 um from the hole (difftap.10), which ties the n-well and the deep n-well to w.

The rings are drawn by two shared functions of ``spotbiaslib/primitives/mos.py``, ``isolated_rings`` for the nfet and ``guard_ring`` for the pfet, and the matched groups (see the design notes of the matched MOS groups) use the same two, as they use the device core's drawing pieces. The planted guard ring fault cuts ``pfet_ring`` after ``guard_ring`` has drawn its ring.

Every ring is drawn as four overlapping sides, so its corners cannot open. Each generator records, for every ring, the device it encloses, the outer box and width of each layer band (tap, implant, li1, met1, and the n-well band of the isolated cell), and the box of each contact row: the licon row in the tap and the mcon row in the metal, on each of the four sides. ``make`` writes these records to ``build/rings/CELL.json``.

Two wells are recorded as bands from their edge in to the diffusion: the deep n-well of the isolated cell, in its n+ ring, and the n-well of ``pfet_ring``, in its guard ring. The first was added after a probe showed that an nfet_iso with its deep n-well deleted passes DRC and LVS alike: the p-well then simply becomes substrate, and nothing in the extracted netlist changes at a port. With the band in the record, a missing or shrunk deep n-well fails the ring check (``tests/test_primitives.py``). The pfet's n-well band came with the contact rows (below), so that a notch in it fails the ring check as well as DRC.

The ring continuity check (``python3 -m spotbiaslib.checks.rings``, run by ``make check-rings``) reads each record and its GDS with KLayout. Every recorded band must be covered by its layer without a gap, form one closed loop, and hold the device's diffusion inside. A gap of any size, a missing ring, a ring moved from its recorded place and a missing device fail, and so does an input that cannot be used: a missing or garbled record or GDS, a record without rings or contact rows, a GDS with no top cell or more than one, a band or contact layer with no shapes at all. A strap from a ring to the device is clipped away before the loop test, so a body tie is no fault. Its tests are in ``tests/test_rings.py``. The planted fault ``tests/faults/guard_ring_gap.patch`` cuts a 0.3 um gap through the pfet guard ring, and its ``[[fault]]`` entry in ``signoff/primitives.toml`` expects the check to report ``band tap: gap``.

Contact rows
~~~~~~~~~~~~

A ring holds its well through its contacts. A side whose licons are gone reaches li1 only through the n+ or p+ tap along the ring, a few hundred ohms on a small cell and kilohms on a 35 um side, so during the forward-bias injection of a start-up or a flip that side of the well is held weakly. DRC does not see this, since a tap without contacts along part of its length is legal, and LVS does not either, since the tap still joins the ring's net.

The check therefore takes each recorded contact row and the cuts that lie wholly inside it, and measures the longest run along the row without a cut, counting each row end as a cut edge one spacing beyond it. A row fails when that run is longer than **two pitches** (0.68 um for licon, 0.72 um for mcon), or when it has no cut at all. The limit is two pitches because one missing cut leaves a run of one pitch and one space (0.51 um for licon), which still passes: the tap under it is reached by the cuts on both sides within one pitch, and a single lost cut is not the failure the check guards against. Two adjacent missing cuts leave a run of two pitches and one space (0.85 um), which fails. A cut that is narrowed or moved partly out of its row does not count as a cut; DRC also fails it.

The cases ``tests/cases/ring_mutants.toml`` keep ring mutants on real cells (``tests/test_ring_cases.py``), 15 in all. Nine are the mutants of the first review's draw: the top side of the n+ ring of ``spot_nfet_iso_01v8lvt_w7p00_l0p15_f1`` without licons, three sides without mcons, two adjacent licons gone and two notches in the pfet's n-well must fail, and one missing licon and one missing mcon must pass. Four cut the substrate ring of the ladder (see the notes on the res_xhigh_po ladder). The last two are m19 and m32 of the draw of seed 1523 (Random draws, below). Each is a box cut across a licon row that removes one licon and leaves a run of 0.51 um, within two pitches, so the check must pass them. DRC and LVS pass them too, so a single lost licon is seen by no check, and both stay listed as misses (``misses:ring_mutant_m19``, ``misses:ring_mutant_m32``). All 15 hold.

Latch-up reach
--------------

The kit requires every n-diffusion in deep n-well to lie within 15 um of a p-tap contact (LU.2.1) and every p-diffusion within 15 um of an n-tap contact (LU.3). Magic measures this by growing the tap contacts square, so the reach of a point of the diffusion is its distance, along x or y, to the nearest side of the ring's contact rows. Both generators have only the ring as a tap. Each finger's diffusion lies between the top and bottom sides of the ring, so a wide finger puts its middle far from both. Both generators compute the largest reach of the drawn diffusion from the centre lines of the ring's licon rows and refuse a size past 15 um, naming LU.2.1 or LU.3. They do not split a wide finger into rows. Use more fingers instead.

The reach is the lesser of two figures, the half-span across the fingers and the half-height of the finger, both plus the space to the ring. Few fingers therefore keep any w up to the largest model bin. With many long fingers, the top and bottom sides set the limit at w = 28.125 um for both generators. The range cells hold both cases: 16 fingers of 8 um at w = 28.125 um, and one finger of 10 um at w = 100 um, for each generator. A probe outside CI drew the 16-finger cells with the refusal taken out at w = 28.13, 28.2, 28.25, 28.3 and 28.35 um. Magic's full DRC reported LU.2.1 or LU.3 on every one of them and passed 28.125 um, so the computed limit matches Magic's to one grid step.

Cell names
----------

A cell is named from its generator, model, w, l and fingers, with w and l exact on the 0.005 um grid: two decimals where they suffice and three where they do not (``spot_nfet_iso_01v8_w6p115_l0p15_f1`` beside ``..._w6p12_...``). Before this, names rounded to two decimals, so two sizes one grid step apart wrote over each other's files in ``build/``. ``tests/test_primitives.py`` names 400 widths one grid step apart and finds 400 names.

Random draws
------------

Random draws are scores, not gates. Each names its seed and what survived. The ring mutant draws after the repairs were run with ``scripts/draw_ring_mutants.py`` and ``signoff run build/draw_mutants.toml --only drc,lvs`` on the primitives of the merge of the cold start work.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Draw
     - Before the repairs (the first review)
     - After the repairs
   * - 32 random sizes, seed 20261223, through ``signoff run --only drc,lvs,pex``
     - 30 passed. Two wide nfet_iso cells failed LU.2.1 (w = 29.905 um with 23 fingers of 16.855 um, w = 29.11 um with 9 fingers of 7.47 um).
     - ``scripts/draw_sizes.py`` draws its own 32 sizes with this seed. Two were refused with LU.2.1 (w = 28.395 and 29.12 um), and the other 30 cells passed drc, lvs and pex. The two sizes of the review's draw are refused too (``tests/test_primitives.py``).
   * - 40 ring mutants, seed 20261223: one layer of one ring side cut, narrowed or deleted
     - The ring check caught all 21 mutants on band layers and none of the 18 on licon, mcon or the pfet's n-well. One mutant changed nothing. DRC caught 10 of the 18 and LVS none, and 8 passed every check.
     - ``scripts/draw_ring_mutants.py`` draws its own 40 mutants with this seed over band layers and contact rows. The ring check caught 31. DRC caught 6 of the other 9, all partial cuts. Three passed every check: two with one contact removed, which the two-pitch limit allows, and one whose cut fell between two licons and changed nothing.
   * - 40 ring mutants, seed 1523, drawn the same way
     - Not drawn.
     - The ring check caught 31. DRC caught 7 of the other 9, each a contact cut or narrowed. Two passed every check, m19 and m32, each with one licon removed, which the two-pitch limit allows. Both are kept as ring cases (Contact rows, above). LVS passed all 40.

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
   * - a diffusion more than 15 um from the ring's contacts
     - LU.2.1 (nfet_iso) or LU.3 (pfet_ring)
   * - w or l off the 0.005 um grid
     - the grid
   * - fingers below 1 or not a whole number
     - at least 1
   * - a model other than the four above, or of the other type
     - the known models

Cells
-----

``make`` builds the eight library MOS cells below and 36 MOS range cells. 32 of those put each model at the corners of w (its minimum and 7 um), l (its minimum and 4 um) and fingers (1 and 8), and four are the widest cells of the latch-up section above. All 44 are listed in ``signoff/primitives.toml`` and pass drc, lvs and pex there, together with the 24 cells of the other four generators (68 in all). The range cells hold the generators to the kit's rules at the corners of their parameter space. They did not reach the latch-up limit until the widest cells were added. A sweep of 40 random sizes (seed 7) through drc and lvs, run once outside CI while the generators were written, found the li.5 corner fault of the ring contacts that is now fixed.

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
