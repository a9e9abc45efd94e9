"""Datasheet plots from the run folders of a sign-off run, or from the model's sweep records.

    python3 -m motlane.plots RUN_FOLDER OUTPUT_FOLDER
    python3 -m motlane.plots model RECORD_FOLDER OUTPUT_FOLDER
    python3 -m motlane.plots pair RUN_FOLDER OUTPUT_FOLDER
    python3 -m motlane.plots powerdown RUN_FOLDER OUTPUT_FOLDER
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .command_line import operand  # noqa: E402

from motlane import measure, sim  # noqa: E402
from motlane.driver import HIGH, LOW  # noqa: E402
from motlane.raw import read_raw  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]


def sparam_plot(spec, output):
    figure, (gain_axis, match_axis, k_axis) = plt.subplots(3, 1, figsize=(6, 6.5), sharex=True)
    for index, corner in enumerate(CORNERS):
        path = spec / "sparam" / corner / "sparam.txt"
        if not path.is_file():
            continue
        frequency, s11, s21, s12, s22 = measure.read_sparameters(path)
        frequency = frequency / 1e9
        k, _ = measure.rollett(s11, s21, s12, s22)
        color = f"C{index}"
        gain_axis.plot(frequency, 20 * np.log10(np.abs(s21)), color=color, label=corner)
        match_axis.plot(frequency, 20 * np.log10(np.abs(s11)), color=color)
        match_axis.plot(frequency, 20 * np.log10(np.abs(s22)), color=color, linestyle="--")
        k_axis.plot(frequency, k, color=color, label=corner)
    gain_axis.set_ylabel("|S21| (dB)")
    match_axis.set_ylabel("S11, S22 dashed (dB)")
    k_axis.set_ylabel("Rollett K")
    k_axis.set_ylim(0, 10)
    k_axis.axhline(1, color="grey", linewidth=0.8)
    k_axis.set_xlabel("frequency (GHz)")
    gain_axis.legend(fontsize=7)
    for axis in (gain_axis, match_axis, k_axis):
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


def read_sweep_record(path):
    """Tables of a model sweep record (runs/model_sweep_CORNER.txt): model rows, transistor points, noise figure."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path}: no such file")
    tables, current = {"model": [], "transistors": [], "noise": []}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            current = None
        elif words[0] in ("tone_dbm", "frequency_ghz"):
            current = "noise" if words[0] == "frequency_ghz" else "transistors" if "(transistors" in line else "model"
        elif current is not None:
            try:
                tables[current].append([float(word) for word in words])
            except ValueError:
                raise measure.MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not tables["model"] or not tables["noise"]:
        raise measure.MeasurementError(f"{path}: holds no sweep or no noise figure")
    return {name: np.array(rows) for name, rows in tables.items()}


def model_plots(records, output):
    """IMD3 and OIP3 against drive with the transistor points, and the noise figure against frequency."""
    found = [(corner, records / f"model_sweep_{corner}.txt") for corner in CORNERS]
    found = [(corner, path) for corner, path in found if path.is_file()]
    if not found:
        raise measure.MeasurementError(f"{records}: no model sweep records")
    figure, (imd3_axis, oip3_axis) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    noise_figure, noise_axis = plt.subplots(figsize=(6, 3.2))
    for index, (corner, path) in enumerate(found):
        colour = f"C{index}"
        try:
            tables = read_sweep_record(path)
        except measure.MeasurementError:
            continue
        model, points, noise = tables["model"], tables["transistors"], tables["noise"]
        imd3_axis.plot(model[:, 0], model[:, 2], color=colour, label=f"{corner}, model")
        oip3_axis.plot(model[:, 0], model[:, 3], color=colour, label=f"{corner}, model")
        if len(points):
            imd3_axis.plot(points[:, 0], points[:, 2], "o", color=colour, label=f"{corner}, transistors")
            oip3_axis.plot(points[:, 0], points[:, 3], "o", color=colour)
        noise_axis.plot(noise[:, 0], noise[:, 1], color=colour, label=corner)
    imd3_axis.axhline(-35, color="grey", linewidth=0.8, linestyle="--")
    imd3_axis.set_ylabel("IMD3 (dBc)")
    oip3_axis.set_ylabel("OIP3 (dBm)")
    oip3_axis.set_xlabel("available power per tone (dBm)")
    imd3_axis.legend(fontsize=6, ncol=2)
    for axis in (imd3_axis, oip3_axis, noise_axis):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "model_two_tone.png", dpi=80)
    noise_axis.set_xlabel("frequency (GHz)")
    noise_axis.set_ylabel("noise figure (dB)")
    noise_axis.legend(fontsize=7)
    noise_figure.tight_layout()
    noise_figure.savefig(output / "model_noise.png", dpi=80)


def run_figures(folder, name="command.log"):
    """The figures that a bench printed in its log, refusing a run that printed none."""
    log = folder / name
    if not log.is_file():
        raise measure.MeasurementError(f"{log}: no such file")
    values = sim.parse(log.read_text(errors="replace"))
    if not values:
        raise measure.MeasurementError(f"{log}: no figures")
    return values


def pair_plots(spec, output):
    """Gain and phase difference of every tracking sample at each corner, and the isolation at each corner."""
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for index, corner in enumerate(CORNERS):
        samples = sorted((spec / "tracking").glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
        if not samples:
            raise measure.MeasurementError(f"{spec / 'tracking'}: no samples at {corner}")
        values = [run_figures(folder) for folder in samples]
        offsets = index + np.linspace(-0.25, 0.25, len(values))
        gain_axis.plot(offsets, [value["gain_diff_db"] for value in values], "o", color=f"C{index}")
        phase_axis.plot(offsets, [value["phase_diff_deg"] for value in values], "o", color=f"C{index}")
    gain_axis.axhline(0.2, color="grey", linewidth=0.8, linestyle="--")
    phase_axis.axhline(2, color="grey", linewidth=0.8, linestyle="--")
    gain_axis.set_ylabel("gain difference (dB)")
    phase_axis.set_ylabel("phase difference (deg)")
    phase_axis.set_xticks(range(len(CORNERS)), CORNERS)
    for axis in (gain_axis, phase_axis):
        axis.set_ylim(bottom=0)
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "pair_tracking.png", dpi=90)

    names = [("input_isolation_ab_db", "input, A to B"), ("input_isolation_ba_db", "input, B to A"),
             ("output_isolation_ab_db", "output, A to B"), ("output_isolation_ba_db", "output, B to A")]
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for index, corner in enumerate(CORNERS):
        values = run_figures(spec / "isolation" / corner)
        for offset, (name, label) in enumerate(names):
            axis.bar(index + (offset - 1.5) * 0.2, values[name], width=0.18, color=f"C{offset}",
                     label=label if index == 0 else None)
    axis.axhline(30, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("isolation (dB)")
    axis.legend(fontsize=7, ncol=2, loc="lower right")
    axis.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(output / "pair_isolation.png", dpi=90)


def powerdown_plot(spec, output):
    """Core current through the sleep and wake of the power-down bench at the corner of the slowest wake."""
    runs = {corner: run_figures(spec / "powerdown" / corner, "run.log") for corner in CORNERS}
    corner = max(runs, key=lambda name: runs[name]["wake_us"])
    table = measure.read_columns(spec / "powerdown" / corner / "powerdown.txt", 6)
    time, core = 1e6 * table[:, 0], 1e3 * table[:, 1]
    normal = core[0]
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(time, core, color="C0")
    for bound in (0.99, 1.01):
        axis.axhline(bound * normal, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("core current (mA)")
    axis.set_title(f"{corner}: pd high from 1 to 7 us, within 1% {runs[corner]['wake_us']:.2f} us after pd falls",
                   fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "powerdown_wake.png", dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(
        usage="%(prog)s RUN_FOLDER OUTPUT_FOLDER\n       %(prog)s model RECORD_FOLDER OUTPUT_FOLDER\n"
              "       %(prog)s pair RUN_FOLDER OUTPUT_FOLDER\n       %(prog)s powerdown RUN_FOLDER OUTPUT_FOLDER",
        description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", type=operand, metavar="FOLDER",
                        help="the spec folder of a sign-off run, model and the folder of the sweep records, or "
                             "pair and the spec folder of the pair's sign-off run, or powerdown and the spec folder of "
                             "a sign-off run, then the folder the plots are written to")
    folders = parser.parse_args(argv).folders
    commands = {"model": model_plots, "pair": pair_plots, "powerdown": powerdown_plot}
    if len(folders) == 3 and folders[0] in commands:
        output = Path(folders[2])
        output.mkdir(parents=True, exist_ok=True)
        commands[folders[0]](Path(folders[1]), output)
        return 0
    if len(folders) != 2:
        parser.error("expected RUN_FOLDER OUTPUT_FOLDER, model RECORD_FOLDER OUTPUT_FOLDER, pair RUN_FOLDER OUTPUT_FOLDER "
                     "or powerdown RUN_FOLDER OUTPUT_FOLDER")
    spec, output = Path(folders[0]), Path(folders[1])
    output.mkdir(parents=True, exist_ok=True)
    sparam_plot(spec, output)
    compression_plot(spec, output)
    spectrum_plot(spec, output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
