import klayout.db as db
import numpy as np
import pytest

from motlane import ground_drop
from motlane.ground_drop import METAL5, TOP_METAL1, TOP_METAL2, TOP_METAL2_TEXT, TOP_VIA1, TOP_VIA2, GroundError

LENGTH = 200.0
WIDTH = 4.0
CURRENT = 1e-3

# The landing's current enters at the centres of the strip's last column, half a pitch inside its
# end, so the solver reads 0.25% low on this strip.
TOLERANCE = 0.005


def write(path, shapes, labels=(("vee", (1.0, 2.0)),)):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("strip")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for text, (x, y) in labels:
        top.shapes(layout.layer(*TOP_METAL2_TEXT)).insert(db.DText(text, x, y))
    layout.write(str(path))
    return str(path)


def strip(layer):
    return (layer, (0.0, 0.0, LENGTH, WIDTH))


def end_resistance(path, layer):
    layout, top = ground_drop.load(path)
    grid, _ = ground_drop.ground_grid(layout, top, sides=("left",))
    end = db.DBox(LENGTH - 1.0, 0.0, LENGTH, WIDTH).to_itype(layout.dbu)
    weights = ground_drop.landing_weights(grid, end, layout.dbu, layer)
    source = np.zeros(grid.masks.shape)
    source[layer] = CURRENT * weights
    voltages, = ground_drop.solve(grid, ground_drop.TYPICAL_SHEETS, [source])
    return ground_drop.landing_voltage(voltages, weights, layer) / CURRENT


def test_topmetal2_strip(tmp_path):
    path = write(tmp_path / "strip.gds", [strip(TOP_METAL2)])
    expected = ground_drop.TYPICAL_SHEETS[2] * LENGTH / WIDTH
    assert end_resistance(path, 2) == pytest.approx(expected, rel=TOLERANCE)


def test_stack_in_parallel(tmp_path):
    shapes = [strip(METAL5), strip(TOP_METAL1), strip(TOP_METAL2), strip(TOP_VIA1), strip(TOP_VIA2)]
    path = write(tmp_path / "stack.gds", shapes)
    sheet = 1 / sum(1 / value for value in ground_drop.TYPICAL_SHEETS)
    assert end_resistance(path, 0) == pytest.approx(sheet * LENGTH / WIDTH, rel=TOLERANCE)


def test_finer_pitch_closes_in(tmp_path):
    path = write(tmp_path / "strip.gds", [strip(TOP_METAL2)])
    layout, top = ground_drop.load(path)
    grid, _ = ground_drop.ground_grid(layout, top, pitch=0.5, sides=("left",))
    end = db.DBox(LENGTH - 0.5, 0.0, LENGTH, WIDTH).to_itype(layout.dbu)
    weights = ground_drop.landing_weights(grid, end, layout.dbu, 2)
    source = np.zeros(grid.masks.shape)
    source[2] = CURRENT * weights
    voltages, = ground_drop.solve(grid, ground_drop.TYPICAL_SHEETS, [source])
    resistance = ground_drop.landing_voltage(voltages, weights, 2) / CURRENT
    expected = ground_drop.TYPICAL_SHEETS[2] * LENGTH / WIDTH
    assert resistance == pytest.approx(expected, rel=TOLERANCE / 2)


def test_missing_top_via_leaves_metal5_off_the_net(tmp_path):
    shapes = [strip(METAL5), strip(TOP_METAL1), strip(TOP_METAL2), strip(TOP_VIA2)]
    path = write(tmp_path / "no_via.gds", shapes)
    with pytest.raises(GroundError, match="no Metal5 cell"):
        end_resistance(path, 0)


def test_missing_label(tmp_path):
    path = write(tmp_path / "unlabelled.gds", [strip(TOP_METAL2)], labels=())
    with pytest.raises(GroundError, match="no vee label"):
        end_resistance(path, 2)


def test_label_off_the_metal(tmp_path):
    path = write(tmp_path / "off.gds", [strip(TOP_METAL2)], labels=(("vee", (-50.0, 2.0)),))
    with pytest.raises(GroundError, match="no TopMetal2 under"):
        end_resistance(path, 2)


def test_current_into_floating_metal(tmp_path):
    island = (TOP_METAL2, (0.0, 10.0, 20.0, 14.0))
    path = write(tmp_path / "island.gds", [strip(TOP_METAL2), island], labels=(("vee", (1.0, 2.0)), ("vee", (10.0, 12.0))))
    layout, top = ground_drop.load(path)
    grid, _ = ground_drop.ground_grid(layout, top, sides=("right",))
    weights = ground_drop.landing_weights(grid, db.DBox(5.0, 10.0, 6.0, 14.0).to_itype(layout.dbu), layout.dbu, 2)
    source = np.zeros(grid.masks.shape)
    source[2] = CURRENT * weights
    with pytest.raises(GroundError, match="no path to a grounded edge"):
        ground_drop.solve(grid, ground_drop.TYPICAL_SHEETS, [source])


def test_strip_is_not_a_core(tmp_path):
    path = write(tmp_path / "strip.gds", [strip(TOP_METAL2)])
    with pytest.raises(GroundError, match="expected 16 and 8"):
        ground_drop.read_core(path)


def test_missing_file(tmp_path):
    with pytest.raises(GroundError, match="no such file"):
        ground_drop.read_core(str(tmp_path / "hbt_core.gds"))


def test_command_fails_without_writing_a_figure(tmp_path, capsys):
    path = write(tmp_path / "strip.gds", [strip(TOP_METAL2)])
    assert ground_drop.main([path]) != 0
    assert "ground_difference_mv" not in capsys.readouterr().out
