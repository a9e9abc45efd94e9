import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
XSCHEM = ROOT / "xschem"
CHECK = ROOT / "build" / "symbol_check"
CELLS = ["hbt_core", "bias", "reference", "dac", "comparator"]
DIRECTIONS = {"ipin": "in", "opin": "out", "iopin": "inout"}
SCHEMATIC_PORT = re.compile(r"^C \{devices/(ipin|opin|iopin)\.sym\} \S+ \S+ \S+ \S+ \{[^}]*\blab=([^\s}]+)", re.M)
SYMBOL_PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", re.M)


def schematic_ports(cell):
    ports = [(name, DIRECTIONS[kind]) for kind, name in SCHEMATIC_PORT.findall((XSCHEM / f"{cell}.sch").read_text())]
    assert ports, f"{cell}.sch has no ports"
    return ports


def symbol_pins(cell):
    path = XSCHEM / f"{cell}.sym"
    assert path.is_file(), f"{path} is missing"
    text = path.read_text()
    assert "type=subcircuit" in text and 'format="@name @pinlist @symname"' in text, f"{path} is not a subcircuit symbol"
    pins = []
    for *corners, attributes in SYMBOL_PIN.findall(text):
        fields = dict(re.findall(r"(\w+)=(\S+)", attributes))
        x1, y1, x2, y2 = map(float, corners)
        pins.append((fields.get("name"), fields.get("dir"), (x1 + x2) / 2, (y1 + y2) / 2))
    return pins


def subckt_pins(cell):
    path = ROOT / "build" / "xschem" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing, run make netlists"
    match = re.search(rf"^\**\.subckt {cell} (.*)$", path.read_text(), re.M | re.I)
    assert match, f"{path} has no .subckt line"
    return match.group(1).split()


@pytest.mark.parametrize("cell", CELLS)
def test_symbol_matches_schematic(cell):
    pins = symbol_pins(cell)
    assert [(name, direction) for name, direction, _, _ in pins] == schematic_ports(cell)
    for name, _, x, y in pins:
        assert x % 10 == 0 and y % 10 == 0, f"{cell}.sym pin {name} off the grid at {x}, {y}"


def test_instance_pin_order():
    assert shutil.which("xschem"), "xschem is not installed"
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    CHECK.mkdir(parents=True, exist_ok=True)

    # each pin gets a label named after it, so the instance line shows the pin order
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for index, cell in enumerate(CELLS):
        origin = 400 * index
        lines.append(f"C {{{cell}.sym}} {origin} 0 0 0 {{name=x{cell}}}")
        for name, _, x, y in symbol_pins(cell):
            lines.append(f"C {{devices/lab_pin.sym}} {origin + x:g} {y:g} 0 0 {{name=l_{cell}_{name} lab={cell}__{name}}}")
    (CHECK / "check.sch").write_text("\n".join(lines) + "\n")

    result = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschemrc", "--tcl", "set undo_type memory",
         "-o", str(CHECK), "-N", "check.spice", str(CHECK / "check.sch")],
        cwd=XSCHEM, capture_output=True, text=True, timeout=300)
    netlist = CHECK / "check.spice"
    assert result.returncode == 0 and netlist.is_file(), result.stdout + result.stderr

    text = re.sub(r"\n\+", " ", netlist.read_text())
    for cell in CELLS:
        match = re.search(rf"^x{cell} (.*) {cell}\s*$", text, re.M)
        assert match, f"no instance of {cell} in {netlist}"
        nets = match.group(1).split()
        assert all(net.startswith(f"{cell}__") for net in nets), f"x{cell}: unlabelled pin in {nets}"
        assert [net.removeprefix(f"{cell}__") for net in nets] == subckt_pins(cell)
