# Ring mutants for the ring continuity check, kept from the first review's mutant draw.
# Each case builds one cell, changes one layer of one ring side and says whether the check
# must fail it. read by tests/test_ring_cases.py
#
# cut = "contacts": remove cuts of the recorded row: "all", or the count of adjacent cuts
#       from the middle of the row
# cut = "notch": remove a box of depth x length um from the middle of the side's outer edge
#       of the recorded band
# cut = "box": remove box = [x0, y0, x1, y1] um, taken from the lower left corner of the
#       side's recorded contact row, from the contact layer as the mutant draw cuts it

[[case]]
name = "nwell_tap_top_without_licons"
about = "the n+ ring that ties the n-well and deep n-well to w, its top side without licons"
cell = { generator = "nfet_iso", model = "nfet_01v8_lvt", w = 7.0, l = 0.15, fingers = 1 }
ring = "nwell_tap"
layer = "licon1"
side = "top"
cut = "contacts"
remove = "all"
expect = "fail"

[[case]]
name = "guard_left_without_mcons"
about = "pfet guard ring, its left side without mcons"
cell = { generator = "pfet_ring", model = "pfet_01v8", w = 1.0, l = 0.15, fingers = 1 }
ring = "guard"
layer = "mcon"
side = "left"
cut = "contacts"
remove = "all"
expect = "fail"

[[case]]
name = "pwell_tap_bottom_without_mcons"
about = "p-well tap ring of the isolated nfet, its bottom side without mcons"
cell = { generator = "nfet_iso", model = "nfet_01v8", w = 2.0, l = 0.5, fingers = 4 }
ring = "pwell_tap"
layer = "mcon"
side = "bottom"
cut = "contacts"
remove = "all"
expect = "fail"

[[case]]
name = "nwell_tap_right_without_mcons"
about = "the n+ ring of the isolated nfet, its right side without mcons"
cell = { generator = "nfet_iso", model = "nfet_01v8_lvt", w = 7.0, l = 0.15, fingers = 1 }
ring = "nwell_tap"
layer = "mcon"
side = "right"
cut = "contacts"
remove = "all"
expect = "fail"

[[case]]
name = "guard_right_two_licons"
about = "pfet guard ring, two adjacent licons gone from its right side"
cell = { generator = "pfet_ring", model = "pfet_01v8", w = 7.0, l = 0.15, fingers = 1 }
ring = "guard"
layer = "licon1"
side = "right"
cut = "contacts"
remove = 2
expect = "fail"

[[case]]
name = "nwell_tap_top_one_licon"
about = "one licon gone from the top of the n+ ring: allowed"
cell = { generator = "nfet_iso", model = "nfet_01v8_lvt", w = 7.0, l = 0.15, fingers = 1 }
ring = "nwell_tap"
layer = "licon1"
side = "top"
cut = "contacts"
remove = 1
expect = "pass"

[[case]]
name = "guard_bottom_one_mcon"
about = "one mcon gone from the bottom of the pfet guard ring: allowed"
cell = { generator = "pfet_ring", model = "pfet_01v8", w = 1.0, l = 0.15, fingers = 1 }
ring = "guard"
layer = "mcon"
side = "bottom"
cut = "contacts"
remove = 1
expect = "pass"

[[case]]
name = "pfet_nwell_notch"
about = "a notch 0.1 um deep and 0.3 um long in the outer edge of the pfet's n-well"
cell = { generator = "pfet_ring", model = "pfet_01v8_lvt", w = 1.0, l = 0.35, fingers = 1 }
ring = "guard"
layer = "nwell"
side = "right"
cut = "notch"
depth = 0.1
length = 0.3
expect = "fail"

[[case]]
name = "pfet_nwell_deep_notch"
about = "a notch through the n-well up to 0.05 um from the guard tap"
cell = { generator = "pfet_ring", model = "pfet_01v8", w = 2.0, l = 0.5, fingers = 4 }
ring = "guard"
layer = "nwell"
side = "top"
cut = "notch"
depth = 0.13
length = 1.0
expect = "fail"

# the substrate ring of the 10 MOhm res_xhigh_po ladder, whose left and right sides are 74 um long

[[case]]
name = "ladder_left_two_licons"
about = "ladder substrate ring, two adjacent licons gone from the middle of its left side"
cell = { generator = "xhpo_ladder", width = 0.35, length = 67.82, segments = 20 }
ring = "sub_tap"
layer = "licon1"
side = "left"
cut = "contacts"
remove = 2
expect = "fail"

[[case]]
name = "ladder_right_one_mcon"
about = "ladder substrate ring, one mcon gone from the middle of its right side"
cell = { generator = "xhpo_ladder", width = 0.35, length = 67.82, segments = 20 }
ring = "sub_tap"
layer = "mcon"
side = "right"
cut = "contacts"
remove = 1
expect = "pass"

[[case]]
name = "ladder_top_without_mcons"
about = "ladder substrate ring, its top side without mcons"
cell = { generator = "xhpo_ladder", width = 0.35, length = 67.82, segments = 20 }
ring = "sub_tap"
layer = "mcon"
side = "top"
cut = "contacts"
remove = "all"
expect = "fail"

[[case]]
name = "ladder_met1_left_notch"
about = "ladder substrate ring, a notch cut through the met1 of its left side"
cell = { generator = "xhpo_ladder", width = 0.35, length = 67.82, segments = 20 }
ring = "sub_tap"
layer = "met1"
side = "left"
cut = "notch"
depth = 0.29
length = 0.3
expect = "fail"

# the two mutants of scripts/draw_ring_mutants.py --seed 1523 that pass the ring check, DRC and LVS

[[case]]
name = "draw1523_m19_nwell_tap_right_licon"
about = "draw of seed 1523, m19: a cut of 0.19 x 0.345 um across the right licon row of the n+ ring removes its third licon from the bottom and leaves a run of 0.51 um, within two pitches, so the ring check passes it, as DRC and LVS do (misses:ring_mutant_m19)"
cell = { generator = "nfet_iso", model = "nfet_01v8", w = 0.42, l = 4.0, fingers = 1 }
ring = "nwell_tap"
layer = "licon1"
side = "right"
cut = "box"
box = [-0.01, 0.59, 0.18, 0.935]
expect = "pass"

[[case]]
name = "draw1523_m32_guard_left_licon"
about = "draw of seed 1523, m32: a cut of 0.19 x 0.34 um across the left licon row of the pfet guard ring removes its fourth licon from the bottom and leaves a run of 0.51 um, within two pitches, so the ring check passes it, as DRC and LVS do (misses:ring_mutant_m32)"
cell = { generator = "pfet_ring", model = "pfet_01v8", w = 2.0, l = 0.5, fingers = 4 }
ring = "guard"
layer = "licon1"
side = "left"
cut = "box"
box = [-0.01, 0.875, 0.18, 1.215]
expect = "pass"
