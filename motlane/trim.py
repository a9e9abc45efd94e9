"""Trim procedure: the test-mode search of the whole driver at transistor level."""

import argparse
import math
import os
import sys
from pathlib import Path

from motlane import sim

IREF_UA = 50.0
# core and replica against iref, and the DAC's law I = s x 400 x iref x (OFFSET + SLOPE x code)
CORE_RATIO = 400
REPLICA_RATIO = 25
CORE_TOLERANCE_PCT = 5.0
OFFSET, SLOPE = 0.80, 0.0145
COMPARATOR_BUDGET = 0.005
REPLICA = "@n.xdut.xanalog.xbias.xbias.xmc.nsg13_hv_nmos[ids]"
ARRAY_CELLS = 16
ARRAY = "i(v.xdut.xanalog.varray)"
CLOCK_US = 1.0
FIRST_EDGE_US = 0.25
# the search starts from the operating point with both rails up, as on a tester,
# so one clock period after reset is enough before test_en rises
START_US = FIRST_EDGE_US + CLOCK_US


PINS = ["co0", "co1", "co2", "co3", "co4", "done", "oor"]


class TrimError(Exception):
    pass


def core_target_ma(iref_ua):
    if iref_ua is None or not math.isfinite(iref_ua) or not iref_ua > 0:
        raise TrimError("no reference current to compare with")
    return CORE_RATIO * iref_ua * 1e-3


def replica_ratio(replica_ma, array_ma):
    """16 x the replica current over the array's collector current, 1 for a perfect copy."""
    for name, value in (("replica", replica_ma), ("array", array_ma)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or not value > 0:
            raise TrimError(f"{name} current reads {value} mA")
    ratio = ARRAY_CELLS * replica_ma / array_ma
    if not 0.5 < ratio < 2.0:
        raise TrimError(f"replica to array ratio of {ratio:.4g} from {replica_ma:.4g} and {array_ma:.4g} mA")
    return ratio


def dut_lines():
    """The driver with its logic between the bench's nets, and a load on each logic output."""
    lines = [
        "xdut rf_in rf_out vcc vbias 0 iref test_en clk rst_n ci0 ci1 ci2 ci3 ci4 load",
        "+ co0 co1 co2 co3 co4 done oor 0 motlane",
    ]
    return lines + [f"c{pin} {pin} 0 0.5p" for pin in PINS]


def search_timing():
    """Reading windows between clock edges: the code and currents after the fifth
    decision, and the flags after the comparison at code 0 or 31 that may follow it."""
    last_decision = START_US + 5 * CLOCK_US
    current = (last_decision + 0.55 * CLOCK_US, last_decision + 0.95 * CLOCK_US)
    flags = (last_decision + 1.05 * CLOCK_US, last_decision + 1.2 * CLOCK_US)
    return current, flags


def search_tester():
    """Clock through reset, reset released, then test_en rising one clock period later, load low."""
    edge = "2n"
    return [
        f"vclk clk_src 0 pulse(0 {{vdd}} {FIRST_EDGE_US:g}u {edge} {edge} {0.5 * CLOCK_US - 0.002:g}u {CLOCK_US:g}u)",
        "rclk clk_src clk 50",
        f"vrst rst_src 0 pwl(0 0 {FIRST_EDGE_US + 0.25:g}u 0 {FIRST_EDGE_US + 0.252:g}u {{vdd}})",
        "rrst rst_src rst_n 50",
        f"vtest test_src 0 pwl(0 0 {START_US - 0.55:g}u 0 {START_US - 0.548:g}u {{vdd}})",
        "rtest test_src test_en 50",
        "vload load_src 0 0",
        "rload load_src load 50",
    ]


def search_netlist(iref_ua=IREF_UA):
    """Sources and the driver for the test-mode search, without analysis."""
    lines = [
        "* the clock runs during reset because Icarus sees no falling rst_n at time zero",
        "vvcc vcc 0 {vdd}",
        "vvbias vbias 0 {vbias}",
        "",
        "* tester",
    ] + search_tester()
    for bit in range(5):
        lines += [f"rci{bit} ci{bit} 0 50"]
    if iref_ua is None:
        lines += ["* iref left open", "riref iref 0 1e9", "ciref iref 0 10p"]
    else:
        lines += [f"iiref 0 iref {iref_ua}u", "riref iref 0 1e9", "ciref iref 0 10p"]
    lines += ["rrfin rf_in 0 50", "rrfout rf_out 0 50", ""] + dut_lines()
    return "\n".join(lines) + "\n"


def search_measures():
    """Control lines that print the readings of the search."""
    (start, stop), (flags_start, flags_stop) = search_timing()
    lines = [
        f"meas tran trim_vcc avg v(vcc) from={start:g}u to={stop:g}u",
        f"meas tran trim_icc avg i(vvcc) from={start:g}u to={stop:g}u",
        f"meas tran trim_irep avg replica from={start:g}u to={stop:g}u",
        f"meas tran trim_array avg array from={start:g}u to={stop:g}u",
        f"meas tran trim_side avg v(xdut.side) from={start:g}u to={stop:g}u",
        f"meas tran trim_side_after avg v(xdut.side) from={flags_start:g}u to={flags_stop:g}u",
    ]
    for pin in ["co0", "co1", "co2", "co3", "co4"]:
        lines += [f"meas tran trim_{pin} avg v({pin}) from={start:g}u to={stop:g}u"]
    for pin in ["done", "oor"]:
        lines += [f"meas tran trim_{pin} avg v({pin}) from={flags_start:g}u to={flags_stop:g}u"]
    return "\n".join(lines) + "\n"


def search_deck(folder, iref_ua=IREF_UA):
    _, (_, stop) = search_timing()
    return "".join([
        sim.bench_head("* motlane trim search", folder),
        search_netlist(iref_ua),
        ".control\n",
        "set num_threads=1\n",
        f"save v(vcc) i(vvcc) v(co0) v(co1) v(co2) v(co3) v(co4) v(done) v(oor) v(xdut.side) {REPLICA} {ARRAY}\n",
        # steps of at most 10 ns between the clock edges read the same code and currents as 2 ns to four
        # places, in half the CPU time (design notes, CPU time per run)
        f"tran 2n {stop + 0.05:.3f}u 0 10n\n",
        f"let replica = {REPLICA}\n",
        f"let array = {ARRAY}\n",
        search_measures(),
        "let timepoints = length(time)\n",
        "echo timepoints: $&timepoints\n",
        ".endc\n.end\n",
    ])


def logic_level(values, pin, vcc):
    name = f"trim_{pin}"
    if name not in values:
        raise TrimError(f"no reading of {pin}")
    level = values[name] / vcc
    if 0.1 < level < 0.9:
        raise TrimError(f"{pin} sits at {values[name]:.3f} V, neither low nor high")
    return level >= 0.9


def replica_distance(replica_ma, code, iref_ua=IREF_UA):
    """Replica current's distance from its target in LSBs, and the margin left to half an LSB
    plus the comparator's budget. The LSB comes from the untrimmed scale s that the final
    code and current give."""
    if not math.isfinite(replica_ma) or replica_ma <= 0:
        raise TrimError(f"replica current reads {replica_ma} mA")
    if not isinstance(code, int) or not 0 <= code <= 31:
        raise TrimError(f"code {code} is not a trim code")
    if iref_ua is None or not iref_ua > 0:
        raise TrimError("no reference current to compare with")
    target_ma = REPLICA_RATIO * iref_ua * 1e-3
    lsb_ma = replica_ma * SLOPE / (OFFSET + SLOPE * code)
    distance = (replica_ma - target_ma) / lsb_ma
    margin = 0.5 + COMPARATOR_BUDGET * target_ma / lsb_ma - abs(distance)
    return distance, margin


def evaluate(values, iref_ua=IREF_UA):
    """Code, flags and currents from the readings, refusing anything missing or garbled."""
    for name in ("trim_vcc", "trim_icc", "trim_irep", "trim_array"):
        if name not in values:
            raise TrimError(f"no reading of {name}")
        if not math.isfinite(values[name]):
            raise TrimError(f"{name} is {values[name]}")
    vcc = values["trim_vcc"]
    if not 0.9 < vcc < 1.5:
        raise TrimError(f"vcc reads {vcc:.4g} V")
    nominal_ma = core_target_ma(IREF_UA if iref_ua is None else iref_ua)
    core_ma = -values["trim_icc"] * 1e3
    if not 0.25 * nominal_ma < core_ma < 4 * nominal_ma:
        raise TrimError(f"core current reads {core_ma:.4g} mA")

    replica_ma = values["trim_irep"] * 1e3
    if not 0.25 * core_ma / 16 < replica_ma < 4 * core_ma / 16:
        raise TrimError(f"replica current reads {replica_ma:.4g} mA against {core_ma:.4g} mA in the core")
    array_ma = values["trim_array"] * 1e3
    if not 0.5 * core_ma < array_ma < 1.1 * core_ma:
        raise TrimError(f"array collectors read {array_ma:.4g} mA against {core_ma:.4g} mA at the vcc pin")

    bits = [logic_level(values, f"co{bit}", vcc) for bit in range(5)]
    code = sum(bit << index for index, bit in enumerate(bits))
    result = {
        "code": code,
        "done": logic_level(values, "done", vcc),
        "out_of_range": logic_level(values, "oor", vcc),
        "side": logic_level(values, "side", vcc),
        "side_after": logic_level(values, "side_after", vcc),
        "core_ma": core_ma,
        "iref_ua": iref_ua,
        "target_ma": None,
        "core_error_pct": None,
        "replica_ma": replica_ma,
        "array_ma": array_ma,
        "replica_ratio": replica_ratio(replica_ma, array_ma),
    }
    if iref_ua is not None:
        result["target_ma"] = core_target_ma(iref_ua)
        result["core_error_pct"] = 100.0 * (core_ma / result["target_ma"] - 1.0)
        distance, margin = replica_distance(replica_ma, code, iref_ua)
        result["replica_error_lsb"] = distance
        result["rounding_margin_lsb"] = margin
    return result


def check(result):
    """A part passes on its final core current against 400 x iref. out_of_range is reported
    beside it and fails nothing on its own, because a part whose right code is 0 or 31 can
    raise it and still meet the tolerance."""
    if not result["done"]:
        raise TrimError("done is low after the search")
    if result["side_after"]:
        raise TrimError("iref_side is still high after the search")
    if result["iref_ua"] is None or result["core_error_pct"] is None:
        raise TrimError("no reference current to compare with")
    error = result["core_error_pct"]
    if not abs(error) <= CORE_TOLERANCE_PCT:
        raise TrimError(f"core current of {result['core_ma']:.3f} mA is {error:+.2f}% from 400 x iref "
                        f"({result['target_ma']:.3f} mA), code {result['code']}")


def run_search(folder, iref_ua=IREF_UA, pin_open=False):
    """The search with iref driven, or with the pin left open while the procedure still judges
    the part against the iref that it meant to drive, as a tester with a broken contact would."""
    output = sim.run(search_deck(folder, None if pin_open else iref_ua), folder, "trim")
    return evaluate(sim.parse(output), iref_ua)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=__doc__.splitlines()[0],
        epilog="signoff runs the bench and sets $SIGNOFF_HEADER and $SIGNOFF_NETLIST. The run folder is "
               "$SIGNOFF_DIR, or build/trim if it is not set.")
    parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/trim"))
    try:
        result = run_search(folder)
        print(f"core_error_pct = {result['core_error_pct']:.4f}")
        print(f"code = {result['code']}")
        print(f"out_of_range = {int(result['out_of_range'])}")
        print(f"replica_ratio = {result['replica_ratio']:.5f}")
        print(f"replica_error_lsb = {result['replica_error_lsb']:.4f}")
        print(f"rounding_margin_lsb = {result['rounding_margin_lsb']:.4f}")
        check(result)
    except (TrimError, sim.SimulationError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
