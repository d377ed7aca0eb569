import math
import shutil
from pathlib import Path

import pytest
from scipy import integrate

from westwind import noise
from westwind.noise import NoiseError

CASE = Path(__file__).resolve().parent / "cases" / "noise"

DENSITY = 1e-22
C = 5e-12
A = 0.2
F_AGC = 90e3


def copy_case(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    return run


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# phase and amplitude noise

def test_phase_noise_known_answer():
    # (2e-22) / (4 (5 pF)^2 (0.2 V)^2 (2 pi 100 kHz)^2), worked by hand
    value = noise.phase_noise(DENSITY, DENSITY, C, A, 100e3)
    assert noise.db(value) == pytest.approx(-98.974, abs=0.001)


def test_phase_noise_sums_both_nodes():
    both = noise.phase_noise(DENSITY, DENSITY, C, A, 100e3)
    assert noise.phase_noise(2 * DENSITY, 0, C, A, 100e3) == pytest.approx(both, rel=1e-12)
    assert noise.phase_noise(0, 2 * DENSITY, C, A, 100e3) == pytest.approx(both, rel=1e-12)
    assert noise.db(noise.phase_noise(DENSITY, 0, C, A, 100e3)) == pytest.approx(noise.db(both) - 3.010, abs=0.001)


def test_phase_noise_scales():
    base = noise.db(noise.phase_noise(DENSITY, DENSITY, C, A, 100e3))
    assert noise.db(noise.phase_noise(2 * DENSITY, 2 * DENSITY, C, A, 100e3)) == pytest.approx(base + 3.010, abs=0.001)
    assert noise.db(noise.phase_noise(DENSITY, DENSITY, 2 * C, A, 100e3)) == pytest.approx(base - 6.021, abs=0.001)
    assert noise.db(noise.phase_noise(DENSITY, DENSITY, C, 2 * A, 100e3)) == pytest.approx(base - 6.021, abs=0.001)
    assert noise.db(noise.phase_noise(DENSITY, DENSITY, C, A, 200e3)) == pytest.approx(base - 6.021, abs=0.001)


def test_amplitude_noise_held_inside_agc_bandwidth():
    close = 1e3
    far = 10e6
    phase_close = noise.phase_noise(DENSITY, DENSITY, C, A, close)
    phase_far = noise.phase_noise(DENSITY, DENSITY, C, A, far)
    assert noise.amplitude_noise(DENSITY, DENSITY, C, A, F_AGC, close) == pytest.approx(
        phase_close * (close / F_AGC) ** 2, rel=2e-4
    )
    assert noise.amplitude_noise(DENSITY, DENSITY, C, A, F_AGC, far) == pytest.approx(phase_far, rel=2e-4)
    at_corner = noise.amplitude_noise(DENSITY, DENSITY, C, A, F_AGC, F_AGC)
    assert noise.db(at_corner) == pytest.approx(noise.db(noise.phase_noise(DENSITY, DENSITY, C, A, F_AGC)) - 3.010, abs=0.001)


# node noise voltage

def test_node_noise_known_answer():
    assert noise.node_noise_rms(DENSITY, DENSITY, C, A, F_AGC, 1e3, 1e6) == pytest.approx(7.1720e-3, rel=1e-4)


def test_node_noise_against_numeric_integral():
    def density(offset):
        phase = noise.phase_noise(3 * DENSITY, DENSITY, C, A, offset)
        magnitude = noise.amplitude_noise(3 * DENSITY, DENSITY, C, A, F_AGC, offset)
        return A**2 * (phase + magnitude)

    power, _ = integrate.quad(density, 10e3, 2e6, limit=200, points=[F_AGC])
    rms = noise.node_noise_rms(3 * DENSITY, DENSITY, C, A, F_AGC, 10e3, 2e6)
    assert rms == pytest.approx(math.sqrt(power), rel=1e-6)


def test_node_noise_phase_part_does_not_depend_on_amplitude():
    # far inside the agc bandwidth the amplitude part is negligible
    low = noise.node_noise_rms(DENSITY, DENSITY, C, A, 100e6, 1e3, 10e3)
    high = noise.node_noise_rms(DENSITY, DENSITY, C, 2 * A, 100e6, 1e3, 10e3)
    assert high == pytest.approx(low, rel=1e-4)


@pytest.mark.parametrize(
    "arguments",
    [
        (-DENSITY, DENSITY, C, A, F_AGC, 1e3, 1e6),
        (DENSITY, float("nan"), C, A, F_AGC, 1e3, 1e6),
        (0, 0, C, A, F_AGC, 1e3, 1e6),
        (DENSITY, DENSITY, 0, A, F_AGC, 1e3, 1e6),
        (DENSITY, DENSITY, C, None, F_AGC, 1e3, 1e6),
        (DENSITY, DENSITY, C, A, "fast", 1e3, 1e6),
        (DENSITY, DENSITY, C, A, F_AGC, 1e6, 1e3),
        (DENSITY, DENSITY, C, A, F_AGC, 0, 1e6),
    ],
)
def test_bad_arguments_fail(arguments):
    with pytest.raises(NoiseError):
        noise.node_noise_rms(*arguments)


# run folder

def test_case_run(capsys):
    assert noise.main([str(CASE)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["contributions_checked"]) == 4
    assert float(printed["pm_100k_dbc"]) == pytest.approx(-98.974, abs=0.001)
    assert float(printed["node_noise_mv"]) == pytest.approx(7.172, abs=0.001)


def test_section_written_between_markers(tmp_path):
    document = tmp_path / "noise.rst"
    document.write_text(f"Noise\n=====\n\n{noise.BEGIN}\n\nold figures\n\n{noise.END}\n\nLimits\n------\n")
    assert noise.main([str(CASE), "--rst", str(document)]) == 0
    text = document.read_text()
    assert "old figures" not in text
    assert text.count(noise.BEGIN) == 1 and text.count(noise.END) == 1
    assert text.index("-99.0") < text.index("Limits")
    assert noise.COMMAND in text


def test_document_without_markers_fails(tmp_path, capsys):
    document = tmp_path / "noise.rst"
    document.write_text("Noise\n=====\n")
    assert noise.main([str(CASE), "--rst", str(document)]) == 1
    assert "no section" in capsys.readouterr().err


def test_missing_figure_fails(tmp_path):
    run = copy_case(tmp_path)
    replace(run / "run.log", "node_q_2meg_pa = 10\n", "")
    with pytest.raises(NoiseError, match="missing node_q_2meg_pa"):
        noise.read_figures(run / "run.log")


@pytest.mark.parametrize("garbled", ["node_i_2meg_pa = \n", "node_i_2meg_pa = ten\n", "node_i_2meg_pa = nan\n"])
def test_garbled_figure_fails(tmp_path, garbled):
    run = copy_case(tmp_path)
    replace(run / "run.log", "node_i_2meg_pa = 10\n", garbled)
    with pytest.raises(NoiseError, match="node_i_2meg_pa"):
        noise.read_figures(run / "run.log")


def test_figure_printed_twice_fails(tmp_path):
    run = copy_case(tmp_path)
    replace(run / "run.log", "c_node_pf = 5\n", "c_node_pf = 5\nc_node_pf = 6\n")
    with pytest.raises(NoiseError, match="twice"):
        noise.read_figures(run / "run.log")


@pytest.mark.parametrize("ratio", ["0", "0.5", "2"])
def test_silent_poly_resistor_fails(tmp_path, ratio):
    run = copy_case(tmp_path)
    replace(run / "run.log", "rhigh_noise_ratio = 1.001", f"rhigh_noise_ratio = {ratio}")
    with pytest.raises(NoiseError, match="rhigh_noise_ratio"):
        noise.read_figures(run / "run.log")


def test_missing_log_fails(tmp_path, capsys):
    run = copy_case(tmp_path)
    (run / "run.log").unlink()
    assert noise.main([str(run)]) == 1
    assert "no such file" in capsys.readouterr().err


@pytest.mark.parametrize("value", ["-8.000000000000000e-23", "nan"])
def test_negative_or_undefined_contribution_fails(tmp_path, value):
    run = copy_case(tmp_path)
    replace(run / "contributions_q.raw", "8.000000000000000e-23", value)
    with pytest.raises(NoiseError, match="xota1.xp1"):
        noise.check_contributions(run / "contributions_q.raw")


def test_truncated_raw_fails(tmp_path):
    run = copy_case(tmp_path)
    path = run / "contributions_i.raw"
    path.write_text("\n".join(path.read_text().splitlines()[:-3]) + "\n")
    with pytest.raises(NoiseError, match="values for 3 points"):
        noise.check_contributions(path)


def test_missing_raw_fails(tmp_path, capsys):
    run = copy_case(tmp_path)
    (run / "contributions_i.raw").unlink()
    assert noise.main([str(run)]) == 1
    assert "contributions_i.raw: no such file" in capsys.readouterr().err
