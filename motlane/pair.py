"""Pair bench: both channels searched by trim_pair in test mode, then settled in mission mode with the stored codes."""

import argparse
import math
import os
import sys
from pathlib import Path

from motlane import driver, measure, pair_search, sim, trim
from motlane.raw import read_raw

CLOCK_US = trim.CLOCK_US
START_US = trim.START_US
# A takes five decisions and perhaps an edge check, B starts two edges after A's done and takes as many
SEARCH_CLOCKS = 16
SETTLE_US = 3.0
WINDOW_US = 0.02
# the core current must not move more than this between the mission run's two last windows
SETTLED_PCT = 0.1
CHANNELS = ("a", "b")
CORE = "i(v.xdut.xanalog.x{channel}.vsupply)"
PINS = [f"co{channel}{bit}" for channel in CHANNELS for bit in range(5)] + ["done", "oor_a", "oor_b"]
# slow states held from the settle run into the two-tone run, as in the driver bench
HELD = tuple(f"xdut.xanalog.{block}." for block in ("xa.xbias", "xa.xcore", "xa.xfeed", "xb.xbias", "xb.xcore",
                                                    "xb.xfeed", "xref", "xcmp"))


class PairError(Exception):
    pass


def rails():
    """Bond wires to both rails, and each channel ground on its own downbond, joined on chip by the grid."""
    return [
        "* rails through bond wires",
        "vvcc vcc_pin 0 {vdd}",
        "lvcc vcc_pin vcc_wire 1n",
        "rvcc vcc_wire vcc 0.2",
        "vvbias vbias_pin 0 {vbias}",
        "lvbias vbias_pin vbias_wire 1n",
        "rvbias vbias_wire vbias 0.2",
        "",
        "* channel grounds",
        "lgnda gnd_a gnd_a_wire 20p",
        "rgnda gnd_a_wire 0 10m",
        "lgndb gnd_b gnd_b_wire 20p",
        "rgndb gnd_b_wire 0 10m",
        "rgrid gnd_a grid 0.1",
        "lgrid grid gnd_b 0.3n",
        "",
    ]


def dut_lines():
    lines = [
        "xdut rf_in_a rf_out_a rf_in_b rf_out_b vcc vbias gnd_a gnd_b 0 iref test_en clk rst_n load",
        "+ cia0 cia1 cia2 cia3 cia4 cib0 cib1 cib2 cib3 cib4",
        "+ coa0 coa1 coa2 coa3 coa4 cob0 cob1 cob2 cob3 cob4 done oor_a oor_b 0 0 motlane_pair",
    ]
    return lines + [f"c{pin} {pin} 0 0.5p" for pin in PINS]


def ports():
    return [f"r{name} {name} 0 50" for name in ("rf_in_a", "rf_out_a", "rf_in_b", "rf_out_b")]


def search_stop_us():
    return START_US + SEARCH_CLOCKS * CLOCK_US


def search_deck(folder):
    stop = search_stop_us()
    lines = rails() + ["* tester, the clock running through reset"] + trim.search_tester()
    lines += [f"rci{channel}{bit} ci{channel}{bit} 0 50" for channel in CHANNELS for bit in range(5)]
    lines += ["iiref 0 iref 50u", "riref iref 0 1e9", "ciref iref 0 10p", ""] + ports() + [""] + dut_lines()
    start, end = stop - 0.3, stop - 0.05
    measures = [f"meas tran search_{pin} avg v({pin}) from={start:g}u to={end:g}u" for pin in PINS]
    measures.append(f"meas tran search_vcc avg v(vcc) from={start:g}u to={end:g}u")
    return "".join([
        sim.bench_head("* motlane pair search", folder, "motlane_pair.spice"),
        "\n".join(lines) + "\n",
        ".control\n",
        "set num_threads=1\n",
        f"save v(vcc) {' '.join(f'v({pin})' for pin in PINS)}\n",
        # the trim bench's 10 ns limit between clock edges, for two searches
        f"tran 2n {stop:g}u 0 10n\n",
        "\n".join(measures) + "\n",
        "let timepoints = length(time)\n",
        "echo timepoints: $&timepoints\n",
        ".endc\n.end\n",
    ])


def mission_deck(folder, codes, keep=False, tones=False, conditions=""):
    """load held high, so each code_in reaches its DAC at once and clk may stay stopped.

    keep writes every node of the run's last 20 ns for a two-tone run that starts from them, and tones
    drives both channels' inputs with the driver bench's two tones."""
    lines = rails() + ["* tester, clk stopped low"] + driver.mission_tester()
    for channel in CHANNELS:
        for bit in range(5):
            level = "{vdd}" if codes[channel] >> bit & 1 else "0"
            lines += [f"vci{channel}{bit} ci{channel}{bit}_src 0 {level}", f"rci{channel}{bit} ci{channel}{bit}_src ci{channel}{bit} 50"]
    lines += ["iiref 0 iref 50u", "riref iref 0 1e9", "ciref iref 0 10p", ""]
    if tones:
        amplitude = driver.tone_volts(driver.TONE_DBM)
        for channel in CHANNELS:
            lines += [
                f"vlow_{channel} low_{channel} 0 sin(0 {amplitude:.6g} {driver.LOW:g} {driver.TONE_START_NS:g}n)",
                f"vhigh_{channel} high_{channel} low_{channel} sin(0 {amplitude:.6g} {driver.HIGH:g} {driver.TONE_START_NS:g}n)",
                f"rsource_{channel} high_{channel} rf_in_{channel} 50",
                f"rload_{channel} rf_out_{channel} 0 50",
            ]
        lines += [""] + dut_lines()
        return tone_deck(folder, "\n".join(lines) + "\n" + conditions)
    lines += ports() + [""] + dut_lines()
    stop = SETTLE_US
    windows = {"early": (stop - 1.0 - WINDOW_US, stop - 1.0), "late": (stop - WINDOW_US, stop)}
    # a kept run saves only its last 20 ns, so it measures the late window alone
    measures = []
    for window, (start, end) in windows.items():
        if keep and window == "early":
            continue
        for channel in CHANNELS:
            measures.append(f"meas tran {window}_core_{channel} avg {CORE.format(channel=channel)} from={start:.3f}u to={end:.3f}u")
    start, end = windows["late"]
    measures += [
        f"meas tran late_icc avg i(vvcc) from={start:.3f}u to={end:.3f}u",
        f"meas tran late_ibias avg i(vvbias) from={start:.3f}u to={end:.3f}u",
        f"meas tran late_vcc avg v(vcc_pin) from={start:.3f}u to={end:.3f}u",
        f"meas tran late_vbias avg v(vbias_pin) from={start:.3f}u to={end:.3f}u",
    ]
    cores = " ".join(CORE.format(channel=channel) for channel in CHANNELS)
    return "".join([
        sim.bench_head("* motlane pair mission settle", folder, "motlane_pair.spice"),
        "\n".join(lines) + "\n",
        ".control\n",
        "set num_threads=1\n",
        # direct Newton from the logic's outputs at code 0 diverged at tt, and gmin stepping lost fast_hot once
        # the power-down switches were in, so the operating point is a transient op of 10 ns steps over 10 us
        "optran 0 0 0 10n 10u 0\n",
        "" if keep else f"save i(vvcc) i(vvbias) v(vcc_pin) v(vbias_pin) {cores}\n",
        f"tran 1n {stop:g}u {stop - WINDOW_US:.3f}u 5n\n" if keep else f"tran 1n {stop:g}u 0 5n\n",
        "set filetype=ascii\nwrite settle.raw\n" if keep else "",
        "\n".join(measures) + "\n",
        "let timepoints = length(time)\n",
        "echo timepoints: $&timepoints\n",
        ".endc\n.end\n",
    ])


def tone_deck(folder, netlist):
    stop = driver.TONE_START_NS + driver.TONE_SETTLE_NS + driver.WINDOWS * measure.TONE_PERIOD * 1e9
    outputs = " ".join(f"v(rf_out_{channel})" for channel in CHANNELS)
    return "".join([
        sim.bench_head("* motlane pair two tones", folder, "motlane_pair.spice"),
        netlist,
        ".options klu\n",
        ".control\n",
        "set num_threads=1\n",
        "set filetype=ascii\n",
        f"save {outputs}\n",
        f"tran {driver.STEP_PS}p {stop:g}n 0 {driver.STEP_PS}p\n",
        "write tones.raw\n",
        "let timepoints = length(time)\n",
        "echo timepoints: $&timepoints\n",
        ".endc\n.end\n",
    ])


def two_tones(folder, codes):
    """Both channels settled at their codes, then two tones into both at once: IMD3 of each output."""
    sim.run(mission_deck(folder, codes, keep=True), folder, "settle")
    conditions = driver.initial_conditions(read_raw(folder / "settle.raw"), HELD)
    sim.run(mission_deck(folder, codes, tones=True, conditions=conditions), folder, "tones")
    raw = read_raw(folder / "tones.raw")
    return {f"imd3_{channel}_dbc": driver.worst_imd3(raw["time"], raw[f"v(rf_out_{channel})"]) for channel in CHANNELS}


def reading(values, name):
    if name not in values or not math.isfinite(values[name]):
        raise PairError(f"no reading of {name}")
    return values[name]


def level(values, pin, vcc):
    value = reading(values, f"search_{pin}") / vcc
    if 0.1 < value < 0.9:
        raise PairError(f"{pin} sits at {value * vcc:.3f} V, neither low nor high")
    return int(value >= 0.9)


def run(folder, tones=False):
    folder = Path(folder)
    search = sim.parse(sim.run(search_deck(folder), folder, "search"))
    vcc = reading(search, "search_vcc")
    if not 0.9 < vcc < 1.5:
        raise PairError(f"vcc reads {vcc:.4g} V")
    codes = {channel: sum(level(search, f"co{channel}{bit}", vcc) << bit for bit in range(5)) for channel in CHANNELS}
    figures = {
        "code_a": codes["a"],
        "code_b": codes["b"],
        "done": level(search, "done", vcc),
        "out_of_range_a": level(search, "oor_a", vcc),
        "out_of_range_b": level(search, "oor_b", vcc),
    }

    mission = sim.parse(sim.run(mission_deck(folder, codes), folder, "mission"))
    target_ma = trim.core_target_ma(trim.IREF_UA)
    drift = 0.0
    for channel in CHANNELS:
        early = reading(mission, f"early_core_{channel}") * 1e3
        late = reading(mission, f"late_core_{channel}") * 1e3
        if not 0.25 * target_ma < late < 4 * target_ma:
            raise PairError(f"channel {channel} core current reads {late:.4g} mA")
        drift = max(drift, 100 * abs(late - early) / late)
        figures[f"core_error_{channel}_pct"] = 100 * (late / target_ma - 1)
    if drift > SETTLED_PCT:
        raise PairError(f"core current still moved {drift:.3f}% over the last microsecond of the mission run")
    figures["settle_drift_pct"] = drift
    power = -(reading(mission, "late_icc") * reading(mission, "late_vcc")
              + reading(mission, "late_ibias") * reading(mission, "late_vbias"))
    figures["power_mw"] = power * 1e3

    _, found, _ = pair_search.run(folder, "op_search")
    op_codes = {channel: int(round(reading(found, f"code_{channel}"))) for channel in CHANNELS}
    figures["op_code_a"] = op_codes["a"]
    figures["op_code_b"] = op_codes["b"]
    figures["codes_agree"] = int(op_codes == codes)
    if tones:
        figures.update(two_tones(folder, codes))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=__doc__.splitlines()[0],
        epilog="signoff runs the bench and sets $SIGNOFF_HEADER and $SIGNOFF_NETLIST. The run folder is "
               "$SIGNOFF_DIR, or build/pair if it is not set.")
    parser.add_argument("--tones", action="store_true",
                        help="add a two-tone run with both channels driven at once, after the mission run")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/pair"))
    try:
        figures = run(folder, arguments.tones)
    except (PairError, pair_search.SearchError, trim.TrimError, sim.SimulationError, measure.MeasurementError,
            driver.DriverError) as error:
        print(f"pair failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
