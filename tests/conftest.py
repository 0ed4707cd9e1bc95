"""Model trees for the hand values: small ones written here, and a copy of the kit's files."""

import itertools
import os
import shutil
from pathlib import Path

import pytest

from spotbiaslib.primitives.resistor import MODEL_FILES

# ngspice set for the MIM hand value
MIM_LIBRARY = """* library
.lib tt
.include "r+c/typical.spice"
.endl tt
"""
MIM_TYPICAL = """* typical
.param
+ camimc=  2.00e-15  ; Units: farad/micrometer^2
+ cpmimc = 0.19e-15 ; Units: farad/micrometer
+ tol_m3 = 0.0
.include "../rc.model.spice"
.include "../mim.model.spice"
"""
MIM_RC = """.param
+ m3_dw = -0.025u
"""
MIM_MODEL = """.subckt  sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1 mf=1
.param wc = 'w+m3_dw*1e6+tol_m3*1e6'
.param lc = 'l+m3_dw*1e6+tol_m3*1e6'
.param carea = 'camimc*(wc)*(lc)'
.param cperim = 'cpmimc*((wc)+(lc))*2'
c1 c0 c1 'carea + cperim'
.ends sky130_fd_pr__cap_mim_m3_1
"""

# combined continuous set for the mismatch hand value
FET = """* test models
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1 nrd = {0.14/w}
+ swx_vth = {SWX}
Mx d g s b nshort l = {l} w = {w}
+ delvto = {DELVTO}
.model nshort nmos
+ toxe = {TOXE}
.ends
"""
FET_GLOBAL = """.param
+ sw_mm_vth0_n = 4.0e-03 ;  Nmos VT
"""
SWX = "sw_vth0_n+sw_mm_vth0_n*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"

_TREES = itertools.count()


@pytest.fixture
def mim_models(tmp_path):
    """A PDK root with the ngspice files of the MIM model; each keyword replaces one file's text
    (library, typical, rc, mim), and None leaves the file out."""
    def make(**replace):
        root = tmp_path / f"kit{next(_TREES)}"
        folder = root / "sky130A" / "libs.tech" / "ngspice"
        files = {"library": ("sky130.lib.spice", MIM_LIBRARY),
                 "typical": ("r+c/typical.spice", MIM_TYPICAL),
                 "rc": ("rc.model.spice", MIM_RC), "mim": ("mim.model.spice", MIM_MODEL)}
        for key, (name, text) in files.items():
            text = replace.get(key, text)
            if text is not None:
                (folder / name).parent.mkdir(parents=True, exist_ok=True)
                (folder / name).write_text(text)
        return str(root)
    return make


@pytest.fixture
def fet_models(tmp_path):
    """A PDK root with the two continuous files of the mismatch hand value, with delvto, toxe
    and swx_vth set as given."""
    def make(delvto="swx_vth*(0.5*2/l+0.5)", toxe="4e-9", shared=FET_GLOBAL, fet=True, swx=SWX,
             text=None):
        root = tmp_path / f"kit{next(_TREES)}"
        folder = root / "sky130A" / "libs.tech" / "combined" / "continuous"
        folder.mkdir(parents=True)
        if fet:
            fets = text if text is not None else FET
            (folder / "models_fet.spice").write_text(fets.replace("DELVTO", delvto)
                                                     .replace("TOXE", toxe).replace("SWX", swx))
        (folder / "models_global.spice").write_text(shared)
        return root
    return make


@pytest.fixture
def xhpo_models(tmp_path):
    """A PDK root with a copy of the kit's files of the simulated res_xhigh_po 0.35 um model.

    Each edit (path under sky130A, old text, new text) replaces the first occurrence, and each
    path in remove is left out."""
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A"
    names = {"device": "sky130_fd_pr__res_xhigh_po_0p35", "corner": "nom",
             "corner_long": "typical"}
    files = MODEL_FILES["combined"]

    def make(*edits, remove=()):
        root = tmp_path / f"kit{next(_TREES)}"
        for path in [files["wrapper"], files["model"]] + files["globals"]:
            target = root / "sky130A" / path.format(**names)
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(kit / path.format(**names), target)
        for path, old, new in edits:
            target = root / "sky130A" / path
            text = target.read_text()
            assert old in text
            target.write_text(text.replace(old, new, 1))
        for path in remove:
            (root / "sky130A" / path).unlink()
        return str(root)
    return make
