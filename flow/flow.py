#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"
WORK_BASE = Path(os.environ.get("FLOW_WORK", ROOT / "build" / "flow"))
CORES = "2"

# design configuration and constraints of each top
TOPS = {
    "trim_sar": ("config.mk", "constraint.sdc"),
    "trim_pair": ("config_pair.mk", "constraint_pair.sdc"),
}

# The flow's extraction rules are nominal only. Wiring capacitance is scaled by the
# spread of the kit's max and min rule sets, up at the slow corner and down at the fast.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.12),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.88),
}


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=WORK)
    if result.returncode != 0:
        print("\n".join(log.read_text(errors="replace").splitlines()[-40:]), file=sys.stderr)
        fail(f"{command[0]} exited with {result.returncode}, see {log}")
    return log.read_text(errors="replace")


def figure(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        fail(f"{what}: expected one value, found {len(found)}")
    return found[0]


parser = argparse.ArgumentParser(
    description="OpenROAD flow on one logic top, then its route violations and its setup and hold slack at the "
                "slow and fast corners.",
    epilog="The flow is read from $FLOW_HOME (default /opt/orfs/flow). Each top works in its own folder under "
           "$FLOW_WORK (default build/flow), for example build/flow/trim_pair, which every run of that top "
           "empties first.")
parser.add_argument("--top", choices=sorted(TOPS), default="trim_sar", help="design to route (default trim_sar)")
top = parser.parse_args().top
config, constraints = TOPS[top]

WORK = WORK_BASE / top
RESULTS = WORK / "results" / "ihp-sg13g2" / top / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / top / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / top / "base"

# every run starts from an empty work folder, so make reuses nothing
shutil.rmtree(WORK, ignore_errors=True)
WORK.mkdir(parents=True)

run(["make", f"--file={FLOW_HOME}/Makefile", f"DESIGN_CONFIG={SOURCE / config}",
     f"WORK_HOME={WORK}", f"NUM_CORES={CORES}", "route"], WORK / "make.log")

# violations left by the detailed router
report = REPORTS / "5_route_drc.rpt"
metrics = LOGS / "5_2_route.json"
if not report.is_file() or not metrics.is_file():
    fail("the detailed router left no DRC report or metrics")
reported = sum(1 for line in report.read_text().splitlines() if line.startswith("violation type"))
counted = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
if not isinstance(counted, int) or counted != reported:
    fail(f"the router's count ({counted}) and its report ({reported}) disagree")
route_log = (LOGS / "5_2_route.log").read_text()
iterations = re.findall(r"Number of violations = (\d+)\.", route_log)
if not iterations or int(iterations[-1]) != counted:
    fail(f"the router's last iteration ({iterations[-1:]}) and its metrics ({counted}) disagree")

# routed design, one corner loaded at a time
setup = []
hold = []
for corner, (library, scale) in CORNERS.items():
    env = dict(os.environ,
               TIMING_CORNER=corner,
               TIMING_LIB=str(PLATFORM / "lib" / library),
               TIMING_CAP_SCALE=str(scale),
               TIMING_ODB=str(RESULTS / "5_route.odb"),
               TIMING_SDC=str(SOURCE / constraints),
               TIMING_RCX_RULES=str(PLATFORM / "rcx_patterns.rules"),
               TIMING_OUT=str(WORK))
    text = run(["openroad", "-no_init", "-threads", CORES, "-exit", str(SOURCE / "timing.tcl")],
               WORK / f"timing_{corner}.log", env)

    # clkload cells are the tree's dummy loads and drive no wire
    unannotated = figure(text, r"^Found (\d+) unannotated drivers\.", f"{corner} annotation")
    listed = re.findall(r"^Found \d+ unannotated drivers\.\n((?: \S+\n)*)", text, re.MULTILINE)
    names = listed[0].split() if listed else []
    if len(names) != int(unannotated) or any(not name.startswith("clkload") for name in names):
        fail(f"{corner}: wires without parasitics: {' '.join(names) or unannotated}")
    if figure(text, r"^Found (\d+) partially unannotated drivers\.", f"{corner} annotation") != "0":
        fail(f"{corner}: partly annotated wires")

    setup.append(float(figure(text, rf"^timing {corner} setup_slack_ns (\S+)$", f"{corner} setup")))
    hold.append(float(figure(text, rf"^timing {corner} hold_slack_ns (\S+)$", f"{corner} hold")))
    print(f"{corner}: setup {setup[-1]:.3f} ns, hold {hold[-1]:.3f} ns", file=sys.stderr)

if any(abs(value) > 1e3 for value in setup + hold):
    fail("no constrained path was timed")

print(f"setup_slack_ns = {min(setup):.3f}")
print(f"hold_slack_ns = {min(hold):.3f}")
print(f"route_violations = {counted}")
