import numpy as np
import pytest
import skrf

from motlane import touchstone
from motlane.measure import MeasurementError

FREQUENCY = np.array([0.5e9, 5.0e9, 20e9])
S = np.array([
    [[0.2 - 0.5j, -1e-4 + 3e-5j], [1.1e-2 + 8e-3j, -0.9 + 0.1j]],
    [[-0.3 + 0.2j, 0.02 - 0.01j], [-3.5 + 1.2j, 0.1 - 0.25j]],
    [[0.6 + 0.1j, 0.05 + 0.04j], [0.3 - 0.2j, 0.4 + 0.5j]],
])


def write_table(path, frequency=FREQUENCY):
    # wrdata order: s11 s21 s12 s22, each as frequency, real, imaginary
    rows = []
    for index, value in enumerate(frequency):
        row = []
        for out, into in ((0, 0), (1, 0), (0, 1), (1, 1)):
            row += [value, S[index, out, into].real, S[index, out, into].imag]
        rows.append(" ".join(f"{number:.10e}" for number in row))
    path.write_text("\n".join(rows) + "\n")


def test_reads_back(tmp_path):
    write_table(tmp_path / "sparam.txt")
    s2p = touchstone.write_s2p(tmp_path / "sparam.txt", tmp_path / "out" / "motlane_tt.s2p", ["sparam bench, corner tt"])
    network = skrf.Network(str(s2p))
    assert np.allclose(network.f, FREQUENCY)
    assert np.allclose(network.s, S)
    assert np.allclose(network.z0, 50)
    assert "sparam bench, corner tt" in network.comments
    assert network.s_db[1, 1, 0] == pytest.approx(20 * np.log10(abs(S[1, 1, 0])))


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        touchstone.write_s2p(tmp_path / "sparam.txt", tmp_path / "motlane_tt.s2p")
    assert not (tmp_path / "motlane_tt.s2p").exists()


@pytest.mark.parametrize("garble", ["nan", "1.0e9 0.5", "5.0e9 0.1 -0.2x"])
def test_garbled_table_fails(tmp_path, garble):
    write_table(tmp_path / "sparam.txt")
    with (tmp_path / "sparam.txt").open("a") as table:
        table.write(garble + "\n")
    with pytest.raises(MeasurementError):
        touchstone.write_s2p(tmp_path / "sparam.txt", tmp_path / "motlane_tt.s2p")


def test_frequency_columns_must_agree(tmp_path):
    write_table(tmp_path / "sparam.txt")
    lines = (tmp_path / "sparam.txt").read_text().splitlines()
    words = lines[1].split()
    words[9] = "5.1e9"
    lines[1] = " ".join(words)
    (tmp_path / "sparam.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        touchstone.write_s2p(tmp_path / "sparam.txt", tmp_path / "motlane_tt.s2p")


def test_missing_corner_fails(tmp_path):
    folder = tmp_path / "records" / "spec" / "sparam" / "tt"
    folder.mkdir(parents=True)
    write_table(folder / "sparam.txt")
    (folder / "cells.spice").write_text("* hbt_core, extracted by Magic\n")
    assert touchstone.main([str(tmp_path / "records"), str(tmp_path / "s2p"), "tt,fast_hot"]) == 1
    assert (tmp_path / "s2p" / "motlane_tt.s2p").is_file()
    assert not (tmp_path / "s2p" / "motlane_fast_hot.s2p").exists()
    assert "extracted layout" in (tmp_path / "s2p" / "motlane_tt.s2p").read_text()
