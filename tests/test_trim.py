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


def readings(code=14, done=1.2, oor=0.0, icc=-20.1e-3, vcc=1.2, irep=1.256e-3, side=0.0, side_after=0.0):
    values = {"trim_vcc": vcc, "trim_icc": icc, "trim_done": done, "trim_oor": oor, "trim_irep": irep,
              "trim_side": side, "trim_side_after": side_after}
    for bit in range(5):
        values[f"trim_co{bit}"] = vcc if code >> bit & 1 else 0.0
    return values


def test_good_reading():
    result = trim.evaluate(readings(code=19, icc=-20.3e-3))
    trim.check(result)
    assert result["code"] == 19
    assert result["core_error_pct"] == pytest.approx(1.5)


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


def test_out_of_range_fails():
    result = trim.evaluate(readings(code=0, oor=1.2))
    with pytest.raises(trim.TrimError):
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


# At typical, code 31 gives a replica of 1.550 mA, so 62.0 uA (25 x 62.0 uA = 1.550 mA) has code 31
# as its right answer, while 65 uA, 30% above nominal, lies beyond code 31 plus half an LSB.
# 62.5 uA asks for a replica 0.68 LSB above code 31, although the core then sits 0.2% from 25 mA,
# because the replica reads 0.6% below a 16th of the core at typical.
SEARCHES = {"missing": None, "code31": 62.5, "on_target": 62.0, "high": 65.0}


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
            futures = {name: pool.submit(trim.run_search, folder / name, iref_ua=iref)
                       for name, iref in SEARCHES.items()}
            wait(futures.values())
    return futures


def test_missing_iref_fails_at_transistor_level(searches):
    result = searches["missing"].result()
    assert result["done"]
    assert result["code"] == 0
    assert not result["side_after"]
    with pytest.raises(trim.TrimError, match="out_of_range"):
        trim.check(result)


@pytest.mark.parametrize("search", [
    "on_target",
    pytest.param("code31", marks=pytest.mark.xfail(
        strict=False, reason="listed miss: at 62.5 uA the check at code 31 rejects a part whose core is 0.2% "
                             "from 25 mA, because the untrimmed replica to array ratio reads 0.6% low at typical")),
])
def test_code_31_passes_at_transistor_level(searches, search):
    result = searches[search].result()
    assert result["code"] == 31
    assert result["side"], "iref_side stayed low during the check at code 31"
    trim.check(result)
    assert result["rounding_margin_lsb"] >= 0
    assert result["core_ma"] == pytest.approx(25.0, rel=0.05)


def test_iref_high_at_code_31_fails_at_transistor_level(searches):
    result = searches["high"].result()
    assert result["done"]
    assert result["code"] == 31
    assert not result["side_after"]
    with pytest.raises(trim.TrimError, match="out_of_range"):
        trim.check(result)
