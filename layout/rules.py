"""Measures latch-up rule LU.b and the wide-metal spacing rules on a built GDS."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

DEFAULT_LAYER_MAP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

LATCHUP_UM = 20.0
DISC_SIDES = 128  # inscribed, so a reach is read at most 0.03% short


@dataclass
class SpacingRule:
    name: str
    layer: str
    width_um: float  # a line wider than this
    run_um: float  # over a parallel run longer than this
    space_um: float  # needs at least this space


SPACING_RULES = [
    SpacingRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    SpacingRule("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[SpacingRule(f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24) for level in range(2, 6)],
    *[SpacingRule(f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.6) for level in range(2, 6)],
    SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class InputError(Exception):
    pass


@dataclass
class Result:
    rule: str
    passed: bool
    worst: str


def read_layer_map(path):
    """{'Activ.drawing': (1, 0), ...} from a KLayout layer properties file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise InputError(f"cannot read the layer map {path}: {error.strerror}") from error
    found = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>\s*([^<]+?)\s*</name>", block)
        source = re.search(r"<source>\s*(\d+)/(\d+)", block)
        if name and source:
            found[name.group(1)] = (int(source.group(1)), int(source.group(2)))
    needed = ["Activ.drawing", "pSD.drawing", "NWell.drawing", "Cont.drawing"] + [
        f"{rule.layer}.drawing" for rule in SPACING_RULES
    ]
    missing = [name for name in needed if name not in found]
    if missing:
        raise InputError(f"the layer map {path} lacks {', '.join(missing)}")
    return found


def read_layout(path, top_name):
    if not Path(path).is_file():
        raise InputError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}") from error
    if top_name:
        if not layout.has_cell(top_name):
            raise InputError(f"{path} has no cell {top_name}")
        return layout, layout.cell(top_name)
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        stem = Path(path).stem
        if layout.has_cell(stem):
            return layout, layout.cell(stem)
        raise InputError(f"{path} has {len(tops)} top cells; name one with --top")
    return layout, layout.cell(tops[0])


class Shapes:
    def __init__(self, layout, top, layer_map):
        self.layout = layout
        self.top = top
        self.layer_map = layer_map

    def region(self, name):
        number, datatype = self.layer_map[f"{name}.drawing"]
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()


def disc(radius):
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * k / DISC_SIDES)), round(radius * math.sin(2 * math.pi * k / DISC_SIDES)))
        for k in range(DISC_SIDES)
    ]
    return db.Polygon(points)


def uncovered(nplus, ties, reach):
    if reach <= 0:
        return nplus
    return nplus - ties.minkowski_sum(disc(reach))


def latchup(shapes, dbu):
    activ = shapes.region("Activ")
    psd = shapes.region("pSD")
    nwell = shapes.region("NWell")
    cont = shapes.region("Cont")

    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    limit = round(LATCHUP_UM / dbu)
    if nplus.is_empty():
        return Result("LU.b", True, "no N+ Activ outside NWell")
    if ties.is_empty():
        return Result("LU.b", False, "no substrate tie")

    # WORST REACH
    box = (nplus + ties).bbox()
    low, high = 0, round(math.hypot(box.width(), box.height())) + 1
    while high - low > max(1, round(0.005 / dbu)):
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    worst = high * dbu
    passed = uncovered(nplus, ties, limit).is_empty()
    text = f"worst {worst:.3f} um from N+ Activ to a substrate tie (limit {LATCHUP_UM:g} um)"
    if not passed:
        spot = uncovered(nplus, ties, limit).bbox().center()
        text += f", first at ({spot.x * dbu:.3f}, {spot.y * dbu:.3f})"
    return Result("LU.b", passed, text)


def wide_spacing(shapes, rule, dbu):
    metal = shapes.region(rule.layer)
    if metal.is_empty():
        return Result(rule.name, True, f"no {rule.layer}")

    # Parts wider than the rule's width survive an opening by just over half of it.
    half = round(rule.width_um / dbu / 2) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return Result(rule.name, True, f"no {rule.layer} line wider than {rule.width_um:g} um")
    wide_edges = metal.edges() & wide.edges()

    run = round(rule.run_um / dbu)
    search = round(4 * rule.space_um / dbu)
    pairs = metal.space_check(search, False, db.Region.Projection, None, run + 1, None)
    smallest = None
    place = None
    for pair in pairs.each():
        beside_wide = any((db.Edges([edge]) & wide_edges).length() > run for edge in (pair.first, pair.second))
        if beside_wide and (smallest is None or pair.distance() < smallest):
            smallest = pair.distance()
            place = pair.bbox().center()
    if smallest is None:
        return Result(rule.name, True, f"no line within {search * dbu:g} um of a {rule.layer} line wider than "
                      f"{rule.width_um:g} um over {rule.run_um:g} um")
    passed = smallest >= round(rule.space_um / dbu)
    return Result(rule.name, passed, f"worst {smallest * dbu:.3f} um beside a {rule.layer} line wider than "
                  f"{rule.width_um:g} um over {rule.run_um:g} um (limit {rule.space_um:g} um) at "
                  f"({place.x * dbu:.3f}, {place.y * dbu:.3f})")


def check(gds, top_name=None, layer_map_path=DEFAULT_LAYER_MAP):
    layer_map = read_layer_map(layer_map_path)
    layout, top = read_layout(gds, top_name)
    shapes = Shapes(layout, top, layer_map)
    return [latchup(shapes, layout.dbu)] + [wide_spacing(shapes, rule, layout.dbu) for rule in SPACING_RULES]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check (default: the only top cell, or the file's name)")
    parser.add_argument("--layers", default=str(DEFAULT_LAYER_MAP), help="KLayout layer properties file")
    arguments = parser.parse_args(argv)
    try:
        results = check(arguments.gds, arguments.top, arguments.layers)
    except InputError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for result in results:
        print(f"{result.rule:8s} {'pass' if result.passed else 'FAIL'}  {result.worst}")
    failed = [result.rule for result in results if not result.passed]
    print(f"rules: {len(results) - len(failed)} of {len(results)} passed" + (f"; failed: {', '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
