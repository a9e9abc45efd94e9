import math

import pytest

from motlane import return_inductance as ri

UM = 1e-6


def test_tape_self_known_answer():
    # 1 mm x 10 um: 0.2 nH/mm x (ln 200 + 0.5 + 0.0022)
    assert ri.tape_self(1e-3, 10e-6) == pytest.approx(1.1601e-9, rel=1e-3)


def test_parallel_filaments_known_answer():
    length, distance = 290 * UM, 20 * UM
    ratio = length / distance
    expected = 2e-7 * length * (math.log(ratio + math.sqrt(1 + ratio ** 2)) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)
    assert ri.filament_mutual(0, length, 0, length, distance) == pytest.approx(expected, rel=1e-9)


def test_collinear_filaments_end_to_end():
    length = 290 * UM
    assert ri.filament_mutual(0, length, length, 2 * length, 1e-12) == pytest.approx(2e-7 * length * math.log(2), rel=1e-6)


def test_narrow_bar_approaches_its_tape():
    bar = ri.Bar(0, 0, 1000 * UM, 10 * UM, "x", filaments=10)
    assert ri.bar_mutual(bar, bar) == pytest.approx(ri.tape_self(1000 * UM, 10 * UM), rel=0.01)


def test_opposed_senses_couple_negatively_and_crossed_bars_not_at_all():
    right = ri.Bar(0, 0, 100 * UM, 50 * UM, "x", 1)
    left = ri.Bar(-100 * UM, 0, 0, 50 * UM, "x", -1)
    same = ri.Bar(-100 * UM, 0, 0, 50 * UM, "x", 1)
    assert ri.bar_mutual(right, left) < 0
    assert ri.bar_mutual(right, left) == pytest.approx(-ri.bar_mutual(right, same))
    assert ri.bar_mutual(right, ri.Bar(0, 0, 50 * UM, 100 * UM, "y")) == 0.0


def test_two_equal_bars_share_in_both_orders():
    first = ri.Bar(0, 0, 200 * UM, 40 * UM, "x")
    second = ri.Bar(0, 300 * UM, 200 * UM, 340 * UM, "x")
    own, coupling = ri.bar_mutual(first, first), ri.bar_mutual(first, second)
    assert ri.shared_inductance([first, second], [0.5, 0.5]) == pytest.approx((own + coupling) / 2)
    assert ri.shared_inductance([first, second], [0.25, 0.75]) == pytest.approx(
        ri.shared_inductance([second, first], [0.75, 0.25]))
    # all of the current in one bar sees its whole self-inductance, twice the share of two
    assert ri.shared_inductance([first, second], [1.0, 0.0]) == pytest.approx(own)


def test_bad_geometry_fails():
    with pytest.raises(ri.GeometryError):
        ri.bar_mutual(ri.Bar(0, 0, 0, 1 * UM, "x"), ri.Bar(0, 0, 0, 1 * UM, "x"))
    with pytest.raises(ri.GeometryError):
        ri.shared_inductance([ri.Bar(0, 0, 1 * UM, 1 * UM, "x")], [0.5])
    with pytest.raises(ri.GeometryError):
        ri.shared_inductance([ri.Bar(0, 0, 1 * UM, 1 * UM, "x")], [1.0, 0.0])
    with pytest.raises(ri.GeometryError):
        ri.Bar(0, 0, 1 * UM, 1 * UM, "z").strands()
    with pytest.raises(ri.GeometryError):
        ri.tape_self(0, 1 * UM)


def test_drawn_core():
    bars, shares = ri.core_bars()
    assert len(bars) == 6 and sum(shares) == pytest.approx(1)
    assert 4e-12 < ri.shared_inductance(bars, shares) < 10e-12
