"""Datasheet plots from the run folders of a sign-off run (python3 -m motlane.plots RUN_FOLDER OUTPUT_FOLDER)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from motlane import measure  # noqa: E402
from motlane.driver import HIGH, LOW  # noqa: E402
from motlane.raw import read_raw  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]


def sparam_plot(spec, output):
    figure, (gain_axis, k_axis) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in CORNERS:
        path = spec / "sparam" / corner / "sparam.txt"
        if not path.is_file():
            continue
        table = measure.read_columns(path, 12)
        frequency = table[:, 0] / 1e9
        s11, s21, s12, s22 = (table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2] for index in range(4))
        k, _ = measure.rollett(s11, s21, s12, s22)
        gain_axis.plot(frequency, 20 * np.log10(np.abs(s21)), label=corner)
        k_axis.plot(frequency, k, label=corner)
    gain_axis.set_ylabel("|S21| (dB)")
    k_axis.set_ylabel("Rollett K")
    k_axis.set_ylim(0, 10)
    k_axis.axhline(1, color="grey", linewidth=0.8)
    k_axis.set_xlabel("frequency (GHz)")
    gain_axis.legend(fontsize=7)
    for axis in (gain_axis, k_axis):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "sparam.png", dpi=90)


def compression_plot(spec, output):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        path = spec / "compression" / corner / "compression.txt"
        if not path.is_file():
            continue
        table = measure.read_columns(path, 2)
        axis.plot(table[:, 0], table[:, 1], marker="o", markersize=3, label=corner)
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("output power (dBm)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output / "compression.png", dpi=90)


def spectrum_plot(spec, output):
    raw = read_raw(spec / "driver" / "tt" / "tones.raw")
    time, value = raw["time"], raw["v(rf_out)"]
    start, stop = measure.window_span(time, 2)
    frequencies = LOW + np.arange(-4, 6) * (HIGH - LOW)
    powers = [measure.power_dbm(measure.phasor(time, value, frequency, start, stop)) for frequency in frequencies]
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.vlines(frequencies / 1e9, -120, powers)
    axis.set_ylim(-100, max(powers) + 10)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("output power (dBm)")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "two_tone.png", dpi=90)


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    spec, output = Path(argv[0]), Path(argv[1])
    output.mkdir(parents=True, exist_ok=True)
    sparam_plot(spec, output)
    compression_plot(spec, output)
    spectrum_plot(spec, output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
