"""Running ngspice for the command benches and reading what it prints."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ASSIGNMENT = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})(?=\s|$)")

# ngspice reports most failures on stdout and still exits 0
FAILURE = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
    r"measure\b.*\bfailed|could not find|unable to open|is not available|unknown (subckt|model|device)",
    re.IGNORECASE)


class SimulationError(Exception):
    pass


def run(deck, folder, name="deck"):
    """Write the deck into folder, run it in batch mode and return its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.cir"
    path.write_text(deck)

    # reap the process with wait4, so that runs in parallel threads each log their own CPU time
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / f"{name}.out", "w+") as stdout, open(folder / f"{name}.err", "w+") as stderr:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                   stdout=stdout, stderr=stderr, text=True)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        stdout.seek(0)
        stderr.seek(0)
        output = stdout.read() + stderr.read()
    (folder / f"{name}.out").unlink()
    (folder / f"{name}.err").unlink()
    cpu = usage.ru_utime + usage.ru_stime
    (folder / f"{name}.log").write_text(output + f"\ncpu seconds: {cpu:.1f}\n")

    if process.returncode != 0:
        raise SimulationError(f"{path}: ngspice exited with {process.returncode}")
    failures = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
    if failures:
        raise SimulationError(f"{path}: {failures[0]}")
    return output


def parse(output):
    """Every `name = number` line, the last value of each name winning."""
    values = {}
    for line in output.splitlines():
        match = ASSIGNMENT.match(line)
        if match:
            value = float(match.group(2))
            if math.isfinite(value):
                values[match.group(1).lower()] = value
    return values


LOGIC = ("trim_sar.vvp", "trim_pair.vvp")


def project_spice(folder, top="motlane.spice"):
    """Copies of spice/*.spice and of the compiled logic in folder, returning the path of the top level."""
    folder = Path(folder)
    target = folder / "spice"
    target.mkdir(parents=True, exist_ok=True)
    for source in sorted((ROOT / "spice").glob("*.spice")):
        (target / source.name).write_text(source.read_text())
    for name in LOGIC:
        logic = ROOT / "build" / "rtl" / name
        if not logic.is_file():
            raise SimulationError(f"{logic}: missing, run make rtl")
        shutil.copyfile(logic, folder / logic.name)
    path = target / top
    if not path.is_file():
        raise SimulationError(f"{ROOT / 'spice' / top}: missing")
    return path


def bench_head(title, folder, top="motlane.spice"):
    """Title, the sign-off header and cells, then the top level, for a deck of a command bench."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{' and '.join(missing)} not set; run the bench through signoff")
    driver = project_spice(folder, top)
    return "\n".join([
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {driver}",
        "",
    ])
