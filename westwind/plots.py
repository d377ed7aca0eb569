import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from westwind import post

SIZE = (6.0, 3.4)
DPI = 110


def tuning(data, out):
    curve = np.genfromtxt(data / "tuning.csv", delimiter=",", names=True)
    points = np.genfromtxt(data / "tuning_transistors.csv", delimiter=",", names=True)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(curve["vtune_v"], curve["model_mhz"], "-", label="model")
    axes.plot(points["vtune_v"], points["transistor_mhz"], "o", label="transistors, extracted integrators")
    axes.axvspan(0.2, 0.9, color="0.92", zorder=0)
    axes.axhline(1.0, color="0.6", lw=0.8, ls="--")
    axes.axhline(4.0, color="0.6", lw=0.8, ls="--")
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("tuning curve, tt")
    axes.grid(True, lw=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "tuning_curve.png", dpi=DPI)
    plt.close(figure)


def spectrum(data, out):
    table = np.genfromtxt(data / "spectrum.csv", delimiter=",", names=True)
    fundamental = np.max(table["volts"])
    keep = (table["hz"] > 0) & (table["hz"] < 16e6)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(table["hz"][keep] / 1e6, 20 * np.log10(np.maximum(table["volts"][keep] / fundamental, 1e-12)),
              lw=0.8)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("OUTI (dBc)")
    axes.set_title("output spectrum near 2 MHz, model, tt, Blackman window")
    axes.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(out / "spectrum_2mhz.png", dpi=DPI)
    plt.close(figure)


def wake(run, out):
    table = post.read_waveforms(run / "osc.dat")
    time = post.column(table, "time") * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 4.4), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1.4]})
    upper.plot(time, post.column(table, "v(outi)"), lw=0.6, label="OUTI")
    upper.plot(time, post.column(table, "v(outq)"), lw=0.6, label="OUTQ")
    upper.set_ylabel("V")
    upper.legend(loc="upper right", fontsize=8)
    upper.grid(True, lw=0.3)
    upper.set_title("wake at 2 MHz, tt, PD falling at 1 us")
    # osc.dat holds no PD, so the trace is the bench's drive, which falls at 1 us
    pd = np.where(time < 1.0, 1.0, 0.0)
    lower.plot(time, pd + 2.4, lw=0.8, label="PD as driven")
    lower.plot(time, post.column(table, "clamp") / 1.2 + 1.2, lw=0.8, label="clamp")
    lower.plot(time, post.column(table, "v(ready)") / 1.2, lw=0.8, label="READY")
    lower.set_yticks([0.5, 1.7, 2.9], ["READY", "clamp", "PD (drive)"])
    lower.set_xlabel("time (us)")
    lower.set_xlim(0, 30)
    lower.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(out / "wake.png", dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m westwind.plots")
    parser.add_argument("--model-data", type=Path, default=Path("build/model"))
    parser.add_argument("--osc-run", type=Path, default=Path("build/signoff/westwind/spec/osc/tt"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args(argv)
    try:
        tuning(arguments.model_data, arguments.out)
        spectrum(arguments.model_data, arguments.out)
        wake(arguments.osc_run, arguments.out)
    except (OSError, ValueError, post.PostError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
