"""Writes the small GDS cases of tests/cases/rules for the rule measurement tests.

Run from the project root: python3 tests/make_rule_cases.py
"""
from pathlib import Path

import klayout.db as db

OUT = Path(__file__).resolve().parent / "cases" / "rules"
DBU = 0.001

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL4 = (50, 0)
TOPMETAL2 = (134, 0)


def box(cell, layout, pair, x1, y1, x2, y2):
    layer = layout.layer(*pair)
    cell.shapes(layer).insert(db.DBox(x1, y1, x2, y2))


def new(name):
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(name)
    return layout, cell


def tie(cell, layout, x, y):
    box(cell, layout, ACTIV, x, y, x + 1.0, y + 1.0)
    box(cell, layout, PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)
    box(cell, layout, CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)


def nmos_active(cell, layout, x, y):
    box(cell, layout, ACTIV, x, y, x + 2.0, y + 1.0)


def lu_b(far):
    # an nmos active whose far corner is 19 um or 21 um from the tie's edge
    layout, cell = new("lu_b_far" if far else "lu_b_near")
    tie(cell, layout, 0.0, 0.0)
    reach = 21.0 if far else 19.0
    nmos_active(cell, layout, 1.0 + reach - 2.0, 0.0)

    # an active in a well far away is a pmos and needs no substrate tie
    box(cell, layout, NWELL, 60.0, -5.0, 80.0, 5.0)
    box(cell, layout, ACTIV, 65.0, 0.0, 67.0, 1.0)
    box(cell, layout, PSD, 64.8, -0.2, 67.2, 1.2)
    return layout, cell


def untied():
    # a ptap with no contact ties nothing
    layout, cell = new("lu_b_no_contact")
    box(cell, layout, ACTIV, 0.0, 0.0, 1.0, 1.0)
    box(cell, layout, PSD, -0.2, -0.2, 1.2, 1.2)
    nmos_active(cell, layout, 3.0, 0.0)
    return layout, cell


def pair_of_lines(name, pair, wide_width, space, run, narrow_width=0.2):
    layout, cell = new(name)
    box(cell, layout, pair, 0.0, 0.0, run, wide_width)
    box(cell, layout, pair, 0.0, wide_width + space, run, wide_width + space + narrow_width)
    return layout, cell


CASES = {
    # metal1, wider than 0.3 um over a run above 1 um: 0.22 um
    "m1_wide_clean": lambda: pair_of_lines("m1_wide_clean", METAL1, 0.5, 0.23, 2.0),
    "m1_wide_bad": lambda: pair_of_lines("m1_wide_bad", METAL1, 0.5, 0.20, 2.0),
    "m1_wide_short_run": lambda: pair_of_lines("m1_wide_short_run", METAL1, 0.5, 0.20, 0.9),
    "m1_narrow": lambda: pair_of_lines("m1_narrow", METAL1, 0.3, 0.20, 2.0),
    # metal2, wider than 0.39 um: 0.24 um
    "m2_wide_clean": lambda: pair_of_lines("m2_wide_clean", METAL2, 0.5, 0.25, 2.0),
    "m2_wide_bad": lambda: pair_of_lines("m2_wide_bad", METAL2, 0.5, 0.22, 2.0),
    # width and run over 10 um: 0.6 um
    "m4_very_wide_clean": lambda: pair_of_lines("m4_very_wide_clean", METAL4, 11.0, 0.62, 12.0),
    "m4_very_wide_bad": lambda: pair_of_lines("m4_very_wide_bad", METAL4, 11.0, 0.5, 12.0),
    # topmetal2, wider than 5 um over a run above 50 um: 5 um
    "tm2_wide_clean": lambda: pair_of_lines("tm2_wide_clean", TOPMETAL2, 6.0, 5.1, 60.0, 2.0),
    "tm2_wide_bad": lambda: pair_of_lines("tm2_wide_bad", TOPMETAL2, 6.0, 4.5, 60.0, 2.0),
    "lu_b_near": lambda: lu_b(False),
    "lu_b_far": lambda: lu_b(True),
    "lu_b_no_contact": untied,
}


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    for name, make in CASES.items():
        layout, _ = make()
        layout.write(str(OUT / f"{name}.gds"))
    (OUT / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 4)


if __name__ == "__main__":
    main()
