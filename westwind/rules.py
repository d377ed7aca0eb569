import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# sg13g2 layer numbers (layer, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

TIE_REACH_UM = 20.0
CIRCLE_POINTS = 64


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    width_um: float
    run_um: float
    space_um: float


WIDE_RULES = [
    WideRule("m1_wide", "metal1", 0.3, 1.0, 0.22),
    *[WideRule(f"m{k}_wide", f"metal{k}", 0.39, 1.0, 0.24) for k in range(2, 6)],
    *[WideRule(f"m{k}_very_wide", f"metal{k}", 10.0, 10.0, 0.6) for k in range(1, 6)],
    WideRule("tm2_wide", "topmetal2", 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, one expected")
    return layout, tops[0]


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def disc(radius):
    # a polygon inside the circle, so a point it reaches is within the radius
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def tie_reach(layout, top):
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    cont = region(layout, top, CONT)

    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    ties = ties.interacting(cont)

    reach = round(TIE_REACH_UM / layout.dbu)
    covered = db.Region()
    for polygon in ties.each():
        covered.insert(polygon.minkowski_sum(disc(reach), False))
    covered.merge()
    return nplus - covered


def wide_spacing(layout, top, rule):
    metal = region(layout, top, METALS[rule.layer])
    half = round(rule.width_um / layout.dbu / 2)

    # opening by just over half the width keeps the parts strictly wider than the rule's width
    wide = metal.sized(-(half + 1)).sized(half + 1) & metal
    if wide.is_empty():
        return db.EdgePairs()

    space = round(rule.space_um / layout.dbu)
    run = round(rule.run_um / layout.dbu)
    pairs = metal.space_check(space, False, db.Metrics.Projection, None, run + 1)
    wide_edges = wide.edges()
    return db.EdgePairs([pair for pair in pairs.each() if on_wide(pair, wide_edges)])


def on_wide(pair, wide_edges):
    # a touching corner is not enough, the pair's edge must run along a wide part
    common = db.Edges([pair.first, pair.second]) & wide_edges
    return common.length() > 0


def measure(path):
    layout, top = read_layout(path)
    figures = {"lu_b_violations": tie_reach(layout, top).count()}
    for rule in WIDE_RULES:
        figures[f"{rule.name}_violations"] = wide_spacing(layout, top, rule).count()
    figures["wide_violations"] = sum(value for name, value in figures.items() if name != "lu_b_violations")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m westwind.rules")
    parser.add_argument("gds")
    parser.add_argument("--strict", action="store_true", help="exit 1 on any violation")
    arguments = parser.parse_args(argv)
    try:
        figures = measure(arguments.gds)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    if arguments.strict and any(figures.values()):
        print(f"rules: violations in {arguments.gds}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
