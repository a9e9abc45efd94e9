"""Gain and phase slope of the pair against core current, from the slope bench's run folders."""

import argparse
import math
import re
import sys
from pathlib import Path

from .command_line import operand

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
CODES = [12, 13, 14, 15, 16]
REFERENCE = 14
FIELDS = ["core_a_ma", "core_b_ma", "gain_db", "phase_deg"]
FIGURE = re.compile(r"^code(\d+)_([a-z_]+) = (.*)$")
ERROR = re.compile(r"\bError\b")


class SlopeError(Exception):
    pass


def read_figures(log):
    """Figures of each code as {code: {field: value}}, from one run's log."""
    if not log.is_file():
        raise SlopeError(f"{log}: no such file")
    figures = {}
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        # after a failed analysis ngspice goes on and echoes the previous code's figures again
        if ERROR.search(line):
            raise SlopeError(f"{log}:{number}: {line.strip()}")
        match = FIGURE.match(line.strip())
        if not match:
            continue
        code, field, text = int(match[1]), match[2], match[3].strip()
        if code not in CODES or field not in FIELDS:
            raise SlopeError(f"{log}:{number}: unexpected figure {line.strip()!r}")
        try:
            value = float(text)
        except ValueError:
            raise SlopeError(f"{log}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise SlopeError(f"{log}:{number}: {text!r} is not finite")

        if field in figures.setdefault(code, {}):
            raise SlopeError(f"{log}:{number}: code {code} {field} given twice")
        figures[code][field] = value

    for code in CODES:
        missing = [field for field in FIELDS if field not in figures.get(code, {})]
        if missing:
            raise SlopeError(f"{log}: code {code} lacks {', '.join(missing)}")

    for lower, upper in zip(CODES, CODES[1:]):
        if not figures[upper]["core_a_ma"] > figures[lower]["core_a_ma"]:
            raise SlopeError(f"{log}: core current does not rise from code {lower} to code {upper}")
    return figures


def fit(points):
    """Least-squares slope of y against x."""
    xs, ys = [x for x, _ in points], [y for _, y in points]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if not spread > 0:
        raise SlopeError("the core current does not change between the codes")
    return sum((x - mean_x) * (y - mean_y) for x, y in points) / spread


def slopes(figures):
    """Gain in dB and phase in degrees per percent of channel A's core current at the reference code."""
    reference = figures[REFERENCE]
    if not reference["core_a_ma"] > 0:
        raise SlopeError(f"core current {reference['core_a_ma']} mA at code {REFERENCE}")
    rows = []
    for code in CODES:
        values = figures[code]
        percent = 100 * (values["core_a_ma"] / reference["core_a_ma"] - 1)

        # keep the phase on the reference code's branch
        phase = values["phase_deg"]
        phase -= 360 * round((phase - reference["phase_deg"]) / 360)
        rows.append((code, values, percent, phase))
    gain = fit([(percent, values["gain_db"]) for _, values, percent, _ in rows])
    phase = fit([(percent, phase) for _, _, percent, phase in rows])
    return rows, gain, phase


def core_source(folder):
    # signoff notes in each run's cells.spice whether a cell is its extracted layout
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise SlopeError(f"{cells}: no such file")
    if "* hbt_core, extracted by Magic" in cells.read_text().splitlines():
        return "hbt_core extracted, the other blocks schematic"
    return "every block schematic"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("records", type=operand, nargs="?", default="build/records/pair_slope",
                        help="--out folder of the slope bench's run (default: %(default)s, as make pair-slope leaves it)")
    parser.add_argument("--corners", type=operand, default=",".join(CORNERS), metavar="CORNER[,CORNER...]")
    parser.add_argument("--bench", type=operand, default="slope")
    args = parser.parse_args(argv)
    records, corners = Path(args.records), args.corners.split(",")

    results = {}
    try:
        for corner in corners:
            folder = records / "spec" / args.bench / corner
            source = core_source(folder)
            rows, gain, phase = slopes(read_figures(folder / "run.log"))
            print(f"{corner}: {source}")
            for code, values, percent, unwrapped in rows:
                print(f"{corner} code {code}: core_a_ma = {values['core_a_ma']:.6g}, "
                      f"core_b_ma = {values['core_b_ma']:.6g}, core_pct = {percent:.4f}, "
                      f"gain_db = {values['gain_db']:.6g}, phase_deg = {unwrapped:.6g}")
            print(f"{corner} gain_db_per_pct = {gain:.4f}")
            print(f"{corner} phase_deg_per_pct = {phase:.4f}")
            results[corner] = gain, phase
    except SlopeError as error:
        sys.stdout.flush()
        print(f"error: {error}", file=sys.stderr)
        return 1

    gain_corner = max(results, key=lambda corner: abs(results[corner][0]))
    phase_corner = max(results, key=lambda corner: abs(results[corner][1]))
    print(f"largest |gain_db_per_pct| = {abs(results[gain_corner][0]):.4f} at {gain_corner}")
    print(f"largest |phase_deg_per_pct| = {abs(results[phase_corner][1]):.4f} at {phase_corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
