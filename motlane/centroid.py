"""Emitter centroids of the array and the replica, read from the emitter windows of a GDS file."""

import argparse
import math
import sys
from dataclasses import dataclass

from .command_line import operand
from .kit_rules import LayoutError, read

# EmWind, SG13G2 Layout Rules, section 2
EMITTER_WINDOW = (33, 0)

ARRAY_CELL = "npn13G2_nx8"
REPLICA_CELL = "npn13G2_nx1"
ARRAY_EMITTERS = 128
REPLICA_EMITTERS = 8
LIMIT_UM = 1.0


class CentroidError(Exception):
    pass


@dataclass
class Group:
    name: str
    count: int
    x: float
    y: float

    def line(self):
        return f"{self.name} emitters: {self.count}, centroid x = {self.x:.3f} um, y = {self.y:.3f} um"


def emitters(path):
    """Centres of every emitter window, grouped by the name of the cell that holds the window."""
    try:
        layout, top = read(path)
    except LayoutError as error:
        raise CentroidError(str(error)) from error
    layer = layout.find_layer(*EMITTER_WINDOW)
    if layer is None:
        raise CentroidError(f"{path}: no emitter window layer {EMITTER_WINDOW[0]}/{EMITTER_WINDOW[1]}")

    found = {}
    shapes = top.begin_shapes_rec(layer)
    while not shapes.at_end():
        box = shapes.shape().dbbox().transformed(shapes.dtrans())
        found.setdefault(shapes.cell().name, []).append(box.center())
        shapes.next()
    return found


def centroid(found, cell, name, expected):
    points = found.get(cell, [])
    if len(points) != expected:
        raise CentroidError(f"{name}: found {len(points)} emitters in cell {cell}, expected {expected}")
    return Group(name, len(points), sum(point.x for point in points) / len(points),
                 sum(point.y for point in points) / len(points))


def report(path, array_cell=ARRAY_CELL, replica_cell=REPLICA_CELL, array_count=ARRAY_EMITTERS,
           replica_count=REPLICA_EMITTERS):
    found = emitters(path)
    array = centroid(found, array_cell, "array", array_count)
    replica = centroid(found, replica_cell, "replica", replica_count)
    return array, replica, math.hypot(array.x - replica.x, array.y - replica.y)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=operand)
    parser.add_argument("--array-cell", default=ARRAY_CELL)
    parser.add_argument("--replica-cell", default=REPLICA_CELL)
    parser.add_argument("--array-count", type=int, default=ARRAY_EMITTERS)
    parser.add_argument("--replica-count", type=int, default=REPLICA_EMITTERS)
    parser.add_argument("--limit", type=float, default=LIMIT_UM, help="greatest distance between the centroids, um")
    args = parser.parse_args(argv)
    try:
        array, replica, distance = report(args.gds, args.array_cell, args.replica_cell, args.array_count,
                                          args.replica_count)
    except CentroidError as error:
        print(f"centroid: {error}", file=sys.stderr)
        return 2
    print(array.line())
    print(replica.line())
    print(f"centroid distance = {distance:.3f} um (dx {array.x - replica.x:.3f}, dy {array.y - replica.y:.3f})")
    if distance > args.limit:
        print(f"centroid: the centroids lie {distance:.3f} um apart, more than {args.limit:g} um", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
