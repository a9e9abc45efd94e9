"""LU.b and the wide-line spacing rules of SG13G2, measured on a GDS file.

Layer numbers are those of the SG13G2 Layout Rules, section 2 (Layer Table).
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import klayout.db as db

from .command_line import operand

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

LATCHUP_DISTANCE = 20.0


@dataclass
class SpaceRule:
    name: str
    layer: str
    width: float
    run: float
    space: float


# width and run are exclusive bounds, as the rules are written ("wider than", "above")
SPACE_RULES = [SpaceRule("Metal1 wide", "Metal1", 0.3, 1.0, 0.22)]
SPACE_RULES += [SpaceRule(f"{metal} wide", metal, 0.39, 1.0, 0.24) for metal in ("Metal2", "Metal3", "Metal4", "Metal5")]
SPACE_RULES += [SpaceRule(f"{metal} wide 10 um", metal, 10.0, 10.0, 0.6)
                for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")]
SPACE_RULES += [SpaceRule("TopMetal2 wide", "TopMetal2", 5.0, 50.0, 5.0)]


class LayoutError(Exception):
    pass


@dataclass
class Result:
    rule: str
    worst: float | None
    violations: int

    def line(self):
        worst = "none in reach" if self.worst is None else f"{self.worst:.3f} um"
        return f"{self.rule}: worst {worst}, violations {self.violations}"


def read(path):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    merged = db.Region(cell.begin_shapes_rec(index))
    merged.merge()
    return merged


def latchup(layout, cell):
    """Greatest distance from any part of N+ Activ outside a well to a contacted substrate tie."""
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    well = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)
    n_plus = (activ - region(layout, cell, PSD) - region(layout, cell, NSD_BLOCK)) - well
    ties = ((activ & region(layout, cell, PSD)) - well).interacting(region(layout, cell, CONT))
    if n_plus.is_empty():
        return Result("LU.b", None, 0)

    limit = round(LATCHUP_DISTANCE / dbu)
    far = n_plus - ties.sized(limit, limit, 2)
    violations = n_plus.interacting(far).count() if not far.is_empty() else 0

    # worst distance by bisection on the sized ties, to 10 nm
    if ties.is_empty():
        return Result("LU.b", math.inf, n_plus.count())
    low, high = 0, limit
    while (n_plus - ties.sized(high, high, 2)).is_empty() is False:
        low, high = high, high * 2
        if high > round(1e4 / dbu):
            return Result("LU.b", math.inf, violations)
    step = round(0.01 / dbu)
    while high - low > step:
        middle = (low + high) // 2
        if (n_plus - ties.sized(middle, middle, 2)).is_empty():
            high = middle
        else:
            low = middle
    return Result("LU.b", high * dbu, violations)


def wide_space(layout, cell, rule):
    """Least space beside parts wider than rule.width, over a parallel run above rule.run."""
    dbu = layout.dbu
    metal = region(layout, cell, METALS[rule.layer])
    half = round(rule.width / dbu) // 2 + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return Result(rule.name, None, 0)

    # only the real outline of the wide parts, not the cuts where they join narrower metal
    outline = wide.edges() & metal.edges()
    search = round(max(4 * rule.space, rule.space + 2.0) / dbu)
    run = round(rule.run / dbu) + 1
    pairs = outline.separation_check(metal.edges(), search, False, db.Metrics.Projection, None, run)
    distances = [pair.distance() * dbu for pair in pairs.each()]
    if not distances:
        return Result(rule.name, None, 0)
    violations = sum(1 for distance in distances if distance < rule.space - 1e-9)
    return Result(rule.name, min(distances), violations)


def check(path):
    layout, cell = read(path)
    return [latchup(layout, cell)] + [wide_space(layout, cell, rule) for rule in SPACE_RULES]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=operand)
    args = parser.parse_args(argv)
    try:
        results = check(args.gds)
    except LayoutError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2
    for result in results:
        print(result.line())
    failed = sum(result.violations for result in results)
    print(f"kit_rules: {failed} violations" if failed else "kit_rules: no violation")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
