Discharge network
=================

Every change of polarity passes through a discharged chain (notes on the switched-polarity
charge pump, section Cold start, and the sequence in the notes on the flip sequence through
zero). The discharge network ties each stage out once the swing has ramped down: vin to vout,
x1 and x2 to vn, and the old mode's rails (vn to vin and vp to vout after a positive output, vn
to vout and vp to vin after a negative one). The start-up cell ties VSTART to VSS. This page
describes the network and its gate drive as designed in ``spotbiaslib.sizing.discharge`` and
proven at schematic level on the extracted cells. The network is not drawn in the cell layouts
yet, so it is not in drc, lvs or pex and no testbench of ``signoff/stages.toml`` runs it.

Gate drive
----------

A tie is an nfet in the p-well of its own stage, so its gate must sit above that stage's vn by
more than a threshold to close it and at vn to open it, whatever the level of the stage (vn of
stage 4 is near 2.6 V in positive mode and near -1.7 V in negative mode). No ground-referenced
switch can reach such a gate within 1.8 V, so the level crosses into the stage through MIM
capacitors, which carry the DC difference.

Each stage has three front ends. A front end is a pair of MIM capacitors driven by a key line
and its complement at VDD swing, into a cross-coupled pair of nfets that clamps the low node to
vn at every edge. Its nodes therefore swing from vn to about vn + 1.1 to 1.4 V at any level of the
stage, as the x nodes of the doubler do. Front end B runs with the clock. Front ends P and N
feed the gates gp and gn through transfer nfets gated by B.

.. list-table:: States of a group's key line against B
   :header-rows: 1
   :widths: 22 78

   * - Key line
     - Gate of the group
   * - In phase with B
     - The transfer passes the key node's high level while B is high, so the gate is pumped to
       about vn + 0.7 to 0.8 V (B's swing less the transfer's threshold). The ties are closed.
   * - In antiphase
     - The transfer connects the gate to the key node's low level (vn) while B is high. The
       gate is held at vn every half cycle and the ties are open.
   * - Static, B low and the key high
     - One transfer holds the gate at vn. This is the state while the chain is settled, so
       the lines draw no supply current and inject no charge into the stages.

The lines run, B with the clock and the keys in antiphase, whenever the chain moves (cold
start, ramps, discharge), because a front end that stands still does not follow its well. A
static front end tolerates the small moves of a settled chain. Three diode-connected nfets in
series from each gate to vn bound the gate to three thresholds over vn while the chain falls
under a closed gate. Without them the gate of stage 4 stayed near 2.7 V with vn at 0 V.

Before a group closes, its key line ramps to zero swing over 3 cycles, changes phase, and ramps
back to full swing over 20 cycles. The ties then turn on gradually and the stages fall
together. Closed at once, the chain fell 2 V in 0.3 us and the high node of a front end was left
3 V over vn.

The start-up tie has the same shifter, with its front ends clamped to pw, the p-well of the
start-up cell (min(VSTART, 0)).

Devices
-------

.. list-table:: Network of one stage (both stage cells), nfet_01v8_lvt, body vn
   :header-rows: 1
   :widths: 24 14 62

   * - Devices
     - W/L (um)
     - Connection
   * - Mckb1-2, Mckp1-2, Mckn1-2
     - 1/0.15
     - cross-coupled clamps of the front ends B, P and N to vn
   * - Ckb1-2
     - MIM 4 x 4
     - kb1, kb2 from dkb, dkbb
   * - Ckp1-2, Ckn1-2
     - MIM 3 x 3
     - kp1, kp2 from dkp, dkpb and kn1, kn2 from dkn, dknb
   * - Mtgp1-2, Mtgn1-2
     - 1/0.15
     - kp1, kp2 to gp and kn1, kn2 to gn, gated by kb1, kb2
   * - Mdgp1-3, Mdgn1-3
     - 1/0.15
     - diode stacks from gp and gn to vn
   * - Mzp1, Mzn1
     - 2/1
     - vin to vout
   * - Mzp2-3, Mzn2-3
     - 1/1
     - x1 and x2 to vn
   * - Mzp4, Mzp5
     - 2/1
     - vn to vin and vp to vout (positive group, gate gp)
   * - Mzn4, Mzn5
     - 2/1
     - vn to vout and vp to vin (negative group, gate gn)

The start-up cell adds front ends sb (MIM 4 x 4, lines dkb and dkbb) and ss (MIM 3 x 3, lines
dks and dksb) clamped to pw, two transfers, a stack of three, and Mzs from VSTART to VSS
(1/0.5, body pw). Each size has its reason in ``spotbiaslib.sizing.discharge``.

An open tie sits at Vgs = 0 with up to one stage swing across it. With the kit's ff card at
125 C an nfet_01v8_lvt at Vgs = 0 and Vds = 0.9 V leaks 0.17 nA at 2/1, 0.09 nA at 1/1 and 0.55 nA
at 1/0.15 (``signoff sim tests/cases/discharge/devices.toml leak --corner ff_hot``). The twelve to sixteen
open ties of the pump thus leak a few nA, far below the 10 uA supply row.

Discharge study
---------------

``make discharge-study`` extracts the cells through ``signoff sim signoff/stages.toml cold_pos``
at tt, writes the network from the device table into the extracted stage and start-up cells,
and runs six cases at three corners with ngspice, one thread each. A discharge case starts from
the predicted steady state of its mode, runs 30 cycles at full swing with the key lines static,
ramps the swing down over 40 cycles with the key lines running, holds 2 cycles at zero swing,
closes the old mode's group and 15 cycles later the start-up tie, and ends 60 cycles after the
close. A flip case settles for 30 cycles in the same way, then follows the envelopes of the
cycle model for a VPOL edge at 30 us (ramp down, discharge, cold start of the new mode) for
400 cycles. Stress is measured by the stress command over every MOS and junction of the
extracted cells and the network, once in the settled state (from 10 to 30 us, key lines static)
and once from the start of the ramp down or the VPOL edge to the end. A flip settles when VOUT
stays within 10 % of its value at the end of the run. One discharge case took 40 s and one flip case 115 s on one core (from_pos and flip_to_neg at
ss_cold, under taskset), and the whole study took 7 minutes with five runs side by side. The table below is from the run of ``make discharge-study`` at the last commit of
this work.

.. include:: discharge_study.rst

Every discharge ends within 9 mV of zero at every stage and at VOUT, and the settled state
with static key lines stays within 1.79 V and 0.15 V. As a hand check of the time to zero, the ties
turn on when the ramping gate crosses their threshold. With the constant-current threshold of a
2/1 tie at tt (0.447 V at 100 nA per square,
``signoff sim tests/cases/discharge/devices.toml threshold --corner tt``) and the gate
level of the run at tt (0.62 to 0.65 V over vn), that is 20 x 0.447/0.63 = 14.2 us after the
close, against 11.78 us simulated, because the ties already conduct below threshold. The rest misses as follows.

* Forward bias during a discharge reaches 0.23 to 0.39 V. The same decks without the network
  (``python -m spotbiaslib.study.discharge run CASE --without-network``, run folders
  ``build/discharge/bare_*``) give 0.15 V at tt and 0.14 V at ss_cold after a positive output,
  so the running key lines add most of it (vn of stage 1 lifts over vin while the swing ramps
  down) together with the start-up tie, whose front ends are referenced to pw, which moves when
  VSTART is tied. After a negative output at ff_hot the ramp down alone gives 0.35 V (x1 of
  stage 1 under vn).
* The largest pair of a discharge is 1.83 V, on a transfer of the open group at tt with 100 nA
  drawn and on Mn24 of stage 3 at ss_cold after a positive output, where the lower stages fall
  ahead of stage 3 because the gates are only about 0.25 V over threshold.
* The flips put 1.81 to 2.14 V across a transfer and forward-bias junctions by 0.31 to 0.40 V,
  mostly in the cold start with the key lines running (finding D1 of the review). They settle
  in 287 to 305 us at ff_hot and tt and in 338 and 358 us at ss_cold, past the 300 us of the
  flip row, as case CS4 of the review of the cold start expected.

The review of this network (design review, section Review of the discharge network) found two
states that the study does not cover and that fail: the cold start with the key lines running
or static, and a brown-out during the discharge, which leaves the ties on and a front end
latched. The gate drive needs less charge per edge of the key lines and a bound from each front
end node to its well before it is drawn.

Attempts
--------

The sizes were chosen from runs of the study's decks with the device table changed in the run
(not kept). The figures name the case and corner that limited each attempt.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Attempt
     - Result
   * - Front ends of 4 um MIM, gates closed at once, 1/0.15 ties
     - The chain fell 2 V in 0.3 us. Front-end nodes were left up to 3.2 V over vn and the gate of stage 4 stayed near 2.7 V over a discharged vn (tt).
   * - The same with the bounding stacks and 1/1 ties
     - Discharge complete at every corner, but 1.9 to 2.0 V on front-end devices while the chain fell.
   * - A MOS load on every front-end node (2/1 and 2/2)
     - Front-end swing down to 0.8 to 1.0 V, gates 0.43 V over vn at ss_cold, no discharge there.
   * - Key lines ramped over 20 cycles at the close, B 5 um, P and N 3 um
     - The stages fell together. B clamps reached 1.85 V at tt in the ramp down, so B went to 4 um.
   * - One group for both modes, vn and vp tied to both rails through 1/4 ties
     - 2.18 V on Mn24 of stage 3 and 0.42 V forward at ss_cold after a positive output.
   * - Key lines running in the settled state
     - vout2 0.04 to 0.06 V higher at ss_cold (1.84 V on Mn24 of stage 2), so the lines stand still while the chain is settled.
   * - B 3 um, P and N 2.5 um (flips at tt and ss_cold)
     - Front-end stress gone in three of the four flips, but the weaker gates let the lower stages fall ahead at ss_cold after a positive output, 2.32 V on Mn24 of stage 3.
   * - The negative group without its x-node ties (discharge after a negative output)
     - 0.41 to 0.50 V forward at every corner (x2 of stages 1 and 2 under vn), against 0.23 to 0.39 V with them, so both groups keep their x ties.
