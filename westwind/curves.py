import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from westwind import datasheet, measure, model, osc, post

CURVE = np.round(np.arange(0.0, 1.2001, 0.05), 3)
TRANSISTOR_POINTS = (0.2, 0.3, 0.6, 0.75, 0.9)
SPECTRUM_STOP = 1.2e-3
SPECTRUM_FROM = 0.2e-3
SPECTRUM_STEP = 2e-9
HARMONICS = range(1, 8)
WORKERS = 3
FLOOR_DBC = -150
BEGIN = ".. figures written by make curves from here"
END = ".. end of the figures written by make curves"


class CurvesError(Exception):
    pass


def read_run(folder):
    card = (folder / "model_card.spice").read_text().strip()
    log = (folder / "command.log").read_text()
    figures = {}
    for name in ("vtune_v", "f_transistor_mhz", "f_model_mhz", "f_err_pct"):
        found = re.findall(rf"^{name} = (\S+)$", log, re.M)
        if not found:
            raise CurvesError(f"{folder / 'command.log'}: no {name}")
        figures[name] = float(found[-1])
    return card, figures


def model_run(folder, name, card, vtunes, stop, step, saved_from=0.0):
    lines = [f"westwind-iq model {name}", card, "vclamp clamp 0 pwl(0 1.2 2u 1.2 2.01u 0)"]
    for k, vtune in enumerate(vtunes):
        lines += [f"vt{k} vtune{k} 0 {vtune:.6f}", f"n{k} outi{k} outq{k} vtune{k} clamp westwind"]
    saved = " ".join(f"v(outi{k})" for k in range(len(vtunes)))
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:g} {stop:g} {saved_from:g} {step:g} uic", f"wrdata {name}.dat {saved}",
              ".endc", ".end", ""]
    model.run_ngspice(folder, f"{name}.sp", "\n".join(lines))
    return post.read_waveforms(folder / f"{name}.dat")


def tuning_curve(folder, card):
    table = model_run(folder, "model_curve", card, CURVE, model.MODEL_STOP, model.MODEL_STEP)
    time = post.column(table, "time")
    curve = []
    for k, vtune in enumerate(CURVE):
        outi = post.column(table, f"v(outi{k})")
        frequency = measure.frequency(time, outi, *model.MODEL_WINDOW) / 1e6
        _, peaks = measure.cycle_peaks(time, outi, *model.MODEL_WINDOW)
        curve.append((float(vtune), frequency, float(np.mean(peaks)) * 1e3))
    return curve


def spectrum(folder, card, vtune):
    table = model_run(folder, "model_spectrum", card, [vtune], SPECTRUM_STOP, SPECTRUM_STEP, SPECTRUM_FROM)
    time, outi = post.column(table, "time"), post.column(table, "v(outi0)")
    level, edges = measure.whole_cycles(time, outi, SPECTRUM_FROM, SPECTRUM_STOP)
    phasors = measure.harmonic_phasors(time, outi - level, edges, list(HARMONICS))
    magnitudes = np.abs(phasors)
    levels_dbc = 20 * np.log10(np.maximum(magnitudes / magnitudes[0], 1e-15))
    thd = np.sqrt(np.sum(magnitudes[1:] ** 2)) / magnitudes[0] * 100
    frequency = (edges.size - 1) / (edges[-1] - edges[0]) / 1e6

    # windowed spectrum of the same whole cycles for the plot
    span = (time >= edges[0]) & (time <= edges[-1])
    uniform = np.linspace(edges[0], edges[-1], 2 ** 18, endpoint=False)
    samples = np.interp(uniform, time[span], outi[span]) - level
    window = np.blackman(samples.size)
    density = np.abs(np.fft.rfft(samples * window)) / np.sum(window) * 2
    bins = np.fft.rfftfreq(samples.size, uniform[1] - uniform[0])
    return frequency, levels_dbc, thd, edges.size - 1, np.column_stack([bins, density])


def transistor_points(folder):
    def one(vtune):
        point = folder / f"curve_{vtune:.2f}"
        point.mkdir(exist_ok=True)
        osc.prepare(point)
        return vtune, model.transistor_mhz(point, vtune)

    os.environ["SIGNOFF_HEADER"] = str(folder / "header.spice")
    os.environ["SIGNOFF_NETLIST"] = str(folder / "cells.spice")
    with ThreadPoolExecutor(WORKERS) as pool:
        return sorted(pool.map(one, TRANSISTOR_POINTS))


def rst_body(figures, curve, points, spectrum_figures):
    frequency, levels_dbc, thd, cycles = spectrum_figures
    rows = ["Model and transistors at the 2 MHz point (tt):", "",
            ".. list-table::", "   :header-rows: 1", "",
            "   * - VTUNE (V)", "     - Transistors (MHz)", "     - Model (MHz)", "     - Error (%)",
            f"   * - {figures['vtune_v']:.4f}", f"     - {figures['f_transistor_mhz']:.4f}",
            f"     - {figures['f_model_mhz']:.4f}", f"     - {figures['f_err_pct']:+.2f}", "",
            "Tuning curve (model, tt), with the transistor wakes beside it:", "",
            ".. list-table::", "   :header-rows: 1", "",
            "   * - VTUNE (V)", "     - Model (MHz)", "     - Model peak (mV)", "     - Transistors (MHz)"]
    measured = dict(points)
    for vtune, model_mhz, peak in curve:
        found = next((value for key, value in measured.items() if abs(key - vtune) < 1e-6), None)
        rows += [f"   * - {vtune:.2f}", f"     - {model_mhz:.3f}", f"     - {peak:.1f}",
                 f"     - {found:.3f}" if found is not None else "     -"]
    rows += ["", f"Long spectrum of OUTI (model, tt, VTUNE {figures['vtune_v']:.4f} V, {cycles} whole cycles "
             f"from {SPECTRUM_FROM * 1e6:.0f} us to {SPECTRUM_STOP * 1e6:.0f} us): fundamental "
             f"{frequency:.4f} MHz, THD {thd:.3f} %.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Harmonic", "     - Level (dBc)"]
    # the model's transfer is odd, so its even harmonics are rounding noise
    for order, level in zip(list(HARMONICS)[1:], levels_dbc[1:]):
        rows += [f"   * - {order}", f"     - {level:.1f}" if level > FLOOR_DBC else f"     - below {FLOOR_DBC}"]
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m westwind.curves")
    parser.add_argument("run", type=Path, help="run folder of the model bench at tt")
    parser.add_argument("--rst", type=Path, required=True)
    parser.add_argument("--data", type=Path, default=Path("build/model"))
    arguments = parser.parse_args(argv)
    try:
        folder = arguments.run.resolve()
        card, figures = read_run(folder)
        curve = tuning_curve(folder, card)
        frequency, levels_dbc, thd, cycles, density = spectrum(folder, card, figures["vtune_v"])
        points = transistor_points(folder) + [(figures["vtune_v"], figures["f_transistor_mhz"])]
        arguments.data.mkdir(parents=True, exist_ok=True)
        with (arguments.data / "tuning.csv").open("w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(["vtune_v", "model_mhz", "model_peak_mv"])
            writer.writerows(curve)
        with (arguments.data / "tuning_transistors.csv").open("w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(["vtune_v", "transistor_mhz"])
            writer.writerows(sorted(points))
        np.savetxt(arguments.data / "spectrum.csv", density, delimiter=",", header="hz,volts", comments="")
        datasheet.write_section(arguments.rst, rst_body(figures, curve, sorted(points), (frequency, levels_dbc, thd, cycles)),
                                BEGIN, END)
    except (CurvesError, datasheet.DatasheetError, model.ModelError, osc.BenchError, post.PostError, measure.MeasureError,
            subprocess.TimeoutExpired, OSError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
