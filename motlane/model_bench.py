"""Model bench: the behavioural model's parameters from block simulations of motlane_core at the bench's corner,
then the model's IMD3 at -20 dBm per tone against a two-tone transistor run that the parameters do not use."""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from motlane import measure, sim
from motlane.model import Model, ModelError, amplitude, noise_figure_db, oip3_from_imd3
from motlane.raw import read_raw

TARGET_MA = 20.0
CENTRE, LOW, HIGH = 5.0e9, 4.95e9, 5.05e9
TONE_DBM = -20.0
SOURCE_OHM = 50.0
STEP_PS = 2.0

# single tones for AM-AM and AM-PM, from small signal to past P1dB; the sweep's envelope peaks at +1 dBm
TONE_LEVELS_DBM = (-30, -20, -15, -10, -6, -3, 0, 3)
# 6 ns of settling a level, as in the compression bench: against 10 ns the model's IMD3 error moved by 0.04 dB
# and its P1dB by 0.025 dB at tt (design notes, CPU time per run)
TONE_SETTLE_NS = 6.0
TONE_WINDOW_NS = 2.0
# two tones: settling, then one window of the common period
TWO_TONE_SETTLE_NS = 10.0
NOISE_SPAN_HZ = (2e9, 8e9, 61)

PARAMETERS = "model_parameters.json"
POINTS = "transistor_points.json"


class BenchError(Exception):
    pass


def spice_head(title, folder):
    """Title, the sign-off header and cells, then motlane_core with the RF path and the bias network."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{' and '.join(missing)} not set; run the bench through signoff")
    target = Path(folder) / "spice"
    target.mkdir(parents=True, exist_ok=True)
    for source in sorted((sim.ROOT / "spice").glob("*.spice")):
        (target / source.name).write_text(source.read_text())
    return "\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
                      f".include {target / 'driver.spice'}", ""])


def core_netlist(code, source):
    """motlane_core in mission mode with the code on its pins, a 50 ohm source and a 50 ohm load."""
    lines = [
        f".param code={code}",
        "xdut rf_in rf_out vcc vbias 0 iref en_in c0 c1 c2 c3 c4 cmp 0 0 motlane_core",
        "",
        "* supplies, tester reference, comparator off",
        "vvcc vcc 0 {vdd}",
        "vvbias vbias 0 {vbias}",
        "iiref 0 iref 50u",
        "riref iref 0 1meg",
        "ven en_src 0 0",
        "ren en_src en_in 1k",
        "",
        "* code pins",
    ]
    for bit in range(5):
        lines += [f".param bit{bit}={{floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)})}}",
                  f"vc{bit} c{bit}_src 0 {{vdd*bit{bit}}}", f"rc{bit} c{bit}_src c{bit} 1k"]
    lines += ["", "* 50 ohm source and load"] + source + ["rsrc src rf_in 50", "rload rf_out 0 50", ""]
    return "\n".join(lines) + "\n"


def small_signal_deck(folder):
    """Bisection trim to the code whose vcc current is nearest 20 mA, then S21 and noise at that code."""
    start, stop, count = NOISE_SPAN_HZ
    return "".join([
        spice_head("* motlane model: trim, s21 and noise", folder),
        "* noise analyses need the Sparse solver, because KLU breaks .noise\n.options sparse\n",
        core_netlist(14, ["vsrc src 0 dc 0 ac 1"]),
        f""".control
set num_threads=1

* trim: the core current rises with the code, so bisect for the first code at or above target
* vectors made before the first analysis live in const and outlive each destroy
let low=0
let high=31
let above=1
let below=1
let below_code=0
while low < high
  let middle=floor((low+high)/2)
  alterparam code=$&middle
  reset
  op
  let icc=-i(vvcc)
  echo "trim step $&middle $&icc"
  if icc < {TARGET_MA}m
    let low=middle+1
  else
    let high=middle
  end
  destroy
end
let best=low
if low > 0
  alterparam code=$&low
  reset
  op
  let above=abs(-i(vvcc)-{TARGET_MA}m)
  destroy
  let below_code=low-1
  alterparam code=$&below_code
  reset
  op
  let below=abs(-i(vvcc)-{TARGET_MA}m)
  destroy
  if below < above
    let best=below_code
  end
end
echo "code = $&best"

alterparam code=$&best
reset
op
let core_ma=-i(vvcc)*1e3
print core_ma

* s21 between 50 ohm ports is twice vout over the open-circuit source
ac lin 1 {CENTRE:g} {CENTRE:g}
let s21=2*v(rf_out)
let s21_re=real(s21)
let s21_im=imag(s21)
print s21_re s21_im

* the point run makes noise1 alone; the spectrum makes noise2 and its integral noise3
noise v(rf_out) vsrc lin 1 {CENTRE:g} {CENTRE:g} 1
setplot noise1
print all > noise_contributions.txt
let input_noise=inoise_spectrum
print input_noise
noise v(rf_out) vsrc lin {count} {start:g} {stop:g}
setplot noise2
wrdata noise_spectrum.txt inoise_spectrum
.endc
.end
"""])


def single_tone_deck(folder, code):
    lines = [spice_head("* motlane model: single tones at 5.0 GHz", folder),
             ".param vsource=0.01\n",
             core_netlist(code, [f"vsrc src 0 dc 0 sin(0 {{vsource}} {CENTRE:g})"]),
             # KLU for the transient decks; the noise deck keeps Sparse
             ".options klu\n",
             ".control\nset num_threads=1\nset filetype=ascii\n"]
    stop = TONE_SETTLE_NS + TONE_WINDOW_NS
    for index, level in enumerate(TONE_LEVELS_DBM):
        lines.append(f"alterparam vsource={2 * amplitude(level):.9g}\nreset\nsave v(rf_out)\n"
                     f"tran {STEP_PS:g}p {stop:g}n 0 {STEP_PS:g}p\nwrite tone_{index}.raw\ndestroy\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def two_tone_deck(folder, code, windows=1):
    source = 2 * amplitude(TONE_DBM)
    stop = TWO_TONE_SETTLE_NS + windows * measure.TONE_PERIOD * 1e9
    return "".join([
        spice_head("* motlane model: two tones on the transistors", folder),
        core_netlist(code, [f"vlow src_low 0 sin(0 {source:.9g} {LOW:g})",
                            f"vsrc src src_low sin(0 {source:.9g} {HIGH:g})"]),
        f""".options klu
.control
set num_threads=1
set filetype=ascii
save v(rf_out) i(vvcc)
tran {STEP_PS:g}p {stop:g}n 0 {STEP_PS:g}p
write two_tone.raw
.endc
.end
"""])


def reading(values, name):
    if name not in values or not math.isfinite(values[name]):
        raise BenchError(f"no reading of {name}")
    return values[name]


def subcircuits(paths):
    """{subcircuit: {instance: subcircuit it instantiates}} from SPICE files, lower case."""
    found, current = {}, None
    for path in paths:
        for line in Path(path).read_text().lower().splitlines():
            words = line.split()
            if not words:
                continue
            if words[0] == ".subckt":
                current = found.setdefault(words[1], {})
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0].startswith("x"):
                names = [word for word in words[1:] if "=" not in word]
                if names:
                    current[words[0]] = names[-1]
    return found


def noise_shares(folder, netlists):
    """Share of the output noise power at 5.0 GHz from the kit's rppd and rsil resistors, in percent."""
    path = Path(folder) / "noise_contributions.txt"
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    contributions = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(\S.*?)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                contributions[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    if "onoise_spectrum" not in contributions:
        raise BenchError(f"{path}: no output noise")
    total = contributions["onoise_spectrum"] ** 2

    cells = subcircuits(netlists)
    shares, counts = {"rppd": 0.0, "rsil": 0.0}, {"rppd": 0, "rsil": 0}
    for name, value in contributions.items():
        match = re.match(r"^onoise_n\.(x[\w.]+)\.nr1$", name)
        if not match:
            continue
        parts = match.group(1).split(".")
        kind = "motlane_core" if parts[0] == "xdut" else None
        for part in parts[1:]:
            kind = cells.get(kind, {}).get(part)
        if kind in shares:
            shares[kind] += 100 * value ** 2 / total
            counts[kind] += 1
    for kind in shares:
        if not counts[kind]:
            raise BenchError(f"the noise run lists no {kind} resistor")
        if not shares[kind] > 0:
            raise BenchError(f"the {counts[kind]} {kind} resistors make no noise in the noise run")
    return shares, counts


def noise_spectrum(folder, temperature_k):
    table = measure.read_columns(Path(folder) / "noise_spectrum.txt", 2)
    return table[:, 0], [noise_figure_db(value, SOURCE_OHM, temperature_k) for value in table[:, 1]]


def tone_gains(folder):
    """Complex gain of each single tone over its last window, and the largest change of |gain| from the
    window before, in dB."""
    gains, drift = [], 0.0
    stop = (TONE_SETTLE_NS + TONE_WINDOW_NS) * 1e-9
    width = TONE_WINDOW_NS * 1e-9
    for index, level in enumerate(TONE_LEVELS_DBM):
        raw = read_raw(Path(folder) / f"tone_{index}.raw")
        time, output = raw["time"], raw["v(rf_out)"]
        # the source is vsource sin(wt), a phasor of -j vsource
        incident = -1j * amplitude(level)
        last = measure.phasor(time, output, CENTRE, stop - width, stop) / incident
        before = measure.phasor(time, output, CENTRE, stop - 2 * width, stop - width) / incident
        gains.append(last)
        drift = max(drift, abs(20 * math.log10(abs(last) / abs(before))))
    return gains, drift


def two_tone_point(folder):
    raw = read_raw(Path(folder) / "two_tone.raw")
    time, output = raw["time"], raw["v(rf_out)"]
    results = []
    stop = time[-1]
    while stop - measure.TONE_PERIOD >= TWO_TONE_SETTLE_NS * 1e-9 - 1e-15:
        start = stop - measure.TONE_PERIOD
        imd3 = measure.imd3_dbc(time, output, LOW, HIGH, start, stop)
        tone = min(measure.power_dbm(measure.phasor(time, output, frequency, start, stop)) for frequency in (LOW, HIGH))
        results.append((imd3, tone))
        stop = start
    if not results:
        raise BenchError("the two-tone run holds no whole window after its settling")
    return results


def cpu_seconds(folder, names):
    total = 0.0
    for name in names:
        match = re.search(r"cpu seconds: (\S+)", (Path(folder) / f"{name}.log").read_text())
        if not match:
            raise BenchError(f"{name}.log holds no cpu time")
        total += float(match.group(1))
    return total


def run(folder):
    folder = Path(folder)
    temperature_k = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    windows = int(float(os.environ.get("SIGNOFF_WINDOWS", "1")))

    # parameter runs: trim, s21, noise, single tones
    values = sim.parse(sim.run(small_signal_deck(folder), folder, "small_signal"))
    code = reading(values, "code")
    if code != int(code) or not 0 <= code <= 31:
        raise BenchError(f"trim ended at code {code}")
    code = int(code)
    netlists = [os.environ["SIGNOFF_NETLIST"]] + sorted((folder / "spice").glob("*.spice"))
    shares, counts = noise_shares(folder, netlists)
    frequencies, figures = noise_spectrum(folder, temperature_k)

    sim.run(single_tone_deck(folder, code), folder, "single_tone")
    gains, tone_drift = tone_gains(folder)

    parameters = {
        "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
        "temperature_c": temperature_k - 273.15,
        "code": code,
        "core_ma": reading(values, "core_ma"),
        "frequency_hz": CENTRE,
        "s21_re": reading(values, "s21_re"),
        "s21_im": reading(values, "s21_im"),
        "noise_figure_db": noise_figure_db(reading(values, "input_noise"), SOURCE_OHM, temperature_k),
        "noise_frequency_hz": [float(value) for value in frequencies],
        "noise_figure_spectrum_db": [float(value) for value in figures],
        "tone_available_dbm": [float(level) for level in TONE_LEVELS_DBM],
        "tone_gain_re": [float(gain.real) for gain in gains],
        "tone_gain_im": [float(gain.imag) for gain in gains],
    }
    (folder / PARAMETERS).write_text(json.dumps(parameters, indent=1) + "\n")
    model = Model.from_file(folder / PARAMETERS)

    # the comparison: two tones on the transistors, which the parameters do not use
    sim.run(two_tone_deck(folder, code, windows), folder, "two_tone")
    windows_seen = two_tone_point(folder)
    transistor_imd3, transistor_tone = windows_seen[0]
    transistor_oip3 = oip3_from_imd3(transistor_tone, transistor_imd3)
    (folder / POINTS).write_text(json.dumps({"points": [{
        "tone_dbm": TONE_DBM, "tone_out_dbm": transistor_tone, "imd3_dbc": transistor_imd3,
        "oip3_dbm": transistor_oip3}]}, indent=1) + "\n")

    model_imd3 = model.imd3_dbc(TONE_DBM)
    figures = {
        "imd3_error_db": abs(model_imd3 - transistor_imd3),
        "oip3_dbm": model.oip3_dbm(TONE_DBM),
        "model_imd3_dbc": model_imd3,
        "model_tone_out_dbm": model.tone_out_dbm(TONE_DBM),
        "model_gain_db": model.gain_db,
        "model_p1db_dbm": model.output_p1db_dbm(),
        "model_nf_db": model.noise_figure_db,
        "model_dr_db": model.dynamic_range_db(TONE_DBM),
        "transistor_imd3_dbc": transistor_imd3,
        "transistor_tone_out_dbm": transistor_tone,
        "transistor_oip3_dbm": transistor_oip3,
        "code": code,
        "core_ma": parameters["core_ma"],
        "tone_settle_db": tone_drift,
        "noise_rppd_pct": shares["rppd"],
        "noise_rsil_pct": shares["rsil"],
    }
    if len(windows_seen) > 1:
        figures["transistor_window_change_db"] = max(abs(imd3 - transistor_imd3) for imd3, _ in windows_seen[1:])
    figures["cpu_s"] = cpu_seconds(folder, ["small_signal", "single_tone", "two_tone"])
    return figures, counts


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=__doc__,
        epilog="signoff runs the bench and sets $SIGNOFF_HEADER and $SIGNOFF_NETLIST. The run folder is "
               "$SIGNOFF_DIR, or build/model if it is not set. The corner, the temperature and the number of "
               "two-tone windows come from $SIGNOFF_CORNER, $SIGNOFF_TEMP and $SIGNOFF_WINDOWS.")
    parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    try:
        figures, counts = run(folder)
    except (BenchError, ModelError, sim.SimulationError, measure.MeasurementError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    print("oip3_dbm and the figures named model_* come from the behavioural model, whose parameters come from the "
          "trim, ac, noise and single-tone runs of the transistors. Those named transistor_* come from the two-tone "
          "transistor run, and imd3_error_db is the magnitude of the model's IMD3 less the transistors'.")
    print(f"noise shares are those of {counts['rppd']} rppd and {counts['rsil']} rsil resistors at 5.0 GHz")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
