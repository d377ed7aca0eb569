import os
import re
import subprocess
import sys
from pathlib import Path

from westwind import measure, post
from westwind.osc import ROOT, STDCELLS, BenchError, environment, prepare, run_deck

RAMP_DECK = ROOT / "benches" / "powerup.sp"
VREF_DECK = ROOT / "benches" / "vref_first.sp"
RAMP = 100e-6
FIRST_START = 1e-6

# each case: name, the supply that rises first, and the end of the run
CASES = (("vdda_first", "vdda", "221u"), ("vddd_first", "vddd", "221u"))
VREF_FIGURES = ("vref_vdda_mv", "vref_current_ua")


def header():
    return "\n".join([
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        f".include {os.path.expandvars(STDCELLS)}",
        ".include top.spice",
    ])


def substitute(text, replacements, source):
    for pattern, value in replacements:
        text, count = re.subn(pattern, lambda match: value, text, flags=re.M)
        if count != 1:
            raise BenchError(f"{source}: expected one line matching {pattern}")
    return text


def ramp_deck(folder, name, first, stop):
    starts = {"vdda": FIRST_START, "vddd": FIRST_START + RAMP}
    if first == "vddd":
        starts = {"vdda": FIRST_START + RAMP, "vddd": FIRST_START}
    text = substitute(RAMP_DECK.read_text(), [
        (r"^\.include circuits/westwind_iq\.spice$", header()),
        (r"^\.param vdda_start=\S+ vddd_start=\S+$", f".param vdda_start={starts['vdda']:.6g} vddd_start={starts['vddd']:.6g}"),
        (r"^tran 50n 216u$", f"tran 50n {stop}"),
        (r"^wrdata powerup\.dat ", f"wrdata powerup_{name}.dat "),
    ], RAMP_DECK)
    path = folder / f"powerup_{name}.sp"
    path.write_text(text)
    return path


def vref_deck(folder):
    text = substitute(VREF_DECK.read_text(), [(r"^\.include circuits/westwind_iq\.spice$", header())], VREF_DECK)
    path = folder / "vref_first.sp"
    path.write_text(text)
    return path


def simulate(folder, path):
    return run_deck(folder, path)


def printed(text, names, source):
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)$", text, re.M)
        try:
            figures[name] = float(found[-1])
        except (IndexError, ValueError):
            raise BenchError(f"{source}: no {name}") from None
    return figures


def worst(cases):
    """Latest wake and smallest ready margin over the cases, each a dict of one case's figures."""
    wakes = [value for figures in cases for name, value in figures.items() if name.startswith("t_wake_")]
    margins = [value for figures in cases for name, value in figures.items() if name.startswith("ready_margin_")]
    if not cases or len(wakes) != len(cases) or len(margins) != len(cases):
        raise BenchError("a case gave no wake or ready figure")
    return {"t_wake_us": max(wakes), "ready_margin_us": min(margins)}


def run(folder):
    failed, cases = [], []
    for name, first, stop in CASES:
        try:
            simulate(folder, ramp_deck(folder, name, first, stop))
            table = post.read_waveforms(folder / f"powerup_{name}.dat")
            figures = post.powerup_figures(table, FIRST_START + 2 * RAMP, name)
            post.emit(figures)
            cases.append(figures)
        except (BenchError, post.PostError, measure.MeasureError, subprocess.TimeoutExpired) as error:
            failed.append(f"{name}: {error}")

    # vref before both supplies, printed without a row
    try:
        path = vref_deck(folder)
        post.emit(printed(simulate(folder, path), VREF_FIGURES, path.name))
    except (BenchError, post.PostError, subprocess.TimeoutExpired) as error:
        failed.append(f"vref_first: {error}")

    if failed:
        raise BenchError("; ".join(failed))
    post.emit(worst(cases))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m westwind.powerup", file=sys.stderr)
        return 2
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        prepare(folder)
        run(folder)
    except (BenchError, post.PostError, measure.MeasureError, OSError) as error:
        print(f"powerup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
