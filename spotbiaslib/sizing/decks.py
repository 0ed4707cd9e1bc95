"""Standalone ngspice decks of the chain, one for each corner and mode."""

from pathlib import Path

from spotbiaslib.sizing import chain
from spotbiaslib.sizing.nodes import vstart
from spotbiaslib.sizing.relations import C_LOAD, F_CLOCK, STAGES, corners
from spotbiaslib.sizing.stage import VARIANTS
from spotbiaslib.tech.models import model_folder

# clock edges, and the length of the run in clock periods
EDGE = 10e-9
PERIODS = 10
# one thread and the kit's parser settings, read by ngspice from the run folder
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def library(pdk_root=None):
    """The kit's library that signoff simulates."""
    path = model_folder("combined", pdk_root) / "sky130.lib.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{path} not found")
    return path


def _clock(name, net, vdrv, inverted):
    low, high = (vdrv, 0.0) if inverted else (0.0, vdrv)
    half = 1 / (2 * F_CLOCK)
    return (f"{name} {net} 0 pulse({low:g} {high:g} {half:g} {EDGE:g} {EDGE:g} "
            f"{half - EDGE:g} {1 / F_CLOCK:g})")


def deck(mode, corner, beta, spice_folder, beta_source, pdk_root=None):
    """Text of one deck; beta_source says where beta came from."""
    title = (f"* {chain.CHAIN} in {mode} mode at {corner.name} ({corner.process}, "
             f"{corner.temp:g} C): ideal clocks, VSTART an ideal source in place of the "
             f"start-up cell")
    level = vstart(mode, corner.vdrv, beta)
    lines = [title,
             f"* beta = {beta:.4f}, {beta_source}",
             f".lib {library(pdk_root)} {corner.process}",
             f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g} vdrv={corner.vdrv:g}"]
    lines += [f".include {Path(spice_folder).resolve() / name}.spice"
              for name in (*VARIANTS, chain.CHAIN)]
    lines += ["",
              "* clocks: stages 1 and 2 always, stages 3 and 4 held low in negative mode",
              _clock("vfp12", "fp12", corner.vdrv, False),
              _clock("vfn12", "fn12", corner.vdrv, True)]
    if STAGES[mode] == 4:
        lines += [_clock("vfp34", "fp34", corner.vdrv, False),
                  _clock("vfn34", "fn34", corner.vdrv, True)]
    else:
        lines += ["vfp34 fp34 0 0", "vfn34 fn34 0 0"]
    lines += [f"vstart vstart 0 {level:.4f}",
              f"cload vout 0 {C_LOAD:g}",
              f"xchain vstart vout fp12 fn12 fp34 fn34 0 {chain.CHAIN}",
              "",
              "* start from the predicted levels"]
    lines += chain.ic_lines(mode, corner.vdrv, beta)
    stop = PERIODS / F_CLOCK
    # The measure named vout shadows the vector v(vout) for every later measure, so it stays last.
    lines += ["",
              ".control",
              f"tran {EDGE / 2:g} {stop:g}",
              f"meas tran vout avg v(vout) from={stop - 1 / F_CLOCK:g} to={stop:g}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def deck_name(mode, corner):
    return f"chain_{mode}_{corner.name}.sp"


def write_decks(folder, spice_folder, betas, pdk_root=None):
    """Every corner of the kit-and-corner file in both modes; betas maps each mode to
    (beta, where it came from). Returns the paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    written = []
    for corner in corners():
        for mode in STAGES:
            path = folder / deck_name(mode, corner)
            beta, source = betas[mode]
            path.write_text(deck(mode, corner, beta, spice_folder, source, pdk_root))
            written.append(path)
    return written
