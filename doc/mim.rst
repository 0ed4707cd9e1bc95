MIM capacitor arrays
====================

``mim_array`` draws the pump's flying and output capacitors as arrays of sky130_fd_pr__cap_mim_m3_1 units. Every unit is a capm rectangle of w by l um on one met3 sheet, which is the bottom plate ``b`` of the whole array. A field of via3 cuts joins each capm to a met4 plate above it, and the met4 plates of one group are joined into one top-plate port. The generator returns the GDS cell, a SPICE subcircuit with one kit device per unit and the port list. An array has no tap ring, so ``make`` writes no ring record for it.

Drawing
-------

Units stand in rows and columns, row by row from the bottom left, with w along x and l along y. Rows are placed exactly capm.2a (0.84 um) apart. Columns are placed further apart, because the met4 spines of the groups run between them (2.35 um with two groups, 1.45 um with one). The met3 sheet encloses every capm by capm.3 (0.14 um). The via3 field fills each capm at the smallest via3 pitch (0.2 um cuts, 0.2 um apart) and stays capm.4 (0.14 um) inside the capm edge. The met4 plate encloses the field by m4.3 (0.065 um). All spacings between met4 shapes are 0.4 um (m4.5ab), since the plates are wider than 3 um.

The top plates are joined as two combs in met4. A unit of group 0 leaves its plate to the left on a stub, to a 0.5 um spine that rises to the bus ``t0`` above the array. A unit of group 1 leaves to the right, to a spine that drops to the bus ``t1`` below it. Each channel between two columns therefore holds at most two spines, and no wire crosses another. One met4 layer cannot join a third group this way, so the generator stops at two. A single unit has no comb, and its port ``t0`` is labelled on its plate.

The stubs are at most 2 um tall, centred on the plate. A stub as tall as a plate wider than 3 um becomes part of that wide metal in Magic's full DRC. The spine 0.4 um beyond it then carries a piece of the halo of met4.5a above and below each stub, and two stubs of one group in adjacent rows put two such pieces closer than 0.4 um. By our reading of the rule this happens wherever the plates of the two rows are less than 1.2 um apart. It matched every failing and passing array we drew, and the KLayout deck passed them all. The random draw below found this on six arrays, and the cell ``spot_mim_array_w8p00_l8p08_r3c2_g010110`` keeps the case, with both groups in adjacent rows and plates 0.99 um apart. Drawn with full-height stubs, it fails met4.5a.

Every rule above is kept under its name in ``spotbiaslib.tech.rules``, and the widths of stubs, spines and buses are constants of the generator. The rules come from the kit's KLayout DRC deck (section CAPM, via3, met3 and met4) and from the Magic technology file for sky130A (section drc, MiM CAP).

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Parameter
     - Meaning
   * - w, l
     - size of one capm in um, on the 0.005 um grid, from 2.0 to 30.0 um each
   * - rows, columns
     - units in y and in x, at least 1 each
   * - groups
     - either a number of groups (1 or 2) placed as a checkerboard, group = (row + column) mod groups, or a list of the group index of every unit, row by row from the bottom left
   * - name
     - cell name, by default ``spot_mim_array_wW_lL_rRcC_gPATTERN``

The checkerboard puts the two capacitors of a 2x2 array on one centroid, which is the C21/C22 arrangement of a pump stage. A list serves any other pattern, for example ``[0, 0, 1, 1]`` for two adjacent pairs in a 1x4 row. The pattern is part of the cell name, so two arrays of the same size with different patterns never share a file. The sizes in the name are exact on the grid, as for the MOS cells.

Ports
-----

.. list-table:: Ports, labelled in the top cell
   :header-rows: 1
   :widths: 10 15 75

   * - Port
     - Layer
     - Where
   * - t0
     - met4
     - bus above the array (the plate of a single unit)
   * - t1
     - met4
     - bus below the array, with two groups only
   * - b
     - met3
     - the met3 sheet, labelled in its margin at the left edge

The subcircuit lists the top plates first and ``b`` last. Each unit is one instance ``Xi tG b sky130_fd_pr__cap_mim_m3_1 w=W l=L``, with the top plate first as Magic extracts it.

Refused parameters
------------------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Parameter
     - Limit in the error
   * - w or l below 2.0 um
     - the kit's smallest cap_mim_m3_1, with capm.1 (1.0 um) for reference
   * - w or l above 30.0 um
     - the kit's largest cap_mim_m3_1
   * - w or l off the 0.005 um grid, or not a number
     - the grid
   * - rows or columns below 1, or not a whole number
     - at least 1
   * - a number of groups below 1, or above 2 or above the number of units
     - met4 joins at most two groups
   * - a group list of the wrong length, with indices that are not whole numbers, that do not run from 0 without a gap, or with more than two groups
     - the list and what is wrong with it

The size range is the one that the kit's Magic device scripts (Magic/TCL design kit for SKYWATER sky130A, cap_mim_m3_1 defaults) give for this device, wmin and lmin 2.0 um, wmax and lmax 30.0 um. The DRC rule capm.1 alone would allow 1.0 um.

Extraction and LVS
------------------

Magic reads met3 under capm as its ``mimcap`` type and extracts each capm rectangle as one ``sky130_fd_pr__cap_mim_m3_1`` with the top plate first, w its extent in x and l its extent in y. The 3x3 cell of 4 by 6 um units comes out as w=4 l=6. Magic also extracts the met4 plates over the met3 sheet as wiring capacitance between ``t`` and ``b`` (42 fF on the 1 pF unit, see below).

LVS compares MIM sizes only as the area of the devices that it merges in parallel. A probe outside CI swapped w and l in the schematic of the 3x3 cell, and LVS still passed. A width 5 % too large failed. The number of units and the w and l of each are therefore held by ``tests/test_mim.py`` on the GDS and the SPICE, not by LVS.

Cells
-----

``make`` builds five arrays, listed in ``signoff/primitives.toml``. All five pass drc, lvs and pex in ``signoff run signoff/primitives.toml`` at the Primitives II landing, which also gave the areas and wiring below.

.. list-table::
   :header-rows: 1
   :widths: 46 24 15 15

   * - Cell
     - Units
     - Area (um2)
     - Wiring (fF)
   * - spot_mim_array_w22p195_l22p195_r1c1_g0
     - 1 x 22.195/22.195, one group
     - 505.1
     - 55.2
   * - spot_mim_array_w22p195_l22p195_r2c2_g0110
     - 2x2 of 22.195/22.195, checkerboard of two groups
     - 2305.9
     - 234.3
   * - spot_mim_array_w2p00_l2p00_r2c2_g0000
     - 2x2 of 2/2, one group
     - 38.4
     - 4.9
   * - spot_mim_array_w4p00_l6p00_r3c3_g010101010
     - 3x3 of 4/6, checkerboard of two groups
     - 396.8
     - 48.2
   * - spot_mim_array_w8p00_l8p08_r3c2_g010110
     - 3x2 of 8/8.08, groups 0 1 / 0 1 / 1 0 from the bottom
     - 562.3
     - 60.9

The 22.195 um square unit is the grid size nearest to 1.00 pF by the kit's model at tt (0.99987 pF, while the next grid steps give 0.99942 and 1.00031 pF). The pump's flying capacitors use it. The 2x2 array is a pump stage's C21/C22 pair of 2 pF each. The 2 um array covers the smallest unit and the one-group comb. The 3x3 array covers unequal w and l, an odd count and a group with more units than the other. The 3x2 array covers a group list and the stubs of one group in adjacent rows.

Characterisation
----------------

The bench ``benches/mim.sp`` measures the capacitance of a top plate from its AC current. One top plate is driven with 1 V AC at 1 MHz, the pump's clock, while ``b`` and the other group are AC ground. The capacitance is then the imaginary part of the current divided by 2 pi f. This figure holds the units of the group together with all extracted wiring capacitance of its top plate, to ``b``, to the other group and to the substrate. The series resistance of the plates is far too small to matter at 1 MHz.

We compare it with a hand value from the kit's model of the device, ``hand_capacitance(w, l)`` in ``spotbiaslib/primitives/mim.py``. The function reads section tt of the SkyWater sky130 model library and every file it includes. It takes the area term ``camimc``, the perimeter term ``cpmimc``, and the size corrections ``m3_dw`` and ``tol_m3``, and it requires the subcircuit sky130_fd_pr__cap_mim_m3_1 to compute them as

   wc = w + m3_dw + tol_m3, lc = l + m3_dw + tol_m3, C = camimc wc lc + 2 cpmimc (wc + lc)

with w, l, wc and lc in um. At tt, camimc = 2.00 fF/um2, cpmimc = 0.19 fF/um, m3_dw = -0.025 um and tol_m3 = 0, so a 22.195 um unit has wc = lc = 22.17 um and C = 983.02 + 16.85 = 999.87 fF. The files are read by the kit model reader ``spotbiaslib/tech/models.py``, which the ladder and the Pelgrom hand value share. A missing file or include, a parameter whose value cannot be evaluated or that is set twice to different values, and a changed formula all stop the function with an error.

Two rows at tt hold the measurement within 10 % of the hand value, 0.8999 to 1.0999 pF for the 1 pF unit and 1.7998 to 2.1997 pF for one group of the pair. ``tests/test_mim.py`` recomputes both bounds from the kit's files, so they cannot drift from the model. The 10 % covers the wiring that extraction adds (4 to 6 % on these cells) and still fails a factor of 2 either way. The model has no process or temperature term, and the three corners of the specification use the typical capacitors, so the hand value is one number and the rows name only tt. Three more rows print the figures at every corner in a wide band (0.8 to 1.3 pF and 1.6 to 2.6 pF). All rows are our own characterisation, not rows of the specification.

.. list-table:: Capacitance (pF), from ``signoff run signoff/primitives.toml`` at the Primitives II landing
   :header-rows: 1
   :widths: 36 12 12 12 14 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Hand value
     - Above hand
   * - c_unit, spot_mim_array_w22p195_l22p195_r1c1_g0
     - 1.0438
     - 1.0438
     - 1.0438
     - 0.99987
     - 4.4 %
   * - c_pair_t0, group t0 of the 2x2 pair
     - 2.1025
     - 2.1025
     - 2.1025
     - 1.99973
     - 5.1 %
   * - c_pair_t1, group t1 of the 2x2 pair
     - 2.1020
     - 2.1020
     - 2.1020
     - 1.99973
     - 5.1 %

Note that signoff simulates with the kit's combined model set, in which the device has an area term only, on the drawn size plus 0.15 um (sw_cap_mim_ca and sw_cap_mim_dw). That model gives 998.60 fF for the 1 pF unit, 0.13 % below the hand value. The rest of c_unit is wiring from the extracted netlist: 42.1 fF from the met4 plate to the met3 sheet and 3.1 fF from the top plate to the substrate. The pair adds the comb over the met3 sheet and 9.8 fF between its two groups.

Under ``taskset -c 2``, ``signoff sim signoff/primitives.toml mim`` took 2.2 s at tt, 1.8 s at ss_cold and 1.5 s at ff_hot, extraction included.

Planted fault
-------------

``tests/faults/mim_spacing.patch`` draws the rows 0.10 um closer than capm.2a. Its ``[[fault]]`` entry builds the cells with ``make cells`` and expects drc to fail. In ``signoff run signoff/primitives.toml`` the KLayout deck reported capm.2a on ``spot_mim_array_w22p195_l22p195_r2c2_g0110``, so the fault is caught. ``tests/test_mim.py`` checks that every clean array keeps its units at least capm.2a apart, and that arrays of more than one row are drawn at exactly capm.2a. The columns are at least 1.45 um apart, so a smaller cut between columns would not reach capm.2a at all.

Random draws
------------

``scripts/draw_mim.py`` draws arrays with a fixed seed (w and l on the grid from 2 to 30 um, 1 to 4 rows and columns, a number of groups or a random list) and writes a scratch configuration for ``signoff run --only drc,lvs,pex``. The draws are scores, not gates.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Draw
     - Result
   * - seed 20261223, 24 arrays
     - 3 refused (group lists without a group 0). Before the stubs were shortened, 6 of the 21 others failed Magic's met4.5a, as described under Drawing. After it, all 21 pass drc, lvs and pex.
   * - seed 7, 40 arrays
     - 1 refused (a group list without a group 0). The other 39 pass drc, lvs and pex, with the stubs shortened.

Ten more arrays at the ends of the range also passed drc, lvs and pex once outside CI: 2 um units in 1x2 and 2x1 with two groups, 30 um units 2x2 with two groups and 1x1, 2 by 30 um and 30 by 2 um columns, a 3x3 of 3 um units in bands of groups, 3.005 by 2.995 um units, a single 2 um unit and the 3x2 cell above.

