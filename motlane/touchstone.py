"""Touchstone files of the driver from the sparam bench's run folders."""

import argparse
import sys
from pathlib import Path

import numpy as np

from .command_line import operand
from .measure import MeasurementError, read_sparameters


def write_s2p(table_path, s2p_path, comments=()):
    # S11, S21, S12, S22 is also the Touchstone order of a two-port
    frequency, *parameters = read_sparameters(table_path)
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{table_path}: frequency does not rise")

    lines = [f"! {comment}" for comment in comments]
    lines.append("# GHz S RI R 50")
    for point, hertz in enumerate(frequency):
        values = [hertz / 1e9] + [part for value in parameters for part in (value[point].real, value[point].imag)]
        lines.append(" ".join(f"{value:.9g}" for value in values))

    s2p_path = Path(s2p_path)
    s2p_path.parent.mkdir(parents=True, exist_ok=True)
    s2p_path.write_text("\n".join(lines) + "\n")
    return s2p_path


def comments(folder, corner):
    # signoff notes in each run's cells.spice whether a cell is its extracted layout
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise MeasurementError(f"{cells}: no such file")
    if "* hbt_core, extracted by Magic" in cells.read_text().splitlines():
        core = "hbt_core is its extracted layout (Magic, capacitance only)"
    else:
        core = "hbt_core is its schematic"
    return [f"motlane driver, sparam bench (benches/sparam.sp) at corner {corner}, bias trimmed in the deck",
            f"{core}, the rest of the driver is schematic",
            "port 1 rf_in, port 2 rf_out, 50 ohm"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("records", type=operand, help="--out folder of the sparam run")
    parser.add_argument("output", type=operand, help="folder of the s2p files")
    parser.add_argument("corners", type=operand, metavar="CORNER[,CORNER...]")
    args = parser.parse_args(argv)
    records, output, corners = Path(args.records), Path(args.output), args.corners.split(",")
    status = 0
    for corner in corners:
        target = output / f"motlane_{corner}.s2p"
        target.unlink(missing_ok=True)
        folder = records / "spec" / "sparam" / corner
        try:
            write_s2p(folder / "sparam.txt", target, comments(folder, corner))
        except MeasurementError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"wrote {target}")
    return status


if __name__ == "__main__":
    sys.exit(main())
