"""Driver bench: the test-mode search, then two tones in mission mode with the code it found."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from motlane import measure, sim, trim
from motlane.raw import read_raw

LOW, HIGH = 4.95e9, 5.05e9
TONE_DBM = -20.0
# from the operating point, where the logic's outputs still read code 0
SETTLE_US = 3.0
TONE_SETTLE_NS = 10.0
WINDOWS = 2
STEP_PS = 2.0
# a stored code must give the same core current in mission mode as at the end of the search
SAME_CURRENT_PCT = 1.0

# the choke carries the array's collector current alone, while i(vvcc) also carries the
# logic pins' charging current in the first nanoseconds after the operating point
CHOKE = "i(l.xdut.xanalog.xrf.xlch.lcoil)"
HELD = ("xdut.xanalog.xbias.", "xdut.xanalog.xcore.", "xdut.xanalog.xcmp.")
TONE_START_NS = 5.0
SLOW_NODES = ("i(vvcc)", "v(xdut.xanalog.xbias.rep)", "v(xdut.xanalog.xbias.pg)", "v(xdut.xanalog.feed)",
              "v(xdut.xanalog.rep_b)", "v(xdut.xanalog.rep_c)")


class DriverError(Exception):
    pass


def tone_volts(dbm, resistance=50.0):
    """Open-circuit amplitude of a source that offers dbm into a matched load."""
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (dbm / 10))


def mission_tester():
    """Mission mode with the clock stopped, reset released at once and load high."""
    return [
        "vclk clk_src 0 0",
        "rclk clk_src clk 50",
        "vrst rst_src 0 pwl(0 0 0.1n 0 0.2n {vdd})",
        "rrst rst_src rst_n 50",
        "vtest test_src 0 0",
        "rtest test_src test_en 50",
        "vload load_src 0 {vdd}",
        "rload load_src load 50",
    ]


def mission_netlist(code, tones):
    """Mission mode with load held high, so code_in reaches the DAC at once and clk may stay stopped."""
    lines = ["* supplies", "vvcc vcc 0 {vdd}", "vvbias vbias 0 {vbias}"]
    lines += [
        "",
        "* tester, clk stopped low",
    ] + mission_tester()
    for bit in range(5):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines += [f"vci{bit} ci{bit}_src 0 {level}", f"rci{bit} ci{bit}_src ci{bit} 50"]
    lines += ["iiref 0 iref 50u", "riref iref 0 1e9", "ciref iref 0 10p", ""]
    if tones:
        amplitude = tone_volts(TONE_DBM)
        lines += [
            "* two tones, each -20 dBm available from 50 ohm",
            f"vlow src_low 0 sin(0 {amplitude:.6g} {LOW:g} {TONE_START_NS:g}n)",
            f"vhigh src_high src_low sin(0 {amplitude:.6g} {HIGH:g} {TONE_START_NS:g}n)",
            "rsource src_high rf_in 50",
        ]
    else:
        lines += ["rsource rf_in 0 50"]
    lines += ["rrfout rf_out 0 50", ""] + trim.dut_lines()
    return "\n".join(lines) + "\n"


def settle_deck(folder, code):
    """A coarse transient that loads the code and lets the bias loop settle, keeping its last points."""
    stop = SETTLE_US
    return "".join([
        sim.bench_head("* motlane mission settle", folder),
        mission_netlist(code, tones=False),
        ".control\n",
        "set num_threads=1\n",
        "set filetype=ascii\n",
        # without its own maximum step ngspice would take the saved span over 50, 0.4 ns, for all 3 us
        f"tran 1n {stop}u {stop - 0.02:.3f}u 5n\n",
        "write settle.raw\n",
        "let timepoints = length(time)\n",
        "echo timepoints: $&timepoints\n",
        f"meas tran settle_icc avg i(vvcc) from={stop - 0.02:.3f}u to={stop}u\n",
        f"meas tran settle_core avg {CHOKE} from={stop - 0.02:.3f}u to={stop}u\n",
        ".endc\n.end\n",
    ])


def initial_conditions(raw, held=HELD):
    """.ic lines for the inner nodes of the bias network, the core and the comparator at the end of the settle run.

    The slow states (compensation, reference, replica) are held this way. The base feed, the RF path, the
    pins and the logic are left to the operating point, because ngspice's .ic operating point diverged
    (NaN in the HBTs' thermal limiting) when the nodes tied to feed through the shunt coil were held too.
    Thermal and model-internal nodes settle within nanoseconds and are left out as well.
    """
    lines = []
    for name, values in raw.items():
        node = name.lower()
        if node.startswith("v(") and node.endswith(")"):
            node = node[2:-1]
        if not node.startswith(held) or "#" in node or node.endswith(".t"):
            continue
        lines.append(f".ic v({node})={values[-1]:.9g}")
    if not lines:
        raise DriverError("the settle run left no node voltages")
    return "\n".join(lines) + "\n"


def tone_deck(folder, code, conditions):
    stop = TONE_START_NS + TONE_SETTLE_NS + WINDOWS * measure.TONE_PERIOD * 1e9
    return "".join([
        sim.bench_head("* motlane two tones", folder),
        mission_netlist(code, tones=True),
        conditions,
        # KLU factors the matrix of the 2 ps steps in about two thirds of Sparse's time, with the same figures
        ".options klu\n",
        ".control\n",
        "set num_threads=1\n",
        "set filetype=ascii\n",
        f"save v(rf_out) {CHOKE} {' '.join(SLOW_NODES)}\n",
        f"tran {STEP_PS}p {stop:g}n 0 {STEP_PS}p\n",
        f"meas tran before_core avg {CHOKE} from={TONE_START_NS - 1.5:g}n to={TONE_START_NS:g}n\n",
        "write tones.raw\n",
        "let timepoints = length(time)\n",
        "echo timepoints: $&timepoints\n",
        ".endc\n.end\n",
    ])


def worst_imd3(time, output):
    """The larger IMD3 of the last WINDOWS tone periods of one output."""
    worst = None
    for window in range(WINDOWS):
        stop = time[-1] - window * measure.TONE_PERIOD
        value = measure.imd3_dbc(time, output, LOW, HIGH, stop - measure.TONE_PERIOD, stop)
        worst = value if worst is None else max(worst, value)
    return worst


def two_tone_imd3(raw):
    time, output = raw["time"], raw["v(rf_out)"]
    worst = worst_imd3(time, output)
    start, stop = measure.window_span(time, WINDOWS)
    tones = [measure.power_dbm(measure.phasor(time, output, frequency, start, stop)) for frequency in (LOW, HIGH)]
    return worst, tones


def settle_drift_pct(raw):
    """Largest change of the core current and the slow bias nodes between the two last windows."""
    time = raw["time"]
    drift = 0.0
    for node in SLOW_NODES:
        if node not in raw:
            raise DriverError(f"the two-tone run saved no {node}")
        means = []
        for window in (1, 0):
            stop = time[-1] - window * measure.TONE_PERIOD
            means.append(measure.window_mean(time, raw[node], stop - measure.TONE_PERIOD, stop))
        drift = max(drift, 100 * abs(means[1] - means[0]) / abs(means[1]))
    return drift


def reading(values, name):
    if name not in values or not math.isfinite(values[name]):
        raise DriverError(f"no reading of {name}")
    return values[name]


def run(folder):
    folder = Path(folder)
    search = trim.run_search(folder)
    trim.check(search)
    code = search["code"]
    target_ma = search["target_ma"]

    settle = sim.parse(sim.run(settle_deck(folder, code), folder, "settle"))
    settled_ma = -reading(settle, "settle_icc") * 1e3
    settled_core_ma = reading(settle, "settle_core") * 1e3
    conditions = initial_conditions(read_raw(folder / "settle.raw"))
    if abs(settled_ma - search["core_ma"]) > SAME_CURRENT_PCT / 100 * target_ma:
        raise DriverError(f"core current settled at {settled_ma:.3f} mA, the search ended at {search['core_ma']:.3f} mA")

    tones = sim.run(tone_deck(folder, code, conditions), folder, "tones")
    before_ma = reading(sim.parse(tones), "before_core") * 1e3
    if abs(before_ma - settled_core_ma) > SAME_CURRENT_PCT / 100 * target_ma:
        raise DriverError(f"array current before the tones is {before_ma:.3f} mA, settled {settled_core_ma:.3f} mA")
    tone_raw = read_raw(folder / "tones.raw")
    imd3, tone_dbm = two_tone_imd3(tone_raw)
    return {
        "imd3_dbc": imd3,
        "settle_drift_pct": settle_drift_pct(tone_raw),
        "core_error_pct": 100 * (settled_ma / target_ma - 1),
        "search_error_pct": search["core_error_pct"],
        "code": code,
        "tone_out_dbm": min(tone_dbm),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=__doc__.splitlines()[0],
        epilog="signoff runs the bench and sets $SIGNOFF_HEADER and $SIGNOFF_NETLIST. The run folder is "
               "$SIGNOFF_DIR, or build/driver if it is not set.")
    parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/driver"))
    try:
        figures = run(folder)
    except (DriverError, trim.TrimError, sim.SimulationError, measure.MeasurementError) as error:
        print(f"driver failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
