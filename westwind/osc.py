import os
import re
import subprocess
import sys
from pathlib import Path

from westwind import measure, post

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "osc.sp"
TOP = ROOT / "circuits" / "westwind_iq.spice"
COSIM = ROOT / "circuits" / "wake_sequencer_cosim.spice"
VVP = ROOT / "build" / "rtl" / "wake_sequencer.vvp"
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

TARGET_MHZ = 2.0
VTUNE_START = 0.48
# where earlier sign-off runs found 2 MHz; the search still ends within CLOSE_ENOUGH wherever it starts
CORNER_STARTS = {"tt": 0.4799, "ss_cold": 0.5908, "ff_hot": 0.3726, "ss_hot": 0.5523, "ff_cold": 0.442}
VTUNE_RANGE = (0.2, 0.9)
SLOPE_START = 14.0
SEARCH_RUNS = 3
SEARCH_STOP = "19u"
SEARCH_CYCLES = 70
FINAL_CYCLES = 260
# a fifth of the window of the function row
CLOSE_ENOUGH = 0.01
TUNE_ENDS = (("low", 0.2), ("high", 0.9))
TUNE_STOP = "50u"
MINUTES = 20

# the supply steps up by 100 mV once the amplitude has settled, or down where that would leave its range,
# and the run goes on until the loop has settled again
SUPPLY_STEP = 0.1
SUPPLY_HIGHEST = 1.32
SUPPLY_AT_US = 50
SUPPLY_RAMP_US = 1
SUPPLY_STOP = "90u"
SUPPLY_WINDOW_US = 8
SEARCH_LINES = re.compile(r"^(\* two periods from 10 us.*|meas tran (tfirst|tlast) .*|let fsearch = .*|echo \"search_mhz .*)\n", re.M)


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def prepare(folder):
    pdk = Path(environment("PDK_ROOT")) / "ihp-sg13g2"
    osdi = "\n".join(f"osdi {pdk / 'libs.tech' / 'ngspice' / 'osdi' / name}" for name in OSDI)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\n{osdi}\n")

    # vvp lowers the case of its path and opens it from the run folder, so the vvp is linked in
    if not VVP.is_file():
        raise BenchError(f"{VVP} is missing: run make rtl")
    link = folder / "wake_sequencer.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(VVP)

    cosim = COSIM.read_text().replace("$ROOT/build/rtl/wake_sequencer.vvp", "./wake_sequencer.vvp")
    top = TOP.read_text()
    include = ".include circuits/wake_sequencer_cosim.spice"
    if include not in top:
        raise BenchError(f"{TOP} no longer includes the sequencer as expected")
    (folder / "top.spice").write_text(top.replace(include, cosim))


def deck(folder, vtune, stop, cycles, searching, supply=None):
    text = DECK.read_text()
    header = "\n".join([
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        f".include {os.path.expandvars(STDCELLS)}",
        ".include top.spice",
    ])
    replacements = [
        (r"^\.include circuits/westwind_iq\.spice$", header),
        (r"^\.param vtune=\S+ clock_cycles=\S+$", f".param vtune={vtune:.6f} clock_cycles={cycles}"),
        (r"^tran 5n 46u$", f"tran 5n {stop}"),
    ]
    if supply:
        start, ramp, change = supply
        replacements.append((r"^vdda vdda 0 \{vdd\}$",
                             f"vdda vdda 0 pwl(0 {{vdd}} {start}u {{vdd}} {start + ramp}u {{vdd{change:+.3f}}})"))
    for pattern, value in replacements:
        text, count = re.subn(pattern, lambda match: value, text, flags=re.M)
        if count != 1:
            raise BenchError(f"{DECK}: expected one line matching {pattern}")

    # the in-deck frequency is only for the search; a long wake is measured from its waveforms, and at
    # the slow ends of the range its fixed window may hold too few cycles
    if not searching:
        text, count = SEARCH_LINES.subn("", text)
        if count != 5:
            raise BenchError(f"{DECK}: expected the comment and four lines of the search measurement")
    path = folder / f"osc_{stop}_{vtune:.4f}{'_supply' if supply else ''}.sp"
    path.write_text(text)
    return path


def run_deck(folder, path):
    log = path.with_suffix(".log")
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, timeout=MINUTES * 60)
    text = log.read_text()

    # ngspice reports "Error: ..." and "Error on line ...", while decks may print figures such as error_pct
    if result.returncode != 0 or re.search(r"^\s*error(?![_a-z])", text, re.M | re.I):
        raise BenchError(f"ngspice failed on {path.name}, see {log}")
    return text


def simulate(folder, vtune, stop, cycles, searching=False, supply=None):
    path = deck(folder, vtune, stop, cycles, searching, supply)
    text = run_deck(folder, path)
    log = path.with_suffix(".log")
    if not searching:
        return None
    found = re.findall(r"^search_mhz\s+(\S+)$", text, re.M)
    try:
        return float(found[-1])
    except (IndexError, ValueError):
        raise BenchError(f"{log}: no search frequency") from None


def start_point():
    return CORNER_STARTS.get(os.environ.get("SIGNOFF_CORNER", ""), VTUNE_START)


def search(folder, first=None):
    vtune, slope = start_point(), SLOPE_START
    last = None
    if first:
        last = first
        vtune = min(max(first[0] + (TARGET_MHZ - first[1]) / slope, VTUNE_RANGE[0]), VTUNE_RANGE[1])
    for _ in range(SEARCH_RUNS):
        # the clock runs only until the clamps open, which is all that frequency needs
        frequency = simulate(folder, vtune, SEARCH_STOP, SEARCH_CYCLES, searching=True)
        print(f"search: vtune {vtune:.4f} V gives {frequency:.4f} MHz", file=sys.stderr)
        if last and abs(vtune - last[0]) > 1e-4:
            slope = max((frequency - last[1]) / (vtune - last[0]), 1.0)
        last = (vtune, frequency)
        vtune = min(max(vtune + (TARGET_MHZ - frequency) / slope, VTUNE_RANGE[0]), VTUNE_RANGE[1])
        if abs(frequency / TARGET_MHZ - 1) < CLOSE_ENOUGH:
            return last[0]
    return vtune


def near_2mhz(folder, wake, frequency_of):
    """The wake at the corner's start point, and again after a search only where it missed 2 MHz."""
    vtune = start_point()
    figures = wake(vtune)
    frequency = frequency_of(figures)
    print(f"wake: vtune {vtune:.4f} V gives {frequency:.4f} MHz", file=sys.stderr)
    if abs(frequency / TARGET_MHZ - 1) >= CLOSE_ENOUGH:
        vtune = search(folder, first=(vtune, frequency))
        figures = wake(vtune)
    figures["vtune_v"] = vtune
    post.emit(figures)


def wake_at_2mhz(folder):
    def wake(vtune):
        simulate(folder, vtune, "46u", FINAL_CYCLES)
        return post.osc_figures(post.read_waveforms(folder / "osc.dat"), 1e-6)

    near_2mhz(folder, wake, lambda figures: figures["f_mhz"])


def supply_step(folder):
    vdd = float(environment("SIGNOFF_VDD"))
    change = SUPPLY_STEP if vdd + SUPPLY_STEP <= SUPPLY_HIGHEST + 1e-6 else -SUPPLY_STEP

    def wake(vtune):
        simulate(folder, vtune, SUPPLY_STOP, FINAL_CYCLES, supply=(SUPPLY_AT_US, SUPPLY_RAMP_US, change))
        table = post.read_waveforms(folder / "osc.dat")
        figures = post.supply_figures(table, SUPPLY_AT_US * 1e-6, SUPPLY_WINDOW_US * 1e-6, change)
        figures["step_mv"] = change * 1e3
        return figures

    near_2mhz(folder, wake, lambda figures: figures["f_before_mhz"])


def wake_at_low(folder):
    wake_at_ends(folder, TUNE_ENDS[:1])


def wake_at_ends(folder, ends=TUNE_ENDS):
    # one fresh wake at each end of the range, long enough for the loop to settle at every corner
    failed = []
    for prefix, vtune in ends:
        try:
            simulate(folder, vtune, TUNE_STOP, FINAL_CYCLES)
            data = folder / f"tune_{prefix}.dat"
            (folder / "osc.dat").replace(data)
            figures, problems = post.tune_figures(post.read_waveforms(data), prefix)
            post.emit(figures)
            failed.extend(f"vtune {vtune} V: {problem}" for problem in problems)
        except (BenchError, post.PostError, measure.MeasureError) as error:
            failed.append(f"vtune {vtune} V: {error}")
    if failed:
        raise BenchError("; ".join(failed))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    runs = {"osc": wake_at_2mhz, "tune": wake_at_ends, "low": wake_at_low, "supply": supply_step}
    if len(argv) != 1 or argv[0] not in runs:
        print(f"usage: python3 -m westwind.osc {{{','.join(runs)}}}", file=sys.stderr)
        return 2
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        prepare(folder)
        runs[argv[0]](folder)
    except (BenchError, post.PostError, measure.MeasureError, subprocess.TimeoutExpired, OSError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
