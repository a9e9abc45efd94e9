import klayout.db as db
import pytest

from motlane import kit_rules

DBU = 0.001


def write(path, boxes):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("top")
    for layer, (x1, y1, x2, y2) in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def tie(x, y):
    return [(kit_rules.ACTIV, (x, y, x + 1, y + 1)), (kit_rules.PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1)),
            (kit_rules.CONT, (x + 0.4, y + 0.4, x + 0.56, y + 0.56))]


def results(path):
    return {result.rule: result for result in kit_rules.check(path)}


def test_latchup_distance_is_measured_to_the_far_edge(tmp_path):
    path = write(tmp_path / "near.gds", [(kit_rules.ACTIV, (0, 0, 1, 1))] + tie(16, 0))
    found = results(path)["LU.b"]
    assert found.violations == 0
    assert found.worst == pytest.approx(16.0, abs=0.05)
    assert kit_rules.main([path]) == 0


def test_latchup_fails_beyond_20_um(tmp_path):
    path = write(tmp_path / "far.gds", [(kit_rules.ACTIV, (0, 0, 1, 1))] + tie(22, 0))
    found = results(path)["LU.b"]
    assert found.violations == 1
    assert found.worst == pytest.approx(22.0, abs=0.05)
    assert kit_rules.main([path]) == 1


def test_latchup_ignores_a_tie_without_contact_and_n_plus_in_a_well(tmp_path):
    bare = [(kit_rules.ACTIV, (16, 0, 17, 1)), (kit_rules.PSD, (15.9, -0.1, 17.1, 1.1))]
    path = write(tmp_path / "bare.gds", [(kit_rules.ACTIV, (0, 0, 1, 1))] + bare)
    assert results(path)["LU.b"].violations == 1
    well = [(kit_rules.ACTIV, (0, 0, 1, 1)), (kit_rules.NWELL, (-1, -1, 2, 2))]
    path = write(tmp_path / "well.gds", well)
    assert results(path)["LU.b"].violations == 0


def test_wide_metal2_space(tmp_path):
    wide = (kit_rules.METALS["Metal2"], (0, 0, 5, 1))
    close = write(tmp_path / "close.gds", [wide, (kit_rules.METALS["Metal2"], (0, 1.2, 5, 1.5))])
    found = results(close)["Metal2 wide"]
    assert found.violations == 1
    assert found.worst == pytest.approx(0.2, abs=1e-6)
    assert kit_rules.main([close]) == 1
    kept = write(tmp_path / "kept.gds", [wide, (kit_rules.METALS["Metal2"], (0, 1.25, 5, 1.55))])
    assert results(kept)["Metal2 wide"].violations == 0
    assert kit_rules.main([kept]) == 0


def test_wide_space_needs_a_wide_line_and_a_long_run(tmp_path):
    narrow = [(kit_rules.METALS["Metal2"], (0, 0, 5, 0.35)), (kit_rules.METALS["Metal2"], (0, 0.55, 5, 0.9))]
    assert results(write(tmp_path / "narrow.gds", narrow))["Metal2 wide"].violations == 0
    short = [(kit_rules.METALS["Metal2"], (0, 0, 5, 1)), (kit_rules.METALS["Metal2"], (0, 1.2, 0.9, 1.5))]
    assert results(write(tmp_path / "short.gds", short))["Metal2 wide"].violations == 0


def test_metal1_space_picks_the_worst_in_either_order(tmp_path):
    wide = (kit_rules.METALS["Metal1"], (0, 0, 5, 1))
    above = (kit_rules.METALS["Metal1"], (0, 1.25, 5, 1.5))
    below = (kit_rules.METALS["Metal1"], (0, -0.45, 5, -0.2))
    for order in ([wide, above, below], [below, above, wide]):
        found = results(write(tmp_path / "order.gds", order))["Metal1 wide"]
        assert found.worst == pytest.approx(0.2, abs=1e-6)
        assert found.violations == 1


def test_ten_micron_rule(tmp_path):
    wide = (kit_rules.METALS["Metal3"], (0, 0, 20, 12))
    close = write(tmp_path / "close.gds", [wide, (kit_rules.METALS["Metal3"], (0, 12.5, 20, 13))])
    assert results(close)["Metal3 wide 10 um"].violations == 1
    kept = write(tmp_path / "kept.gds", [wide, (kit_rules.METALS["Metal3"], (0, 12.7, 20, 13.2))])
    assert results(kept)["Metal3 wide 10 um"].violations == 0


def test_topmetal2_space(tmp_path):
    metal = kit_rules.METALS["TopMetal2"]
    close = write(tmp_path / "close.gds", [(metal, (0, 0, 60, 6)), (metal, (0, 10, 60, 16))])
    found = results(close)["TopMetal2 wide"]
    assert found.violations == 2
    assert found.worst == pytest.approx(4.0, abs=1e-6)
    kept = write(tmp_path / "kept.gds", [(metal, (0, 0, 60, 6)), (metal, (0, 11, 60, 17))])
    assert results(kept)["TopMetal2 wide"].violations == 0
    short = write(tmp_path / "short.gds", [(metal, (0, 0, 40, 6)), (metal, (0, 10, 40, 16))])
    assert results(short)["TopMetal2 wide"].violations == 0


def test_missing_or_garbled_gds_fails(tmp_path):
    assert kit_rules.main([str(tmp_path / "absent.gds")]) == 2
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02not a stream file at all")
    assert kit_rules.main([str(garbled)]) == 2
