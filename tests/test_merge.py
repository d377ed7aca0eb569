import pytest

from westwind import merge

FINGERS = """* test
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X2 a b vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=3u l=0.5u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=3u l=1u pre_layout=0
C0 a b 1f
.ends cell
"""


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_fingers_in_either_order_become_one_device():
    merged = devices(merge.merge(FINGERS.splitlines()))
    assert len(merged) == 3
    first = merged[0]
    values = dict(item.split("=") for item in first[6:])
    assert float(values["w"]) == pytest.approx(4e-6)
    assert float(values["as"]) == pytest.approx(4e-12) and float(values["ad"]) == pytest.approx(2e-12)
    assert values["ng"] == "2" and values["l"] == "0.5u"


def test_other_gate_or_length_is_kept_apart():
    merged = devices(merge.merge(FINGERS.splitlines()))
    assert sorted(line[2] for line in merged) == ["b", "g", "g"]
    assert sorted(dict(item.split("=") for item in line[6:])["l"] for line in merged) == ["0.5u", "0.5u", "1u"]


def test_capacitors_stay():
    assert "C0 a b 1f" in merge.merge(FINGERS.splitlines())


def test_missing_size_fails():
    with pytest.raises(merge.MergeError):
        merge.merge(FINGERS.replace(" w=3u l=1u", " l=1u").splitlines())


def test_unclosed_subcircuit_fails():
    with pytest.raises(merge.MergeError):
        merge.merge(FINGERS.replace(".ends cell", "").splitlines())


def test_main_fails_on_missing_or_empty_file(tmp_path, capsys):
    assert merge.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt cell a\n.ends cell\n")
    assert merge.main([str(empty), str(tmp_path / "out.spice")]) == 1
