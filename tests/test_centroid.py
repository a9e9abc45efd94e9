import klayout.db as db
import pytest

from motlane import centroid

DBU = 0.001


def window(cell, layout, x, y):
    cell.shapes(layout.layer(*centroid.EMITTER_WINDOW)).insert(db.DBox(x - 0.035, y - 0.45, x + 0.035, y + 0.45))


def write(path, array_points, replica_points, dummy_points=()):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("core")
    for name, points in (("unit_nx8", array_points), ("unit_nx1", replica_points), ("unit_dummy", dummy_points)):
        if not points:
            continue
        device = layout.create_cell(name)
        window(device, layout, 0, 0)
        for x, y in points:
            top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return str(path)


def args(path, array=4, replica=2):
    return [path, "--array-cell", "unit_nx8", "--replica-cell", "unit_nx1",
            "--array-count", str(array), "--replica-count", str(replica)]


def test_known_centroids(tmp_path, capsys):
    path = write(tmp_path / "core.gds", [(0, 0), (10, 0), (0, 20), (10, 20)], [(4, 10), (6, 10)], [(50, 50)])
    array, replica, distance = centroid.report(path, "unit_nx8", "unit_nx1", 4, 2)
    assert (array.x, array.y) == pytest.approx((5.0, 10.0))
    assert (replica.x, replica.y) == pytest.approx((5.0, 10.0))
    assert distance == pytest.approx(0.0, abs=1e-9)
    assert centroid.main(args(path)) == 0
    assert "centroid distance = 0.000 um" in capsys.readouterr().out


def test_offset_beyond_limit_fails(tmp_path):
    path = write(tmp_path / "core.gds", [(0, 0), (10, 0), (0, 20), (10, 20)], [(7, 10), (9, 14)])
    array, replica, distance = centroid.report(path, "unit_nx8", "unit_nx1", 4, 2)
    assert (replica.x, replica.y) == pytest.approx((8.0, 12.0))
    assert distance == pytest.approx(13 ** 0.5)
    assert centroid.main(args(path)) == 1


def test_wrong_count_fails(tmp_path):
    path = write(tmp_path / "core.gds", [(0, 0), (10, 0), (0, 20)], [(4, 10), (6, 10)])
    with pytest.raises(centroid.CentroidError, match="found 3 emitters"):
        centroid.report(path, "unit_nx8", "unit_nx1", 4, 2)
    assert centroid.main(args(path)) == 2


def test_dummies_are_not_counted(tmp_path):
    path = write(tmp_path / "core.gds", [(0, 0), (10, 0), (0, 20), (10, 20)], [(4, 10), (6, 10)], [(5, 10)] * 3)
    assert centroid.main(args(path)) == 0
    assert centroid.main(args(path, replica=3)) == 2


def test_missing_file_fails(tmp_path):
    with pytest.raises(centroid.CentroidError, match="no such file"):
        centroid.report(str(tmp_path / "absent.gds"))
    assert centroid.main([str(tmp_path / "absent.gds")]) == 2
