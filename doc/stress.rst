Device stress of a run
======================

The stress command reads the netlist of a testbench and one of its transient runs, and reports the two figures that hold a 1.8 V device inside its safe range: the largest voltage between any two terminals of a MOS, and the largest forward bias of any junction. It lists its devices from the netlist itself, so it measures whatever the deck instantiates, down to each finger of an extracted cell. The flip study of the charge pump runs it on every window, and the stress testbench of the whole block will run it the same way.

.. code-block:: none

   python -m spotbiaslib.checks.stress --deck benches/chain_pos.sp \
       --netlist netlists/spot_cp_stage.spice --netlist netlists/spot_cp_stage_bypass.spice \
       --wells WELLS --waves steady_unloaded.txt --prefix unloaded

.. list-table:: Options
   :header-rows: 1
   :widths: 22 78

   * - Option
     - Meaning
   * - ``--deck``
     - The ngspice deck of the run. Its X lines outside any ``.subckt`` and before ``.control`` are the top-level instances.
   * - ``--netlist``
     - A file of subcircuits, repeated for each file. ``.include`` and ``.lib`` are not followed, so the kit's models are never read.
   * - ``--wells``
     - The folder of the well records ``CELL.json``. Without it only the junctions of the MOS diffusions are measured.
   * - ``--waves``
     - A wrdata file written with ``wr_singlescale`` and ``wr_vecnames``. A column may be named ``v(xs1.vp)`` or ``xs1.vp``, in any case.
   * - ``--from``, ``--to``
     - The window in seconds, inclusive. The default is the whole file.
   * - ``--prefix``
     - Put before every figure name, with an underscore, so that one testbench can print several windows.
   * - ``--list``
     - Print every MOS with its four nets and every junction before the figures.

Nets and devices
----------------

Subcircuits are flattened as ngspice flattens them. A net inside an instance is named by the instance path and the net, joined by dots and in lower case (``xs1.vp``, or ``xtop.xs1.vp`` one level down), a port takes the net of its parent, and ``0`` and ``gnd`` are ground. A cell may be defined in more than one file, but only the same way each time.

A MOS is an X line whose model starts with ``sky130_fd_pr__nfet_`` or ``sky130_fd_pr__pfet_``, with exactly four nets (drain, gate, source and body). The kit's MIM capacitors, varactors, resistors and diodes are skipped, as are C, R, V, I, B, E and G lines and every dot statement other than ``.subckt``, ``.ends``, ``.global`` and ``.control``. Any other line stops the command.

Junctions
---------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Junction
     - Forward when
     - From
   * - n+ drain or source of an nfet in its body
     - v(body) > v(diffusion)
     - every nfet
   * - p+ drain or source of a pfet in its n-well
     - v(diffusion) > v(body)
     - every pfet
   * - p-well to deep n-well, deep n-well to substrate, and any other well junction
     - v(anode) > v(cathode)
     - the well record of the cell

The layout generators write a well record for each cell that holds a MOS, for example:

.. code-block:: json

   {"cell": "spot_cp_stage", "wells": [
     {"kind": "p-well", "anode": "vn", "cathode": "w", "name": "p-well vn to deep n-well w"},
     {"kind": "substrate", "anode": "VSS", "cathode": "w", "name": "deep n-well w to substrate"}]}

Anode and cathode are nets of the cell and are mapped like the nets of its devices. A junction between a net and itself is dropped, and each pair of anode and cathode is measured once, under the name of the first device or record that gives it. The name says the diffusion, the device and the instance (``p+ drain x2 of X5 to n-well w in xs2``), or the record's name and the instance. With ``--wells``, a cell that holds a MOS and has no record stops the command, and the line ``well records:`` names the cells whose records were read and those without one.

Output
------

On the unloaded window of ``chain_pos`` at tt (the runs under Agreement with the chain measurement below) the command prints:

.. code-block:: none

   well records: spot_cp_stage, spot_cp_stage_bypass
   unloaded_devices = 54
   unloaded_junctions = 50
   unloaded_max_pair_v = 1.7612
   unloaded_max_pair_v set by X7 d-g in xs1 at 97.502 us
   unloaded_max_forward_v = 0.0435
   unloaded_max_forward_v set by p+ drain x2 of X5 to n-well w in xs2 at 91.515 us

A device is named by its X line as written (the extracted netlists number them, so ``X7`` of ``spot_cp_stage`` is Mn24 of the schematic). When every junction stays reversed, ``max_forward_v`` is 0 and the line reads ``max_forward_v: every junction stays reversed``.

The command exits with 1 and a message, and prints no figure, on a missing or unreadable file, a line it cannot read, an X line whose model is neither a subcircuit it has read nor a kit device, an instance with the wrong number of nets, a cell that contains itself, an empty device or junction list, a missing or garbled well record, a net of a device or junction that is not in the waveforms, and an empty window. ``tests/test_stress.py`` covers each of these, a pair and a junction either side of its limit, the worst of two unequal values in both orders, the junction sense of both device types, nested cells and port mapping, and an extracted ``spot_cp_stage`` (12 MOS, one for each finger, and 2 MIM capacitors).

What it does not see
--------------------

The junctions of the MOS diffusions are simulated. Every MOS of an extracted netlist carries the area and perimeter of its drain and source (AD, AS, PD and PS), and the kit's BSIM4 models give each diffusion a junction diode to the body that conducts when forward-biased. The deck ``tests/cases/stress/junction/forward.sp`` shows this. It holds one nfet_01v8 with the size and diffusions of Mn21 as extracted (w = 2 um, l = 0.15 um, AD = 0.57 um2, PD = 4.57 um), its source on its body and its gate on its drain, and sweeps the drain below the body at tt. Run with ``signoff sim tests/cases/stress/junction/junction.toml forward --corner tt``, which supplies the kit's models of the corner, it gives a drain junction current of 6.8 nA at 0.5 V, 0.13 uA at 0.6 V and 2.6 uA at 0.7 V of forward bias. A forward-biased diffusion therefore draws its current in the run. The models return all of it through the body terminal, so the part that a real junction injects into the deep n-well or the substrate is not simulated.

The well junctions are not simulated. The extracted netlists have no element for the junction of a p-well to its deep n-well (vn to w in a pump stage, pw to ws in the start-up cell) or of an n-well or deep n-well to the substrate (w and ws to VSS). In the netlists that ``signoff extract signoff/stages.toml`` writes, these nets reach VSS only through wiring capacitance (48 fF from w in ``spot_cp_stage``). A forward bias of a well junction is therefore a node voltage and not a simulated current. On silicon it conducts, clamps the well and injects into the substrate, so a run that reports such a forward bias past 0.2 V shows a hazard but not how the circuit would behave, and its later waveforms are not to be trusted.

The figures are peaks over the window, with no account of how long a pair stays high, and the capacitors and resistors are not measured.

Agreement with the chain measurement
------------------------------------

The chain measurement (Pump chain testbenches, section Stress in steady state) builds the same lists from the device table of the sizing module, where this command builds them from the extracted netlist. We ran both on the two windows of ``chain_pos`` at tt, first from ``signoff sim signoff/stages.toml chain_pos --corner tt`` and then from signoff run signoff/stages.toml, both in the worktree of this command and on the same stage layouts, with well records for both stage cells that give the same p-well and substrate junctions as the chain measurement. The two lists give the same 50 junctions and the same 108 terminal pairs, and the figures are equal to the microvolt in both runs.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure (V)
     - unloaded
     - loaded
   * - max_pair_v
     - 1.761243
     - 1.723753
   * - max_forward_v
     - 0.043489
     - 0.079348

``tests/after_signoff/test_stress_agreement.py`` repeats this comparison on the windows of ``signoff run signoff/stages.toml`` and holds the figures within 1 mV.
