import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from westwind import post

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

VCM = 0.55
F0 = 2e6
T0 = 1 / F0
W0 = 2 * np.pi * F0
RELEASE = 4.2e-6
READY = 19e-6


def grid(stop, step=4e-9, seed=3):
    steps = step * np.random.default_rng(seed).uniform(0.3, 1.7, int(1.2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def write(path, columns):
    names = list(columns)
    with open(path, "w") as stream:
        stream.write(" ".join(f"{name:<18}" for name in names) + "\n")
        np.savetxt(stream, np.column_stack([columns[name] for name in names]), fmt="% .10e")
    return path


def figures(text):
    lines = [line.split(" = ") for line in text.strip().splitlines()]
    return {name: float(value) for name, value in lines}


def run(capsys, argv):
    code = post.main(argv)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# osc waveforms

def wake_envelope(time, amplitude, excess, tau):
    return amplitude * (1 + excess * np.exp(-np.clip(time - RELEASE, 0, None) / tau))


def osc_columns(stop=45e-6, i=(0.20, 0.4, 2e-6, 0.01), q=(0.19, 0.3, 4e-6, 0.0), phase_deg=1.0):
    time = grid(stop)
    x = W0 * (time - RELEASE)
    running = time >= RELEASE

    amplitude_i, excess_i, tau_i, second_i = i
    envelope_i = wake_envelope(time, amplitude_i, excess_i, tau_i)
    outi = VCM + envelope_i * (np.cos(x) + second_i * np.cos(2 * x))
    outi[~running] = VCM + envelope_i[~running] * (1 + second_i)

    amplitude_q, excess_q, tau_q, second_q = q
    envelope_q = wake_envelope(time, amplitude_q, excess_q, tau_q)
    theta = x + np.radians(90 + phase_deg)
    outq = np.where(running, VCM + envelope_q * (np.cos(theta) + second_q * np.cos(2 * theta)), VCM)

    clamp = 1.2 * np.clip((RELEASE - time) / 5e-9, 0, 1)
    ready = 1.2 * np.clip((time - READY) / 20e-9, 0, 1)
    current = -(300e-6 + 20e-6 * np.sin(2 * W0 * time))
    return {"time": time, "v(outi)": outi, "v(outq)": outq, "v(ready)": ready, "v(clamp)": clamp, "i(vdda)": current}


def first_peak(amplitude, excess, tau, high, low):
    return (wake_envelope(RELEASE + high, amplitude, excess, tau) + wake_envelope(RELEASE + low, amplitude, excess, tau)) / 2


def wake_time(amplitude, excess, tau, offset):
    midpoints = RELEASE + offset + T0 * np.arange(100)
    return midpoints[np.argmax(excess * np.exp(-(midpoints - RELEASE) / tau) <= 0.1)]


def test_osc_figures(tmp_path, capsys):
    path = write(tmp_path / "osc.dat", osc_columns())
    code, out, err = run(capsys, ["osc", str(path)])
    assert code == 0, err
    result = figures(out)

    assert result["f_mhz"] == pytest.approx(2.000, abs=5e-4)
    assert result["amp_i_mv"] == pytest.approx(200.0, abs=0.5)
    assert result["amp_q_mv"] == pytest.approx(190.0, abs=0.5)
    assert result["amp_min_mv"] == pytest.approx(190.0, abs=0.5)
    assert result["amp_max_mv"] == pytest.approx(200.0, abs=0.5)
    assert result["thd_i_pct"] == pytest.approx(1.00, abs=0.02)
    assert result["thd_q_pct"] < 0.02
    assert result["thd_max_pct"] == result["thd_i_pct"]
    assert result["phase_err_deg"] == pytest.approx(1.0, abs=0.05)
    assert result["idd_ua"] == pytest.approx(300.0, abs=0.1)
    assert result["t_ready_us"] == pytest.approx(19.010, abs=1e-4)
    assert result["release_diff_mv"] == pytest.approx(200 * 1.4 * 1.01, abs=0.01)

    wake_q = wake_time(0.19, 0.3, 4e-6, T0)
    assert wake_time(0.20, 0.4, 2e-6, 1.25 * T0) < wake_q - 1e-6
    assert result["t_wake_us"] == pytest.approx(wake_q / 1e-6, abs=0.01)
    assert result["ready_margin_us"] == pytest.approx(result["t_ready_us"] - result["t_wake_us"], abs=1e-4)

    peak_i = first_peak(0.20, 0.4, 2e-6, T0, 1.5 * T0)
    assert peak_i > first_peak(0.19, 0.3, 4e-6, 0.75 * T0, 1.25 * T0) + 0.01
    assert result["peak_wake_mv"] == pytest.approx(peak_i / 1e-3, abs=1.0)


def test_osc_worst_of_either_output(tmp_path, capsys):
    columns = osc_columns(i=(0.19, 0.3, 4e-6, 0.0), q=(0.20, 0.4, 2e-6, 0.012), phase_deg=-1.5)
    code, out, err = run(capsys, ["osc", str(write(tmp_path / "osc.dat", columns))])
    assert code == 0, err
    result = figures(out)

    assert result["amp_i_mv"] == pytest.approx(190.0, abs=0.5)
    assert result["amp_q_mv"] == pytest.approx(200.0, abs=0.5)
    assert result["amp_min_mv"] == pytest.approx(190.0, abs=0.5)
    assert result["amp_max_mv"] == pytest.approx(200.0, abs=0.5)
    assert result["thd_q_pct"] == pytest.approx(1.20, abs=0.02)
    assert result["thd_max_pct"] == result["thd_q_pct"]
    assert result["phase_err_deg"] == pytest.approx(-1.5, abs=0.05)
    assert result["t_wake_us"] == pytest.approx(wake_time(0.19, 0.3, 4e-6, 1.25 * T0) / 1e-6, abs=0.01)
    peak_q = first_peak(0.20, 0.4, 2e-6, 0.75 * T0, 1.25 * T0)
    assert result["peak_wake_mv"] == pytest.approx(peak_q / 1e-3, abs=1.0)
    assert result["release_diff_mv"] == pytest.approx(190 * 1.3, abs=0.01)


def test_osc_single_cycle_extremes(tmp_path, capsys):
    for low, high in ((0.17, 0.23), (0.23, 0.17)):
        columns = osc_columns()
        time = columns["time"]
        edges = (("v(outi)", RELEASE + 61.75 * T0, low), ("v(outq)", RELEASE + (67.5 - 1 / 360) * T0, high))
        for name, moment, value in edges:
            cycle = (time >= moment) & (time < moment + T0)
            columns[name][cycle] = VCM + (columns[name][cycle] - VCM) * value / (0.2 if name == "v(outi)" else 0.19)
        code, out, err = run(capsys, ["osc", str(write(tmp_path / "osc.dat", columns))])
        assert code == 0, err
        result = figures(out)
        assert result["amp_min_mv"] == pytest.approx(min(low, high) / 1e-3, abs=0.5)
        assert result["amp_max_mv"] == pytest.approx(max(low, high) / 1e-3, abs=0.5)


def test_osc_start_argument(tmp_path, capsys):
    columns = osc_columns(stop=47e-6)
    path = write(tmp_path / "osc.dat", columns)
    _, out, _ = run(capsys, ["osc", str(path)])
    _, shifted, _ = run(capsys, ["osc", str(path), "--start-us", "2"])
    assert figures(shifted)["t_wake_us"] == pytest.approx(figures(out)["t_wake_us"] - 2, abs=1e-3)
    assert figures(shifted)["t_ready_us"] == pytest.approx(17.010, abs=1e-4)


def test_osc_reads_signoff_dir(tmp_path):
    write(tmp_path / "osc.dat", osc_columns())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "westwind.post", "osc"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["f_mhz"] == pytest.approx(2.0, abs=5e-4)


# osc failures

def test_osc_fails_on_short_data(tmp_path, capsys):
    code, out, err = run(capsys, ["osc", str(write(tmp_path / "osc.dat", osc_columns(stop=38e-6)))])
    assert code != 0 and out == "" and "data ends" in err


def test_osc_fails_without_oscillation(tmp_path, capsys):
    columns = osc_columns()
    columns["v(outq)"] = np.full(columns["time"].size, VCM)
    code, out, err = run(capsys, ["osc", str(write(tmp_path / "osc.dat", columns))])
    assert code != 0 and out == "" and "no oscillation" in err


def test_osc_fails_on_missing_column(tmp_path, capsys):
    columns = osc_columns()
    del columns["v(ready)"]
    code, out, err = run(capsys, ["osc", str(write(tmp_path / "osc.dat", columns))])
    assert code != 0 and out == "" and "v(ready)" in err


def test_osc_fails_when_ready_never_rises(tmp_path, capsys):
    columns = osc_columns()
    columns["v(ready)"][:] = 0.0
    code, out, err = run(capsys, ["osc", str(write(tmp_path / "osc.dat", columns))])
    assert code != 0 and out == ""


def test_osc_fails_on_nan(tmp_path, capsys):
    columns = osc_columns()
    columns["i(vdda)"][500] = np.nan
    code, out, err = run(capsys, ["osc", str(write(tmp_path / "osc.dat", columns))])
    assert code != 0 and out == "" and "non-finite" in err


@pytest.mark.parametrize("case", ["garbled.dat", "columns.dat", "header.dat", "empty.dat", "backwards.dat"])
def test_osc_fails_on_bad_file(capsys, case):
    code, out, err = run(capsys, ["osc", str(CASES / case)])
    assert code != 0 and out == "" and err


def test_osc_fails_on_missing_file(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "westwind.post", "osc"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == "" and "no such file" in done.stderr


def test_fails_without_signoff_dir(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, out, err = run(capsys, ["osc"])
    assert code != 0 and out == "" and "SIGNOFF_DIR" in err


def test_column_names():
    table = {"time": 1, "outi": 2, "vdda#branch": 3}
    assert post.column(table, "v(outi)") == 2
    assert post.column(table, "i(vdda)") == 3
    with pytest.raises(post.PostError):
        post.column(table, "v(outq)")


def test_repeated_time_point_is_dropped(tmp_path):
    path = tmp_path / "osc.dat"
    path.write_text("time v(outi)\n0 0.5\n1e-9 0.6\n1e-9 0.7\n2e-9 0.8\n3e-9 0.9\n")
    table = post.read_waveforms(path)
    assert table["time"].tolist() == [0, 1e-9, 2e-9, 3e-9]
    assert table["v(outi)"].tolist() == [0.5, 0.7, 0.8, 0.9]


# agc

def agc_columns(step, before, after, zeta=0.5, natural=2 * np.pi * 150e3, stop=50e-6, centre=(0.0, 0.0), lag=0.0,
                vcm_step=0.0):
    time = grid(stop)
    x = np.clip(time - step, 0, None)
    damped = natural * np.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * natural * x) * (np.cos(damped * x) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(damped * x))
    envelope = before + (after - before) * response

    # vcm steps with the reference, and the outputs' centre follows it after a lag, keeping its own offset
    vcm = np.where(time < step, VCM, VCM + vcm_step)
    delay = -vcm_step * np.exp(-x / lag) if lag else 0.0
    middle = vcm + np.where(time < step, centre[0], centre[1] + delay)
    return {"time": time, "v(outi)": middle + envelope * np.cos(W0 * time), "v(outq)": middle - envelope * np.sin(W0 * time),
            "v(vcm)": vcm}


@pytest.mark.parametrize("before, after", [(0.20, 0.22), (0.22, 0.20)])
def test_agc_overshoot(tmp_path, capsys, before, after):
    path = write(tmp_path / "agc.dat", agc_columns(30e-6, before, after))
    code, out, err = run(capsys, ["agc", str(path)])
    assert code == 0, err
    result = figures(out)
    assert result["overshoot_pct"] == pytest.approx(100 * np.exp(-np.pi * 0.5 / np.sqrt(0.75)), abs=1.0)
    assert result["amp_before_mv"] == pytest.approx(before / 1e-3, abs=0.5)
    assert result["amp_after_mv"] == pytest.approx(after / 1e-3, abs=0.5)


def test_agc_centre_against_vcm(tmp_path, capsys):
    path = write(tmp_path / "agc.dat", agc_columns(30e-6, 0.20, 0.22, centre=(0.004, -0.002), lag=2e-6, vcm_step=0.055))
    code, out, err = run(capsys, ["agc", str(path)])
    assert code == 0, err
    result = figures(out)
    assert result["centre_before_mv"] == pytest.approx(4.0, abs=0.05)
    assert result["centre_after_mv"] == pytest.approx(-2.0, abs=0.05)


def test_agc_fails_without_vcm(tmp_path, capsys):
    columns = agc_columns(30e-6, 0.20, 0.22)
    del columns["v(vcm)"]
    code, out, err = run(capsys, ["agc", str(write(tmp_path / "agc.dat", columns))])
    assert code != 0 and out == "" and "v(vcm)" in err


def test_agc_step_time_and_damping(tmp_path, capsys):
    path = write(tmp_path / "agc.dat", agc_columns(25e-6, 0.20, 0.22, zeta=0.8))
    code, out, err = run(capsys, ["agc", str(path), "--step-us", "25"])
    assert code == 0, err
    assert figures(out)["overshoot_pct"] == pytest.approx(100 * np.exp(-np.pi * 0.8 / 0.6), abs=0.5)


def test_agc_fails_on_short_data(tmp_path, capsys):
    path = write(tmp_path / "agc.dat", agc_columns(30e-6, 0.20, 0.22, stop=38e-6))
    code, out, err = run(capsys, ["agc", str(path)])
    assert code != 0 and out == ""


def test_agc_fails_without_step(tmp_path, capsys):
    path = write(tmp_path / "agc.dat", agc_columns(30e-6, 0.20, 0.20))
    code, out, err = run(capsys, ["agc", str(path)])
    assert code != 0 and out == "" and "no step" in err


# vtune step

def step_columns(dips, taus, steps=(20e-6, 45e-6), frequencies=(0.8e6, 4e6, 0.8e6), stop=70e-6):
    time = grid(stop, step=10e-9)
    segment = np.searchsorted(steps, time, side="right")
    frequency = np.asarray(frequencies)[segment]
    phase = np.concatenate(([0.0], np.cumsum(2 * np.pi * frequency[:-1] * np.diff(time))))

    # after each step the envelope dips at once and recovers with its own time constant
    envelope = np.full_like(time, 0.2)
    for start, dip, tau in zip(steps, dips, taus):
        after = segment == steps.index(start) + 1
        envelope[after] = 0.2 - (0.2 - dip) * np.exp(-(time[after] - start) / tau)
    return {"time": time, "v(outi)": VCM + envelope * np.cos(phase), "v(outq)": VCM - envelope * np.sin(phase)}


def expected_settle(dip, tau, length=25e-6, final=5e-6):
    x = np.linspace(0, length, 200001)
    envelope = 0.2 - (0.2 - dip) * np.exp(-x / tau)
    level = np.mean(envelope[x >= length - final])
    return x[np.flatnonzero(np.abs(envelope - level) > 0.1 * level)[-1]]


def first_cycle(dip, tau, frequency):
    # the first whole cycle begins within a period of the step and ends a period later
    return 0.2 - (0.2 - dip) * np.exp(-1.0 / frequency / tau)


def test_vtune_steps(tmp_path, capsys):
    path = write(tmp_path / "vtune_step.dat", step_columns(dips=(0.12, 0.16), taus=(3e-6, 6e-6)))
    code, out, err = run(capsys, ["vtune_step", str(path), "--step-us", "20", "--step-us", "45",
                                  "--name", "up", "--name", "down"])
    assert code == 0, err
    result = figures(out)
    assert 0.12 / 1e-3 < result["up_min_peak_mv"] < first_cycle(0.12, 3e-6, 4e6) / 1e-3 + 1
    assert 0.16 / 1e-3 < result["down_min_peak_mv"] < first_cycle(0.16, 6e-6, 0.8e6) / 1e-3 + 1
    assert result["up_settle_us"] == pytest.approx(expected_settle(0.12, 3e-6) / 1e-6, abs=0.3)
    assert result["down_settle_us"] == pytest.approx(expected_settle(0.16, 6e-6) / 1e-6, abs=1.3)


def test_vtune_step_order_of_worst(tmp_path, capsys):
    path = write(tmp_path / "vtune_step.dat", step_columns(dips=(0.16, 0.12), taus=(6e-6, 3e-6)))
    code, out, err = run(capsys, ["vtune_step", str(path), "--step-us", "20", "--step-us", "45",
                                  "--name", "up", "--name", "down"])
    assert code == 0, err
    result = figures(out)
    assert 0.16 / 1e-3 < result["up_min_peak_mv"] < first_cycle(0.16, 6e-6, 4e6) / 1e-3 + 1
    assert 0.12 / 1e-3 < result["down_min_peak_mv"] < first_cycle(0.12, 3e-6, 0.8e6) / 1e-3 + 1
    assert result["up_settle_us"] == pytest.approx(expected_settle(0.16, 6e-6) / 1e-6, abs=0.3)
    assert result["down_settle_us"] == pytest.approx(expected_settle(0.12, 3e-6) / 1e-6, abs=1.3)


def test_vtune_step_fails_when_the_oscillation_stops(tmp_path, capsys):
    columns = step_columns(dips=(0.12, 0.16), taus=(3e-6, 6e-6))
    dead = columns["time"] > 21e-6
    for name in ("v(outi)", "v(outq)"):
        columns[name][dead] = VCM + (columns[name][dead] - VCM) * np.exp(-(columns["time"][dead] - 21e-6) / 0.5e-6)
    code, out, err = run(capsys, ["vtune_step", str(write(tmp_path / "vtune_step.dat", columns)), "--step-us", "20",
                                  "--step-us", "45", "--name", "up", "--name", "down"])
    assert code != 0 and out == "" and "final window" in err


def test_vtune_step_fails_on_short_data(tmp_path, capsys):
    path = write(tmp_path / "vtune_step.dat", step_columns(dips=(0.12, 0.16), taus=(3e-6, 6e-6), stop=50e-6))
    code, out, err = run(capsys, ["vtune_step", str(path), "--step-us", "20", "--step-us", "45",
                                  "--name", "up", "--name", "down"])
    assert code != 0 and out == ""


def test_vtune_step_fails_on_unnamed_step(tmp_path, capsys):
    path = write(tmp_path / "vtune_step.dat", step_columns(dips=(0.12, 0.16), taus=(3e-6, 6e-6)))
    code, out, err = run(capsys, ["vtune_step", str(path), "--step-us", "20", "--step-us", "45", "--name", "up"])
    assert code != 0 and out == ""


# tune

def tune_columns(frequency, amplitude_i, amplitude_q, stop=14e-6):
    time = grid(stop)
    w = 2 * np.pi * frequency
    return {"time": time, "v(outi)": VCM + amplitude_i * np.cos(w * time),
            "v(outq)": VCM - amplitude_q * np.sin(w * time)}


def test_tune_two_sets(tmp_path):
    write(tmp_path / "tune_low.dat", tune_columns(0.8e6, 0.18, 0.185))
    write(tmp_path / "tune_high.dat", tune_columns(4.2e6, 0.21, 0.205))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "westwind.post", "tune", "--prefix", "low", "--prefix", "high"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)

    assert result["f_low_mhz"] == pytest.approx(0.800, abs=5e-4)
    assert result["f_high_mhz"] == pytest.approx(4.200, abs=5e-4)
    assert result["amp_low_i_mv"] == pytest.approx(180.0, abs=0.5)
    assert result["amp_low_q_mv"] == pytest.approx(185.0, abs=0.5)
    assert result["amp_low_min_mv"] == pytest.approx(180.0, abs=0.5)
    assert result["amp_low_max_mv"] == pytest.approx(185.0, abs=0.5)
    assert result["amp_high_min_mv"] == pytest.approx(205.0, abs=0.5)
    assert result["amp_high_max_mv"] == pytest.approx(210.0, abs=0.5)


def test_tune_without_prefix(tmp_path, capsys):
    path = write(tmp_path / "run.dat", tune_columns(2e6, 0.2, 0.2))
    code, out, err = run(capsys, ["tune", str(path)])
    assert code == 0, err
    assert set(figures(out)) == {"amp_i_mv", "amp_q_mv", "amp_min_mv", "amp_max_mv", "amp_drift_pct", "f_mhz"}
    assert figures(out)["f_mhz"] == pytest.approx(2.0, abs=5e-4)


def test_tune_keeps_good_set_and_fails(tmp_path, capsys):
    write(tmp_path / "tune_low.dat", tune_columns(0.8e6, 0.18, 0.185, stop=8e-6))
    write(tmp_path / "tune_high.dat", tune_columns(4.2e6, 0.21, 0.205))
    paths = [str(tmp_path / "tune_low.dat"), str(tmp_path / "tune_high.dat")]
    code, out, err = run(capsys, ["tune", *paths, "--prefix", "low", "--prefix", "high"])
    assert code != 0 and "tune_low.dat" in err
    assert set(figures(out)) == {"amp_high_i_mv", "amp_high_q_mv", "amp_high_min_mv", "amp_high_max_mv",
                                 "amp_drift_high_pct", "f_high_mhz"}


def test_tune_fails_on_unpaired_files(tmp_path, capsys):
    path = write(tmp_path / "run.dat", tune_columns(2e6, 0.2, 0.2))
    code, out, err = run(capsys, ["tune", str(path), "--prefix", "low", "--prefix", "high"])
    assert code != 0 and out == ""



def test_tune_gives_no_frequency_for_a_small_oscillation(tmp_path, capsys):
    path = write(tmp_path / "run.dat", tune_columns(4.2e6, 0.011, 0.012))
    code, out, err = run(capsys, ["tune", str(path)])
    assert code != 0 and "f_mhz" not in out and "above" in err


def tune_wake_columns(ready_us, tau, stop=36e-6):
    time = grid(stop, step=8e-9)
    w = 2 * np.pi * 1e6
    envelope = np.where(time < RELEASE, 0.0, 0.2 * (1 + 0.5 * np.exp(-(time - RELEASE) / tau)))
    return {"time": time, "v(outi)": VCM + envelope * np.cos(w * time), "v(outq)": VCM - envelope * np.sin(w * time),
            "v(ready)": np.where(time > ready_us * 1e-6, 1.2, 0.0)}


def test_tune_ready_margin(tmp_path, capsys):
    # the envelope is within 10% once 0.5 exp(-t/tau) < 0.1, 1.61 tau after release
    path = write(tmp_path / "tune_low.dat", tune_wake_columns(19.0, 2e-6))
    code, out, err = run(capsys, ["tune", str(path), "--prefix", "low"])
    assert code == 0, err
    result = figures(out)
    wake = RELEASE + 1.61 * 2e-6 - 1e-6
    assert result["t_wake_low_us"] == pytest.approx(wake / 1e-6, abs=1.0)
    assert result["ready_margin_low_us"] == pytest.approx(18.0 - wake / 1e-6, abs=1.0)


def test_tune_ready_before_settling_is_negative(tmp_path, capsys):
    path = write(tmp_path / "tune_high.dat", tune_wake_columns(6.0, 4e-6))
    code, out, err = run(capsys, ["tune", str(path), "--prefix", "high"])
    assert code == 0, err
    assert figures(out)["ready_margin_high_us"] < -2


# centres

def test_osc_centres_of_each_output(tmp_path, capsys):
    columns = osc_columns()
    columns["v(outi)"] = columns["v(outi)"] - 0.016
    columns["v(outq)"] = columns["v(outq)"] + 0.011
    code, out, err = run(capsys, ["osc", str(write(tmp_path / "osc.dat", columns))])
    assert code == 0, err
    result = figures(out)
    assert result["centre_i_mv"] == pytest.approx(534.0, abs=0.3)
    assert result["centre_q_mv"] == pytest.approx(561.0, abs=0.3)


# supply step

def supply_columns(amplitude_after, frequency_after, step=50e-6, stop=90e-6):
    time = grid(stop, step=8e-9)
    blend = np.clip((time - step) / 5e-6, 0, 1)
    amplitude = 0.2 + (amplitude_after - 0.2) * blend
    rate = 2e6 + (frequency_after - 2e6) * blend
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(rate[1:] * np.diff(time))))
    return {"time": time, "v(outi)": VCM + amplitude * np.cos(phase), "v(outq)": VCM + amplitude * np.sin(phase)}


@pytest.mark.parametrize("change", [0.1, -0.1])
def test_supply_figures(change):
    table = supply_columns(0.204, 2.088e6)
    result = post.supply_figures(table, 50e-6, 8e-6, change)
    assert result["f_before_mhz"] == pytest.approx(2.0, abs=1e-3)
    assert result["amp_before_mv"] == pytest.approx(200.0, abs=0.3)
    assert result["amp_after_mv"] == pytest.approx(204.0, abs=0.3)
    assert result["amp_change_pct"] == pytest.approx(2.0, abs=0.15)
    assert result["pushing_pct_per_v"] == pytest.approx(4.4 / change, rel=0.02)


def test_supply_figures_falling_amplitude_is_negative():
    result = post.supply_figures(supply_columns(0.19, 2e6), 50e-6, 8e-6, 0.1)
    assert result["amp_change_pct"] == pytest.approx(-5.0, abs=0.15)
    assert abs(result["pushing_pct_per_v"]) < 0.5


def test_supply_figures_fail_on_short_data():
    with pytest.raises(post.PostError):
        post.supply_figures(supply_columns(0.2, 2e6, stop=60e-6), 50e-6, 8e-6, 0.1)


def test_supply_figures_fail_without_step():
    with pytest.raises(post.PostError):
        post.supply_figures(supply_columns(0.2, 2e6), 50e-6, 8e-6, 0.0)


# tuning current at release

def current_columns(at_release, settled=2e-6, release=5e-6, stop=40e-6):
    time = grid(stop, step=20e-9)
    current = np.where(time < release, at_release, settled)
    current = np.where((time >= release) & (time < release + 2e-6), at_release + (settled - at_release) * (time - release) / 2e-6, current)
    clamp = 1.2 * np.clip((release - time) / 5e-9, 0, 1)
    return {"time": time, "itune": current, "v(clamp)": clamp}


@pytest.mark.parametrize("at_release, expected", [(0.6e-6, -70.0), (2.2e-6, 10.0), (2e-6, 0.0)])
def test_release_current(at_release, expected):
    table = current_columns(at_release)
    release = post.clamp_release(table["time"], table["v(clamp)"])
    assert post.release_current(table, "itune", release) == pytest.approx(expected, abs=0.5)


def test_release_current_fails_without_current():
    table = current_columns(0.0, settled=0.0)
    with pytest.raises(post.PostError):
        post.release_current(table, "itune", 5e-6)


def test_release_current_fails_when_release_is_late():
    table = current_columns(1e-6)
    with pytest.raises(post.PostError):
        post.release_current(table, "itune", 38e-6)


def test_osc_tuning_current_where_saved(tmp_path, capsys):
    columns = osc_columns()
    columns["itune"] = 2.3e-6 + 0.1e-6 * np.sin(W0 * columns["time"])
    code, out, err = run(capsys, ["osc", str(write(tmp_path / "osc.dat", columns))])
    assert code == 0, err
    assert figures(out)["itune_ua"] == pytest.approx(2.3, abs=0.01)


def test_osc_reference_current_where_saved(tmp_path, capsys):
    columns = osc_columns()
    columns["i(vref)"] = np.full_like(columns["time"], -31e-6)
    code, out, err = run(capsys, ["osc", str(write(tmp_path / "osc.dat", columns))])
    assert code == 0, err
    assert figures(out)["iref_ua"] == pytest.approx(31.0, abs=0.01)


def test_tune_shows_a_rising_envelope(tmp_path, capsys):
    columns = tune_columns(2e6, 0.2, 0.2, stop=20e-6)
    ramp = 1 + 0.002 * columns["time"] / 1e-6
    columns["v(outi)"] = VCM + (columns["v(outi)"] - VCM) * ramp
    columns["v(outq)"] = VCM + (columns["v(outq)"] - VCM) * ramp
    code, out, err = run(capsys, ["tune", str(write(tmp_path / "run.dat", columns))])
    assert code == 0, err
    # 0.2% a microsecond, 5 us apart, about 1.0% less the growth already in the earlier window
    assert figures(out)["amp_drift_pct"] == pytest.approx(100 * (1.035 / 1.025 - 1), abs=0.1)


def test_tune_drift_at_the_bottom_of_the_range(tmp_path, capsys):
    path = write(tmp_path / "run.dat", tune_columns(0.39e6, 0.2, 0.2, stop=50e-6))
    code, out, err = run(capsys, ["tune", str(path)])
    assert code == 0, err
    assert abs(figures(out)["amp_drift_pct"]) < 0.1
