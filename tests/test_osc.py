import subprocess
import pytest

from westwind import osc


def test_deck_sets_vtune_stop_and_clock(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    text = osc.deck(tmp_path, 0.61234, "12u", 70, True).read_text()
    assert ".param vtune=0.612340 clock_cycles=70" in text
    assert "\ntran 5n 12u\n" in text and "tran 5n 46u" not in text
    assert ".include top.spice" in text and "circuits/westwind_iq.spice" not in text
    assert "search_mhz" in text


def test_deck_without_search_drops_its_measurement(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "h")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n")
    text = osc.deck(tmp_path, 0.2, "36u", 260, False).read_text()
    assert "meas tran" not in text and "search_mhz" not in text and "fsearch" not in text
    assert "wrdata osc.dat" in text


def test_deck_fails_on_changed_template(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "h")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n")
    template = tmp_path / "osc.sp"
    template.write_text(osc.DECK.read_text().replace("tran 5n 46u", "tran 5n 40u"))
    monkeypatch.setattr(osc, "DECK", template)
    with pytest.raises(osc.BenchError):
        osc.deck(tmp_path, 0.5, "12u", 70, True)


def test_search_steps_towards_target(tmp_path, monkeypatch):
    # a linear tuning curve of 10 MHz/V through 2 MHz at 0.5 V
    calls = []

    def fake(folder, vtune, stop, cycles, searching=False):
        assert searching
        calls.append(vtune)
        return 2.0 + 10.0 * (vtune - 0.5)

    monkeypatch.setattr(osc, "simulate", fake)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert osc.search(tmp_path) == pytest.approx(0.5, abs=1e-3)
    assert calls[0] == osc.VTUNE_START and len(calls) <= osc.SEARCH_RUNS


def test_search_starts_at_the_corner_and_still_converges(tmp_path, monkeypatch):
    # a curve of 15 MHz/V through 2 MHz at 0.62 V, away from the corner's start
    calls = []

    def fake(folder, vtune, stop, cycles, searching=False):
        calls.append(vtune)
        return 2.0 + 15.0 * (vtune - 0.62)

    monkeypatch.setattr(osc, "simulate", fake)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    assert osc.search(tmp_path) == pytest.approx(0.62, abs=1e-3)
    assert calls[0] == osc.CORNER_STARTS["ss_cold"]
    monkeypatch.setenv("SIGNOFF_CORNER", "nocorner")
    assert osc.start_point() == osc.VTUNE_START


def test_main_rejects_unknown_bench(capsys):
    assert osc.main(["nobench"]) == 2


def test_main_fails_without_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert osc.main(["osc"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


@pytest.mark.parametrize("output, fails", [
    ("error_pct = -1.8\ncentre_gain = 0.03\n", False),
    ("Error: no such vector as v(vrep)\n", True),
    ("Error on line 12 : unknown model\n", True),
    ("  error: timestep too small\n", True),
])
def test_deck_run_tells_errors_from_figures(tmp_path, monkeypatch, output, fails):
    def fake(command, cwd, stdout, stderr, timeout):
        stdout.write(output)
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(osc.subprocess, "run", fake)
    path = tmp_path / "bench.sp"
    path.write_text("title\n")
    if fails:
        with pytest.raises(osc.BenchError):
            osc.run_deck(tmp_path, path)
    else:
        assert osc.run_deck(tmp_path, path) == output


def test_deck_steps_the_supply(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "h")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n")
    text = osc.deck(tmp_path, 0.5, "90u", 260, False, supply=(50, 1, -0.1)).read_text()
    assert "vdda vdda 0 pwl(0 {vdd} 50u {vdd} 51u {vdd-0.100})" in text
    assert "\nvdda vdda 0 {vdd}\n" not in text


def test_a_wake_near_2mhz_needs_no_search(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    wakes = []

    def wake(vtune):
        wakes.append(vtune)
        return {"f_mhz": 2.0 + 10.0 * (vtune - osc.CORNER_STARTS["tt"]) + 0.005}

    monkeypatch.setattr(osc, "simulate", lambda *args, **kwargs: pytest.fail("no search expected"))
    osc.near_2mhz(tmp_path, wake, lambda figures: figures["f_mhz"])
    assert wakes == [osc.CORNER_STARTS["tt"]]
    assert "vtune_v = " in capsys.readouterr().out


def test_a_wake_off_2mhz_searches_from_its_own_frequency(tmp_path, monkeypatch, capsys):
    # a curve of 12 MHz/V through 2 MHz at 0.53 V, so the start point of tt gives about 1.40 MHz
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    curve = lambda vtune: 2.0 + 12.0 * (vtune - 0.53)
    wakes, searches = [], []

    def fake(folder, vtune, stop, cycles, searching=False):
        searches.append(vtune)
        return curve(vtune)

    monkeypatch.setattr(osc, "simulate", fake)
    osc.near_2mhz(tmp_path, lambda vtune: wakes.append(vtune) or {"f_mhz": curve(vtune)}, lambda figures: figures["f_mhz"])
    assert len(wakes) == 2 and wakes[-1] == pytest.approx(0.53, abs=2e-3)
    assert searches and searches[0] != osc.CORNER_STARTS["tt"]
