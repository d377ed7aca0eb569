from pathlib import Path

import pytest

from westwind import rules

CASES = Path(__file__).resolve().parent / "cases" / "rules"


def figures(name):
    return rules.measure(CASES / f"{name}.gds")


def only(result, name):
    others = {key: value for key, value in result.items() if key not in (name, "wide_violations")}
    return result[name], sum(others.values())


@pytest.mark.parametrize("name, figure", [
    ("m1_wide_bad", "m1_wide_violations"),
    ("m2_wide_bad", "m2_wide_violations"),
    ("m4_very_wide_bad", "m4_very_wide_violations"),
    ("tm2_wide_bad", "tm2_wide_violations"),
])
def test_wide_spacing_violation_is_found_on_its_own_rule(name, figure):
    result = figures(name)
    assert only(result, figure) == (1, 0)
    assert result["wide_violations"] == 1


@pytest.mark.parametrize("name", [
    "m1_wide_clean", "m2_wide_clean", "m4_very_wide_clean", "tm2_wide_clean",
    # a run of 0.9 um and a 0.3 um line are outside the rule
    "m1_wide_short_run", "m1_narrow",
])
def test_clean_spacing(name):
    result = figures(name)
    assert result["wide_violations"] == 0
    assert result["lu_b_violations"] == 0


def test_nmos_within_reach_of_tie():
    assert figures("lu_b_near")["lu_b_violations"] == 0


def test_nmos_beyond_reach_of_tie():
    assert figures("lu_b_far")["lu_b_violations"] == 1


def test_tie_without_contact_does_not_count():
    assert figures("lu_b_no_contact")["lu_b_violations"] == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.measure(tmp_path / "none.gds")


def test_garbled_file_fails():
    with pytest.raises(rules.RuleError):
        rules.measure(CASES / "garbled.gds")


def test_main_exit_codes(capsys):
    assert rules.main([str(CASES / "lu_b_near.gds")]) == 0
    assert "lu_b_violations = 0" in capsys.readouterr().out
    assert rules.main([str(CASES / "garbled.gds")]) == 1


def test_strict_fails_on_a_violation(capsys):
    assert rules.main(["--strict", str(CASES / "m2_wide_bad.gds")]) == 1
    assert rules.main(["--strict", str(CASES / "m2_wide_clean.gds")]) == 0
