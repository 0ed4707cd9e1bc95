"""Gate and junction capacitance of a kit MOS, by hand from its BSIM4 card.

We pick the card's bin by drawn l and w, take the gate as fully inverted (oxide over the CV
channel plus both overlaps and fringes), and value a junction by the charge it takes over a
reverse bias from 0 to the swing, divided by the swing. Temperature terms are left out, since the
cards are written at tnom = 30 C and the figure is used at 27 C."""

import math
from functools import lru_cache

from spotbiaslib.tech.models import (ModelError, Scope, model_folder, section_files,
                                     split_assignments, statements, subcircuit, global_params)

EPSILON_0 = 8.8541878128e-12
# .option scale of the kit's continuous models: instance sizes are in um
SCALE = 1e-6

MOS_MODELS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")
DRAIN_KEYS = ("cjd", "mjd", "pbd", "cjswd", "mjswd", "pbswd", "cjswgd", "mjswgd", "pbswgd")
CARD_KEYS = ("toxe", "cgso", "cgdo", "cf", "cjs", "mjs", "pbs", "cjsws", "mjsws", "pbsws",
             "cjswgs", "mjswgs", "pbswgs")


def _section_params(library, section):
    """.param assignments written in the library's section itself, outside its includes."""
    found, inside = {}, False
    for statement in statements(library):
        words = statement.lower().split()
        if words[:1] == [".lib"] and len(words) == 2:
            inside = words[1] == section.lower()
        elif words[:1] == [".endl"]:
            inside = False
        elif inside and words[0] == ".param":
            found.update(split_assignments(statement[len(".param"):], str(library))[1])
    return found


@lru_cache(maxsize=None)
def _kit(corner, pdk_root):
    library = model_folder("combined", pdk_root) / "sky130.lib.spice"
    files = section_files(library, corner)
    shared = {**global_params(files), **_section_params(library, corner)}
    return files, shared


def card(model, w, l, corner="tt", pdk_root=None):
    """The values of the bin of `model` that a w x l um device takes, in SI units."""
    return dict(_card(model, float(w), float(l), corner, pdk_root))


@lru_cache(maxsize=None)
def _device(model, corner, pdk_root):
    files, shared = _kit(corner, pdk_root)
    return subcircuit(files, f"sky130_fd_pr__{model}"), shared


@lru_cache(maxsize=None)
def _card(model, w, l, corner, pdk_root):
    if model not in MOS_MODELS:
        raise ModelError(f"no device capacitance for {model!r}, known: {', '.join(MOS_MODELS)}")
    device, shared = _device(model, corner, pdk_root)
    instance = {"w": float(w), "l": float(l), "nf": 1.0, "mult": 1.0}

    bins = []
    for statement in device.body:
        head, pairs = split_assignments(statement, f"{device.source} {device.name}")
        if head[:1] != [".model"] or len(head) != 3:
            continue
        scope = Scope(pairs, instance, device.params, shared)
        try:
            inside = (scope("lmin") <= l * SCALE < scope("lmax")
                      and scope("wmin") <= w * SCALE < scope("wmax"))
        except ModelError as error:
            raise ModelError(f"{head[1]}: no bin limits ({error})") from error
        if inside:
            bins.append((head[1], scope, pairs))
    if len(bins) != 1:
        names = ", ".join(name for name, _, _ in bins) or "none"
        raise ModelError(f"sky130_fd_pr__{model} w={w:g} l={l:g}: {len(bins)} bins match "
                         f"({names}), expected exactly one")

    name, scope, pairs = bins[0]
    values = {key: scope(key) for key in CARD_KEYS}
    values["epsrox"] = scope("epsrox") if "epsrox" in pairs else 3.9
    values["permod"] = scope("permod") if "permod" in pairs else 1.0
    # BSIM4 defaults: dlc to lint, dwc to wint, xl and xw to 0
    values["dlc"] = scope("dlc" if "dlc" in pairs else "lint")
    values["dwc"] = scope("dwc" if "dwc" in pairs else "wint")
    values["xl"] = scope("xl") if "xl" in pairs else 0.0
    values["xw"] = scope("xw") if "xw" in pairs else 0.0
    # drain-side junction values default to the source side; a card that sets its own is refused
    for key in DRAIN_KEYS:
        if key in pairs:
            raise ModelError(f"{name}: {key} is set apart from the source side, not handled")
    values["bin"] = name
    return tuple(values.items())


def gate_capacitance(model, w, l, corner="tt", pdk_root=None):
    """Gate capacitance in F of one finger, channel inverted."""
    values = card(model, w, l, corner, pdk_root)
    width = (w * SCALE + values["xw"]) - 2 * values["dwc"]
    length = (l * SCALE + values["xl"]) - 2 * values["dlc"]
    if width <= 0 or length <= 0:
        raise ModelError(f"sky130_fd_pr__{model} w={w:g} l={l:g}: no CV channel left")
    oxide = values["epsrox"] * EPSILON_0 / values["toxe"]
    edges = values["cgso"] + values["cgdo"] + 2 * values["cf"]
    return oxide * width * length + edges * width


def charge_equivalent(zero_bias, built_in, grading, swing):
    """Charge over a reverse bias from 0 to swing, divided by swing."""
    if not 0 <= grading < 1 or built_in <= 0:
        raise ModelError(f"junction grading {grading} or built-in voltage {built_in} "
                         "out of range")
    if swing <= 0:
        return zero_bias
    return (zero_bias * built_in / ((1 - grading) * swing)
            * ((1 + swing / built_in) ** (1 - grading) - 1))


def junction_capacitance(model, w, l, area, perimeter, swing, corner="tt", pdk_root=None):
    """Capacitance in F of one diffusion of a finger (area in um2, perimeter in um as Magic
    writes them, the gate edge included)."""
    values = card(model, w, l, corner, pdk_root)
    gate_edge = w * SCALE
    side = perimeter * SCALE - (gate_edge if values["permod"] == 1 else 0.0)
    if side < 0 or area < 0:
        raise ModelError(f"sky130_fd_pr__{model} w={w:g}: diffusion area {area} or perimeter "
                         f"{perimeter} is less than the device has")
    parts = [(values["cjs"] * area * SCALE ** 2, values["pbs"], values["mjs"]),
             (values["cjsws"] * side, values["pbsws"], values["mjsws"]),
             (values["cjswgs"] * gate_edge, values["pbswgs"], values["mjswgs"])]
    return math.fsum(charge_equivalent(c, pb, m, swing) for c, pb, m in parts)
