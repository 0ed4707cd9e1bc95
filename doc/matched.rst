Matched MOS groups
==================

Two generators place matched transistors for the bias and comparator blocks. ``mirror`` draws a current mirror whose reference is diode-connected inside the cell, and ``ccpair`` draws a pair of devices A and B with one common centroid. Both build rows of unit fingers in one diffusion, with dummies at each end of every row, route sources, drains and gates in met1 and met2, and put one ring around everything. The nfet groups sit in the isolated p-well of ``nfet_iso`` (p+ ring b, n-well ring over the deep n-well edge, n+ ring w) and the pfet groups in the n-well of ``pfet_ring`` with its n+ guard ring b. The rings, the diffusion, the contact columns and the gate bars are the drawing pieces of the MOS primitives (see the design notes of the MOS primitives), shared with them, so both generators follow the same rules and the same ring check. Each generator returns the GDS, a SPICE subcircuit with one kit device per finger (dummies included, no ``m=``), the ports and the ring records.

Rows
----

A row is a sequence of fingers, each of one device or a dummy. Between the fingers lie the contacted columns, which carry either the source or the drain of one device. A drain column serves the two fingers on its sides, so they must belong to the same device, and a finger of another device can only follow across a source column. Every device therefore has an even number of fingers, laid out as pairs around their drain columns, and the row reads ``s d s d s ...`` with all sources on one net. A dummy has its gate, drain and source on the source net, and the rows start and end with dummies.

The 1:4 nfet mirror at its library size gives the row below (D dummy, R reference, O output).

.. code-block:: text

      in  out                                                    met2 tracks
      |    |   ================================o=============     gate in   (li1 riser)
      |    |   =========================o====================     drain in
      |    |   ======o=========o=================o=========o=     drain out
      |    |         |         |        |        |         |      met1 drain risers
      |    |     [=========== poly bar, gate in ============]
   columns   s   s  out  s  out  s  in  s  out  s  out  s   s
   fingers     D   O   O   O   O   R   R   O   O   O   O   D
             [=========== met1 source strap, s ===============]
             [ dummy gates ]                       [ dummy gates ]

Routing is the same in every row:

* Source columns drop in met1 to a strap below the diffusion. The dummy gates join in a poly bar below the diffusion, whose contacts sit under the strap and tie to it through mcons.
* The active gates of one net join in a poly bar above the diffusion. One npc strip covers the contacts of every bar in the row, and one li1 riser from the middle of each bar climbs to the net's gate track.
* Drain columns rise in met1 to a via on their net's drain track.
* The met2 tracks run above the gate bars, 0.48 um apart, with every drain track below every gate track, so that no drain riser passes a gate pad.
* At the left of the rows one met1 jumper per net joins that net's tracks. The port labels sit on these jumpers.

In the mirror the net ``in`` has a drain track and a gate track, and its jumper ties the two. That is the diode connection of the reference. The pair gets two drain tracks (da, db) and two gate tracks (ga, gb). A two-row pair stacks a second row above the tracks of the first, with its own tracks. The jumpers then run through both track sets, and a met1 bar at the right joins the two source straps.

The ring is drawn around every shape of the rows. Below the first row of an nfet group its inner edge keeps 0.235 um (licon.9 with psd.5a) from the dummy gate contacts. Its ``encloses`` box holds every diffusion of the cell, and the latch-up reach is computed from every diffusion (``refuse_past_reach``).

.. list-table:: Ports, labelled on met1 in the top cell
   :header-rows: 1
   :widths: 10 20 70

   * - Port
     - Generator
     - Where
   * - in
     - mirror
     - jumper of the reference drain and the shared gate
   * - out
     - mirror
     - jumper of the output drains
   * - ga, gb
     - ccpair
     - jumpers of the gates of A and B
   * - da, db
     - ccpair
     - jumpers of the drains of A and B
   * - s
     - both
     - source strap of the first row, the common source
   * - b
     - both
     - met1 of the body ring
   * - w
     - nfet groups
     - met1 of the n+ ring of the n-well and deep n-well

Placement
---------

A row is built from finger pairs and is symmetric about its middle. For two devices with p and q pairs such a row exists when at least one count is even. The device with the odd count takes the middle, and the rest are spread evenly outward from it. The first device named stays nearest the middle.

``mirror(model, w, l, ratio, dummies=1)`` takes ratio as an integer k or as a pair (m, n) of reference and output fingers. For an even k the reference is one pair and the output k pairs, ``O..O R O..O``. For an odd k both double, since one reference pair and an odd number of output pairs have no symmetric row, so 1:1 becomes 4 reference and 4 output fingers, ``O R R O`` in pairs. A pair (m, n) needs even m and n that give a symmetric row, and ``(2, 6)`` is refused with the advice to take ``(4, 12)``.

``ccpair(model, w, l, fingers, pattern="ABBA" | "2d", dummies=1)`` takes the fingers of each side, a multiple of 4. ``ABBA`` puts all of them in one row, which for 4 fingers a side reads ``A B B A`` in pairs. ``2d`` splits them over two rows, the second with A and B swapped (``A B`` over ``B A`` for 4 fingers, ``B A A B`` over ``A B B A`` for 8), so that both devices have their centroid in the middle of the cell in x and in y.

Refused parameters
------------------

Both generators refuse everything that the MOS primitives refuse for w, l and the model, with the same messages. They also refuse the following.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Parameter
     - Limit in the error
   * - ccpair fingers not a multiple of 4
     - drain columns serve a pair of one device, and A and B must share a centroid
   * - ccpair pattern other than ABBA or 2d
     - the known patterns
   * - mirror ratio below 1, not an integer or a pair, or a pair with an odd or zero count
     - even reference and output fingers of at least 2
   * - mirror ratio pair without a symmetric row
     - common centroid, with the doubled pair to use instead
   * - dummies below 1 or not a whole number
     - at least 1
   * - a diffusion more than 15 um from the ring's contacts
     - LU.2.1 (nfet groups) or LU.3 (pfet groups)

A probe outside CI drew three groups at the widest w that the generators accept and at 0.005, 0.05 and 0.2 um more with the refusal taken out: a two-row nfet pair (8 fingers of 6 um long), a 1:4 pfet mirror with two dummies and an ABBA nfet_01v8_lvt pair with three dummies. Magic's full DRC passed the three accepted cells and reported LU.2.1 or LU.3 on all nine wider ones, so the computed reach agrees with Magic's to one grid step for rows of both kinds.

Cells
-----

``make`` builds the twelve cells below, all listed in ``signoff/primitives.toml``. The first four mirrors and four pairs are the sizes of the blocks: mirrors with long unit fingers (1/2 um) for a 0.5 uA bias, and pairs of 4 fingers of 2/1 um a side for a comparator. The last two of each kind cover the range: a large lvt group with two dummies, and one at the smallest legal size. Areas and wiring capacitance are from ``signoff run signoff/primitives.toml`` at the Primitives II landing. The eight benched cells are extracted with wire resistance (``parasitics = "rc"``) and the four range cells with capacitance only.

.. list-table::
   :header-rows: 1
   :widths: 52 24 12 12

   * - Cell
     - Fingers x w/l (um)
     - Area (um2)
     - Wiring (fF)
   * - spot_mirror_nfet01v8_w1p00_l2p00_ref4_out4_d1
     - 4 + 4 + 2 x 1/2
     - 219.1
     - 68.4
   * - spot_mirror_nfet01v8_w1p00_l2p00_ref2_out8_d1
     - 2 + 8 + 2 x 1/2
     - 254.4
     - 80.1
   * - spot_mirror_pfet01v8_w1p00_l2p00_ref4_out4_d1
     - 4 + 4 + 2 x 1/2
     - 126.7
     - 35.5
   * - spot_mirror_pfet01v8_w1p00_l2p00_ref2_out8_d1
     - 2 + 8 + 2 x 1/2
     - 149.3
     - 41.9
   * - spot_mirror_pfet01v8lvt_w4p00_l1p00_ref2_out16_d2
     - 2 + 16 + 4 x 4/1
     - 246.0
     - 67.4
   * - spot_mirror_nfet01v8lvt_w0p42_l0p15_ref2_out4_d2
     - 2 + 4 + 4 x 0.42/0.15
     - 70.1
     - 20.3
   * - spot_ccpair_nfet01v8_w2p00_l1p00_f4_abba_d1
     - 4 + 4 + 2 x 2/1
     - 176.3
     - 56.7
   * - spot_ccpair_nfet01v8_w2p00_l1p00_f4_2d_d1
     - 4 + 4 + 4 x 2/1
     - 208.2
     - 69.0
   * - spot_ccpair_pfet01v8_w2p00_l1p00_f4_abba_d1
     - 4 + 4 + 2 x 2/1
     - 105.3
     - 30.5
   * - spot_ccpair_pfet01v8_w2p00_l1p00_f4_2d_d1
     - 4 + 4 + 4 x 2/1
     - 135.9
     - 38.8
   * - spot_ccpair_nfet01v8lvt_w4p00_l0p50_f16_2d_d2
     - 16 + 16 + 8 x 4/0.5
     - 412.9
     - 158.2
   * - spot_ccpair_pfet01v8lvt_w0p42_l0p35_f4_abba_d1
     - 4 + 4 + 2 x 0.42/0.35
     - 48.0
     - 15.1

The fingers column lists A (or reference), B (or output) and the dummies. As for the MOS primitives, the isolated p-well costs the nfet groups about 70 to 105 um2 over the pfet groups of the same size. The two-row pair is larger than the ABBA row because each row has its own dummies, source strap and tracks.

``scripts/draw_matched.py`` draws 32 random groups with seed 20261223 (even draws pairs, odd draws mirrors, w up to 30 um, l up to 8 um, 1 to 3 dummies). Eight were refused as designed, six for latch-up reach, one pair with 6 fingers a side and one mirror with ratio (2, 6). All 24 cells built passed drc, lvs and pex in ``signoff run build/draw_matched.toml --only drc,lvs,pex`` and the ring check. This draw is a score and not a gate.

Benches
-------

``benches/mirror.sp`` feeds each benched mirror with 0.5 uA per reference finger from an ideal source and holds its output at 0.9 V from its source rail (0.9 V for the nfet, VDD - 0.9 V for the pfet). It prints the ratio error Iout/(k Iin) - 1 in percent, where k is the output to reference finger ratio. ``benches/ccpair.sp`` diode-connects each side of each benched pair through an ideal 10 uA source, with the common source on its rail, and prints the input offset Vga - Vgb in mV. It also runs the nfet ABBA pair at 40 uA a side for the Pelgrom comparison below. Their rows in ``signoff/primitives.toml`` are our own characterisation. The nominal rows hold at the three corners, and the mismatch rows take 40 fixed-seed samples at tt with the statistic "3sigma", which gives mean - 3 sigma and mean + 3 sigma, both held in a symmetric band.

.. list-table:: Mirror ratio error (%), from ``signoff run signoff/primitives.toml`` at the Primitives II landing
   :header-rows: 1
   :widths: 22 12 12 12 14 14 14

   * - Mirror
     - tt
     - ss_cold
     - ff_hot
     - Band
     - tt, mean -/+ 3 sigma
     - Band
   * - nfet 1:1
     - 2.55
     - 2.17
     - 2.97
     - 0 to 5
     - -9.9 / 14.7
     - -16 to 16
   * - nfet 1:4
     - 2.53
     - 2.14
     - 2.96
     - 0 to 5
     - -10.0 / 12.9
     - -16 to 16
   * - pfet 1:1
     - -0.15
     - -0.24
     - -0.01
     - -2 to 2
     - -10.7 / 11.3
     - -16 to 16
   * - pfet 1:4
     - -0.19
     - -0.28
     - -0.04
     - -2 to 2
     - -11.2 / 11.5
     - -16 to 16

The nfet mirrors copy 2.5 % high because the reference sits at Vgs = 0.64 V and the output at 0.9 V, and the channel length modulation of the 2 um fingers is not negligible. The pfet reference needs Vsg = 1.12 V, close to the 0.9 V of its output, so it copies within 0.3 %. The mismatch spread is large (sigma 3.7 to 4.1 %) because 0.5 uA through 1/2 um fingers keeps the devices in moderate inversion, where gm/I is high. A block that needs a tighter copy must run more current per finger or use larger units.

.. list-table:: Pair offset (mV), from ``signoff run signoff/primitives.toml`` at the Primitives II landing
   :header-rows: 1
   :widths: 22 12 12 12 14 14 14

   * - Pair
     - tt
     - ss_cold
     - ff_hot
     - Band
     - tt, mean -/+ 3 sigma
     - Band
   * - nfet ABBA
     - -0.051
     - -0.051
     - -0.051
     - -0.5 to 0.5
     - -6.7 / 5.9
     - -9 to 9
   * - nfet 2d
     - -0.0075
     - -0.0075
     - -0.0075
     - -0.5 to 0.5
     - -5.7 / 5.5
     - -9 to 9
   * - pfet ABBA
     - 0.174
     - 0.172
     - 0.176
     - -0.5 to 0.5
     - -8.8 / 8.7
     - -13 to 13
   * - pfet 2d
     - 0.0078
     - 0.0078
     - 0.0079
     - -0.5 to 0.5
     - -8.9 / 10.5
     - -13 to 13

Without mismatch the pairs still show a small offset, which comes from the wire resistance of the extracted netlist. It barely changes with the corner, and the nfet ABBA figure grows four times, to -0.20 mV, at four times the current, as an IR drop would. The ABBA row puts the fingers of A at both ends of the source strap and those of B in the middle. The bench ties the source at the port, so the two sides see different strap drops. The two-row pairs give every device the same spread of places and balance to 8 uV. We have not traced why the pfet ABBA figure is three times the nfet one. A block that takes its common source from one side of the cell will see a different systematic offset.

Pelgrom comparison
~~~~~~~~~~~~~~~~~~

The signoff runs load the kit's continuous models, in which every device of a mismatch run draws one Gaussian in its threshold shift ``delvto``. For nfet_01v8 the draw is the matching constant 3.356 mV um over sqrt(l w), scaled by the size factor (0.064/l + 0.992)(0.245/w + 0.965)(0.056/(w l) + 0.999) with l and w in um. For pfet_01v8 and both lvt models the draw is added unscaled (5.856, 5.456 and 10.89 mV um). No other parameter of these devices carries a mismatch draw. ``spotbiaslib.checks.pelgrom`` reads the subcircuit of a model and the matching constants from the kit, evaluates ``delvto`` with each draw at one and at zero, and takes the difference as the sigma of the threshold. It fails on a missing file, a missing subcircuit, an expression it cannot evaluate, a name that is not defined, a draw in another parameter or outside any name = value assignment, and a draw that depends on a corner shift. The files are read by the kit model reader ``spotbiaslib/tech/models.py``.

For one 2/1 um nfet_01v8 finger the size factor is 1.179, so the threshold sigma is 3.356 x 1.179 / sqrt(2) = 2.80 mV. A pair of 4 such fingers a side has an offset sigma of 2.80 x sqrt(2/4) = 1.98 mV, or 5.94 mV at 3 sigma. This holds where the offset is the threshold difference, in strong inversion. The bench runs the ABBA pair at 40 uA a side (Vgs = 0.78 V, about 0.2 V above threshold) for that reason.

The row ``char_ccpair_offset_pelgrom`` takes the sigma of that offset over the 40 samples (statistic "sigma") and holds it between the hand value divided by 1.5 and multiplied by 1.5 (1.319 to 2.969 mV), so a factor of 2 either way fails. ``tests/test_matched.py`` recomputes the hand value from the kit and requires the band to match it. The signoff run above gave 2.33 mV, 1.18 times the hand value. The same pair at 10 uA gave 2.09 mV (1.06) and the two-row pair 1.86 mV (0.94). A sigma from 40 samples is uncertain by about 11 % (one sigma), so these figures agree with the hand value within their scatter. The pfet pairs at 10 uA gave 2.92 mV (ABBA) and 3.23 mV (2d) against a hand value of 5.856 / sqrt(2) x sqrt(2/4) = 2.93 mV.

Note that the per-bin models of the kit's reference tree carry different mismatch terms (threshold, oxide thickness and voff, in bins). signoff does not load those, and a hand value taken from them would not apply to these benches.

Bench times
~~~~~~~~~~~

Under ``taskset -c 6``, ``signoff sim signoff/primitives.toml BENCH --corner CORNER --samples 0`` took, with extraction included, 4.6 s (tt), 4.8 s (ss_cold) and 4.6 s (ff_hot) for ``mirror``, and 4.2 s, 4.3 s and 4.5 s for ``ccpair``. With ``--corner tt --samples 40`` the mirror bench took 16.7 s and the pair bench 15.2 s. A whole ``signoff run signoff/primitives.toml`` on cores 6 and 7 took 37 s.

Tests
-----

``tests/test_matched.py`` builds the twelve cells and checks that the met1 labels equal the ports of the subcircuit, that the subcircuit has one kit device per finger with the dummies shorted and at both ends of each row, that the gates drawn (poly over diffusion) of A and of B, and of the reference and the output, have the same centroid, that every ring record passes the ring check with every diffusion in its ``encloses`` box, and that every refusal above names its limit. The latch-up cases search the widest w of a long group (a 1:16 mirror, a pair of 32 fingers a side) of each generator and well type and require the refusal one grid step past it. Further cases check the Pelgrom hand value against small model files written by the test, one for each way in which a model file can fail.
