"""Every figure of two sign-off runs side by side, each against the tolerance that the design notes set for
changes made for speed.

    python3 -m motlane.side_by_side BEFORE AFTER [--table FILE]

BEFORE and AFTER are the spec folders of two runs (build/signoff/NAME/spec). A figure is a line
"name = number" that a run folder's deck, post script or command printed, which is what signoff judges.
The exit status is 0 when every figure of either run is in the other and within its tolerance, 1 when one
is missing, unclassified or outside, and 2 when a folder cannot be read.
"""

import argparse
import math
import re
import sys
from pathlib import Path

from .command_line import operand

LOGS = ("run.log", "post.log", "command.log")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|-?inf)\s*$")

CORE_TARGET_MA = 20.0
IREF_TARGET_UA = 50.0

# (pattern on the figure's name, kind, tolerance): the first match decides. Kinds: "abs" is a
# difference in the figure's unit, "rel" a fraction of the figure, "same" equality, and "cost" a
# figure of the run's own CPU time, listed and not compared.
TOLERANCES = [
    # what a run cost, which a change for speed is meant to move
    (r"^cpu_s$", "cost", None),
    (r"^(code|done|out_of_range|timepoints|points|wrong)$", "same", 0.0),
    # logic, flow and layout figures, which no change for speed touches
    (r"^(failures|unknown_outputs|route_violations)$", "same", 0.0),
    (r"(_slack_ns|_ff|_um|_um2)$", "same", 0.0),
    (r"(^|_)ghz$", "same", 0.0),
    (r"^(k_min|delta_max)", "abs", 0.01),
    (r"(_db|_dbc|_dbm)(_|$)", "abs", 0.1),
    (r"_ma$", "abs", 0.001 * CORE_TARGET_MA),
    (r"^icc_off", "abs", 0.1),
    (r"_ua$", "abs", 0.001 * IREF_TARGET_UA),
    (r"_pct$", "abs", 0.1),
    (r"_lsb$", "abs", 0.01),
    (r"_ratio$", "abs", 0.001),
    (r"(_v|_volts)$", "abs", 0.003),
    (r"_mv$", "abs", 3.0),
    (r"(_deg|_phase)$", "abs", 1.0),
    (r"_fc$", "rel", 0.01),
    (r"_mw$", "rel", 0.001),
    (r"_us$", "rel", 0.01),
]


PASSING = ("within", "cost, not compared")


class ReadError(Exception):
    pass


def tolerance(name):
    for pattern, kind, value in TOLERANCES:
        if re.search(pattern, name):
            return kind, value
    return None, None


def read_figures(spec):
    """{(bench, where, name): value} from every run folder under a spec folder."""
    spec = Path(spec)
    if not spec.is_dir():
        raise ReadError(f"{spec} is not a folder")
    figures = {}
    for folder in sorted(path for path in spec.rglob("*") if path.is_dir()):
        logs = [folder / name for name in LOGS if (folder / name).is_file()]
        if not logs:
            continue
        relative = folder.relative_to(spec).parts
        bench, where = relative[0], "/".join(relative[1:]) or "-"
        for log in logs:
            for line in log.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if not match:
                    continue
                key = (bench, where, match.group(1))
                value = float(match.group(2))
                if key in figures and figures[key] != value and not (math.isnan(value) and math.isnan(figures[key])):
                    # a figure printed twice with two values is not one figure
                    raise ReadError(f"{folder}: {match.group(1)} reads {figures[key]} and {value}")
                figures[key] = value
    if not figures:
        raise ReadError(f"{spec} holds no figure")
    return figures


def compare(before, after):
    rows = []
    for key in sorted(set(before) | set(after)):
        bench, where, name = key
        old, new = before.get(key), after.get(key)
        kind, bound = tolerance(name)
        if old is None or new is None:
            verdict = "missing after" if new is None else "missing before"
            rows.append((bench, where, name, old, new, None, bound, kind, verdict))
            continue
        difference = new - old
        if kind is None:
            verdict = "no tolerance"
        elif kind == "cost":
            verdict = "cost, not compared"
        elif not (math.isfinite(old) and math.isfinite(new)):
            verdict = "within" if (kind == "same" and str(old) == str(new)) else "not finite"
        elif kind == "same":
            verdict = "within" if new == old else "outside"
        elif kind == "rel":
            verdict = "within" if abs(difference) <= bound * abs(old) else "outside"
        else:
            # 1e-9 of the bound absorbs the binary rounding of a difference that equals it in decimal
            verdict = "within" if abs(difference) <= bound * (1 + 1e-9) else "outside"
        rows.append((bench, where, name, old, new, difference, bound, kind, verdict))
    return rows


def number(value):
    return "" if value is None else f"{value:.6g}"


def table(rows, header=""):
    lines = ([header, ""] if header else []) + ["| Bench | Where | Figure | Before | After | Difference | Tolerance | Verdict |",
             "|---|---|---|---|---|---|---|---|"]
    for bench, where, name, old, new, difference, bound, kind, verdict in rows:
        if kind == "same":
            limit = "same"
        elif kind == "rel":
            limit = f"{100 * bound:g}%"
        elif kind == "abs":
            limit = f"{bound:g}"
        elif kind == "cost":
            limit = "not compared"
        else:
            limit = "none"
        lines.append(f"| {bench} | {where} | {name} | {number(old)} | {number(new)} | {number(difference)} | "
                     f"{limit} | {verdict} |")
    return "\n".join(lines) + "\n"


def summary(rows):
    counts = {}
    worst = {}
    for bench, where, name, old, new, difference, bound, kind, verdict in rows:
        counts[verdict] = counts.get(verdict, 0) + 1
        if difference is not None and bound:
            share = abs(difference) / (bound * abs(old) if kind == "rel" else bound)
            if share > worst.get(name, (0.0, ""))[0]:
                worst[name] = (share, f"{bench} {where}")
    lines = [f"figures compared: {len(rows)}"] + [f"{verdict}: {count}" for verdict, count in sorted(counts.items())]
    lines += ["largest share of its tolerance, by figure:"]
    lines += [f"  {name}: {share:.2f} at {where}" for name, (share, where) in sorted(worst.items())]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("before", type=operand, help="spec folder of the run before the change")
    parser.add_argument("after", type=operand, help="spec folder of the run after it")
    parser.add_argument("--table", type=operand, help="write the whole table, in Markdown, to this file")
    parser.add_argument("--header", default="", help="a paragraph above the table, which names the runs")
    args = parser.parse_args(argv)
    try:
        rows = compare(read_figures(args.before), read_figures(args.after))
    except (ReadError, OSError) as error:
        print(f"side_by_side: {error}", file=sys.stderr)
        return 2
    if args.table:
        Path(args.table).write_text(table(rows, args.header))
    sys.stdout.write(summary(rows))
    for row in rows:
        if row[-1] not in PASSING:
            print(f"{row[-1]}: {row[0]} {row[1]} {row[2]} before {number(row[3])} after {number(row[4])}")
    return 0 if all(row[-1] in PASSING for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
