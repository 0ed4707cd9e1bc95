"""sky130A design rules used by the generators, in um, under the kit's rule names."""

from spotbiaslib.tech.layers import TechError

GRID = 0.005

RULES = {
    # wells
    "nwell.1": 0.84,        # width
    "nwell.2a": 1.27,       # spacing
    "nwell.5": 0.40,        # nwell enclosure of dnwell
    "nwell.6": 1.03,        # dnwell enclosure of an nwell hole
    "dnwell.2": 3.00,       # width
    "dnwell.3": 6.30,       # spacing
    # diffusion and tap
    "difftap.1": 0.15,      # width
    "difftap.2": 0.42,      # width of a transistor channel
    "difftap.3": 0.27,      # spacing
    "difftap.8": 0.18,      # nwell enclosure of p+ diff
    "difftap.9": 0.34,      # n+ diff to nwell
    "difftap.10": 0.18,     # nwell enclosure of n+ tap
    "difftap.11": 0.13,     # p+ tap to nwell
    # implants and threshold markers
    "nsd.1": 0.38,          # nsdm width
    "nsd.5a": 0.125,        # nsdm enclosure of diff and tap
    "psd.1": 0.38,          # psdm width
    "psd.5a": 0.125,        # psdm enclosure of diff and tap
    "lvtn.1a": 0.38,        # width
    "lvtn.4b": 0.18,        # enclosure of gate
    # poly
    "poly.1a": 0.15,        # width
    "poly.2": 0.21,         # spacing
    "poly.4": 0.075,        # poly on field to diff
    "poly.7": 0.25,         # diff extension past gate
    "poly.8": 0.13,         # poly extension past diff
    # local interconnect contact
    "licon.1": 0.17,        # size
    "licon.2": 0.17,        # spacing
    "licon.5a": 0.04,       # diff enclosure
    "licon.5c": 0.06,       # diff enclosure, one direction
    "licon.7": 0.12,        # tap enclosure, one direction
    "licon.8": 0.05,        # poly enclosure
    "licon.8a": 0.08,       # poly enclosure, one direction
    "licon.9": 0.11,        # poly contact to psdm
    "licon.11": 0.055,      # diff contact to gate
    "licon.14": 0.19,       # poly contact to diff
    "licon.15": 0.10,       # npc enclosure of poly contact
    "npc.1": 0.27,          # width
    "npc.4": 0.09,          # spacing to gate
    # local interconnect
    "li.1": 0.17,           # width
    "li.3": 0.17,           # spacing
    "li.5": 0.08,           # enclosure of licon, one direction
    "li.6": 0.0561,         # area, um2
    # metal 1 contact and metal 1
    "ct.1": 0.17,           # mcon size
    "ct.2": 0.19,           # mcon spacing
    "m1.1": 0.14,           # width
    "m1.2": 0.14,           # spacing
    "m1.4": 0.03,           # enclosure of mcon
    "m1.5": 0.06,           # enclosure of mcon, one direction
    "m1.6": 0.083,          # area, um2
    # via and metal 2
    "via.1a": 0.15,         # via size
    "via.2": 0.17,          # via spacing
    "via.4a": 0.055,        # m1 enclosure of via
    "via.5a": 0.085,        # m1 enclosure of via, one direction
    "m2.1": 0.14,           # width
    "m2.2": 0.14,           # spacing
    "m2.4": 0.055,          # enclosure of via
    "m2.5": 0.085,          # enclosure of via, one direction
    "m2.6": 0.0676,         # area, um2
    # stage well spacing
    "nsd.2": 0.38,          # nsdm spacing
    # stage via2
    "via2.1a": 0.20,        # via2 size
    "via2.4": 0.04,         # m2 enclosure of via2
    "via2.4a": 0.085,       # m2 enclosure of via2, one direction
    # stage metal 3
    "m3.2": 0.30,           # spacing
    "m3.4": 0.065,          # enclosure of via2
    "m3.6": 0.24,           # area, um2
    # stage via3 and plates
    "via3.5": 0.09,         # m3 enclosure of via3, one direction
    "capm.2b": 1.20,        # bottom plate to other met3
    # latch-up: reach from a tap contact's centre to any diffusion it guards
    "lu.2.1": 15.0,         # n-diff in deep n-well to p-tap
    "lu.3": 15.0,           # p-diff to n-tap
    # MIM capacitor and its metals
    "capm.1": 1.0,          # width
    "capm.2a": 0.84,        # spacing
    "capm.3": 0.14,         # met3 enclosure of capm
    "capm.4": 0.14,         # capm enclosure of via3
    "via3.1": 0.20,         # size
    "via3.2": 0.20,         # spacing
    "m4.1": 0.30,           # width
    "m4.3": 0.065,          # enclosure of via3
    "m4.5ab": 0.40,         # spacing to met4 wider than 3 um
    # precision poly resistor
    "licon.1b": 0.19,       # resistor contact width
    "licon.1c": 2.00,       # resistor contact length
    "poly.9": 0.48,         # resistor poly to diffusion and tap
    "urpm.1a": 1.27,        # urpm width
    "urpm.2": 0.84,         # urpm spacing
    "rpm.3": 0.20,          # urpm enclosure of the resistor and its heads
    "rpm.5": 0.095,         # npc enclosure of the resistor and its heads
}

# models the MOS generators draw, with the kit's smallest channel
MOS_MODELS = {
    "nfet_01v8": {"type": "n", "lvt": False, "lmin": 0.15, "wmin": 0.42},
    "nfet_01v8_lvt": {"type": "n", "lvt": True, "lmin": 0.15, "wmin": 0.42},
    "pfet_01v8": {"type": "p", "lvt": False, "lmin": 0.15, "wmin": 0.42},
    "pfet_01v8_lvt": {"type": "p", "lvt": True, "lmin": 0.35, "wmin": 0.42},
}

# res_xhigh_po widths with a kit model, each inside one of Magic's extraction windows (+-0.01 um)
XHPO_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
# shortest res_xhigh_po: the kit's device generator in Magic starts at 0.50 um, and the body
# between the contact heads (l - 0.16 um) must be 0.35 um long for Magic's uhrpoly width rule
XHPO_LMIN = 0.51

# largest channel the kit's model bins cover
MOS_LMAX = 100.0
MOS_WMAX = 100.0

# side of a cap_mim_m3_1 unit, as the kit's Magic device parameters for it allow (wmin, lmin,
# wmax, lmax)
MIM_SIZE_MIN = 2.0
MIM_SIZE_MAX = 30.0


def rule(name):
    if name not in RULES:
        raise TechError(f"no design rule named {name}")
    return RULES[name]


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def snap_up(value):
    import math
    return round(math.ceil(value / GRID - 1e-6) * GRID, 6)
