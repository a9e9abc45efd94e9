"""Shared emitter return inductance of hbt_core, from partial inductances of its drawn ground plane.

Each conductor is a flat bar split into parallel filaments along its current. A filament's own
inductance is that of a thin tape, and two filaments couple by the closed form for parallel
filaments of any axial offset. The bars carry uniform current, so their partial inductances
are the means over filament pairs.
"""

import argparse
import math
import sys
from dataclasses import dataclass

MU0 = 4e-7 * math.pi
UM = 1e-6


class GeometryError(Exception):
    pass


def tape_self(length, width):
    """Partial self-inductance of a thin flat tape."""
    if not length > 0 or not width > 0:
        raise GeometryError(f"tape of length {length} and width {width}")
    return MU0 * length / (2 * math.pi) * (math.log(2 * length / width) + 0.5 + 0.2235 * width / length)


def _f(offset, distance):
    return offset * math.asinh(offset / distance) - math.hypot(offset, distance)


def filament_mutual(a1, a2, b1, b2, distance):
    """Partial mutual inductance of parallel filaments spanning [a1, a2] and [b1, b2] along one
    axis, at a distance between their axes."""
    if not distance > 0:
        raise GeometryError(f"filaments at a distance of {distance}")
    return MU0 / (4 * math.pi) * (_f(b2 - a1, distance) - _f(b1 - a1, distance)
                                  - _f(b2 - a2, distance) + _f(b1 - a2, distance))


@dataclass(frozen=True)
class Bar:
    """A flat bar from x1, y1 to x2, y2 (m) whose current runs along x or y, in the sense given."""
    x1: float
    y1: float
    x2: float
    y2: float
    axis: str
    sense: int = 1
    filaments: int = 30

    def strands(self):
        if self.axis not in ("x", "y") or self.sense not in (1, -1) or self.filaments < 1:
            raise GeometryError(f"bar {self}")
        low_x, high_x = sorted((self.x1, self.x2))
        low_y, high_y = sorted((self.y1, self.y2))
        if not (high_x > low_x and high_y > low_y):
            raise GeometryError(f"bar {self} has no area")
        if self.axis == "x":
            start, stop, across, span = low_x, high_x, low_y, high_y - low_y
        else:
            start, stop, across, span = low_y, high_y, low_x, high_x - low_x
        width = span / self.filaments
        return [(start, stop, across + (index + 0.5) * width, width) for index in range(self.filaments)]


def bar_mutual(first, second):
    """Partial mutual inductance of two bars, or the self-inductance of one; bars at right angles do not couple."""
    if first.axis != second.axis:
        return 0.0
    total = 0.0
    strands_first, strands_second = first.strands(), second.strands()
    for a1, a2, centre_a, width_a in strands_first:
        for b1, b2, centre_b, width_b in strands_second:
            distance = abs(centre_a - centre_b)
            if first is second and distance == 0:
                total += tape_self(a2 - a1, width_a)
            else:
                # side by side tapes meet at the geometric mean distance of a tape, not at zero
                total += filament_mutual(a1, a2, b1, b2, max(distance, 0.2235 * (width_a + width_b)))
    return first.sense * second.sense * total / (len(strands_first) * len(strands_second))


def shared_inductance(bars, shares):
    """Inductance common to all the bars' currents, from the energy of the given current shares."""
    if len(bars) != len(shares) or not bars:
        raise GeometryError("one current share is needed for each bar")
    if abs(sum(shares) - 1) > 1e-9 or min(shares) < 0:
        raise GeometryError(f"current shares {shares} do not add up to one")
    return sum(shares[i] * shares[j] * bar_mutual(bars[i], bars[j])
               for i in range(len(bars)) for j in range(len(bars)))


# drawn ground plane of hbt_core, um: the Metal5 plane is whole in three horizontal bands between
# the cuts over the row straps, and each band meets the side pins along its whole height
BANDS = [(27, 158, 2), (183, 441, 4), (466, 597, 2)]
HALF_CENTROIDS = (112, 416)
SIDE_PINS = (-15, 543)


def core_bars():
    """Each band of each half as a bar from that half's current centroid to its side pin, with
    the share of the array's cells that return through it."""
    bars, shares = [], []
    cells = sum(count for _, _, count in BANDS) * 2
    for centroid, pin in zip(HALF_CENTROIDS, SIDE_PINS):
        sense = 1 if pin > centroid else -1
        for bottom, top, count in BANDS:
            bars.append(Bar(centroid * UM, bottom * UM, pin * UM, top * UM, "x", sense))
            shares.append(count / cells)
    return bars, shares


def main(argv=None):
    argparse.ArgumentParser(description=__doc__.splitlines()[0]).parse_args(argv)
    bars, shares = core_bars()
    for bar, share in zip(bars, shares):
        print(f"band y {bar.y1 / UM:g} to {bar.y2 / UM:g} um, x {bar.x1 / UM:g} to {bar.x2 / UM:g} um, "
              f"share {share:.3f}, self {bar_mutual(bar, bar) * 1e12:.2f} pH")
    print(f"shared_return_ph = {shared_inductance(bars, shares) * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
