import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor, wait
from pathlib import Path

import pytest

from motlane import sim, trim

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CELLS = ["hbt_core", "bias", "reference", "dac", "comparator"]


def readings(code=14, done=1.2, oor=0.0, icc=-20.1e-3, vcc=1.2, irep=1.256e-3, array=20.04e-3, side=0.0,
             side_after=0.0):
    values = {"trim_vcc": vcc, "trim_icc": icc, "trim_done": done, "trim_oor": oor, "trim_irep": irep,
              "trim_array": array, "trim_side": side, "trim_side_after": side_after}
    for bit in range(5):
        values[f"trim_co{bit}"] = vcc if code >> bit & 1 else 0.0
    return values


def test_good_reading():
    result = trim.evaluate(readings(code=19, icc=-20.3e-3))
    trim.check(result)
    assert result["code"] == 19
    assert result["core_error_pct"] == pytest.approx(1.5)


def test_target_is_400_times_iref():
    result = trim.evaluate(readings(code=24, icc=-24.09e-3, irep=1.50e-3, array=24.03e-3), iref_ua=60.0)
    trim.check(result)
    assert result["target_ma"] == pytest.approx(24.0)
    assert result["core_error_pct"] == pytest.approx(0.375, abs=1e-6)

    result = trim.evaluate(readings(code=2, icc=-15.6e-3, irep=0.97e-3, array=15.55e-3), iref_ua=40.0)
    assert result["core_error_pct"] == pytest.approx(-2.5, abs=1e-6)
    assert trim.core_target_ma(50.0) == pytest.approx(20.0)


def test_core_outside_five_percent_of_400_iref_fails_either_way():
    for icc, passes in ((-20.98e-3, True), (-21.02e-3, False), (-19.02e-3, True), (-18.98e-3, False)):
        result = trim.evaluate(readings(icc=icc, array=-icc - 0.05e-3))
        if passes:
            trim.check(result)
        else:
            with pytest.raises(trim.TrimError, match="400 x iref"):
                trim.check(result)


def test_out_of_range_alone_passes_a_part_on_target():
    result = trim.evaluate(readings(code=31, oor=1.2, icc=-24.95e-3, irep=1.542e-3, array=24.9e-3), iref_ua=62.5)
    assert result["out_of_range"]
    trim.check(result)


def test_missing_iref_fails_whatever_the_current():
    result = trim.evaluate(readings(code=0, oor=1.2, icc=-20.0e-3), iref_ua=None)
    assert result["core_error_pct"] is None
    with pytest.raises(trim.TrimError, match="no reference"):
        trim.check(result)
    with pytest.raises(trim.TrimError, match="no reference"):
        trim.core_target_ma(None)
    with pytest.raises(trim.TrimError, match="no reference"):
        trim.core_target_ma(float("nan"))


def test_replica_ratio_known_answer():
    assert trim.replica_ratio(1.25, 20.0) == pytest.approx(1.0, abs=1e-12)
    assert trim.replica_ratio(1.2425, 20.0) == pytest.approx(0.994, abs=1e-9)
    assert trim.replica_ratio(1.25, 19.9) == pytest.approx(1.0050251, abs=1e-6)
    result = trim.evaluate(readings(irep=1.245e-3, array=20.08e-3))
    assert result["replica_ratio"] == pytest.approx(16 * 1.245 / 20.08, abs=1e-9)
    assert result["array_ma"] == pytest.approx(20.08)


def test_replica_ratio_fails_on_a_bad_reading():
    for replica, array in ((1.25, 0.0), (1.25, -20.0), (-1.25, 20.0), (float("nan"), 20.0), (1.25, None),
                           (1.25, 10.0), (1.25, 40.0), (1.25e-3, 20.0)):
        with pytest.raises(trim.TrimError):
            trim.replica_ratio(replica, array)


def test_missing_or_garbled_array_reading_fails():
    values = readings()
    del values["trim_array"]
    with pytest.raises(trim.TrimError, match="trim_array"):
        trim.evaluate(values)
    output = "".join(f"{name} = {value}\n" for name, value in readings().items() if name != "trim_array")
    with pytest.raises(trim.TrimError, match="trim_array"):
        trim.evaluate(sim.parse(output + "trim_array = 2.0.04e-2\n"))
    with pytest.raises(trim.TrimError, match="array"):
        trim.evaluate(readings(array=20.04))
    with pytest.raises(trim.TrimError, match="array"):
        trim.evaluate(readings(array=-20.04e-3))


def test_missing_current_fails():
    values = readings()
    del values["trim_icc"]
    with pytest.raises(trim.TrimError):
        trim.evaluate(values)


def test_garbled_current_fails():
    output = "trim_vcc = 1.2\ntrim_icc = -2.0.1e-2\ntrim_irep = 1.25e-3\n" + "".join(
        f"trim_{pin} = 0\n" for pin in ["co0", "co1", "co2", "co3", "co4", "oor", "side", "side_after"])
    with pytest.raises(trim.TrimError):
        trim.evaluate(sim.parse(output + "trim_done = 1.2\n"))


def test_replica_distance_known_answer():
    # near code 14 at s = 1 the LSB is about 1.25 mA x 0.0145 = 18.1 uA, and the budget 0.345 LSB
    distance, margin = trim.replica_distance(1.25 + 0.25 * 0.018125, 14)
    assert distance == pytest.approx(0.25, abs=0.02)
    assert margin == pytest.approx(0.5 + 6.25 / 18.125 - 0.25, abs=0.02)

    distance, margin = trim.replica_distance(1.25 - 0.60 * 0.018125, 14)
    assert distance == pytest.approx(-0.60, abs=0.02)
    assert margin == pytest.approx(0.5 + 6.25 / 18.125 - 0.60, abs=0.02)

    # code 31 at s = 1 gives 1.561875 mA against 25 x 62.5 uA
    distance, _ = trim.replica_distance(1.561875, 31, iref_ua=62.5)
    assert distance == pytest.approx(-0.0345, abs=1e-3)

    # the LSB scales with s: at s = 0.8 it is 14.5 uA
    distance, _ = trim.replica_distance(0.8 * 1.25 * (0.80 + 0.0145 * 31), 31, iref_ua=62.5)
    assert distance == pytest.approx((0.8 * 1.25 * 1.2495 - 1.5625) / 0.0145, abs=1e-3)


def test_replica_a_whole_lsb_away_has_no_margin():
    _, margin = trim.replica_distance(1.25 + 0.018125, 14)
    assert margin < 0
    _, margin = trim.replica_distance(1.25 - 0.018125, 14)
    assert margin < 0


def test_replica_margin_from_the_readings():
    result = trim.evaluate(readings(code=14, irep=1.25e-3 + 0.1 * 18.125e-6))
    assert result["replica_error_lsb"] == pytest.approx(0.1, abs=0.02)
    assert result["rounding_margin_lsb"] > 0
    result = trim.evaluate(readings(code=14, irep=1.25e-3 - 1.0 * 18.125e-6))
    assert result["rounding_margin_lsb"] < 0


def test_missing_replica_fails():
    values = readings()
    del values["trim_irep"]
    with pytest.raises(trim.TrimError, match="trim_irep"):
        trim.evaluate(values)


def test_garbled_replica_fails():
    output = "".join(f"{name} = {value}\n" for name, value in readings().items() if name != "trim_irep")
    with pytest.raises(trim.TrimError, match="trim_irep"):
        trim.evaluate(sim.parse(output + "trim_irep = 1.2.5e-3\n"))


def test_replica_without_its_unit_fails():
    with pytest.raises(trim.TrimError, match="replica"):
        trim.evaluate(readings(irep=1.25))


def test_replica_with_the_wrong_sign_fails():
    with pytest.raises(trim.TrimError, match="replica"):
        trim.evaluate(readings(irep=-1.25e-3))


def test_side_high_after_the_search_fails():
    result = trim.evaluate(readings(code=31, side=1.2, side_after=1.2))
    with pytest.raises(trim.TrimError, match="iref_side"):
        trim.check(result)


def test_current_without_its_unit_fails():
    with pytest.raises(trim.TrimError):
        trim.evaluate(readings(icc=-20.1))


def test_half_level_fails():
    with pytest.raises(trim.TrimError):
        trim.evaluate(readings(done=0.6))


def test_out_of_range_with_the_core_off_target_fails():
    result = trim.evaluate(readings(code=0, oor=1.2, icc=-17.5e-3, irep=1.09e-3, array=17.45e-3))
    with pytest.raises(trim.TrimError, match="400 x iref"):
        trim.check(result)


def test_done_low_fails():
    result = trim.evaluate(readings(done=0.0))
    with pytest.raises(trim.TrimError):
        trim.check(result)


def test_ngspice_error_line_fails(tmp_path):
    with pytest.raises(sim.SimulationError):
        sim.run("* broken\nr1 a 0 1k\n.control\nset num_threads=1\nop\nprint v(nowhere)\n.endc\n.end\n",
                tmp_path)


def kit_setup(folder):
    """A typical-corner header and the leaf cells, as the sign-off tool would give them."""
    folder.mkdir(parents=True, exist_ok=True)
    models = KIT / "libs.tech" / "ngspice" / "models"
    header = folder / "header.spice"
    header.write_text("\n".join([
        "* tt",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerMOShv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_tt",
        f".include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        ".option reltol=1e-4 method=gear",
        ".temp 27",
        ".param vdd=1.2",
        ".param vbias=3.3",
        "",
    ]))
    cells = []
    for cell in CELLS:
        path = ROOT / "build" / "xschem" / f"{cell}.spice"
        assert path.is_file(), f"{path} is missing: run make netlists"
        text = re.sub(r"^\*\*\.(subckt|ends)", r".\1", path.read_text(), flags=re.MULTILINE)
        cells.append(re.sub(r"^\.end\s*$", "", text, flags=re.MULTILINE))
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(cells))

    osdi = KIT / "libs.tech" / "ngspice" / "osdi"
    (folder / ".spiceinit").write_text("\n".join(
        ["set num_threads=1", "set ng_nomodcheck"] +
        [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]) + "\n")
    return header, netlist


# At typical without mismatch, code 31 gives a core of 25.0 mA and code 0 16.1 mA, so the
# searches below end at either edge. Each entry holds iref in uA, then the code, out_of_range and verdict
# that the search must end with. The missing search leaves the pin open while the procedure judges the
# part against the 50 uA that it meant to drive. 62.0 and 62.5 uA have code 31 as their right answer. 63.5 and
# 65 uA still pass the part on its current while out_of_range rises, because the range check compares the
# replica, which reads 0.3% below a 16th of the array at typical.
SEARCHES = {
    "missing": (trim.IREF_UA, 0, True, False),
    "62.0": (62.0, 31, False, True),
    "62.5": (62.5, 31, False, True),
    "63.5": (63.5, 31, True, True),
    "65.0": (65.0, 31, True, True),
    "70.0": (70.0, 31, True, False),
    "39.0": (39.0, 0, True, True),
    "35.0": (35.0, 0, True, False),
}


@pytest.fixture(scope="module")
def searches(tmp_path_factory):
    """The searches at typical, one ngspice process each, run side by side."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert (ROOT / "build" / "rtl" / "trim_sar.vvp").is_file(), "run make rtl"
    folder = tmp_path_factory.mktemp("searches")
    header, netlist = kit_setup(folder / "kit")
    workers = max(1, min(len(SEARCHES), len(os.sched_getaffinity(0))))
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("SIGNOFF_HEADER", str(header))
        patch.setenv("SIGNOFF_NETLIST", str(netlist))
        patch.setenv("SPICE_USERINIT_DIR", str(folder / "kit"))
        with ThreadPoolExecutor(max_workers=workers) as pool:
            futures = {name: pool.submit(trim.run_search, folder / name.replace(".", "_"), iref_ua=iref,
                                         pin_open=name == "missing")
                       for name, (iref, *_) in SEARCHES.items()}
            wait(futures.values())
    return futures


@pytest.mark.parametrize("search", list(SEARCHES))
def test_search_ends_at_its_code_and_flags(searches, search):
    _, code, out_of_range, _ = SEARCHES[search]
    result = searches[search].result()
    assert result["done"]
    assert not result["side_after"]
    assert result["code"] == code
    if code == 31 and search != "missing":
        assert result["side"], "iref_side stayed low during the check at code 31"
    assert result["out_of_range"] == out_of_range


@pytest.mark.parametrize("search", [name for name, entry in SEARCHES.items() if entry[3]])
def test_part_on_target_passes_at_transistor_level(searches, search):
    result = searches[search].result()
    trim.check(result)
    assert abs(result["core_error_pct"]) <= trim.CORE_TOLERANCE_PCT
    assert result["core_ma"] == pytest.approx(trim.CORE_RATIO * SEARCHES[search][0] * 1e-3, rel=0.05)
    assert result["replica_ratio"] == pytest.approx(1.0, abs=0.03)


def test_code_31_on_target_keeps_its_rounding_margin(searches):
    assert searches["62.0"].result()["rounding_margin_lsb"] >= 0


@pytest.mark.parametrize("search, reason", [("missing", "400 x iref"), ("70.0", "400 x iref"),
                                            ("35.0", "400 x iref")])
def test_part_off_target_fails_at_transistor_level(searches, search, reason):
    result = searches[search].result()
    with pytest.raises(trim.TrimError, match=reason):
        trim.check(result)
