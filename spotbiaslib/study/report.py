"""Table of the flip study from the post logs of its runs, with the pass conditions."""

import re
from pathlib import Path

from spotbiaslib.study.cases import CASES, PLAN

CORNERS = ("tt", "ss_cold", "ff_hot")
PAIR_MAX = 1.8
FORWARD_MAX = 0.2
FLIP_MAX_US = 300.0
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class ReportError(Exception):
    pass


def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} not found: the run did not finish")
    figures, lines = {}, path.read_text().splitlines()
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ReportError(f"{path}: {line!r} is not a number") from None
    setters = {line.split(" set by ")[0]: line.split(" set by ")[1]
               for line in lines if " set by " in line}
    return figures, setters


def window_rows(study, corner, folder):
    """One row per window; a missing figure is an error."""
    figures, setters = read_figures(Path(folder) / corner / f"{study.name}.post.log")
    rows = []
    for window, _, _, mode, edge in study.windows(PLAN):
        def need(name):
            key = f"{window}_{name}"
            if key not in figures:
                raise ReportError(f"{study.name} at {corner}: no {key}")
            return figures[key]
        pair, forward = need("max_pair_v"), need("max_forward_v")
        settle = need("settle_us") if edge is not None else None
        settled = need("settled") if edge is not None else None
        flip = window.startswith(("fall", "rise"))
        fails = []
        if pair > PAIR_MAX:
            fails.append("pair")
        if forward > FORWARD_MAX:
            fails.append("forward")
        if flip and (not settled or settle > FLIP_MAX_US):
            fails.append("settle")
        rows.append((study.name, corner, window, settle, settled, pair,
                     setters.get(f"{window}_max_pair_v", ""), forward,
                     setters.get(f"{window}_max_forward_v", "every junction reversed"),
                     figures.get(f"{window}_vout_at_change_v"), fails))
    return rows


def report(folder):
    """Markdown table of every case, window and corner, and whether all passed."""
    lines = ["| case | corner | window | settle (us) | pair (V) | set by | forward (V) | set by | "
             "VOUT at the stage 3 and 4 change (V) | misses |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    passed = True
    for study in CASES:
        for corner in CORNERS:
            try:
                rows = window_rows(study, corner, folder)
            except ReportError as error:
                lines.append(f"| {study.name} | {corner} | - | - | - | - | - | - | - | "
                             f"run failed: {error} |")
                passed = False
                continue
            for (name, _, window, settle, settled, pair, pair_by, forward, forward_by,
                 change, fails) in rows:
                settle_text = "-" if settle is None else (
                    f"{settle:.1f}" if settled else f"not within {settle:.1f}")
                change_text = "-" if change is None else f"{change:+.3f}"
                passed &= not fails
                lines.append(f"| {name} | {corner} | {window} | {settle_text} | {pair:.3f} | "
                             f"{pair_by} | {forward:.3f} | {forward_by} | {change_text} | "
                             f"{', '.join(fails) or 'none'} |")
    return "\n".join(lines), passed
