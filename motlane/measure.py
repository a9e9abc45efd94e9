"""Measurements that the benches call: tones, IMD3, two-port gain and stability, compression."""

import math
from pathlib import Path

import numpy as np

TONE_PERIOD = 20e-9  # common period of 4.95 and 5.05 GHz


class MeasurementError(Exception):
    pass


def read_columns(path, columns):
    """A numeric table as written by ngspice's wrdata, one row per line."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(row) != columns or not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}:{number}: expected {columns} finite columns, got {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: holds {len(rows)} rows")
    return np.array(rows)


def read_sparameters(path):
    """Frequency and S11, S21, S12, S22 from the sparam bench's table.

    wrdata of s_1_1 s_2_1 s_1_2 s_2_2 writes frequency, real and imaginary part for each."""
    table = read_columns(path, 12)
    frequency = table[:, 0]
    for index in range(1, 4):
        if not np.allclose(table[:, 3 * index], frequency):
            raise MeasurementError(f"{path}: the four columns of frequency disagree")
    return (frequency, *(table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2] for index in range(4)))


def phasor(time, value, frequency, start, stop):
    """Complex amplitude of one tone over [start, stop], which must hold whole periods of it."""
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 * max(1.0, periods) or round(periods) < 1:
        raise MeasurementError(f"window of {stop - start:.4g} s holds {periods:.4f} periods of {frequency:.6g} Hz")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")

    # resample on a grid fine enough for the tone's third harmonic
    count = max(4096, int(64 * periods))
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, time, value)
    return 2.0 * np.mean(samples * np.exp(-2j * math.pi * frequency * (grid - start)))


def window_span(time, windows, period=TONE_PERIOD):
    """The last `windows` whole periods of the record, as (start, stop)."""
    stop = time[-1]
    start = stop - windows * period
    if start < time[0]:
        raise MeasurementError(f"record of {time[-1] - time[0]:.4g} s is shorter than {windows} windows")
    return start, stop


def imd3_dbc(time, value, low, high, start, stop):
    """The larger third-order product against the weaker tone, in dBc."""
    if not 0 < low < high:
        raise MeasurementError("tones must be given lower first")
    tones = [abs(phasor(time, value, frequency, start, stop)) for frequency in (low, high)]
    products = [abs(phasor(time, value, frequency, start, stop)) for frequency in (2 * low - high, 2 * high - low)]
    if min(tones) <= 0:
        raise MeasurementError("a tone is missing from the record")
    return 20 * math.log10(max(max(products), 1e-30) / min(tones))


def power_dbm(amplitude, load=50.0):
    return 10 * math.log10(max(abs(amplitude) ** 2 / (2 * load), 1e-30) / 1e-3)


def rollett(s11, s21, s12, s22):
    """Rollett K and |Delta| of a two-port, elementwise."""
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


def read_drive(path, vectors):
    """Frequency and the complex vectors of one ac run, as wrdata writes them."""
    table = read_columns(path, 3 * vectors)
    frequency = table[:, 0]
    for index in range(1, vectors):
        if not np.allclose(table[:, 3 * index], frequency):
            raise MeasurementError(f"{path}: the columns of frequency disagree")
    return frequency, np.column_stack([table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2] for index in range(vectors)])


def compensated_sparameters(frequency, responses, losses, reference=5.0e9):
    """S-parameters of a two-port whose coils take, in series, a loss that grows in proportion
    to frequency from its value at the reference frequency.

    responses holds one array a drive, each of frequency by outputs: the two port voltages and
    the coils' probe currents. The drives are port 1 and port 2 (1 V behind the port
    resistance) and then each coil's series probe (1 V). With the extra loss dz in a coil, its
    probe sees v = dz i, which is solved for with the network's own response.
    """
    losses = np.asarray(losses, float)
    count = len(losses)
    if len(responses) != count + 2 or not np.all(np.isfinite(losses)) or np.any(losses < 0):
        raise MeasurementError(f"{len(responses)} drives for {count} coils")
    frequency = np.asarray(frequency, float)
    network = np.stack([np.asarray(response, complex) for response in responses], axis=-1)
    if network.shape != (len(frequency), count + 2, count + 2):
        raise MeasurementError(f"drive responses of shape {network.shape} for {count} coils")

    extra = losses[None, :] * (frequency[:, None] / reference - 1.0)
    loss = np.zeros((len(frequency), count, count), complex)
    loss[:, np.arange(count), np.arange(count)] = extra
    ports, probes = slice(0, 2), slice(2, None)
    currents = np.linalg.solve(np.eye(count) - network[:, probes, probes] @ loss, network[:, probes, ports])
    voltages = network[:, ports, ports] + network[:, ports, probes] @ loss @ currents

    # source voltage of 1 V behind the port resistance, matched load on the other port
    s11 = 2 * voltages[:, 0, 0] - 1
    s21 = 2 * voltages[:, 1, 0]
    s12 = 2 * voltages[:, 0, 1]
    s22 = 2 * voltages[:, 1, 1] - 1
    return s11, s21, s12, s22


def two_port_figures(frequency, s11, s21, s12, s22, at=5.0e9, band=(0.5e9, 20e9)):
    """Transducer gain and match at one frequency between 50 ohm ports, the frequency of peak |S21|,
    and least K and largest |Delta| over a band."""
    frequency = np.asarray(frequency)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if not inside.any() or frequency[inside][0] > band[0] * 1.01 or frequency[inside][-1] < band[1] * 0.99:
        raise MeasurementError("the sweep does not cover the band")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"the sweep does not reach {at:g} Hz")
    k, delta = rollett(*(np.asarray(part)[inside] for part in (s11, s21, s12, s22)))
    decibels = {name: 20 * np.log10(np.abs(part)) for name, part in (("s11", s11), ("s21", s21), ("s22", s22))}
    return {
        "gain_db": float(np.interp(at, frequency, decibels["s21"])),
        "k_min": float(np.min(k)),
        "delta_max": float(np.max(delta)),
        "s11_db": float(np.interp(at, frequency, decibels["s11"])),
        "s22_db": float(np.interp(at, frequency, decibels["s22"])),
        "peak_ghz": float(frequency[np.argmax(decibels["s21"])] / 1e9),
    }


def output_p1db(input_dbm, output_dbm):
    """Output power at 1 dB gain compression, from a sweep whose lowest level is small-signal."""
    input_dbm, output_dbm = np.asarray(input_dbm, float), np.asarray(output_dbm, float)
    order = np.argsort(input_dbm)
    input_dbm, output_dbm = input_dbm[order], output_dbm[order]
    if len(input_dbm) < 3 or len(set(input_dbm)) != len(input_dbm):
        raise MeasurementError("a compression sweep needs three or more distinct levels")
    gain = output_dbm - input_dbm
    drop = gain[0] - gain
    beyond = np.nonzero(drop >= 1.0)[0]
    if not len(beyond):
        raise MeasurementError(f"the sweep compresses only {drop.max():.2f} dB")
    upper = beyond[0]
    lower = upper - 1
    fraction = (1.0 - drop[lower]) / (drop[upper] - drop[lower])
    level = input_dbm[lower] + fraction * (input_dbm[upper] - input_dbm[lower])
    return float(level + gain[0] - 1.0), float(level)


def window_mean(time, value, start, stop, points=2000):
    """Time average of a record with uneven steps over [start, stop]."""
    if not time[0] - 1e-15 <= start < stop <= time[-1] + 1e-15:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    grid = np.linspace(start, stop, points)
    return float(np.mean(np.interp(grid, time, value)))


def supply_off_current(time, current, supply, rail, window=1e-6, guard=0.1e-6, off=1e-3, settled=(0.1, 0.1e-6)):
    """Settled supply current, signed, at the end of each span in which the supply sits
    at 0 V while the other rail is up, returning the one of largest magnitude.

    Each reading window ends guard before the last sample of its span, because the
    samples that open the next ramp still read under the off level and carry its
    charging current. The last window is compared with the one before it, and a span
    that is too short or still moving (by more than the relative and absolute
    tolerance in settled) fails.
    """
    time, current, supply, rail = (np.asarray(part, float) for part in (time, current, supply, rail))
    if not len(time) == len(current) == len(supply) == len(rail) or len(time) < 2:
        raise MeasurementError("records of unequal or too short length")
    if not all(np.all(np.isfinite(part)) for part in (time, current, supply, rail)):
        raise MeasurementError("record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    inside = (np.abs(supply) < off) & (rail > 0.99 * rail.max()) & (rail.max() > 0.5)
    if not inside.any():
        raise MeasurementError("no span with the supply off and the other rail up")

    edges = np.diff(inside.astype(int))
    starts = list(np.nonzero(edges == 1)[0] + 1)
    stops = list(np.nonzero(edges == -1)[0])
    if inside[0]:
        starts.insert(0, 0)
    if inside[-1]:
        stops.append(len(inside) - 1)

    worst = None
    for first, last in zip(starts, stops):
        begin, end = time[first], time[last] - guard
        if end - begin < 2 * window:
            raise MeasurementError(f"span from {begin:.4g} s holds less than two windows of {window:.3g} s")
        final = window_mean(time, current, end - window, end)
        before = window_mean(time, current, end - 2 * window, end - window)
        if abs(final - before) > settled[0] * abs(final) + settled[1]:
            raise MeasurementError(f"supply current still moves at {end:.4g} s ({before:.4g} then {final:.4g} A)")
        if worst is None or abs(final) > abs(worst):
            worst = final
    return worst


def overshoot(current, normal):
    """Peak of a current record and its excess over the normal current, in
    percent, which is zero when the record never exceeds it."""
    current = np.asarray(current, float)
    if not normal > 0:
        raise MeasurementError(f"normal current {normal:.4g} A is not positive")
    if not np.all(np.isfinite(current)) or len(current) < 2:
        raise MeasurementError("current record is empty or not finite")
    peak = float(current.max())
    return peak, max(0.0, 100.0 * (peak / normal - 1.0))
