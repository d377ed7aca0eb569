import numpy as np
import pytest

from westwind import measure, post, powerup

VCM = 0.55
F0 = 2e6
RAMP_END = 201e-6
TAU = 2e-6


def columns(release=195e-6, ready=212e-6, stop=221e-6, excess=0.5, final_i=0.20, final_q=0.19):
    time = np.arange(0, stop, 5e-9)
    vdda = np.clip((time - 101e-6) / 100e-6, 0, 1) * 1.2
    vddd = np.clip((time - 1e-6) / 100e-6, 0, 1) * 1.2

    # clamp follows vdda until release, then the envelope decays from 1.5 times its final value
    clamp = np.where(time < release, vdda, 0.0)
    after = np.clip(time - release, 0, None)
    envelope = 1 + excess * np.exp(-after / TAU)
    running = time >= release
    phase = 2 * np.pi * F0 * after
    outi = VCM + running * final_i * envelope * np.cos(phase)
    outq = VCM + running * final_q * envelope * np.sin(phase)
    ready_level = np.where(time >= ready, vddd, 0.0)
    return {"time": time, "v(outi)": outi, "v(outq)": outq, "v(ready)": ready_level, "v(clamp)": clamp,
            "v(vdda)": vdda, "v(vddd)": vddd}


def settled(release, excess=0.5):
    # first time that excess * exp(-t / tau) stays within the 10% band
    return release + TAU * np.log(excess / post.WAKE_BAND)


def test_wake_and_ready_from_the_end_of_the_second_ramp():
    figures = post.powerup_figures(columns(), RAMP_END, "vddd_first")
    assert figures["t_wake_vddd_first_us"] == pytest.approx((settled(195e-6) - RAMP_END) * 1e6, abs=0.5)
    assert figures["ready_margin_vddd_first_us"] == pytest.approx((212e-6 - settled(195e-6)) * 1e6, abs=0.5)
    assert figures["t_release_vddd_first_us"] == pytest.approx(-6.0, abs=0.01)
    assert figures["release_vdda_vddd_first_v"] == pytest.approx(1.2 * 94 / 100, abs=0.01)
    assert figures["amp_vddd_first_mv"] == pytest.approx(195, abs=2)


def test_wake_after_the_ramp_is_positive():
    figures = post.powerup_figures(columns(release=205e-6, ready=224e-6, stop=230e-6), RAMP_END, "late")
    assert figures["t_wake_late_us"] == pytest.approx((settled(205e-6) - RAMP_END) * 1e6, abs=0.5)
    assert figures["t_wake_late_us"] > 4


def test_ready_before_settling_gives_a_negative_margin():
    figures = post.powerup_figures(columns(ready=197e-6), RAMP_END, "early")
    assert figures["ready_margin_early_us"] == pytest.approx((197e-6 - settled(195e-6)) * 1e6, abs=0.5)
    assert figures["ready_margin_early_us"] < 0


def test_clamps_that_never_open_fail():
    table = columns()
    table["v(clamp)"] = table["v(vdda)"]
    with pytest.raises(post.PostError):
        post.powerup_figures(table, RAMP_END, "stuck")


def test_dead_oscillator_fails():
    table = columns()
    table["v(outi)"] = np.full_like(table["time"], VCM)
    with pytest.raises(measure.MeasureError):
        post.powerup_figures(table, RAMP_END, "dead")


def test_data_ending_with_the_ramp_fails():
    with pytest.raises(post.PostError):
        post.powerup_figures(columns(stop=203e-6), RAMP_END, "short")


def test_missing_column_fails():
    table = columns()
    del table["v(vdda)"]
    with pytest.raises(post.PostError):
        post.powerup_figures(table, RAMP_END, "missing")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_both_cases(order):
    cases = [{"t_wake_a_us": 3.0, "ready_margin_a_us": 9.0}, {"t_wake_b_us": -2.0, "ready_margin_b_us": 12.0}]
    assert powerup.worst(cases[::order]) == {"t_wake_us": 3.0, "ready_margin_us": 9.0}


def test_worst_fails_on_a_missing_figure():
    with pytest.raises(powerup.BenchError):
        powerup.worst([{"t_wake_a_us": 3.0, "ready_margin_a_us": 9.0}, {"t_wake_b_us": 1.0}])
    with pytest.raises(powerup.BenchError):
        powerup.worst([])


def test_printed_figures(tmp_path):
    text = "vref_vdda_mv = 512.5\nnoise\nvref_current_ua = 3.25\n"
    assert powerup.printed(text, powerup.VREF_FIGURES, "log") == {"vref_vdda_mv": 512.5, "vref_current_ua": 3.25}
    with pytest.raises(powerup.BenchError):
        powerup.printed("vref_vdda_mv = 512.5\n", powerup.VREF_FIGURES, "log")
    with pytest.raises(powerup.BenchError):
        powerup.printed("vref_vdda_mv = abc\nvref_current_ua = 1\n", powerup.VREF_FIGURES, "log")


def test_decks_follow_their_templates(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text = powerup.ramp_deck(tmp_path, "vddd_first", "vddd", "221u").read_text()
    assert ".param vdda_start=0.000101 vddd_start=1e-06" in text
    assert "\ntran 50n 221u\n" in text and "wrdata powerup_vddd_first.dat " in text
    assert ".include top.spice" in text and "circuits/westwind_iq.spice" not in text
    text = powerup.ramp_deck(tmp_path, "vdda_first", "vdda", "211u").read_text()
    assert ".param vdda_start=1e-06 vddd_start=0.000101" in text
    assert ".include top.spice" in powerup.vref_deck(tmp_path).read_text()


def test_deck_fails_on_changed_template(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "h")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n")
    template = tmp_path / "powerup.sp"
    template.write_text(powerup.RAMP_DECK.read_text().replace("tran 50n 216u", "tran 50n 200u"))
    monkeypatch.setattr(powerup, "RAMP_DECK", template)
    with pytest.raises(powerup.BenchError):
        powerup.ramp_deck(tmp_path, "vdda_first", "vdda", "211u")


def test_main_fails_without_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert powerup.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
