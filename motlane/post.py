"""Figures from what a bench deck wrote into its run folder ($SIGNOFF_DIR)."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .command_line import operand
from .measure import (MeasurementError, compensated_sparameters, output_p1db, overshoot, read_columns, read_drive,
                      read_sparameters, supply_off_current, two_port_figures)


COILS = 4


def sparam(folder):
    figures = two_port_figures(*read_sparameters(folder / "sparam.txt"))

    # the same driver with every coil at q = 15 at each frequency
    losses = read_columns(folder / "coil_losses.txt", 1)[:, 0]
    if len(losses) != COILS:
        raise MeasurementError(f"coil_losses.txt holds {len(losses)} coils, not {COILS}")
    drives = [read_drive(folder / f"drive_{index}.txt", COILS + 2) for index in range(1, COILS + 3)]
    frequency = drives[0][0]
    if any(len(other) != len(frequency) or not np.allclose(other, frequency) for other, _ in drives):
        raise MeasurementError("the drives were run at different frequencies")
    constant_q = two_port_figures(frequency, *compensated_sparameters(frequency, [drive for _, drive in drives], losses))
    for name in ("gain_db", "k_min", "delta_max"):
        figures[f"{name}_constant_q"] = constant_q[name]
    return figures


def compression(folder):
    table = read_columns(folder / "compression.txt", 2)
    op1db, ip1db = output_p1db(table[:, 0], table[:, 1])
    return {"op1db_dbm": op1db, "ip1db_dbm": ip1db}


STARTUP_ORDERS = {1: "vcc_first", 2: "vbias_first", 3: "vcc_cycled", 4: "vcc_cycled_asleep"}
STARTUP_COLUMNS = ("vcc_branch", "vcc", "vbias", "core", "normal")


def startup(folder):
    """The vcc pin's current is signed into the pin, the reverse of i(vvcc). Overshoot and
    the normal value take the core's collector current, since the pin also carries the
    logic and the current that vbias sends through the cascode's gate bias."""
    figures = {}
    peaks, overshoots, off_currents = [], [], []
    normals = set()
    for order, name in STARTUP_ORDERS.items():
        table = read_columns(folder / f"startup_{order}.txt", 2 * len(STARTUP_COLUMNS))
        time = table[:, 0]
        for index in range(2, 2 * len(STARTUP_COLUMNS), 2):
            if not np.allclose(table[:, index], time, rtol=1e-12, atol=0):
                raise MeasurementError(f"startup_{order}.txt: the columns of time disagree")
        branch, vcc, vbias, core, normal_column = (table[:, 2 * index + 1] for index in range(len(STARTUP_COLUMNS)))
        normal = normal_column[0]
        if not np.allclose(normal_column, normal, rtol=1e-9, atol=0):
            raise MeasurementError(f"startup_{order}.txt: the normal current is not constant")
        if normal < 1e-3:
            raise MeasurementError(f"startup_{order}.txt: normal core current of {normal:.4g} A")
        normals.add(normal)

        peak, excess = overshoot(core, normal)
        figures[f"peak_{name}_ma"] = 1e3 * peak
        peaks.append(peak)
        overshoots.append(excess)

        # vcc sits at 0 V under vbias only in the later orders
        if order > 1:
            off = supply_off_current(time, -branch, vcc, vbias)
            figures[f"icc_off_{name}_ua"] = 1e6 * off
            off_currents.append(off)

    if len(normals) != 1:
        raise MeasurementError("the orders disagree on the normal core current")
    figures["normal_core_ma"] = 1e3 * normals.pop()
    figures["peak_core_ma"] = 1e3 * max(peaks)
    figures["overshoot_pct"] = max(overshoots)
    figures["icc_off_ua"] = 1e6 * max(off_currents, key=abs)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0],
                                     epilog="The run folder is $SIGNOFF_DIR, or the current folder if it is not set.")
    parser.add_argument("bench", type=operand, choices=("sparam", "compression", "startup"))
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = globals()[args.bench](folder)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
