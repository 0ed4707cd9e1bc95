# Review cases of the flip sequence

These cases hold the flip sequence (stages 3 and 4 gated on the sign of VOUT, separate ramps per direction, the parked negative unit, the 200-cycle settling count and the release rule) to the flip and stress rows of the specification. They run on the extracted cells, from the worktree root, after `make stages` and the chain references of the corner (see the flip study).

    signoff sim tests/cases/review9/review9.toml BENCH --corner ss_cold -D run=NAME
    build/venv/bin/python tests/cases/review9/held_latency.py
    build/venv/bin/python tests/cases/review9/cases.py model

The two scripts need `PYTHONPATH=.` and exit with 1 while the fault stands.

| Case | What fails | Figure (run) |
|---|---|---|
| flip_neg | stages 3 and 4 stay clocked after vin3 goes negative, so VOUT − vout2 lands on the output pfet of stage 4 | 2.59 V d-g, 0.85 V forward, settle 306 us (ss_cold); 2.44 V, 0.68 V (tt); 1.80 V, 0.47 V (ff_hot) |
| flip_pos | stages 3 and 4 restart when VOUT crosses 0 V with vout2 already near +1 V | 2.01 V s-b, 0.78 V forward (ss_cold); 0.68 V forward (tt) |
| held_rise | a rise held behind a fall's settling count | not settled 464 us after the edge (ss_cold) |
| held_latency.py | the same from the counts alone | swing at 90% 366 us (rise) and 372 us (fall) after the edge |
| brownout_in_fall | the sequencer model resumes negative with VOUT at +2.8 V, where the release rule asks for the rise | 2.59 V d-g, 0.81 V forward after the release (ss_cold) |
| cold_pos | stage 4 input rises ahead of its n-well on the reset ramp | 0.71 V forward (ss_cold), 0.51 V (tt) |
| flip_pos_loaded | the 100 nA sink drags the negative output to −2.57 V while the swing is low | settle 338 us, 2.94 V d-g (ss_cold) |
| flip_pos_resistor | the same rise into 33 Mohm | settle 282.5 us, 1.79 V, 0.78 V forward (ss_cold) |

Every figure comes from `signoff sim` in the review worktree. The loaded rise fails only with the current sink, which keeps drawing 100 nA from a negative output. The resistive load shows no settling miss.
