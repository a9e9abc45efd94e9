"""Operating points of the driver core by each way that ngspice offers, on the dac bench's own netlist.

    python3 -m motlane.op_alternatives OUT [--corners tt,slow_cold,...]

For each corner the dac bench runs once (signoff sim ... dac --corner C --samples 0 -j 1, in OUT/C), and its
deck's netlist, at code 0 in mission mode, then takes one operating point in each variant below, and the
bench's code sweep runs again with whole, half and quarter steps. Each line gives ngspice's Newton
iterations (rusage all), how many times dynamic gmin stepping ran, and the core current. The node sets of
the last variant are the converged values at tt of the comparator's inner nodes and of the reference and
sense inputs, which the comparator leaves high-impedance in mission mode.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from .command_line import operand
from .profile import statistics

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
HELD = ["xdut.xcmp.d1", "xdut.xcmp.o1", "xdut.xcmp.o2", "xdut.xcmp.tail", "xdut.xcmp.nor_x", "xdut.xcmp.en_b",
        "iref", "irefs", "xdut.cmp_bias", "xdut.sense"]
DUMMY = re.compile(r"^(X\d+) (\S+) \2 \2 \2 npn13g2\b", re.IGNORECASE | re.MULTILINE)
VARIANTS = [
    ("dynamic gmin stepping at once (noopiter)", "option noopiter", ""),
    ("direct Newton first", "", ""),
    ("true gmin stepping, gminsteps=10", "option noopiter gminsteps=10", ""),
    ("dynamic gmin stepping, gminfactor=100", "option noopiter gminfactor=100", ""),
    ("KLU, noopiter", "option noopiter", ".options klu"),
    ("dummies off, direct Newton first", "DUMMIES", ""),
    ("dummies off and node sets at tt, direct Newton first", "DUMMIES", "NODESETS"),
]
SWEEP = re.compile(r"^dc vsweep 0 33 ([0-9.]+)$", re.MULTILINE)


class AlternativeError(Exception):
    pass


def ngspice(folder, name, text, timeout=600):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    environment = dict(os.environ, HOME=str(folder.parents[2] / "spice"))
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise AlternativeError(f"{deck}: ngspice ran past {timeout} s") from error
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    return output


def newton(output):
    """Newton iterations and gmin-stepping runs of a log that holds one rusage block, else None."""
    found = statistics(output)
    if found["blocks"] != 1:
        return None
    return f"iterations={int(found['iterations'])}, gmin_stepping={found['gmin_ops']}"


def summary(output):
    counts = newton(output)
    if counts is None:
        raise AlternativeError("no single count of Newton iterations in the log")
    core = re.findall(r"^core_ma\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE)
    failed = "could not be simulated" in output or "no convergence" in output.lower() or not core
    words = [counts]
    words.append("failed" if failed else f"core_ma={float(core[0]):.5f}")
    if "received NaN" in output:
        words.append("NaN in temperature limiting")
    return ", ".join(words)


def netlist(run_deck):
    return run_deck[:run_deck.index(".control")]


def op_deck(net, control, extra, dummies, nodesets):
    lines = [net]
    if extra == "NODESETS":
        lines.append(".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in nodesets.items()) + "\n")
    elif extra:
        lines.append(extra + "\n")
    lines.append(".control\nset num_threads=1\n")
    if control == "DUMMIES":
        lines += [f"alter @q.xdut.xcore.{name.lower()}.qnpn13g2[off]=1\n" for name in dummies]
    elif control:
        lines.append(control + "\n")
    lines.append("op\nlet core_ma = -i(vvcc)*1e3\necho core_ma = $&core_ma\n")
    lines += [f"print v({node})\n" for node in HELD]
    lines.append("rusage all\n.endc\n.end\n")
    return "".join(lines)


def node_values(output):
    values = {}
    for node in HELD:
        match = re.search(rf"^v\({re.escape(node)}\)\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE)
        if not match:
            raise AlternativeError(f"no value of v({node}) in the tt operating point")
        values[node] = float(match.group(1))
    return values


def run_corner(out, corner, nodesets):
    folder = Path(out).resolve() / corner
    result = subprocess.run(["signoff", "sim", "signoff/motlane.toml", "dac", "--corner", corner, "--samples", "0",
                             "-j", "1", "--out", str(folder)], capture_output=True, text=True)
    runs = folder / "spec" / "dac" / corner
    if result.returncode != 0 or not (runs / "run.sp").is_file():
        raise AlternativeError(f"dac at {corner}: signoff sim exited with {result.returncode}\n{result.stdout[-1500:]}")
    figures = [line for line in result.stdout.splitlines() if line.startswith(f"dac {corner}:")]
    run_deck = (runs / "run.sp").read_text()
    dummies = DUMMY.findall((runs / "cells.spice").read_text())
    dummies = [name for name, _ in dummies]
    if not dummies:
        raise AlternativeError(f"{runs}/cells.spice: no dummy npn13G2 with every terminal on one net")
    net = netlist(run_deck)
    lines = [f"{corner} bench: {figures[0] if figures else 'no figures'}",
             f"{corner} dummies with every terminal on one net: {len(dummies)}"]
    for index, (name, control, extra) in enumerate(VARIANTS):
        if extra == "NODESETS" and nodesets is None:
            raise AlternativeError("node sets asked for before the tt values were read")
        output = ngspice(runs, f"op_{index}", op_deck(net, control, extra, dummies, nodesets))
        lines.append(f"{corner} op, {name}: {summary(output)}")
        if corner == "tt" and index == 0:
            nodesets = node_values(output)
    if not SWEEP.search(run_deck):
        raise AlternativeError(f"{runs}/run.sp: no code sweep 'dc vsweep 0 33 STEP'")
    for step, solver in (("1", ""), ("0.5", ""), ("0.25", ""), ("0.25", "klu")):
        deck = SWEEP.sub(f"dc vsweep 0 33 {step}", run_deck).replace(".endc", "rusage all\n.endc")
        if solver:
            deck = deck.replace(".control", f".options {solver}\n.control", 1)
        output = ngspice(runs, f"sweep_{step}{solver}", deck)
        counts = newton(output)
        lsb = re.findall(r"^lsb_pct\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE)
        pretrim = re.findall(r"^pretrim_error_pct\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE)
        label = f"{corner} code sweep, step {step}" + (f", {solver.upper()}" if solver else "")
        if counts is None:
            lines.append(f"{label}: failed, no count of Newton iterations")
            continue
        words = [counts]
        if step != "0.25":
            words.append("figures not read, since the deck reads every fourth point")
        elif lsb and pretrim:
            words.append(f"lsb_pct={lsb[0]}, pretrim_error_pct={pretrim[0]}")
        else:
            words.append("failed, no figures")
        lines.append(f"{label}: {', '.join(words)}")
    return lines, nodesets


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out", type=operand, help="folder of the runs")
    parser.add_argument("--corners", default=",".join(CORNERS), help="default %(default)s; tt must come first")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    if corners[0] != "tt":
        parser.error("the node sets come from tt, so tt must come first")
    nodesets = None
    try:
        for corner in corners:
            lines, nodesets = run_corner(args.out, corner, nodesets)
            print("\n".join(lines), flush=True)
    except (AlternativeError, OSError) as error:
        print(f"op_alternatives: {error}", file=sys.stderr)
        return 1
    print("node sets (tt): " + ", ".join(f"v({node})={value:.4g}" for node, value in nodesets.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
