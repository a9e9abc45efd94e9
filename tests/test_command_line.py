import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# every module with a command line, and operands that it accepts
MODULES = {
    "centroid": ["core.gds"],
    "driver": [],
    "extracted_cap": ["cells.spice"],
    "ground_drop": ["core.gds"],
    "kit_rules": ["core.gds"],
    "loops_netlist": ["loops_open.spice"],
    "model": ["sweep", "model_parameters.json", "transistor_points.json"],
    "model_bench": [],
    "op_alternatives": ["out"],
    "pair": [],
    "pair_search": [],
    "plots": ["model", "runs", "plots"],
    "post": ["sparam"],
    "profile": ["tree", "out", "trim"],
    "run_times": ["spec"],
    "return_inductance": [],
    "side_by_side": ["before", "after"],
    "touchstone": ["records", "touchstone", "tt,fast_hot"],
    "trim": [],
}
SCRIPTS = {"flow/flow.py": []}
MAIN = re.compile(r'^if __name__ == "__main__":', re.MULTILINE)


def runnable():
    return sorted(path.stem for path in (ROOT / "motlane").glob("*.py") if MAIN.search(path.read_text()))


PROGRAMS = sorted(set(runnable()) | set(MODULES)) + sorted(SCRIPTS)


def run(program, arguments, folder):
    if program in SCRIPTS:
        command = [sys.executable, str(ROOT / program)]
    else:
        command = [sys.executable, "-m", f"motlane.{program}"]

    # Without the signoff settings the benches fall back to run folders under the current one, and the
    # flow is pointed there too, so any work that starts leaves a file in the folder.
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(PYTHONPATH=str(ROOT), FLOW_WORK=str(folder / "flow"), FLOW_HOME=str(folder / "orfs"))
    return subprocess.run(command + arguments, cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=120)


def operands(program):
    return MODULES.get(program) or SCRIPTS.get(program) or []


def test_listed_modules_keep_their_command_line():
    for name in MODULES:
        text = (ROOT / "motlane" / f"{name}.py").read_text()
        assert MAIN.search(text), f"motlane/{name}.py lost its __main__ block"
        assert re.search(r"^def main\(argv=None\):", text, re.MULTILINE), f"motlane/{name}.py lost main(argv=None)"


def test_discovery_finds_the_modules():
    assert set(MODULES) <= set(runnable())


@pytest.mark.parametrize("option", ["--help", "-h"])
@pytest.mark.parametrize("program", PROGRAMS)
def test_help_prints_usage_and_writes_nothing(program, option, tmp_path):
    result = run(program, [option], tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("usage: ")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("where", ["alone", "after the operands", "before the operands"])
@pytest.mark.parametrize("program", PROGRAMS)
def test_unknown_option_is_refused(program, where, tmp_path):
    arguments = {"alone": ["--no-such-option"],
                 "after the operands": operands(program) + ["--no-such-option"],
                 "before the operands": ["--no-such-option"] + operands(program)}[where]
    result = run(program, arguments, tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "error:" in result.stderr
    if where != "alone":
        assert "--no-such-option" in result.stderr
    assert list(tmp_path.iterdir()) == []


# argparse takes a lone dash and negative numbers as operands, and loops_netlist would write a file by that name
@pytest.mark.parametrize("argument", ["-", "-1"])
@pytest.mark.parametrize("program", PROGRAMS)
def test_dash_operand_is_refused(program, argument, tmp_path):
    result = run(program, [argument], tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert argument in result.stderr
    assert list(tmp_path.iterdir()) == []
