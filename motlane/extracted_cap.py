"""Capacitance from a net to ground in an extracted netlist."""

import argparse
import os
import re
import sys

from .command_line import operand

CELL = "hbt_core"
# the core's ground port, which the substrate ties join, and the simulator's ground
GROUNDS = ("vee", "0")
# figure printed for each net
NETS = {"col": "col_ground_ff", "base": "base_ground_ff"}

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?$")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def logical_lines(path):
    """Lines with continuations joined and comments dropped, each with its first line number."""
    if not os.path.isfile(path):
        raise NetlistError(f"{path}: no such file")
    joined = []
    with open(path, encoding="utf-8", errors="replace") as netlist:
        for number, raw in enumerate(netlist, 1):
            line = re.split(r"\s\$", raw)[0].strip() if not raw.lstrip().startswith("*") else ""
            if not line:
                continue
            if line.startswith("+"):
                if not joined:
                    raise NetlistError(f"{path}:{number}: continuation with nothing to continue")
                joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
            else:
                joined.append((number, line))
    return joined


def capacitors(path, cell=CELL):
    """Every capacitor inside the subcircuit cell, as (name, node, node, farads)."""
    found = []
    inside = False
    seen = False
    for number, line in logical_lines(path):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"{path}:{number}: .subckt without a name")
            inside = fields[1].lower() == cell.lower()
            seen = seen or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] != "c":
            continue
        if len(fields) < 4:
            raise NetlistError(f"{path}:{number}: capacitor line not understood: {line}")
        try:
            farads = value(fields[3])
        except ValueError:
            raise NetlistError(f"{path}:{number}: capacitor value not understood: {line}") from None
        found.append((fields[0], fields[1].lower(), fields[2].lower(), farads))
    if not seen:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    if inside:
        raise NetlistError(f"{path}: subcircuit {cell} has no .ends")
    return found


def to_ground(found, net, grounds=GROUNDS):
    """Sum of the capacitors between net and any of the grounds, in farads."""
    net = net.lower()
    grounds = {ground.lower() for ground in grounds}
    total = 0.0
    count = 0
    for _, first, second, farads in found:
        if (first == net and second in grounds) or (second == net and first in grounds):
            total += farads
            count += 1
    if count == 0:
        raise NetlistError(f"no capacitance from {net} to {', '.join(sorted(grounds))}")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", nargs="?", type=operand, default=os.environ.get("SIGNOFF_NETLIST"),
                        help="default $SIGNOFF_NETLIST")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--ground", action="append", help=f"ground net, repeatable (default {' '.join(GROUNDS)})")
    parser.add_argument("--net", action="append", help="NET=FIGURE, repeatable (default col and base)")
    args = parser.parse_args(argv)
    if not args.netlist:
        print("extracted_cap: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2
    nets = dict(item.split("=", 1) for item in args.net) if args.net else NETS
    try:
        found = capacitors(args.netlist, args.cell)
        figures = {figure: to_ground(found, net, args.ground or GROUNDS) for net, figure in nets.items()}
    except NetlistError as error:
        print(f"extracted_cap: {error}", file=sys.stderr)
        return 2
    for figure, farads in figures.items():
        print(f"{figure} = {farads * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
