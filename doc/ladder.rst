res_xhigh_po ladder
===================

``xhpo_ladder`` draws a chain of equal res_xhigh_po segments for dividers such as the one in the POR. Each segment is a straight poly bar, and the bars stand side by side in columns 0.21 um apart (poly.2, the spacing Magic requires between precision resistors). Neighbouring bars are joined in met1 at alternate ends, so the chain runs up the first column, down the second, and so on. Every joint can be brought out as a tap. A p+ substrate tap ring drawn with ``Drawing.contact_ring`` surrounds the array, and its record goes to ``build/rings/CELL.json`` for the ring check like those of the MOS cells. The generator returns the GDS cell, a SPICE subcircuit with one kit device per segment, the port list and the ring record.

Segment
-------

A segment is one poly bar of the kit width w. Its body is covered by the poly resistor marker (poly.res), and a contact head of 2.08 um of bare poly is left at each end. Magic recognises the body as uhrpoly (urpm, the marker, poly and npc) and the head as xpc, the resistor contact (urpm and poly outside the marker, plus 0.08 um into it). It extracts ``l`` as the body plus 0.16 um, which is exactly the length of the marker, so the marker length is the ``l`` of our SPICE. Each head carries the kit's resistor contacts, 0.19 um wide (licon.1b) and 2.0 um long (licon.1c) along the current from 0.08 um inside the poly end up to the marker, as many as fit across the width at Magic's 0.52 um spacing. li1 covers the head and reaches 0.08 um into the marker, and a column of mcons ties it to met1.

Over the array go one npc rectangle 0.095 um beyond the poly, one urpm rectangle 0.2 um beyond it and at least 1.27 um wide (urpm.1a), and one psdm rectangle over the whole cell, ring included. The psdm is drawn whole because a patch around the resistor would sit closer than the 0.38 um psdm spacing to the ring's own. The tap ring keeps 0.48 um from the poly (poly.9). Four ladder cases in ``tests/cases/ring_mutants.toml`` cut its ring: two adjacent licons gone from the left side, a met1 notch and a top side without mcons must fail the ring check, and one missing mcon must pass. All four hold. The kit's layer file names urpm without a purpose, and ``layer_map()("urpm", None)`` finds it (79/20).

The kit has a res_xhigh_po model for five widths only: 0.35, 0.69, 1.41, 2.85 and 5.73 um. Magic extracts each within 0.01 um of its width as ``sky130_fd_pr__res_xhigh_po_0p35`` and so on, and our SPICE uses the same names. The width is in the name, and both the kit's subcircuit of that name in the model set that signoff simulates and Magic's extraction carry ``l`` alone, so our instances have ``l`` and no ``w``.

Parameters and ports
--------------------

.. list-table:: Parameters
   :header-rows: 1
   :widths: 15 20 65

   * - Parameter
     - Default
     - Meaning
   * - width
     - 0.35
     - bar width in um, one of the five kit widths
   * - length
     - 10.0
     - marker length l in um, on the 0.005 um grid
   * - segments
     - 4
     - number of segments in the chain
   * - taps
     - "all"
     - the joints brought out as ports, "all" or a list such as [3, 5, 8]

Joint k lies k segments from end a, so it joins segment k to segment k + 1 (counted from 1). Its port is ``tk``, and a joint that is not brought out is still joined in met1 but carries no label. The ports are labelled on met1 in the top cell.

.. list-table:: Ports
   :header-rows: 1
   :widths: 15 85

   * - Port
     - Where
   * - a
     - bottom head of the first column
   * - b
     - free head of the last column (top for an odd number of segments)
   * - t1 ...
     - met1 strap of each joint brought out, at the top for odd k and the bottom for even k
   * - sub
     - met1 of the substrate tap ring, the third terminal of every segment

A cell is named from width, length and segments with exact sizes (``spot_xhpo_ladder_w0p35_l67p82_s20``). A ladder with only some taps adds them (``..._s10_t3_5_8``), and one with none adds ``_notaps``.

Refused parameters
------------------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Parameter
     - Limit in the error
   * - a width other than the five above, for example 0.355 um
     - the kit's res_xhigh_po models
   * - length below 0.51 um
     - P+ poly.1a, because the body between the heads (l - 0.16 um) must be 0.35 um long in Magic's uhrpoly width rule
   * - length off the 0.005 um grid
     - the grid
   * - segments below 1 or not a whole number
     - at least 1
   * - a tap below 1 or above segments - 1, a tap named twice or not a whole number
     - the joints of the ladder

Magic's own device generator for the kit starts at 0.50 um. A probe outside CI drew ladders of 0.35 and 5.73 um at l = 0.50, 0.505 and 0.51 um with the refusal taken out and ran ``signoff run --only drc,lvs``. Magic reported "uhrpoly resistor width < 0.35um (P+ poly.1a)" at 0.50 and 0.505 um and passed 0.51 um, so our minimum is 0.51 um.

Head contacts
-------------

Sign-off does not see the head contacts. Magic takes a head as a resistor contact from urpm and poly outside the marker alone and writes its own cuts, and the kit's KLayout deck has no rule on the length of a resistor contact. A probe outside CI drew the 10 MOhm ladder with no licon in any head, an open resistor on silicon, and it passed drc, lvs and pex, and the bench read 9.9957 MOhm. The same blind spot hid a bug of the first draft, whose contacts were 1.92 um long instead of 2.0 um. ``tests/test_ladder.py`` therefore checks every head of every ladder cell for a licon of 0.19 x 2.0 um under li1. The planted fault ``tests/faults/ladder_head_contacts.patch`` leaves the contacts out, and its ``[[fault]]`` entry expects ``make test`` to fail that test.

Cells
-----

``make`` builds the seven ladders below. They are listed in ``signoff/primitives.toml`` and pass drc, lvs and pex there.

.. list-table:: Ladder cells, from ``signoff run signoff/primitives.toml`` at the Primitives II landing
   :header-rows: 1
   :widths: 44 26 15 15

   * - Cell
     - Use
     - Area (um2)
     - Wiring (fF)
   * - spot_xhpo_ladder_w0p35_l67p82_s20
     - 10 MOhm POR divider, 19 taps
     - 963.6
     - 16.8
   * - spot_xhpo_ladder_w0p35_l0p51_s3
     - shortest segment
     - 23.5
     - 3.1
   * - spot_xhpo_ladder_w1p41_l5p00_s4
     - another width, two contacts a head
     - 92.9
     - 5.8
   * - spot_xhpo_ladder_w0p35_l20p00_s10_t3_5_8
     - taps 3, 5 and 8 only
     - 194.3
     - 8.7
   * - spot_xhpo_ladder_w0p69_l0p51_s2
     - range, 0.69 um
     - 24.3
     - 2.6
   * - spot_xhpo_ladder_w2p85_l0p51_s2
     - range, 2.85 um
     - 53.2
     - 4.6
   * - spot_xhpo_ladder_w5p73_l0p51_s2
     - range, 5.73 um
     - 91.8
     - 7.3

The 10 MOhm ladder is 13.0 x 74.0 um. We chose 0.35 um because the sheet resistance per area is highest there, and 20 segments so that the divider can be tapped in steps of 5 %.

Characterisation
----------------

The bench ``benches/ladder.sp`` applies {vdd} to end a of two copies of the extracted 10 MOhm ladder, one with b grounded and one with t5 grounded and b open, with sub at ground. It prints the resistance from a to b (``r_end``) and from a to t5 (``r_tap5``) in MOhm from one operating point. The bands of the two ``char_ladder_r_*`` rows hold every corner and the kit's high and low resistor corners, and catch a wrong width, a factor of 2 or an open.

Signoff's LVS compares the model and ``l`` of each segment (a probe outside CI that drew every marker half as long failed LVS on L), but nothing in sign-off holds the ladder to the resistance it was sized for. The rows ``char_ladder_r_end_hand`` and ``char_ladder_r_tap5_hand`` therefore compare both figures at tt with a hand value, within 3 %. This tolerance catches a factor of 2, a ladder one segment short or long (5 %), the next kit width and a measurement from the wrong end (a to t5 is 5 segments, b to t5 would be 15). The bias of the bench moves the figures by less than 0.1 %.

Hand value
~~~~~~~~~~

``hand_resistance(width, length, segments)`` reads the kit's model files and evaluates the series resistors of the subcircuit that the extracted netlist instantiates. It uses the model set that signoff simulates, the kit's continuous models under ``libs.tech/combined``: the width's subcircuit ``sky130_fd_pr__res_xhigh_po_0p35`` in ``rescap/sky130_fd_pr__model__res.model.spice`` hands ``l`` and w = 0.35 to the scalable ``sky130_fd_pr__res_xhigh_po`` in ``continuous/models_resistors.spice``, with the sheet resistance ``sw_sky130_fd_pr__res_xhigh_po_rs`` and head factor ``sw_poly_head_res`` from ``continuous/parameters_res_nom.spice``. At zero bias one segment is

    R = rs (l - 0.0592) / w' + 2 x 188.2 / (w' + 1.41),  w' = w - 0.056 - 0.0672 max(0.69 - w, 0)

with rs = 2000 ohm per square. The first term is the body with its length and width offsets and a current-crowding term below 0.69 um, and the second is the two heads. For w = 0.35 um, w' = 0.2712 um, and a 67.82 um segment is 499.80 kOhm of body and 0.22 kOhm of heads. The reader fails on a missing file, an expression it cannot parse, a parameter that no file defines, a subcircuit without ``.ends``, a wrapper with other than one instance, and resistors that do not form one chain between the device's terminals (``tests/test_ladder.py``). A test holds the limits of the two hand rows to the value computed from the kit now.

.. list-table:: 10 MOhm ladder (MOhm), from ``signoff run signoff/primitives.toml`` at the Primitives II landing
   :header-rows: 1
   :widths: 16 14 14 14 14 28

   * - Figure
     - Hand (tt)
     - tt
     - ss_cold
     - ff_hot
     - Rows
   * - r_end
     - 10.0005
     - 9.9957
     - 9.9956
     - 9.9949
     - 7.5 to 12.5, and 9.7005 to 10.3005 at tt
   * - r_tap5
     - 2.5001
     - 2.4989
     - 2.4988
     - 2.4987
     - 1.875 to 3.125, and 2.4251 to 2.5751 at tt

Under ``taskset -c 4``, ``signoff sim signoff/primitives.toml ladder`` took 2.1 s at tt, 1.9 s at ss_cold and 1.4 s at ff_hot on its first runs, and 1.1 s at each corner when repeated on the final cells.

Temperature and corner spread
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The three corners of the specification all use the kit's typical resistor corner, so r_end moves by less than 0.01 % between them. In the continuous models the body's temperature coefficient sits in a ``.model`` card, and the body itself is a behavioural resistor (its value depends on its own voltage), so ngspice never applies that coefficient. Only the heads follow temperature. A probe outside CI ran one 67.82 um segment at 0.09 V in ngspice directly and read 500.02, 500.02 and 499.98 kOhm at 27, -40 and 125 C. The real resistor does change with temperature. The older model set under ``libs.tech/ngspice`` applies tc1 = -1.47e-3/K and tc2 = 2.7e-6/K² to its body, and the same probe on that set read 388.1, 431.0 and 342.3 kOhm (+11.0 % at -40 C and -11.8 % at 125 C). A divider ratio taken across one ladder cancels this, but an absolute current through the ladder does not.

The kit's high and low resistor corners move the sheet resistance by 15 % and the heads by 12.5 %. ``hand_resistance(..., corner="high")`` gives 11.500 MOhm and ``corner="low"`` 8.500 MOhm for the 10 MOhm ladder. The bands of the two characterisation rows hold both.

The two model sets of the kit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model set under ``libs.tech/ngspice`` is a different fit. There the width's subcircuit calls ``sky130_fd_pr__res_xhigh_po__base``, whose segment is ``rsheet l / w`` plus one contact term ``rcon = -46.62/w² + 331.73/w + 20.576`` ohm for both heads, with no width offset. ``hand_resistance(..., models="ngspice")`` evaluates that set too. For the 10 MOhm ladder it gives 7.763 MOhm, 22 % below the continuous models, because the narrow-width terms of the continuous set make 0.35 um act as 0.27 um. At 1.41 um and above the two sets agree within 3 %. Signoff, the rows and the cell's length follow the continuous models. A design that needs the absolute value at 0.35 um should not rely on either set to better than this gap.
