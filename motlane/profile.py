"""CPU profile of the transistor-level benches: ngspice's own statistics of every analysis of one run at tt
without mismatch, and the netlist's elements by kind.

    python3 -m motlane.profile TREE OUT BENCH [BENCH ...] [--jobs N] [--config signoff/NAME.toml]

TREE is a built copy of the project that the profile may change: every deck in benches/ and every deck that
motlane/sim.py runs print ngspice's statistics (rusage all) before each reset and at the end, and the expanded
netlist (listing e) at the end. Each bench then runs once, signoff sim ... --corner tt --samples 0 -j 1, in
OUT/BENCH. The statistics of a circuit count from its last reset, so the blocks add up to the whole run.
"""

import argparse
import concurrent.futures
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from .command_line import operand

STATISTICS = {
    "iterations": "Total iterations",
    "transient_iterations": "Transient iterations",
    "timepoints": "Transient timepoints",
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "analysis_s": "Total analysis time (seconds)",
    "load_s": "Matrix load time",
    "reorder_s": "Matrix reorder time",
    "factor_s": "Matrix factor time",
    "solve_s": "Matrix solve time",
}
EQUATIONS = "Circuit Equations"
GMIN = "Dynamic gmin stepping completed"
SIM_LINE = "    path.write_text(deck)\n"
SIM_PATCH = ('    deck = __import__("re").sub(r"(?m)^(\\s*)reset\\s*$", r"\\1rusage all\\n\\1reset", deck)'
             '.replace(".endc", "rusage all\\nlisting e\\n.endc")\n')
LISTING = re.compile(r"^\s*\d+\s*:\s*(\S+)\s+(.*)$")
FIGURES = re.compile(r"^\w+ tt: \w+=[-+0-9.eE]+(, \w+=[-+0-9.eE]+)*$")
RESISTOR_MODELS = re.compile(r"(res_|rmod_|rppd|rsil|rhigh)", re.IGNORECASE)


class ProfileError(Exception):
    pass


def patch_deck(text):
    text = re.sub(r"(?m)^(\s*)reset\s*$", r"\1rusage all\n\1reset", text)
    if text.count(".endc") != 1:
        raise ProfileError("a deck without exactly one .endc")
    return text.replace(".endc", "rusage all\nlisting e\n.endc")


def patch_tree(tree):
    """Patch a tree once; a second profile of the same tree finds it patched."""
    tree = Path(tree)
    sim = tree / "motlane" / "sim.py"
    if sim.is_file() and SIM_PATCH in sim.read_text():
        return
    decks = sorted((tree / "benches").glob("*.sp"))
    if not decks:
        raise ProfileError(f"{tree}/benches holds no deck")
    source = sim.read_text()
    if source.count(SIM_LINE) != 1:
        raise ProfileError(f"{sim}: the line that writes the deck is not there once")
    for deck in decks:
        deck.write_text(patch_deck(deck.read_text()))
    sim.write_text(source.replace(SIM_LINE, SIM_PATCH + SIM_LINE))


KINDS = {"q": "hbt", "c": "capacitor", "r": "resistor", "l": "inductor", "v": "vsource", "i": "isource",
         "b": "bsource", "a": "xspice", "d": "diode", "m": "mos", "e": "vcvs", "g": "vccs", "f": "cccs",
         "h": "ccvs"}


def elements(text):
    """Elements by kind from the expanded listing in a log (one listing a deck, at its end)."""
    counts = {}
    for line in text.splitlines():
        match = LISTING.match(line)
        if not match:
            continue
        name, rest = match.group(1).lower(), match.group(2)
        if name.startswith(".") or name.startswith("*"):
            continue
        if name[0] == "n":
            kind = "osdi resistor" if RESISTOR_MODELS.search(rest) else "osdi mos"
        else:
            kind = KINDS.get(name[0], name[0])
        counts[kind] = counts.get(kind, 0) + 1
    return counts


def statistics(text):
    totals = {key: 0.0 for key in STATISTICS}
    blocks, equations = 0, 0
    for line in text.splitlines():
        for key, label in STATISTICS.items():
            match = re.match(rf"^{re.escape(label)}\s*=\s*([-+0-9.eE]+)\s*$", line.strip())
            if match:
                totals[key] += float(match.group(1))
                if key == "iterations":
                    blocks += 1
        match = re.match(rf"^{EQUATIONS}\s*=\s*(\d+)", line.strip())
        if match:
            equations = max(equations, int(match.group(1)))
    totals["blocks"] = blocks
    totals["equations"] = equations
    totals["gmin_ops"] = text.count(GMIN)
    return totals


def profile_bench(tree, out, bench, config="signoff/motlane.toml"):
    folder = Path(out).resolve() / bench
    command = ["signoff", "sim", config, bench, "--corner", "tt", "--samples", "0", "-j", "1",
               "--out", str(folder)]
    start = time.time()
    process = subprocess.Popen(command, cwd=tree, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output, _ = process.communicate()
    elapsed = time.time() - start
    runs = folder / "spec" / bench / "tt"
    if process.returncode != 0 or not runs.is_dir():
        raise ProfileError(f"{bench}: signoff sim exited with {process.returncode}\n{output[-2000:]}")
    figures = [line for line in output.splitlines() if line.startswith(f"{bench} tt:")]
    if not figures or not FIGURES.match(figures[0]):
        raise ProfileError(f"{bench}: no figures\n{output[-2000:]}")
    logs = [path for path in sorted(runs.glob("*.log")) if path.name not in ("post.log", "command.log")]
    totals = {key: 0.0 for key in list(STATISTICS) + ["blocks", "gmin_ops"]}
    totals["equations"], counts = 0, {}
    for log in logs:
        text = log.read_text(errors="replace")
        found = statistics(text)
        for key in totals:
            if key == "equations":
                totals[key] = max(totals[key], found[key])
            else:
                totals[key] += found[key]
        counts = elements(text) or counts
    if not totals["blocks"]:
        raise ProfileError(f"{bench}: no ngspice statistics in {', '.join(log.name for log in logs)}")
    totals["wall_s"] = elapsed
    return bench, totals, counts, figures[0]


def run_all(tree, out, benches, jobs, config="signoff/motlane.toml"):
    results = {}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for bench, totals, counts, figures in pool.map(lambda name: profile_bench(tree, out, name, config), benches):
            results[bench] = (totals, counts, figures)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return results, cpu


def report(results, cpu):
    lines = ["wall_s is the run's elapsed time on one core; the statistics are ngspice's, summed over analyses",
             "bench | wall_s | equations | gmin-stepped ops | op iterations | transient iterations | "
             "time points (rejected) | iterations a point | analysis_s | load_s | factor_s | solve_s"]
    for bench, (totals, counts, figures) in results.items():
        op_iterations = totals["iterations"] - totals["transient_iterations"]
        per_point = (totals["transient_iterations"] / totals["timepoints"]) if totals["timepoints"] else 0.0
        lines.append(f"{bench} | {totals['wall_s']:.1f} | {int(totals['equations'])} | {int(totals['gmin_ops'])} | "
                     f"{int(op_iterations)} | {int(totals['transient_iterations'])} | {int(totals['timepoints'])} "
                     f"({int(totals['rejected'])}) | {per_point:.2f} | {totals['analysis_s']:.1f} | "
                     f"{totals['load_s']:.1f} | {totals['factor_s']:.1f} | {totals['solve_s']:.1f}")
    lines.append("elements by kind, from the expanded listing of each bench's last deck:")
    for bench, (totals, counts, figures) in results.items():
        listing = ", ".join(f"{kind} {count}" for kind, count in sorted(counts.items())) or "no listing"
        lines.append(f"{bench}: {listing}")
    lines.append("figures of each run:")
    lines += [figures for totals, counts, figures in results.values()]
    lines.append(f"cpu_s of all runs, user and system = {cpu:.1f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("tree", type=operand, help="built copy of the project, which the profile changes")
    parser.add_argument("out", type=operand, help="folder of the runs")
    parser.add_argument("benches", nargs="+", type=operand, metavar="BENCH")
    parser.add_argument("--jobs", type=int, default=1, help="benches run at once, one core each")
    parser.add_argument("--config", type=operand, default="signoff/motlane.toml", help="default %(default)s")
    args = parser.parse_args(argv)
    try:
        patch_tree(args.tree)
        results, cpu = run_all(args.tree, args.out, args.benches, args.jobs, args.config)
    except (ProfileError, OSError) as error:
        print(f"profile: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(report(results, cpu))
    return 0


if __name__ == "__main__":
    sys.exit(main())
