"""Behavioural model of the driver: gain, compression, intermodulation and noise from block simulations.

The driver is taken as a memoryless bandpass nonlinearity. A tone of amplitude A (the voltage that its
available power gives across a matched 50 ohm load) leaves the output with amplitude |G(A)| A, where the
complex gain G(A) is S21 at 5.0 GHz times the single-tone AM-AM and AM-PM of the transistors, normalised to
their small-signal value. Any other drive is a complex envelope x(t), and the output envelope is G(|x|) x.
Two tones at 4.95 and 5.05 GHz are the envelope x = a_low exp(-j theta) + a_high exp(+j theta), and the
third-order products are its components at exp(-3j theta) and exp(+3j theta).

    python3 -m motlane.model sweep PARAMETERS [TRANSISTOR_POINTS]   two-tone sweep from -50 to -5 dBm per tone
"""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from .command_line import operand

LOAD_OHM = 50.0
BOLTZMANN = 1.380649e-23
REFERENCE_K = 290.0
BANDWIDTH_HZ = 1e6
ENVELOPE_POINTS = 4096
SWEEP_DBM = tuple(range(-50, -4))


class ModelError(Exception):
    pass


def amplitude(dbm):
    """Voltage amplitude across a matched 50 ohm load for a power in dBm."""
    return math.sqrt(2 * LOAD_OHM * 1e-3 * 10 ** (dbm / 10))


def dbm(amplitude_v):
    return 10 * math.log10(max(abs(amplitude_v) ** 2 / (2 * LOAD_OHM), 1e-40) / 1e-3)


def oip3_from_imd3(pout_dbm, imd3_dbc):
    """IMD3 = 2 (Pout - OIP3), solved for OIP3."""
    return pout_dbm - imd3_dbc / 2


def imd3_from_oip3(pout_dbm, oip3_dbm):
    return 2 * (pout_dbm - oip3_dbm)


def thermal_floor_dbm(bandwidth_hz=BANDWIDTH_HZ):
    """10 log(kTB) at 290 K, in dBm."""
    return 10 * math.log10(BOLTZMANN * REFERENCE_K * bandwidth_hz / 1e-3)


def dynamic_range_db(oip3_dbm, noise_figure_db, gain_db, bandwidth_hz=BANDWIDTH_HZ):
    """DR = [2 OIP3 - 2 (10 log(kTB) + NF + G)] / 3."""
    return (2 * oip3_dbm - 2 * (thermal_floor_dbm(bandwidth_hz) + noise_figure_db + gain_db)) / 3


def noise_figure_db(input_noise_v, source_ohm, temperature_k):
    """Noise figure against a 290 K source, from the input-referred noise density of a .noise run whose
    source resistor sits at the simulation temperature."""
    factor = input_noise_v ** 2 / (4 * BOLTZMANN * temperature_k * source_ohm)
    if not factor >= 1:
        raise ModelError(f"input noise {input_noise_v:.4g} V/rtHz lies below the source's own")
    return 10 * math.log10(1 + (factor - 1) * temperature_k / REFERENCE_K)


# parameter file
NUMBERS = ("frequency_hz", "s21_re", "s21_im", "noise_figure_db", "temperature_c", "core_ma")
LISTS = ("tone_available_dbm", "tone_gain_re", "tone_gain_im")
SPECTRUM = ("noise_frequency_hz", "noise_figure_spectrum_db")


def _number(value, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"parameter {key} is not a finite number: {value!r}")
    return float(value)


def _numbers(value, key):
    if not isinstance(value, list) or not value:
        raise ModelError(f"parameter {key} is not a list of numbers: {value!r}")
    return [_number(item, key) for item in value]


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    try:
        data = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise ModelError(f"{path}: not a table of parameters")
    missing = [key for key in NUMBERS + LISTS + SPECTRUM + ("corner", "code") if key not in data]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    parameters = {key: _number(data[key], key) for key in NUMBERS}
    parameters.update({key: _numbers(data[key], key) for key in LISTS + SPECTRUM})
    if not isinstance(data["corner"], str):
        raise ModelError(f"{path}: corner is not a name")
    if isinstance(data["code"], bool) or not isinstance(data["code"], int) or not 0 <= data["code"] <= 31:
        raise ModelError(f"{path}: code is not a trim code: {data['code']!r}")
    parameters["corner"], parameters["code"] = data["corner"], data["code"]
    return parameters


class Model:
    def __init__(self, parameters):
        levels = np.array(parameters["tone_available_dbm"])
        gains = np.array(parameters["tone_gain_re"]) + 1j * np.array(parameters["tone_gain_im"])
        if len(levels) != len(gains) or len(parameters["tone_gain_im"]) != len(levels):
            raise ModelError("the single-tone levels and gains differ in length")
        if len(levels) < 3 or np.any(np.diff(levels) <= 0):
            raise ModelError("the single-tone levels must be three or more, rising")
        if np.any(np.abs(gains) <= 0):
            raise ModelError("a single-tone gain is zero")
        if len(parameters["noise_frequency_hz"]) != len(parameters["noise_figure_spectrum_db"]):
            raise ModelError("the noise spectrum's columns differ in length")
        self.parameters = parameters
        self.s21 = complex(parameters["s21_re"], parameters["s21_im"])
        if abs(self.s21) <= 0:
            raise ModelError("S21 is zero")
        self.noise_figure_db = parameters["noise_figure_db"]

        # AM-AM and AM-PM against squared amplitude, with the small-signal end taken straight through
        # the two lowest levels so that the gain falls as A^2 (IMD3 slope 2:1 in dBc) below the table
        squared = np.array([amplitude(level) for level in levels]) ** 2
        small = gains[0] - (gains[1] - gains[0]) * squared[0] / (squared[1] - squared[0])
        relative = np.concatenate([[1.0], gains / small])
        points = np.concatenate([[0.0], squared])
        self.top_v = math.sqrt(squared[-1])
        self._real = CubicSpline(points, relative.real)
        self._imag = CubicSpline(points, relative.imag)

    @classmethod
    def from_file(cls, path):
        return cls(read_parameters(path))

    @property
    def gain_db(self):
        return 20 * math.log10(abs(self.s21))

    def gain(self, amplitude_v):
        """Complex gain G(A) for envelope magnitudes A in volts."""
        magnitude = np.abs(np.asarray(amplitude_v, float))
        if np.any(magnitude > self.top_v * (1 + 1e-9)):
            raise ModelError(f"drive of {dbm(np.max(magnitude)):.2f} dBm lies beyond the model's table "
                             f"({dbm(self.top_v):.2f} dBm)")
        squared = magnitude ** 2
        return self.s21 * (self._real(squared) + 1j * self._imag(squared))

    def single_tone_dbm(self, available_dbm):
        drive = amplitude(available_dbm)
        return dbm(self.gain(drive) * drive)

    def output_p1db_dbm(self):
        """Output power where the single-tone gain has fallen 1 dB from S21."""
        def excess(drive):
            return 20 * math.log10(abs(self.gain(drive)) / abs(self.s21)) + 1.0
        top = self.top_v
        if excess(top) > 0:
            raise ModelError(f"the model compresses less than 1 dB up to {dbm(top):.2f} dBm")
        drive = brentq(excess, 1e-6 * top, top, xtol=1e-12)
        return dbm(self.gain(drive) * drive)

    def two_tone(self, low_dbm, high_dbm=None):
        """Output amplitudes of the low tone, the high tone, the product below and the product above."""
        high_dbm = low_dbm if high_dbm is None else high_dbm
        low, high = amplitude(low_dbm), amplitude(high_dbm)
        theta = 2 * math.pi * np.arange(ENVELOPE_POINTS) / ENVELOPE_POINTS
        envelope = low * np.exp(-1j * theta) + high * np.exp(1j * theta)
        output = self.gain(np.abs(envelope)) * envelope
        spectrum = np.fft.fft(output) / ENVELOPE_POINTS
        return {"low": spectrum[-1], "high": spectrum[1], "below": spectrum[-3], "above": spectrum[3]}

    def imd3_dbc(self, low_dbm, high_dbm=None):
        """The larger third-order product against the weaker tone."""
        parts = self.two_tone(low_dbm, high_dbm)
        weaker = min(abs(parts["low"]), abs(parts["high"]))
        product = max(abs(parts["below"]), abs(parts["above"]))
        return 20 * math.log10(max(product, 1e-30) / weaker)

    def tone_out_dbm(self, low_dbm, high_dbm=None):
        """Output power of the weaker tone."""
        parts = self.two_tone(low_dbm, high_dbm)
        return dbm(min(abs(parts["low"]), abs(parts["high"])))

    def oip3_dbm(self, tone_dbm):
        return oip3_from_imd3(self.tone_out_dbm(tone_dbm), self.imd3_dbc(tone_dbm))

    def dynamic_range_db(self, tone_dbm):
        return dynamic_range_db(self.oip3_dbm(tone_dbm), self.noise_figure_db, self.gain_db)

    def sweep(self, levels=SWEEP_DBM):
        return [{"tone_dbm": level, "tone_out_dbm": self.tone_out_dbm(level), "imd3_dbc": self.imd3_dbc(level),
                 "oip3_dbm": self.oip3_dbm(level)} for level in levels]


def sweep_record(parameters_path, points_path=None):
    """Text of a sweep record: the model's rows, then the transistor points beside them."""
    model = Model.from_file(parameters_path)
    corner = model.parameters["corner"]
    lines = [f"Two-tone sweep of the behavioural model at {corner}, tones at 4.95 and 5.05 GHz, "
             f"parameters from {parameters_path}",
             f"model: gain {model.gain_db:.3f} dB, output P1dB {model.output_p1db_dbm():.3f} dBm, "
             f"NF {model.noise_figure_db:.3f} dB, DR at -20 dBm per tone {model.dynamic_range_db(-20):.3f} dB "
             f"(1 MHz), trim code {model.parameters['code']}",
             "",
             "tone_dbm  tone_out_dbm  imd3_dbc  oip3_dbm   (model)"]
    for row in model.sweep():
        lines.append(f"{row['tone_dbm']:8.1f}  {row['tone_out_dbm']:12.3f}  {row['imd3_dbc']:8.3f}  "
                     f"{row['oip3_dbm']:8.3f}")
    lines += ["", "frequency_ghz  nf_db   (model parameters, .noise)"]
    for frequency, figure in zip(model.parameters["noise_frequency_hz"], model.parameters["noise_figure_spectrum_db"]):
        lines.append(f"{frequency / 1e9:13.2f}  {figure:6.3f}")
    if points_path is not None:
        points = json.loads(Path(points_path).read_text())
        lines += ["", "tone_dbm  tone_out_dbm  imd3_dbc  oip3_dbm   (transistors, two-tone run of the model bench)"]
        for point in points["points"]:
            lines.append(f"{point['tone_dbm']:8.1f}  {point['tone_out_dbm']:12.3f}  {point['imd3_dbc']:8.3f}  "
                         f"{point['oip3_dbm']:8.3f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(title="commands", dest="command", required=True)
    sweep = commands.add_parser("sweep", help="two-tone sweep from -50 to -5 dBm per tone",
                                description="Two-tone sweep of the model from -50 to -5 dBm per tone.")
    sweep.add_argument("parameters", type=operand, help="model_parameters.json of a model bench run")
    sweep.add_argument("points", nargs="?", type=operand, help="transistor_points.json of the same run")
    args = parser.parse_args(argv)
    try:
        sys.stdout.write(sweep_record(args.parameters, args.points))
    except (ModelError, OSError, ValueError, KeyError) as error:
        print(f"model sweep failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
