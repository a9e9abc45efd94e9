import os
import re
import shutil
from pathlib import Path

import pytest

from motlane import sim, trim

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CELLS = ["hbt_core", "bias", "reference", "dac", "comparator"]


def readings(code=14, done=1.2, oor=0.0, icc=-20.1e-3, vcc=1.2):
    values = {"trim_vcc": vcc, "trim_icc": icc, "trim_done": done, "trim_oor": oor}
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
    output = "trim_vcc = 1.2\ntrim_icc = -2.0.1e-2\n" + "".join(
        f"trim_{pin} = 0\n" for pin in ["co0", "co1", "co2", "co3", "co4", "oor"]) + "trim_done = 1.2\n"
    with pytest.raises(trim.TrimError):
        trim.evaluate(sim.parse(output))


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


def test_missing_iref_fails_at_transistor_level(tmp_path, monkeypatch):
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert (ROOT / "build" / "rtl" / "trim_sar.vvp").is_file(), "run make rtl"
    header, netlist = kit_setup(tmp_path / "kit")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "kit"))

    result = trim.run_search(tmp_path / "run", iref_ua=None)
    assert result["done"]
    assert result["code"] == 0
    with pytest.raises(trim.TrimError, match="out_of_range"):
        trim.check(result)
