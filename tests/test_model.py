import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from westwind import model

CASES = Path(__file__).parent / "cases" / "model"

KNOWN_GM = {"gm_pedestal": 25e-6, "gm_slope": 5.5e-4, "v_on": 0.38, "v_soft": 0.03, "v_top": 0.3,
            "bound_order": 4.0}


def known_parameters(**changes):
    knots = dict(zip(model.knot_names("lin_vtune"), model.LIN_KNOTS))
    knots.update((name, 0.54) for name in model.knot_names("lin_range"))
    parameters = dict(KNOWN_GM, **knots, gm_fit=80e-6, amp_ref=1e-4, c_i=6e-12, c_q=6e-12, tau_i=0.0, tau_q=0.0)
    parameters.update(changes)
    return parameters


# parsing of the block run

def test_rows_are_read_by_tag():
    output = '"from_q 0.2 1e-06 2e-06 3e-06 4e-06"\nother line\n"from_q 0.5 5e-06 6e-06 7e-06 8e-06"\n'
    rows = model.parse_rows(output, "from_q", 4)
    assert sorted(rows) == [0.2, 0.5]
    assert rows[0.5] == [5e-06, 6e-06, 7e-06, 8e-06]


def test_missing_tag_fails():
    with pytest.raises(model.ModelError):
        model.parse_rows("nothing here\n", "regen", 2)


@pytest.mark.parametrize("line", ["regen 0.1 abc 2e-6", "regen 0.1 1e-6", "regen 0.1 nan 2e-6"])
def test_garbled_row_fails(line):
    with pytest.raises(model.ModelError):
        model.parse_rows(line + "\n", "regen", 2)


def test_block_run_gives_gm_phase_and_node_capacitance(tmp_path):
    for name in ("model_dc.dat", "model_regen.dat"):
        shutil.copy(CASES / name, tmp_path / name)
    output = (CASES / "blocks.log").read_text()
    points, regen, levels, iregen, dc = model.read_blocks(output, tmp_path, [0.48])
    here = points[0.48]
    # the noninverting integrator shows -gm at its hold, the inverting one +gm
    assert here["gm_i"] == pytest.approx(abs(complex(80e-6, -4e-6)))
    assert here["gm_q"] == pytest.approx(abs(complex(79e-6, -3e-6)))
    assert math.degrees(here["phase_i"]) == pytest.approx(math.degrees(math.atan2(4, 80)))
    assert here["phase_i"] > 0 and here["phase_q"] > 0
    omega = 2 * math.pi * model.FIT_HZ
    assert here["c_i"] == pytest.approx(78e-6 / omega)
    assert here["c_q"] == pytest.approx(77e-6 / omega)
    # the dc shape is moved onto the ac level at the vagc of balance
    assert len(regen) == 17
    assert np.interp(0.017, sorted(regen), [regen[step][0] for step in sorted(regen)]) == pytest.approx(6e-6)
    assert regen[-0.06][0] > regen[0.1][0]
    assert levels[0.48] == [0.018, 0.5475, 0.1976]
    assert iregen[0.48] == [2.3e-06]
    assert dc[0.48][:, 0].tolist() == sorted(dc[0.48][:, 0].tolist())


def test_unequal_ac_passes_fail(tmp_path):
    for name in ("model_dc.dat", "model_regen.dat"):
        shutil.copy(CASES / name, tmp_path / name)
    output = (CASES / "blocks.log").read_text().replace('"from_i 0.48', '"from_i 0.5')
    with pytest.raises(model.ModelError):
        model.read_blocks(output, tmp_path, [0.48])


def test_unequal_vagc_sweeps_fail(tmp_path):
    shutil.copy(CASES / "model_dc.dat", tmp_path / "model_dc.dat")
    rows = (CASES / "model_regen.dat").read_text().splitlines()
    (tmp_path / "model_regen.dat").write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(model.ModelError):
        model.read_blocks((CASES / "blocks.log").read_text(), tmp_path, [0.48])


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(OSError):
        model.read_blocks((CASES / "blocks.log").read_text(), tmp_path, [0.48])


# fits

def test_gm_fit_recovers_a_known_curve():
    vtunes = np.array([0.0, 0.2, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.7, 0.9, 1.2])
    gms = model.gm_curve(vtunes, *KNOWN_GM.values())
    fitted = model.fit_gm(vtunes, gms, np.ones(vtunes.size))
    assert model.gm_curve(vtunes, *fitted.values()) == pytest.approx(gms, rel=1e-3)
    assert fitted["gm_pedestal"] == pytest.approx(25e-6, rel=1e-2)


def test_linear_range_of_a_tanh():
    shift = np.linspace(-0.24, 0.24, 25)
    slope, v_lin = model.fit_linear_range(np.column_stack([shift, 90e-6 * 0.4 * np.tanh(shift / 0.4)]))
    assert v_lin == pytest.approx(0.4, rel=1e-3)
    assert slope == pytest.approx(90e-6, rel=1e-2)


def test_linear_range_ignores_an_offset_and_the_order_of_points():
    shift = np.linspace(0.24, -0.24, 25)
    current = 2e-6 + 50e-6 * 0.6 * np.tanh(shift / 0.6)
    _, v_lin = model.fit_linear_range(np.column_stack([shift, current]))
    assert v_lin == pytest.approx(0.6, rel=1e-3)


def test_inverted_integrator_fails():
    shift = np.linspace(-0.24, 0.24, 25)
    with pytest.raises(model.ModelError):
        model.fit_linear_range(np.column_stack([shift, -90e-6 * shift]))


def test_steering_fit_recovers_a_known_curve():
    steps = [-0.06, -0.03, -0.015, 0.0, 0.015, 0.03, 0.05, 0.08]
    known = (7e-6, 16e-6, -0.004, 0.07)
    regen = {step: [model.steer_curve(step, *known), 78e-6] for step in steps}
    fitted = model.fit_steering(regen)
    assert [fitted[name] for name in ("g_mid", "g_half", "v_centre", "v_width")] == pytest.approx(
        known, rel=1e-3, abs=1e-6)


# frequency from the fitted parameters

def test_describing_ratio_of_a_tanh():
    assert model.describing_ratio(1e-4, 0.5) == pytest.approx(1.0, abs=1e-6)
    # first terms of the series: 1 - x^2/4 for x = a/v_lin
    assert model.describing_ratio(0.1, 1.0) == pytest.approx(1 - 0.01 / 4, abs=2e-5)
    assert model.describing_ratio(0.2, 0.5) < model.describing_ratio(0.1, 0.5)


def test_predicted_frequency_is_gm_over_c():
    parameters = known_parameters()
    gm = model.gm_curve(0.5, *KNOWN_GM.values())
    assert model.predicted_mhz(0.5, parameters) == pytest.approx(gm / (2 * math.pi * 6e-12) / 1e6, rel=1e-6)


def test_twice_the_capacitance_lowers_the_frequency_by_two():
    single = model.predicted_mhz(0.5, known_parameters())
    double = model.predicted_mhz(0.5, known_parameters(c_i=12e-12, c_q=12e-12))
    assert double == pytest.approx(single / 2, rel=1e-9)


def test_vtune_for_lands_on_the_target():
    parameters = known_parameters()
    vtune = model.vtune_for(parameters, target=2.0)
    assert model.predicted_mhz(vtune, parameters) == pytest.approx(2.0, rel=1e-4)
    assert model.vtune_for(parameters, target=3.0) > vtune


def test_target_outside_the_curve_fails():
    with pytest.raises(model.ModelError):
        model.vtune_for(known_parameters(), target=50.0)


def test_linear_range_without_compression_fails():
    shift = np.linspace(-0.24, 0.24, 25)
    with pytest.raises(model.ModelError):
        model.fit_linear_range(np.column_stack([shift, 90e-6 * shift]))


def test_linear_range_is_interpolated_between_knots():
    ranges = {name: 0.3 + 0.1 * k for k, name in enumerate(model.knot_names("lin_range"))}
    parameters = known_parameters(**ranges)
    assert model.linear_range(0.2, parameters) == pytest.approx(0.3)
    assert model.linear_range(0.9, parameters) == pytest.approx(0.8)
    assert model.linear_range(0.5, parameters) == pytest.approx(0.55)
    assert model.linear_range(0.1, parameters) == pytest.approx(0.3)
    assert model.linear_range(1.2, parameters) == pytest.approx(0.8)


def test_a_narrow_linear_range_lowers_the_frequency():
    wide = model.predicted_mhz(0.5, known_parameters(amp_ref=0.2))
    narrow = known_parameters(amp_ref=0.2, **{name: 0.3 for name in model.knot_names("lin_range")})
    assert model.predicted_mhz(0.5, narrow) < wide * 0.97
