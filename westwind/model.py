import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, curve_fit

from westwind import measure, osc, post

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "benches" / "model_blocks.sp"
DETECTOR = ROOT / "benches" / "detector.sp"
SOURCE = ROOT / "model" / "westwind_iq.va"

FIT_HZ = 2e6
TARGET_MHZ = 2.0
SWEEP = (0.0, 0.2, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.7, 0.9, 1.2)
# the linear range is fitted at each knot and interpolated between them
LIN_KNOTS = (0.2, 0.35, 0.45, 0.55, 0.7, 0.9)
VAGC_SWEEP = (-0.06, 0.1, 0.01)
DC_STEER = 0.01
AGC_OFFSET = 0.017
DC_SPAN = 0.24
TUNE_ENDS = (0.2, 0.9)
# settled transistor wakes, the last 10 us of a 36 us run, the clock stopped after READY
TRANSISTOR_STOP = "36u"
TRANSISTOR_CYCLES = 260
TRANSISTOR_WINDOW = (26e-6, 36e-6)
# half the window of the function row, whose limits define a 2 MHz wake
CLOSE_ENOUGH = 0.025
FIT_TOLERANCE = 0.02
LIN_BOUNDS = (0.05, 5.0)
MODEL_MIN_PEAK = 0.1
MODEL_STOP = 60e-6
MODEL_STEP = 2e-9
MODEL_WINDOW = (45e-6, 60e-6)


class ModelError(Exception):
    pass


def run_ngspice(folder, name, text):
    deck = folder / name
    deck.write_text(text)
    return osc.run_deck(folder, deck)


def header():
    return "\n".join([
        f".include {osc.environment('SIGNOFF_HEADER')}",
        f".include {osc.environment('SIGNOFF_NETLIST')}",
    ])


def control_list(values):
    return "( " + " ".join(f"{value:.5g}" for value in values) + " )"


def block_deck(sweep, fit_point, vagc_steps, dc_points):
    text = BLOCKS.read_text()
    settings = {
        "vtune_list": control_list(sweep),
        "vtune_fit_v": f"{fit_point:.5f}",
        "dc_list": control_list(dc_points),
        "vagc_low": f"{vagc_steps[0]:g}",
        "vagc_high": f"{vagc_steps[1]:g}",
        "vagc_step": f"{vagc_steps[2]:g}",
        "agc_offset": f"{AGC_OFFSET}",
        "fit_hz": f"{FIT_HZ:g}",
    }
    for name, value in settings.items():
        text, count = re.subn(rf"^set {name} = .*$", f"set {name} = {value}", text, flags=re.M)
        if count != 1:
            raise ModelError(f"{BLOCKS}: expected one 'set {name}' line")
    text, count = re.subn(r"^\.param vtune_fit=\S+$", lambda match: header() + f"\n.param vtune_fit={fit_point:.5f}",
                          text, flags=re.M)
    if count != 1:
        raise ModelError(f"{BLOCKS}: expected one '.param vtune_fit' line")
    return text


def parse_rows(output, tag, width):
    rows = {}
    for line in output.splitlines():
        fields = line.strip().strip('"').split()
        if fields[:1] != [tag]:
            continue
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise ModelError(f"unparsed line: {line.strip()}") from None
        if len(values) != width + 1 or not all(math.isfinite(value) for value in values):
            raise ModelError(f"unparsed line: {line.strip()}")
        rows[values[0]] = values[1:]
    if not rows:
        raise ModelError(f"no '{tag}' lines in the block run")
    return rows


def read_blocks(output, folder, dc_points):
    from_q = parse_rows(output, "from_q", 4)
    from_i = parse_rows(output, "from_i", 4)
    if sorted(from_q) != sorted(from_i):
        raise ModelError("the two ac passes cover different vtune points")
    points = {}
    omega = 2 * math.pi * FIT_HZ
    for vtune in sorted(from_q):
        q_re, q_im, qq_re, qq_im = from_q[vtune]
        i_re, i_im, ii_re, ii_im = from_i[vtune]
        gm_i = -complex(q_re, q_im)
        gm_q = complex(i_re, i_im)
        points[vtune] = {
            "gm_i": abs(gm_i), "gm_q": abs(gm_q),
            "phase_i": -math.atan2(gm_i.imag, gm_i.real), "phase_q": -math.atan2(gm_q.imag, gm_q.real),
            "c_i": ii_im / omega, "c_q": qq_im / omega,
            "g_i": ii_re, "g_q": qq_re,
        }
    regen = steering(output, folder)
    levels = parse_rows(output, "levels", 3)
    iregen = parse_rows(output, "iregen", 1)

    sweeps = np.loadtxt(folder / "model_dc.dat", ndmin=2)
    count = 2 * len(dc_points)
    if sweeps.shape[1] != 3 or sweeps.shape[0] % count:
        raise ModelError("model_dc.dat does not hold two half sweeps a point")
    length = sweeps.shape[0] // count
    dc = {}
    for k, vtune in enumerate(dc_points):
        both = sweeps[2 * k * length:2 * (k + 1) * length, 1:]
        dc[vtune] = both[np.argsort(both[:, 0], kind="stable")]
    return points, regen, levels, iregen, dc


def steering(output, folder):
    # dc shape of the net node conductance against vagc, set to the ac level at the vagc of balance
    balance = parse_rows(output, "regen_ac", 2)
    if len(balance) != 1:
        raise ModelError("expected one ac point of the node conductance")
    offset, (level, _) = next(iter(balance.items()))
    sweeps = np.loadtxt(folder / "model_regen.dat", ndmin=2)
    if sweeps.shape[1] != 3 or sweeps.shape[0] % 2 or sweeps.shape[0] < 8:
        raise ModelError("model_regen.dat does not hold two equal sweeps of vagc")
    half = sweeps.shape[0] // 2
    steps = sweeps[:half, 1]
    if not np.allclose(steps, sweeps[half:, 1], atol=1e-6):
        raise ModelError("the two sweeps of vagc do not match")
    conductance = (sweeps[:half, 2] - sweeps[half:, 2]) / DC_STEER
    conductance += level - np.interp(offset, steps, conductance)
    return {float(step): [float(value), 0.0] for step, value in zip(steps, conductance)}


def soft_bound(vtune, v_on, v_soft, v_top, order):
    soft = v_soft * np.logaddexp(0, (np.asarray(vtune) - v_on) / v_soft)
    return soft / (1 + (soft / v_top) ** order) ** (1 / order)


def gm_curve(vtune, gm_pedestal, gm_slope, v_on, v_soft, v_top, order):
    return gm_pedestal + gm_slope * soft_bound(vtune, v_on, v_soft, v_top, order)


def fit_gm(vtunes, gms, weights):
    start = [min(gms), 5 * (max(gms) - min(gms)), 0.38, 0.03, 0.3, 4.0]
    bounds = ([0, 0, 0, 1e-3, 0.02, 0.5], [1e-3, 1e-2, 1.2, 0.3, 1.5, 20])
    values, _ = curve_fit(gm_curve, vtunes, gms, p0=start, sigma=np.asarray(gms) / np.asarray(weights),
                          bounds=bounds, maxfev=20000)
    return dict(zip(("gm_pedestal", "gm_slope", "v_on", "v_soft", "v_top", "bound_order"), values))


def fit_linear_range(sweep):
    sweep = sweep[np.argsort(sweep[:, 0], kind="stable")]
    shift, current = sweep[:, 0], sweep[:, 1]
    inside = np.abs(shift) <= DC_SPAN + 1e-9
    if np.count_nonzero(inside) < 7:
        raise ModelError("too few points in a large-signal sweep")
    shift, current = shift[inside], current[inside]
    current = current - np.interp(0.0, shift, current)
    near = np.abs(shift) < 0.05
    rough = np.polyfit(shift[near], current[near], 1)[0]
    if rough <= 0:
        raise ModelError("the integrator does not push current into outi as outq rises")

    # fitted in volts, current over the rough slope, so that the solver's tolerances fit the data
    shape = lambda x, scale, v_lin: scale * v_lin * np.tanh(x / v_lin)
    (scale, v_lin), _ = curve_fit(shape, shift, current / rough, p0=[1.0, 0.5],
                                  bounds=([0.1, LIN_BOUNDS[0]], [10.0, LIN_BOUNDS[1]]))
    if not LIN_BOUNDS[0] * 1.01 < v_lin < LIN_BOUNDS[1] * 0.99:
        raise ModelError(f"the linear range fit ran to its bound ({v_lin:.3g} V)")
    return rough * scale, v_lin


def steer_curve(step, g_mid, g_half, v_centre, v_width):
    return g_mid - g_half * np.tanh((step - v_centre) / v_width)


def fit_steering(regen):
    steps = np.array(sorted(regen))
    conductance = np.array([regen[step][0] for step in steps])
    start = [np.mean(conductance), (conductance[0] - conductance[-1]) / 2, 0.0, 0.05]
    values, _ = curve_fit(steer_curve, steps, conductance, p0=start, maxfev=20000)
    return dict(zip(("g_mid", "g_half", "v_centre", "v_width"), values))


def describing_ratio(amplitude, v_lin):
    angle = np.linspace(0, 2 * np.pi, 721)[:-1]
    return 2 * np.mean(v_lin * np.tanh(amplitude * np.sin(angle) / v_lin) * np.sin(angle)) / amplitude


def knot_names(prefix):
    return [f"{prefix}_{k + 1}" for k in range(len(LIN_KNOTS))]


def linear_range(vtune, parameters):
    knots = [parameters[name] for name in knot_names("lin_vtune")]
    ranges = [parameters[name] for name in knot_names("lin_range")]
    return float(np.interp(vtune, knots, ranges))


def predicted_mhz(vtune, parameters):
    gm = gm_curve(vtune, *(parameters[name] for name in
                           ("gm_pedestal", "gm_slope", "v_on", "v_soft", "v_top", "bound_order")))
    v_lin = linear_range(vtune, parameters)
    gm = gm * describing_ratio(parameters["amp_ref"], v_lin)
    capacitance = math.sqrt(parameters["c_i"] * parameters["c_q"])
    lag = 2 * math.pi * FIT_HZ * 0.5 * (parameters["tau_i"] + parameters["tau_q"])
    return gm * math.cos(lag) / (2 * math.pi * capacitance) / 1e6


def vtune_for(parameters, target=TARGET_MHZ):
    low, high = osc.VTUNE_RANGE
    if not predicted_mhz(low, parameters) < target < predicted_mhz(high, parameters):
        raise ModelError(f"the fitted curve does not cross {target} MHz between {low} and {high} V")
    return brentq(lambda vtune: predicted_mhz(vtune, parameters) - target, low, high, xtol=1e-5)


def characterise(folder):
    # tuning sweep
    for name in ("model_dc.dat", "model_regen.dat"):
        (folder / name).unlink(missing_ok=True)
    output = run_ngspice(folder, "blocks_sweep.sp", block_deck(SWEEP, SWEEP[0], VAGC_SWEEP, LIN_KNOTS))
    sweep, _, _, _, dc_knots = read_blocks(output, folder, LIN_KNOTS)
    vtunes = sorted(sweep)
    gms = [math.sqrt(sweep[v]["gm_i"] * sweep[v]["gm_q"]) for v in vtunes]
    first = fit_gm(vtunes, gms, np.ones(len(vtunes)))
    knots = dict(zip(knot_names("lin_vtune"), LIN_KNOTS))
    knots.update(zip(knot_names("lin_range"), (fit_linear_range(dc_knots[v])[1] for v in LIN_KNOTS)))
    rough = dict(first, **knots, amp_ref=1e-3, tau_i=0.0, tau_q=0.0,
                 c_i=sweep[vtunes[0]]["c_i"], c_q=sweep[vtunes[0]]["c_q"])
    fit_point = vtune_for(rough)

    # the fit point in detail
    for name in ("model_dc.dat", "model_regen.dat"):
        (folder / name).unlink(missing_ok=True)
    output = run_ngspice(folder, "blocks_point.sp", block_deck([fit_point], fit_point, VAGC_SWEEP, [fit_point]))
    point, regen, levels, iregen, _ = read_blocks(output, folder, [fit_point])
    here = point[min(point, key=lambda vtune: abs(vtune - fit_point))]
    weights = np.ones(len(vtunes) + 1)
    weights[-1] = 5.0
    gm_here = math.sqrt(here["gm_i"] * here["gm_q"])
    parameters = fit_gm(vtunes + [fit_point], gms + [gm_here], weights)
    fitted = gm_curve(fit_point, *(parameters[name] for name in
                                   ("gm_pedestal", "gm_slope", "v_on", "v_soft", "v_top", "bound_order")))
    if abs(fitted / gm_here - 1) > FIT_TOLERANCE:
        raise ModelError(f"the gm fit is {(fitted / gm_here - 1) * 100:+.2f}% off at the fit point")


    omega = 2 * math.pi * FIT_HZ
    preset, centre, clamp_level = levels[min(levels, key=lambda vtune: abs(vtune - fit_point))]
    parameters.update({
        "gm_ratio": here["gm_i"] / here["gm_q"],
        **knots, "gm_fit": gm_here,
        "c_i": here["c_i"], "c_q": here["c_q"],
        "tau_i": math.tan(here["phase_i"]) / omega, "tau_q": math.tan(here["phase_q"]) / omega,
        "vcm": centre, "amp_clamp": clamp_level, "vagc_preset": preset,
        "fit_vtune": fit_point, "iregen": iregen[min(iregen, key=lambda vtune: abs(vtune - fit_point))][0],
    })
    parameters.update(fit_steering(regen))
    return parameters


def detector_gains(folder, parameters):
    text = DETECTOR.read_text()
    text, count = re.subn(r"^\.param fdet=\S+ itune=\S+$",
                          lambda match: header() + f"\n.param fdet={FIT_HZ:g} itune={parameters['iregen']:.6g}",
                          text, flags=re.M)
    if count != 1:
        raise ModelError(f"{DETECTOR}: expected one '.param fdet= itune=' line")
    output = run_ngspice(folder, "detector.sp", text)
    figures = {}
    for name in ("error_pct", "detector_gain", "agc_gm_us", "agc_zero_kohm", "agc_cap_pf"):
        found = re.findall(rf"^{name} = (\S+)$", output, re.M)
        try:
            figures[name] = float(found[-1])
        except (IndexError, ValueError):
            raise ModelError(f"the detector run printed no {name}") from None
    if figures["detector_gain"] <= 0 or figures["agc_gm_us"] <= 0:
        raise ModelError("the detector or the agc amplifier has the wrong sign")
    parameters.update({
        "amp_ref": 0.2 * (1 + figures["error_pct"] / 100),
        "det_gain": figures["detector_gain"],
        "agc_gm": figures["agc_gm_us"] * 1e-6,
        "r_zero": figures["agc_zero_kohm"] * 1e3,
        "c_agc": figures["agc_cap_pf"] * 1e-12,
    })


MODEL_PARAMETERS = ("gm_pedestal", "gm_slope", "v_on", "v_soft", "v_top", "bound_order", "gm_ratio",
                    *knot_names("lin_vtune"), *knot_names("lin_range"), "gm_fit", "c_i", "c_q", "tau_i", "tau_q",
                    "g_mid", "g_half", "v_centre", "v_width", "vcm", "amp_ref", "det_gain", "agc_gm",
                    "r_zero", "c_agc", "amp_clamp", "vagc_preset")


def model_card(parameters):
    values = " ".join(f"{name}={parameters[name]:.6g}" for name in MODEL_PARAMETERS)
    return f".model westwind westwind_iq {values}"


def compile_model(folder):
    osdi = folder / "westwind_iq.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise ModelError(f"openvaf failed on {SOURCE}: {result.stdout}{result.stderr}")
    return osdi


def model_deck(parameters, vtunes, stop):
    lines = ["westwind-iq model run", model_card(parameters),
             "vclamp clamp 0 pwl(0 1.2 2u 1.2 2.01u 0)"]
    for k, vtune in enumerate(vtunes):
        lines.append(f"vt{k} vtune{k} 0 {vtune:.6f}")
        lines.append(f"n{k} outi{k} outq{k} vtune{k} clamp westwind")
    saved = " ".join(f"v(outi{k}) v(outq{k})" for k in range(len(vtunes)))
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {MODEL_STEP:g} {stop:g} 0 {MODEL_STEP:g} uic", f"wrdata model.dat {saved}", ".endc", ".end", ""]
    return "\n".join(lines)


def run_model(folder, parameters, vtunes, stop=MODEL_STOP, window=MODEL_WINDOW):
    run_ngspice(folder, "model_run.sp", model_deck(parameters, vtunes, stop))
    table = post.read_waveforms(folder / "model.dat")
    time = post.column(table, "time")
    results = []
    for k in range(len(vtunes)):
        outi = post.column(table, f"v(outi{k})")
        frequency = measure.frequency_above(time, outi, MODEL_MIN_PEAK, *window)
        _, peaks = measure.cycle_peaks(time, outi, *window)
        results.append((frequency / 1e6, float(np.mean(peaks))))
    return results


def transistor_mhz(folder, vtune):
    osc.simulate(folder, vtune, TRANSISTOR_STOP, TRANSISTOR_CYCLES)
    data = folder / f"transistor_{vtune:.4f}.dat"
    (folder / "osc.dat").replace(data)
    table = post.read_waveforms(data)
    time, outi = post.column(table, "time"), post.column(table, "v(outi)")
    return measure.frequency_above(time, outi, 0.1, *TRANSISTOR_WINDOW) / 1e6


def figures(parameters):
    return {
        "fit_vtune_v": parameters["fit_vtune"],
        "gm_pedestal_us": parameters["gm_pedestal"] * 1e6,
        "gm_slope_us_per_v": parameters["gm_slope"] * 1e6,
        "v_on_v": parameters["v_on"],
        "v_soft_mv": parameters["v_soft"] * 1e3,
        "v_top_v": parameters["v_top"],
        "bound_order": parameters["bound_order"],
        "gm_fit_us": parameters["gm_fit"] * 1e6,
        "gm_ratio": parameters["gm_ratio"],
        "v_lin_low_v": parameters["lin_range_1"],
        "v_lin_fit_v": linear_range(parameters["fit_vtune"], parameters),
        "v_lin_high_v": parameters[f"lin_range_{len(LIN_KNOTS)}"],
        "c_i_pf": parameters["c_i"] * 1e12,
        "c_q_pf": parameters["c_q"] * 1e12,
        "phase_i_deg": math.degrees(math.atan(2 * math.pi * FIT_HZ * parameters["tau_i"])),
        "phase_q_deg": math.degrees(math.atan(2 * math.pi * FIT_HZ * parameters["tau_q"])),
        "g_mid_us": parameters["g_mid"] * 1e6,
        "g_half_us": parameters["g_half"] * 1e6,
        "v_centre_mv": parameters["v_centre"] * 1e3,
        "v_width_mv": parameters["v_width"] * 1e3,
        "amp_ref_mv": parameters["amp_ref"] * 1e3,
        "det_gain": parameters["det_gain"],
        "agc_gm_us": parameters["agc_gm"] * 1e6,
        "r_zero_kohm": parameters["r_zero"] / 1e3,
        "c_agc_pf": parameters["c_agc"] * 1e12,
    }


def agreement(folder):
    parameters = characterise(folder)
    detector_gains(folder, parameters)
    (folder / "model_card.spice").write_text(model_card(parameters) + "\n")
    post.emit(figures(parameters))

    # transistors near 2 MHz, one correction along the model's slope
    vtune = vtune_for(parameters)
    measured = transistor_mhz(folder, vtune)
    print(f"model: transistors give {measured:.4f} MHz at vtune {vtune:.4f} V", file=sys.stderr)
    if abs(measured / TARGET_MHZ - 1) > CLOSE_ENOUGH:
        step = 2e-3
        slope = (predicted_mhz(vtune + step, parameters) - predicted_mhz(vtune - step, parameters)) / (2 * step)
        vtune = min(max(vtune + (TARGET_MHZ - measured) / slope, osc.VTUNE_RANGE[0]), osc.VTUNE_RANGE[1])
        measured = transistor_mhz(folder, vtune)
        print(f"model: transistors give {measured:.4f} MHz at vtune {vtune:.4f} V", file=sys.stderr)

    # transistors and model at the ends of the range
    ends = [transistor_mhz(folder, end) for end in TUNE_ENDS]
    (at_point, amplitude), (low, _), (high, _) = run_model(folder, parameters, [vtune, *TUNE_ENDS])
    post.emit({
        "vtune_v": vtune,
        "f_transistor_mhz": measured,
        "f_model_mhz": at_point,
        "amp_model_mv": amplitude * 1e3,
        "f_err_pct": (at_point / measured - 1) * 100,
        "f_low_mhz": low,
        "f_high_mhz": high,
        "f_transistor_low_mhz": ends[0],
        "f_transistor_high_mhz": ends[1],
        "f_err_low_pct": (low / ends[0] - 1) * 100,
        "f_err_high_pct": (high / ends[1] - 1) * 100,
    })


def tuning_range(folder):
    parameters = characterise(folder)
    detector_gains(folder, parameters)
    (low, _), (high, _) = run_model(folder, parameters, list(TUNE_ENDS))
    post.emit({"f_low_mhz": low, "f_high_mhz": high})


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    runs = {(): agreement, ("range",): tuning_range}
    if tuple(argv) not in runs:
        print("usage: python3 -m westwind.model [range]", file=sys.stderr)
        return 2
    try:
        folder = Path(osc.environment("SIGNOFF_DIR"))
        osc.prepare(folder)
        osdi = compile_model(folder)
        with (folder / ".spiceinit").open("a") as stream:
            stream.write(f"osdi {osdi}\n")
        runs[tuple(argv)](folder)
    except (ModelError, osc.BenchError, post.PostError, measure.MeasureError, subprocess.TimeoutExpired,
            OSError, ValueError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
