import shutil
from pathlib import Path

import pytest

from motlane import pair_slope

CASES = Path(__file__).resolve().parent / "cases" / "pair_slope"


def copy_case(name, tmp_path):
    return Path(shutil.copytree(CASES / name, tmp_path / name))


def test_fit_of_known_slope():
    figures = pair_slope.read_figures(CASES / "known" / "spec" / "slope" / "fast_cold" / "run.log")
    rows, gain, phase = pair_slope.slopes(figures)
    assert [code for code, *_ in rows] == [12, 13, 14, 15, 16]
    assert rows[0][2] == pytest.approx(-100 * 1.2 / 25.2)
    assert gain == pytest.approx(0.0525)
    assert phase == pytest.approx(-0.021)


def test_phase_across_the_branch_cut():
    rows, gain, phase = pair_slope.slopes(pair_slope.read_figures(CASES / "known" / "spec" / "slope" / "tt" / "run.log"))
    assert gain == pytest.approx(0.02)
    assert phase == pytest.approx(0.03)
    assert rows[-1][3] == pytest.approx(180.1)


def test_largest_slopes_over_the_corners(capsys):
    assert pair_slope.main([str(CASES / "known"), "--corners", "tt,fast_cold"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "tt: hbt_core extracted, the other blocks schematic" in lines
    assert "fast_cold gain_db_per_pct = 0.0525" in lines
    assert "tt phase_deg_per_pct = 0.0300" in lines
    assert lines[-2:] == ["largest |gain_db_per_pct| = 0.0525 at fast_cold",
                          "largest |phase_deg_per_pct| = 0.0300 at tt"]


def test_missing_code_fails(capsys):
    with pytest.raises(pair_slope.SlopeError, match="code 15 lacks phase_deg"):
        pair_slope.read_figures(CASES / "missing_code" / "spec" / "slope" / "tt" / "run.log")
    assert pair_slope.main([str(CASES / "missing_code"), "--corners", "tt"]) == 1
    assert "code 15 lacks phase_deg" in capsys.readouterr().err


def test_missing_corner_fails(capsys):
    assert pair_slope.main([str(CASES / "known")]) == 1
    assert "slow_cold" in capsys.readouterr().err


def test_value_that_does_not_parse_fails(tmp_path, capsys):
    log = copy_case("known", tmp_path) / "spec" / "slope" / "tt" / "run.log"
    log.write_text(log.read_text().replace("code13_gain_db = 11.95", "code13_gain_db = 11.95dB"))
    assert pair_slope.main([str(tmp_path / "known"), "--corners", "tt"]) == 1
    assert "'11.95dB' is not a number" in capsys.readouterr().err


@pytest.mark.parametrize("value", ["nan", "-inf"])
def test_value_that_is_not_finite_fails(tmp_path, value):
    log = copy_case("known", tmp_path) / "spec" / "slope" / "tt" / "run.log"
    log.write_text(log.read_text().replace("code14_core_a_ma = 20", f"code14_core_a_ma = {value}"))
    with pytest.raises(pair_slope.SlopeError, match="not finite"):
        pair_slope.read_figures(log)


def test_repeated_figure_fails(tmp_path):
    log = copy_case("known", tmp_path) / "spec" / "slope" / "tt" / "run.log"
    log.write_text(log.read_text() + "code12_gain_db = 11.9\n")
    with pytest.raises(pair_slope.SlopeError, match="given twice"):
        pair_slope.read_figures(log)


def test_missing_log_fails(tmp_path):
    folder = copy_case("known", tmp_path) / "spec" / "slope" / "tt"
    (folder / "run.log").unlink()
    with pytest.raises(pair_slope.SlopeError, match="no such file"):
        pair_slope.read_figures(folder / "run.log")


def test_error_in_log_fails(tmp_path):
    log = copy_case("known", tmp_path) / "spec" / "slope" / "tt" / "run.log"
    log.write_text(log.read_text().replace("No. of Data Rows : 1\ncode15",
                                           "Error: The operating point could not be simulated successfully.\ncode15"))
    with pytest.raises(pair_slope.SlopeError, match="operating point could not be simulated"):
        pair_slope.read_figures(log)


def test_repeated_current_fails(tmp_path):
    log = copy_case("known", tmp_path) / "spec" / "slope" / "tt" / "run.log"
    log.write_text(log.read_text().replace("code15_core_a_ma = 20.5", "code15_core_a_ma = 20"))
    with pytest.raises(pair_slope.SlopeError, match="does not rise from code 14 to code 15"):
        pair_slope.read_figures(log)
