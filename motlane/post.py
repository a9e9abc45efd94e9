"""Figures from what a bench deck wrote into its run folder ($SIGNOFF_DIR)."""

import os
import sys
from pathlib import Path

import numpy as np

from .measure import MeasurementError, output_p1db, read_columns, two_port_figures


def sparam(folder):
    # wrdata of s_1_1 s_2_1 s_1_2 s_2_2 writes frequency, real and imaginary part for each
    table = read_columns(folder / "sparam.txt", 12)
    frequency = table[:, 0]
    parts = [table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2] for index in range(4)]
    for index in range(1, 4):
        if not np.allclose(table[:, 3 * index], frequency):
            raise MeasurementError("sparam.txt: the four columns of frequency disagree")
    return two_port_figures(frequency, *parts)


def compression(folder):
    table = read_columns(folder / "compression.txt", 2)
    op1db, ip1db = output_p1db(table[:, 0], table[:, 1])
    return {"op1db_dbm": op1db, "ip1db_dbm": ip1db}


def main(argv):
    if len(argv) != 1 or argv[0] not in ("sparam", "compression"):
        print("usage: python3 -m motlane.post sparam|compression", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = globals()[argv[0]](folder)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
