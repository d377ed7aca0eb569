import argparse
import os
import sys
import warnings
from pathlib import Path

import numpy as np

from westwind import measure

US = 1e-6
MV = 1e-3
MHZ = 1e6
UA = 1e-6

# hysteresis on the output crossings, so that a dead oscillator shows no cycles
NOISE_BAND = 5e-3
MIN_PEAK = 0.1
LOGIC_SWING = 0.5

SETTLED_FROM = 30 * US
SETTLED_LENGTH = 10 * US
TUNE_WINDOW = 10 * US
FINAL_WINDOW = 5 * US
# the settled amplitude is judged against the same length just before it, so a moving envelope shows
DRIFT_WINDOW = 5 * US
DRIFT_CYCLES = 4
WAKE_BAND = 0.1
PD_RELEASE = 1 * US


class PostError(Exception):
    pass


def read_waveforms(path):
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path}: no such file")
    with path.open() as stream:
        names = [name.lower() for name in stream.readline().split()]
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise PostError(f"{path}: garbled data ({error})") from None

    if not names or names[0] != "time":
        raise PostError(f"{path}: the first column must be time")
    if data.shape[0] < 4:
        raise PostError(f"{path}: too few rows")
    if data.shape[1] != len(names):
        raise PostError(f"{path}: {len(names)} names but {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise PostError(f"{path}: non-finite value in the data")

    # a repeated time point would break the spline, so the later row is kept
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise PostError(f"{path}: time runs backwards (more than one run in the file?)")
    data = data[np.append(steps > 0, True)]
    return {name: data[:, k] for k, name in enumerate(names)}


def column(table, name):
    inner = name[2:-1] if name[1:2] == "(" and name.endswith(")") else name
    for key in (name, inner, inner + "#branch"):
        if key in table:
            return table[key]
    raise PostError(f"missing column {name}")


def default_path(bench):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set and no file was given")
    return Path(folder) / f"{bench}.dat"


def drift(times, peaks, stop):
    """Drift of the envelope at the end of a run, over 5 us or four cycles, whichever is longer."""
    if times.size < 2:
        raise PostError("too few cycles to judge the drift of the envelope")
    length = max(DRIFT_WINDOW, DRIFT_CYCLES * float(np.median(np.diff(times))))
    return measure.envelope_drift(times, peaks, stop, length)


def osc_figures(table, start):
    time = column(table, "time")
    outputs = {"i": column(table, "v(outi)"), "q": column(table, "v(outq)")}
    ready = column(table, "v(ready)")
    clamp = column(table, "v(clamp)")
    current = column(table, "i(vdda)")

    settled = start + SETTLED_FROM
    if time[-1] - settled < SETTLED_LENGTH:
        raise PostError(f"data ends at {time[-1] / US:.4g} us, {(settled + SETTLED_LENGTH) / US:.4g} us needed")
    stop = time[-1]
    figures = {}

    # settled oscillation
    _, edges = measure.whole_cycles(time, outputs["i"], settled, stop, NOISE_BAND)
    figures["f_mhz"] = measure.frequency_above(time, outputs["i"], MIN_PEAK, settled, stop, NOISE_BAND) / MHZ
    peaks = {name: measure.cycle_peaks(time, signal, start, stop, NOISE_BAND) for name, signal in outputs.items()}
    final = {name: peak[times >= settled] for name, (times, peak) in peaks.items()}
    for name in outputs:
        if final[name].size < measure.MIN_CYCLES:
            raise PostError(f"too few settled cycles on out{name}")
        figures[f"amp_{name}_mv"] = np.mean(final[name]) / MV
        _, own_edges = measure.whole_cycles(time, outputs[name], settled, stop, NOISE_BAND)
        figures[f"centre_{name}_mv"] = measure.cycle_mean(time, outputs[name], own_edges) / MV
    figures["amp_min_mv"] = min(np.min(final[name]) for name in outputs) / MV
    figures["amp_max_mv"] = max(np.max(final[name]) for name in outputs) / MV
    figures["amp_drift_pct"] = max((drift(*peaks[name], stop) for name in outputs), key=abs)

    # spectrum and quadrature
    for name, signal in outputs.items():
        figures[f"thd_{name}_pct"] = measure.thd(time, signal, settled, stop, NOISE_BAND)
    figures["thd_max_pct"] = max(figures["thd_i_pct"], figures["thd_q_pct"])
    figures["phase_err_deg"] = measure.quadrature_error(time, outputs["i"], outputs["q"], settled, stop, NOISE_BAND)

    # ngspice reports i(vdda) negative while the supply delivers current, so the figure is -i(vdda)
    figures["idd_ua"] = measure.cycle_mean(time, -current, edges) / UA
    if "itune" in table:
        figures["itune_ua"] = measure.cycle_mean(time, column(table, "itune"), edges) / UA
    if "i(vref)" in table:
        figures["iref_ua"] = measure.cycle_mean(time, -column(table, "i(vref)"), edges) / UA

    # wake and release
    wake = [measure.envelope_settling(times, peak, start, settled, WAKE_BAND)[1] for times, peak in peaks.values()]
    figures["t_wake_us"] = max(wake) / US
    release = measure.logic_edge(time, clamp, False, LOGIC_SWING, start)
    figures["peak_wake_mv"] = max(measure.highest_peak(times, peak, release) for times, peak in peaks.values()) / MV
    figures["t_ready_us"] = (measure.logic_edge(time, ready, True, LOGIC_SWING, start) - start) / US
    figures["release_diff_mv"] = measure.value_before(time, outputs["i"] - outputs["q"], release) / MV
    figures["ready_margin_us"] = figures["t_ready_us"] - figures["t_wake_us"]
    return figures


def centre_offset(time, outi, outq, vcm, start, stop):
    """Mean of the two outputs less vcm, over the whole cycles of outi between start and stop."""
    _, edges = measure.whole_cycles(time, outi, start, stop, NOISE_BAND)
    centre = (outi + outq) / 2 - vcm
    return measure.cycle_mean(time, centre, edges)


def agc_figures(table, step, settle):
    time = column(table, "time")
    outi = column(table, "v(outi)")
    outq = column(table, "v(outq)")
    vcm = column(table, "v(vcm)")
    if time[0] > step - settle or time[-1] < step + 2 * settle:
        raise PostError(f"data must span {(step - settle) / US:.4g} to {(step + 2 * settle) / US:.4g} us")

    # envelope as the mean of both outputs, cycle by cycle on the outi cycle times
    times_i, peaks_i = measure.cycle_peaks(time, outi, hysteresis=NOISE_BAND)
    times_q, peaks_q = measure.cycle_peaks(time, outq, hysteresis=NOISE_BAND)
    inside = (times_i >= times_q[0]) & (times_i <= times_q[-1])
    times = times_i[inside]
    envelope = (peaks_i[inside] + np.interp(times, times_q, peaks_q)) / 2

    before, after, overshoot = measure.step_overshoot(times, envelope, step, settle)
    figures = {"overshoot_pct": overshoot, "amp_before_mv": before / MV, "amp_after_mv": after / MV}
    figures["centre_before_mv"] = centre_offset(time, outi, outq, vcm, step - settle, step) / MV
    figures["centre_after_mv"] = centre_offset(time, outi, outq, vcm, time[-1] - settle, time[-1]) / MV
    return figures


def step_figures(table, steps, names, final):
    """Lowest cycle peak and settling time after each step of the stimulus, each step judged up to the next."""
    time = column(table, "time")
    outputs = [column(table, "v(outi)"), column(table, "v(outq)")]
    if len(steps) != len(names) or not steps or any(b <= a for a, b in zip(steps, steps[1:])):
        raise PostError("steps must be given in order, one name each")
    ends = [*steps[1:], time[-1]]
    if time[0] > steps[0] or ends[-1] - steps[-1] < 2 * final:
        raise PostError(f"data must run from before {steps[0] / US:.4g} us to {(steps[-1] + 2 * final) / US:.4g} us")

    figures = {}
    for name, start, stop in zip(names, steps, ends):
        if stop - start < 2 * final:
            raise PostError(f"{name}: the segment is shorter than twice the final window")
        lowest, settle = [], []
        for signal in outputs:
            times, peaks = measure.cycle_peaks(time, signal, start, stop, NOISE_BAND)
            lowest.append(np.min(peaks))
            settle.append(measure.envelope_settling(times, peaks, start, stop - final, WAKE_BAND)[1])
        figures[f"{name}_min_peak_mv"] = min(lowest) / MV
        figures[f"{name}_settle_us"] = max(settle) / US
    return figures


def supply_figures(table, step, window, change):
    """Frequency pushing and the change of the settled amplitude across a step of the analog supply."""
    time = column(table, "time")
    outputs = [column(table, "v(outi)"), column(table, "v(outq)")]
    if change == 0:
        raise PostError("the supply step must not be zero")
    if time[0] > step - window or time[-1] - step < 2 * window:
        raise PostError(f"data must span {(step - window) / US:.4g} to {(step + 2 * window) / US:.4g} us")

    spans = {"before": (step - window, step), "after": (time[-1] - window, time[-1])}
    amplitude, rate = {}, {}
    for name, (start, stop) in spans.items():
        amplitude[name] = np.mean([np.mean(measure.cycle_peaks(time, signal, start, stop, NOISE_BAND)[1])
                                   for signal in outputs])
        rate[name] = measure.frequency_above(time, outputs[0], MIN_PEAK, start, stop, NOISE_BAND)
    return {
        "f_before_mhz": rate["before"] / MHZ,
        "pushing_pct_per_v": (rate["after"] / rate["before"] - 1) * 100 / change,
        "amp_before_mv": amplitude["before"] / MV,
        "amp_after_mv": amplitude["after"] / MV,
        "amp_change_pct": (amplitude["after"] / amplitude["before"] - 1) * 100,
    }


def release_current(table, name, release, final_window=FINAL_WINDOW):
    """Current at the clamp release against its mean over the last final_window, in percent less 100."""
    time = column(table, "time")
    current = column(table, name)
    if release <= time[0] or release >= time[-1] - final_window:
        raise PostError("the release must fall inside the data, before the final window")
    settled = measure.time_mean(time, current, time[-1] - final_window, time[-1])
    if not settled > 0:
        raise PostError(f"{name}: no settled current")
    return (np.interp(release, time, current) / settled - 1) * 100


def tune_figures(table, prefix):
    """Figures of one wake at a fixed vtune, and the reasons of those that could not be taken."""
    time = column(table, "time")
    outputs = {"i": column(table, "v(outi)"), "q": column(table, "v(outq)")}
    stop = time[-1]
    start = stop - TUNE_WINDOW
    if time[0] > start:
        raise PostError(f"data must span at least {TUNE_WINDOW / US:.4g} us")

    tag = f"_{prefix}" if prefix else ""
    figures, problems = {}, []
    peaks = {name: measure.cycle_peaks(time, signal, start, stop, NOISE_BAND) for name, signal in outputs.items()}
    for name in outputs:
        figures[f"amp{tag}_{name}_mv"] = np.mean(peaks[name][1]) / MV
    figures[f"amp{tag}_min_mv"] = min(np.min(peak) for _, peak in peaks.values()) / MV
    figures[f"amp{tag}_max_mv"] = max(np.max(peak) for _, peak in peaks.values()) / MV
    whole = {name: measure.cycle_peaks(time, signal, hysteresis=NOISE_BAND) for name, signal in outputs.items()}
    figures[f"amp_drift{tag}_pct"] = max((drift(times, peak, stop) for times, peak in whole.values()), key=abs)
    try:
        figures[f"f{tag}_mhz"] = measure.frequency_above(time, outputs["i"], MIN_PEAK, start, stop, NOISE_BAND) / MHZ
    except measure.MeasureError as error:
        problems.append(f"f{tag}_mhz: {error}")

    # wake and ready, where the run holds them
    if "v(ready)" in table:
        try:
            ready = column(table, "v(ready)")
            whole = [measure.cycle_peaks(time, signal, hysteresis=NOISE_BAND) for signal in outputs.values()]
            wake = max(measure.envelope_settling(times, peak, PD_RELEASE, start, WAKE_BAND)[1] for times, peak in whole)
            figures[f"t_wake{tag}_us"] = wake / US
            t_ready = measure.logic_edge(time, ready, True, LOGIC_SWING, PD_RELEASE) - PD_RELEASE
            figures[f"ready_margin{tag}_us"] = (t_ready - wake) / US
        except (measure.MeasureError, PostError) as error:
            problems.append(f"wake{tag}: {error}")
    if "itune" in table:
        try:
            release = clamp_release(time, column(table, "v(clamp)"))
            figures[f"itune_release{tag}_pct"] = release_current(table, "itune", release)
        except (measure.MeasureError, PostError) as error:
            problems.append(f"itune_release{tag}_pct: {error}")
    return figures, problems


def clamp_release(time, clamp):
    """Time of the last falling edge of clamp, which rises with vdda before it opens."""
    level = 0.5 * np.max(clamp)
    falls = measure.rising_crossings(time, -clamp, -level)
    if level < LOGIC_SWING / 2 or falls.size == 0 or clamp[-1] > level:
        raise PostError("the clamps never open")
    return falls[-1]


def powerup_figures(table, ramp_end, tag):
    """Wake and ready after both supplies have risen, both measured from the end of the second ramp."""
    time = column(table, "time")
    outputs = {"i": column(table, "v(outi)"), "q": column(table, "v(outq)")}
    ready = column(table, "v(ready)")
    clamp = column(table, "v(clamp)")
    vdda = column(table, "v(vdda)")
    stop = time[-1]
    final_from = stop - FINAL_WINDOW
    if final_from < ramp_end:
        raise PostError(f"data ends at {stop / US:.4g} us, {(ramp_end + FINAL_WINDOW) / US:.4g} us needed")

    release = clamp_release(time, clamp)
    settled, finals = [], []
    for signal in outputs.values():
        times, peaks = measure.cycle_peaks(time, signal, release, stop, NOISE_BAND)
        final, after = measure.envelope_settling(times, peaks, 0.0, final_from, WAKE_BAND)
        settled.append(after)
        finals.append(final)
    t_settled = max(settled)
    t_ready = measure.logic_edge(time, ready, True, LOGIC_SWING)

    # negative wake times mean that the amplitude settled before the second supply reached its end
    return {
        f"t_wake_{tag}_us": (t_settled - ramp_end) / US,
        f"ready_margin_{tag}_us": (t_ready - t_settled) / US,
        f"t_release_{tag}_us": (release - ramp_end) / US,
        f"release_vdda_{tag}_v": float(np.interp(release, time, vdda)),
        f"amp_{tag}_mv": np.mean(finals) / MV,
    }


def emit(figures):
    bad = [name for name, value in figures.items() if not np.isfinite(value)]
    if bad:
        raise PostError(f"non-finite figure {', '.join(bad)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_osc(arguments):
    path = arguments.path or default_path("osc")
    emit(osc_figures(read_waveforms(path), arguments.start_us * US))


def run_agc(arguments):
    path = arguments.path or default_path("agc")
    emit(agc_figures(read_waveforms(path), arguments.step_us * US, arguments.settle_us * US))


def run_steps(arguments):
    path = arguments.path or default_path(arguments.bench)
    steps = [value * US for value in arguments.step_us]
    emit(step_figures(read_waveforms(path), steps, arguments.name, arguments.final_us * US))


def run_tune(arguments):
    prefixes = arguments.prefix or [""]
    if arguments.paths and len(arguments.paths) != len(prefixes):
        raise PostError(f"{len(prefixes)} prefixes but {len(arguments.paths)} files")
    paths = arguments.paths or [default_path(f"tune_{prefix}" if prefix else "tune") for prefix in prefixes]

    # each set stands alone, so a failed run does not hide the figures of the other
    failed = []
    for prefix, path in zip(prefixes, paths):
        try:
            figures, problems = tune_figures(read_waveforms(path), prefix)
            emit(figures)
            failed.extend(f"{path}: {problem}" for problem in problems)
        except (PostError, measure.MeasureError) as error:
            failed.append(f"{path}: {error}")
    if failed:
        raise PostError("; ".join(failed))


def parser():
    top = argparse.ArgumentParser(prog="python3 -m westwind.post")
    benches = top.add_subparsers(dest="bench", required=True)

    osc = benches.add_parser("osc")
    osc.add_argument("path", nargs="?")
    osc.add_argument("--start-us", "--start", dest="start_us", type=float, default=0.0)
    osc.set_defaults(run=run_osc)

    agc = benches.add_parser("agc")
    agc.add_argument("path", nargs="?")
    agc.add_argument("--step-us", type=float, default=30.0)
    agc.add_argument("--settle-us", type=float, default=5.0)
    agc.set_defaults(run=run_agc)

    steps = benches.add_parser("vtune_step")
    steps.add_argument("path", nargs="?")
    steps.add_argument("--step-us", type=float, action="append", required=True)
    steps.add_argument("--name", action="append", required=True)
    steps.add_argument("--final-us", type=float, default=5.0)
    steps.set_defaults(run=run_steps)

    tune = benches.add_parser("tune")
    tune.add_argument("paths", nargs="*")
    tune.add_argument("--prefix", action="append")
    tune.set_defaults(run=run_tune)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except (PostError, measure.MeasureError, OSError) as error:
        print(f"post {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
