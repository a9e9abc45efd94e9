import math

import numpy as np
import pytest
import skrf

from motlane import measure, post
from motlane.measure import MeasurementError

LOW, HIGH = 4.95e9, 5.05e9


def two_tone(first, second, linear=1.0, cubic=0.0, windows=2, step=2e-12):
    time = np.arange(0, windows * measure.TONE_PERIOD + step / 2, step)
    drive = first * np.cos(2 * math.pi * LOW * time) + second * np.cos(2 * math.pi * HIGH * time)
    return time, linear * drive + cubic * drive ** 3


def expected_imd3(first, second, cubic):
    lower_product = 0.75 * abs(cubic) * first ** 2 * second
    upper_product = 0.75 * abs(cubic) * first * second ** 2
    tones = [abs(amplitude + cubic * (0.75 * amplitude ** 3 + 1.5 * amplitude * other ** 2))
             for amplitude, other in ((first, second), (second, first))]
    return 20 * math.log10(max(lower_product, upper_product) / min(tones))


def test_imd3_of_a_cubic_matches_the_series_terms():
    for first, second, cubic in ((0.10, 0.05, -2.0), (0.05, 0.10, -2.0), (0.10, 0.05, -4.0), (0.08, 0.08, 1.0)):
        time, output = two_tone(first, second, cubic=cubic)
        found = measure.imd3_dbc(time, output, LOW, HIGH, time[0], time[-1])
        assert found == pytest.approx(expected_imd3(first, second, cubic), abs=0.05)


def test_imd3_catches_swapped_tones_and_a_factor_of_two():
    time, output = two_tone(0.10, 0.05, cubic=-2.0)
    right = measure.imd3_dbc(time, output, LOW, HIGH, time[0], time[-1])
    _, doubled = two_tone(0.10, 0.05, cubic=-4.0)
    assert measure.imd3_dbc(time, doubled, LOW, HIGH, time[0], time[-1]) - right > 5.5
    with pytest.raises(MeasurementError):
        measure.imd3_dbc(time, output, HIGH, LOW, time[0], time[-1])

    # the weaker tone is the reference, so an extractor that used the stronger one reads 6 dB low
    stronger = 20 * math.log10(0.75 * 2.0 * 0.10 ** 2 * 0.05 / abs(0.10 - 2.0 * (0.75 * 0.10 ** 3 + 1.5 * 0.10 * 0.05 ** 2)))
    assert right - stronger > 5.5


def test_imd3_needs_whole_windows():
    time, output = two_tone(0.1, 0.1, cubic=-1.0)
    with pytest.raises(MeasurementError):
        measure.imd3_dbc(time, output, LOW, HIGH, time[0], time[0] + 15e-9)


def test_phasor_amplitude_and_power():
    time = np.arange(0, 4e-9, 1e-12)
    amplitude = measure.phasor(time, 0.3 * np.cos(2 * math.pi * 5e9 * time + 0.4), 5e9, 0, 4e-9)
    assert abs(amplitude) == pytest.approx(0.3, rel=1e-3)
    assert measure.power_dbm(0.3162) == pytest.approx(0.0, abs=0.01)


def test_two_port_figures_agree_with_scikit_rf():
    frequency = skrf.Frequency(0.5, 20, 40, unit="GHz")
    line = skrf.media.DefinedGammaZ0(frequency, z0=50)
    network = line.attenuator(-6, d=0) ** line.shunt_capacitor(0.2e-12) ** line.line(30, unit="deg", z0=70)
    s = network.s
    figures = measure.two_port_figures(frequency.f, s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1], at=5e9)
    k = network.stability
    delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    assert figures["k_min"] == pytest.approx(k.min(), rel=1e-9)
    assert figures["delta_max"] == pytest.approx(delta.max(), rel=1e-9)
    assert figures["gain_db"] == pytest.approx(np.interp(5e9, frequency.f, 20 * np.log10(np.abs(s[:, 1, 0]))), abs=1e-9)
    assert figures["s11_db"] == pytest.approx(np.interp(5e9, frequency.f, network.s_db[:, 0, 0]), abs=1e-9)
    assert figures["s22_db"] == pytest.approx(np.interp(5e9, frequency.f, network.s_db[:, 1, 1]), abs=1e-9)


def test_peak_of_s21_and_the_ports_kept_apart():
    frequency = np.linspace(0.5e9, 20e9, 391)
    s21 = 4.0 / (1 + 1j * (frequency / 5.2e9 - 5.2e9 / frequency) * 3)
    s11 = np.full(391, 0.1 + 0j)
    s22 = np.full(391, 0.4 + 0j)
    figures = measure.two_port_figures(frequency, s11, s21, np.full(391, 0.01 + 0j), s22)
    assert figures["peak_ghz"] == pytest.approx(5.2, abs=0.03)
    assert figures["s11_db"] == pytest.approx(-20.0, abs=1e-6)
    assert figures["s22_db"] == pytest.approx(20 * math.log10(0.4), abs=1e-6)


def test_two_port_worst_is_found_at_either_end():
    frequency = np.linspace(0.5e9, 20e9, 5)
    s21 = np.full(5, 2.0 + 0j)
    s12 = np.full(5, 0.1 + 0j)
    rising = np.linspace(0.1, 0.5, 5) + 0j
    for s11 in (rising, rising[::-1]):
        figures = measure.two_port_figures(frequency, s11, s21, s12, np.full(5, 0.2 + 0j), at=5e9)
        k, delta = measure.rollett(s11, s21, s12, np.full(5, 0.2 + 0j))
        assert figures["k_min"] == pytest.approx(k.min())
        assert figures["delta_max"] == pytest.approx(delta.max())
        assert k.min() != k.max()


def test_two_port_needs_the_whole_band():
    frequency = np.linspace(1e9, 20e9, 5)
    ones = np.full(5, 0.1 + 0j)
    with pytest.raises(MeasurementError):
        measure.two_port_figures(frequency, ones, ones * 20, ones, ones)


def rapp(input_dbm, gain_db=12.0, saturation_dbm=8.0, smoothness=2.0):
    linear = 10 ** ((np.asarray(input_dbm) + gain_db) / 20)
    limit = 10 ** (saturation_dbm / 20)
    return 20 * np.log10(linear / (1 + (linear / limit) ** (2 * smoothness)) ** (1 / (2 * smoothness)))


def test_p1db_of_a_rapp_curve():
    # 1 dB down where (1 + x^2p)^(1/2p) = 10^(1/20), x being the linear output over saturation
    smoothness, saturation, gain = 2.0, 8.0, 12.0
    ratio = (10 ** (2 * smoothness / 20) - 1) ** (1 / (2 * smoothness))
    expected = saturation + 20 * math.log10(ratio) - 1.0
    levels = np.linspace(-30, 0, 61)
    found, input_level = measure.output_p1db(levels, rapp(levels, gain, saturation, smoothness))
    assert found == pytest.approx(expected, abs=0.05)
    assert input_level == pytest.approx(expected + 1.0 - gain, abs=0.05)
    shuffled = np.random.default_rng(7).permutation(len(levels))
    assert measure.output_p1db(levels[shuffled], rapp(levels, gain, saturation, smoothness)[shuffled])[0] == pytest.approx(found)


def test_p1db_fails_without_compression():
    levels = np.linspace(-30, -20, 6)
    with pytest.raises(MeasurementError):
        measure.output_p1db(levels, levels + 12)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        post.compression(tmp_path)
    (tmp_path / "compression.txt").write_text("-20 -8\n-10 nan\n0 3\n")
    with pytest.raises(MeasurementError):
        post.compression(tmp_path)
    (tmp_path / "compression.txt").write_text("-20 -8\n-10 x2\n0 3\n")
    with pytest.raises(MeasurementError):
        post.compression(tmp_path)
    (tmp_path / "sparam.txt").write_text("1e9 0.1 0.2\n")
    with pytest.raises(MeasurementError):
        post.sparam(tmp_path)


def test_sparam_post_reads_wrdata_columns(tmp_path):
    frequency = np.linspace(0.5e9, 20e9, 8)
    s = [np.full(8, value) for value in (0.2 + 0.1j, 3.0 - 1.0j, 0.05 + 0.02j, 0.3 - 0.2j)]
    rows = np.column_stack(sum(([frequency, part.real, part.imag] for part in s), []))
    (tmp_path / "sparam.txt").write_text("\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    write_drives(tmp_path)
    figures = post.sparam(tmp_path)
    k, delta = measure.rollett(*s)
    assert figures["k_min"] == pytest.approx(k.min())
    assert figures["delta_max"] == pytest.approx(delta.max())
    assert figures["gain_db"] == pytest.approx(20 * math.log10(abs(3.0 - 1.0j)))


def ladder(frequency, coils, shunts, drive, port=50.0):
    """Port voltages and coil currents of a ladder of series coils and shunts between two ports.

    drive holds the port sources e1, e2 (behind the port resistance) and one series source a coil."""
    count = len(coils)
    size = 2 * count + 1
    results = []
    for index, f in enumerate(frequency):
        matrix = np.zeros((size, size), complex)
        rhs = np.zeros(size, complex)
        voltage = lambda node: node
        current = lambda coil: count + 1 + coil
        row = 0
        matrix[row, voltage(0)], matrix[row, current(0)], rhs[row] = 1, port, drive[0]
        row += 1
        for coil in range(count):
            matrix[row, voltage(coil)], matrix[row, voltage(coil + 1)] = 1, -1
            matrix[row, current(coil)] = -coils[coil][index]
            rhs[row] = drive[2 + coil]
            row += 1
        for node in range(1, count):
            matrix[row, current(node - 1)], matrix[row, current(node)] = 1, -1
            matrix[row, voltage(node)] = -1 / shunts[node - 1][index]
            row += 1
        matrix[row, voltage(count)], matrix[row, current(count - 1)], rhs[row] = 1, -port, drive[1]
        solution = np.linalg.solve(matrix, rhs)
        results.append([solution[voltage(0)], solution[voltage(count)]] + [solution[current(coil)] for coil in range(count)])
    return np.array(results)


def ladder_case(count=4):
    frequency = np.linspace(0.5e9, 20e9, 40)
    omega = 2 * math.pi * frequency
    inductance = [2.3e-9, 0.65e-9, 0.97e-9, 0.77e-9][:count]
    losses = np.array([2 * math.pi * 5e9 * value / 15 for value in inductance])
    coils = [1j * omega * value + loss for value, loss in zip(inductance, losses)]
    shunts = [1 / (1j * omega * (0.5 + node) * 1e-12) + 20.0 + 5 * node for node in range(count - 1)]
    drives = [ladder(frequency, coils, shunts, np.eye(count + 2)[source]) for source in range(count + 2)]
    return frequency, losses, inductance, coils, shunts, drives


def ladder_sparameters(frequency, coils, shunts, count):
    first = ladder(frequency, coils, shunts, np.eye(count + 2)[0])
    second = ladder(frequency, coils, shunts, np.eye(count + 2)[1])
    return 2 * first[:, 0] - 1, 2 * first[:, 1], 2 * second[:, 0], 2 * second[:, 1] - 1


def test_compensation_matches_coils_of_constant_q():
    frequency, losses, inductance, coils, shunts, drives = ladder_case()
    constant = [1j * 2 * math.pi * frequency * value * (1 - 1j / 15) for value in inductance]
    expected = ladder_sparameters(frequency, constant, shunts, len(coils))
    found = measure.compensated_sparameters(frequency, drives, losses)
    for part, want in zip(found, expected):
        assert np.allclose(part, want, rtol=1e-9, atol=1e-12)

    # at the reference frequency nothing is added, and away from it the loss must matter
    plain = ladder_sparameters(frequency, coils, shunts, len(coils))
    assert not np.allclose(found[1], plain[1], rtol=1e-3)
    at_reference = measure.compensated_sparameters(np.full(3, 5e9), [drive[:3] for drive in drives], losses)
    assert np.allclose(at_reference[1], 2 * drives[0][:3, 1])


def test_compensation_keeps_each_loss_with_its_coil():
    frequency, losses, inductance, coils, shunts, drives = ladder_case()
    found = measure.compensated_sparameters(frequency, drives, losses)
    swapped = measure.compensated_sparameters(frequency, drives, losses[[1, 0, 2, 3]])
    assert not np.allclose(found[1], swapped[1], rtol=1e-4)
    doubled = measure.compensated_sparameters(frequency, drives, 2 * losses)
    assert not np.allclose(found[1], doubled[1], rtol=1e-4)


def test_compensation_refuses_a_wrong_count():
    frequency, losses, inductance, coils, shunts, drives = ladder_case()
    with pytest.raises(MeasurementError):
        measure.compensated_sparameters(frequency, drives[:-1], losses)
    with pytest.raises(MeasurementError):
        measure.compensated_sparameters(frequency, drives, -losses)


def write_table(path, frequency, vectors):
    rows = np.column_stack(sum(([frequency, part.real, part.imag] for part in vectors), []))
    path.write_text("\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def write_drives(folder):
    frequency, losses, inductance, coils, shunts, drives = ladder_case()
    for index, drive in enumerate(drives, 1):
        write_table(folder / f"drive_{index}.txt", frequency, drive.T)
    (folder / "coil_losses.txt").write_text("".join(f"{value:.12e}\n" for value in losses))


def test_sparam_post_reads_the_constant_q_drives(tmp_path):
    frequency, losses, inductance, coils, shunts, drives = ladder_case()
    write_table(tmp_path / "sparam.txt", frequency, ladder_sparameters(frequency, coils, shunts, 4))
    write_drives(tmp_path)
    figures = post.sparam(tmp_path)

    constant = [1j * 2 * math.pi * frequency * value * (1 - 1j / 15) for value in inductance]
    expected = measure.two_port_figures(frequency, *ladder_sparameters(frequency, constant, shunts, 4))
    assert figures["k_min_constant_q"] == pytest.approx(expected["k_min"], rel=1e-6)
    assert figures["delta_max_constant_q"] == pytest.approx(expected["delta_max"], rel=1e-6)
    assert figures["gain_db_constant_q"] == pytest.approx(figures["gain_db"], abs=1e-6)

    (tmp_path / "coil_losses.txt").write_text("".join(f"{value:.12e}\n" for value in losses[:3]))
    with pytest.raises(MeasurementError, match="coils"):
        post.sparam(tmp_path)
    (tmp_path / "coil_losses.txt").write_text("4.8\n1.36\nx\n1.6\n")
    with pytest.raises(MeasurementError):
        post.sparam(tmp_path)
    (tmp_path / "coil_losses.txt").write_text("".join(f"{value:.12e}\n" for value in losses))
    (tmp_path / "drive_6.txt").unlink()
    with pytest.raises(MeasurementError, match="drive_6"):
        post.sparam(tmp_path)


def test_window_mean_of_a_ramp_and_a_tone():
    time = np.linspace(0, 40e-9, 20001)
    ramp = 1.0 + 1e7 * time
    assert measure.window_mean(time, ramp, 20e-9, 40e-9) == pytest.approx(1.3, rel=1e-6)
    tone = 0.5 + 0.2 * np.sin(2 * math.pi * 5e9 * time)
    assert measure.window_mean(time, tone, 10e-9, 30e-9) == pytest.approx(0.5, abs=1e-6)
    with pytest.raises(MeasurementError):
        measure.window_mean(time, ramp, 30e-9, 50e-9)


def test_settle_drift_of_the_driver_windows():
    from motlane import driver

    time = np.linspace(0, 45e-9, 45001)
    raw = {"time": time}
    for node in driver.SLOW_NODES:
        raw[node] = np.full_like(time, 1.0)
    # a step of 0.3% into the last window, up and then down, on a node in the middle of the list
    node = driver.SLOW_NODES[2]
    for late in (1.003, 0.997):
        raw[node] = np.where(time > 25e-9, late, 1.0)
        assert driver.settle_drift_pct(raw) == pytest.approx(100 * abs(late - 1.0) / late, rel=1e-3)
    del raw[node]
    with pytest.raises(driver.DriverError):
        driver.settle_drift_pct(raw)


def supply_record(off_current=-2e-6, drift=0.0, ramp_current=0.0):
    # vbias up at 1 us, vcc off until 9 us, then a 1 us ramp that draws ramp_current from its start
    time = np.union1d(np.linspace(0, 12e-6, 2401), 9e-6 + np.array([0.2e-9, 0.5e-9, 0.8e-9]))
    vbias = np.clip((time - 0.5e-6) / 0.5e-6, 0, 1) * 3.0
    vcc = 1.2 * np.clip((time - 9e-6) / 1e-6, 0, 1)
    current = np.where(time <= 9e-6, off_current + drift * time, 0.02)
    current = np.where((time > 9e-6) & (vcc < 1e-3), ramp_current, current)
    return time, current, vcc, vbias


def test_supply_off_current_reads_the_settled_span_signed():
    time, current, vcc, vbias = supply_record()
    assert measure.supply_off_current(time, current, vcc, vbias) == pytest.approx(-2e-6, rel=1e-3)
    time, current, vcc, vbias = supply_record(off_current=4e-6)
    assert measure.supply_off_current(time, current, vcc, vbias) == pytest.approx(4e-6, rel=1e-3)


def test_supply_off_current_ends_before_the_ramp():
    # three samples of the ramp read under 1 mV and draw 5 uA of charging current
    time, current, vcc, vbias = supply_record(off_current=-0.22e-9, ramp_current=5e-6)
    assert np.count_nonzero((time > 9e-6) & (vcc < 1e-3)) == 3
    assert measure.supply_off_current(time, current, vcc, vbias) == pytest.approx(-0.22e-9, rel=1e-3)
    assert measure.supply_off_current(time, current, vcc, vbias, guard=0.0) > 0


def test_supply_off_current_takes_the_worst_span_in_either_order():
    time = np.linspace(0, 20e-6, 4001)
    vbias = np.full_like(time, 3.3)
    vcc = np.where((time < 5e-6) | ((time > 10e-6) & (time < 15e-6)), 0.0, 1.2)
    for first, second, worst in ((3e-6, 7e-6, 7e-6), (7e-6, 3e-6, 7e-6), (-7e-6, 3e-6, -7e-6), (3e-6, -7e-6, -7e-6),
                                 (-3e-6, 7e-6, 7e-6)):
        current = np.where(time < 5e-6, first, np.where(time < 10e-6, -0.02, np.where(time < 15e-6, second, -0.02)))
        assert measure.supply_off_current(time, current, vcc, vbias) == pytest.approx(worst, rel=1e-3)


def test_supply_off_current_fails_unsettled_short_missing_or_garbled_spans():
    time, current, vcc, vbias = supply_record(drift=1.0)
    with pytest.raises(MeasurementError):
        measure.supply_off_current(time, current, vcc, vbias)
    time, current, vcc, vbias = supply_record()
    with pytest.raises(MeasurementError):
        measure.supply_off_current(time, current, np.full_like(vcc, 1.2), vbias)
    with pytest.raises(MeasurementError):
        measure.supply_off_current(time, current, vcc, np.zeros_like(vbias))
    with pytest.raises(MeasurementError):
        measure.supply_off_current(time, current, vcc, vbias, window=5e-6)
    with pytest.raises(MeasurementError):
        measure.supply_off_current(time[::-1], current, vcc, vbias)
    with pytest.raises(MeasurementError):
        measure.supply_off_current(time, current[:-1], vcc, vbias)
    garbled = current.copy()
    garbled[1500] = np.nan
    with pytest.raises(MeasurementError):
        measure.supply_off_current(time, garbled, vcc, vbias)


def test_overshoot_of_a_second_order_step():
    # damping 0.3 overshoots by exp(-0.3 pi / sqrt(1 - 0.09)), 37.2%
    zeta, natural = 0.3, 2 * math.pi * 1e6
    damped = natural * math.sqrt(1 - zeta ** 2)
    time = np.linspace(0, 10e-6, 20001)
    step = 1 - np.exp(-zeta * natural * time) * (np.cos(damped * time) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * time))
    expected = math.exp(-zeta * math.pi / math.sqrt(1 - zeta ** 2))
    peak, excess = measure.overshoot(0.02 * step, 0.02)
    assert peak == pytest.approx(0.02 * (1 + expected), rel=1e-4)
    assert excess == pytest.approx(100 * expected, rel=1e-3)
    assert measure.overshoot(0.04 * step, 0.02)[1] == pytest.approx(100 * (1 + 2 * expected), rel=1e-3)
    assert measure.overshoot(0.02 * (1 - np.exp(-time / 1e-6)), 0.02)[1] == 0.0
    with pytest.raises(MeasurementError):
        measure.overshoot(0.02 * step, -0.02)
    with pytest.raises(MeasurementError):
        measure.overshoot(np.array([0.01, np.nan]), 0.02)


def write_startup(folder, order, time, branch, vcc, vbias, core, normal=0.02):
    columns = []
    for vector in (branch, vcc, vbias, core, np.full_like(time, normal)):
        columns += [time, vector]
    rows = np.column_stack(columns)
    (folder / f"startup_{order}.txt").write_text("\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def startup_orders(folder, cycled_off=-1e-6, cycled_peak=0.0203, asleep_off=-2e-6, asleep_peak=0.0201):
    # the vcc pin carries 0.3 mA more than the core while vbias comes up, which overshoot must not see
    time = np.linspace(0, 12e-6, 2401)
    up = np.clip((time - 0.5e-6) / 1e-6, 0, 1)
    later = np.clip((time - 9e-6) / 1e-6, 0, 1)
    bump = 0.0003 * np.exp(-((time - 10.5e-6) / 0.3e-6) ** 2)
    write_startup(folder, 1, time, -0.021 * up - 0.0003 * up, 1.2 * up, 3.3 * up, 0.021 * up)
    write_startup(folder, 2, time, np.where(later == 0, 5e-6, -0.0203 * later - bump), 1.2 * later, 3.3 * up,
                  0.0203 * later)
    core = np.where(time < 10.5e-6, 0.02 * later, 0.02 + (cycled_peak - 0.02) * np.exp(-((time - 11e-6) / 0.2e-6) ** 2))
    write_startup(folder, 3, time, np.where(later == 0, -cycled_off, -core - bump), 1.2 * later, 3.3 * up, core)
    # asleep until 10 us, then woken
    woken = np.clip((time - 10e-6) / 1e-6, 0, 1)
    core = 0.02 * woken + (asleep_peak - 0.02) * np.exp(-((time - 11.2e-6) / 0.2e-6) ** 2)
    write_startup(folder, 4, time, np.where(later == 0, -asleep_off, -core), 1.2 * later, 3.3 * up, core)


def test_startup_post_reads_every_order(tmp_path):
    startup_orders(tmp_path)
    figures = post.startup(tmp_path)
    assert figures["normal_core_ma"] == pytest.approx(20.0)
    assert figures["peak_vcc_first_ma"] == pytest.approx(21.0)
    assert figures["peak_vbias_first_ma"] == pytest.approx(20.3)
    assert figures["peak_core_ma"] == pytest.approx(21.0)
    assert figures["overshoot_pct"] == pytest.approx(5.0)
    assert figures["icc_off_vbias_first_ua"] == pytest.approx(-5.0, rel=1e-3)
    assert figures["icc_off_vcc_cycled_ua"] == pytest.approx(-1.0, rel=1e-3)
    assert figures["icc_off_ua"] == pytest.approx(-5.0, rel=1e-3)
    assert figures["icc_off_vcc_cycled_asleep_ua"] == pytest.approx(-2.0, rel=1e-3)
    assert figures["peak_vcc_cycled_asleep_ma"] == pytest.approx(20.1, rel=1e-3)


def test_startup_post_takes_the_worst_order_either_way(tmp_path):
    startup_orders(tmp_path, cycled_off=8e-6, cycled_peak=0.0232)
    figures = post.startup(tmp_path)
    assert figures["icc_off_ua"] == pytest.approx(8.0, rel=1e-3)
    assert figures["peak_vcc_cycled_ma"] == pytest.approx(23.2, rel=1e-4)
    assert figures["overshoot_pct"] == pytest.approx(16.0, rel=1e-3)
    startup_orders(tmp_path, cycled_off=-0.5e-6, cycled_peak=0.0201)
    figures = post.startup(tmp_path)
    assert figures["icc_off_ua"] == pytest.approx(-5.0, rel=1e-3)
    assert figures["overshoot_pct"] == pytest.approx(5.0, rel=1e-3)
    startup_orders(tmp_path, asleep_off=9e-6, asleep_peak=0.0226)
    figures = post.startup(tmp_path)
    assert figures["icc_off_ua"] == pytest.approx(9.0, rel=1e-3)
    assert figures["overshoot_pct"] == pytest.approx(13.0, rel=1e-3)


def test_startup_post_fails_on_a_missing_order_or_column(tmp_path):
    time = np.linspace(0, 12e-6, 2401)
    up = np.clip((time - 0.5e-6) / 1e-6, 0, 1)
    write_startup(tmp_path, 1, time, -0.02 * up, 1.2 * up, 3.3 * up, 0.02 * up)
    write_startup(tmp_path, 2, time, -0.02 * up, 1.2 * up, 3.3 * up, 0.02 * up)
    with pytest.raises(MeasurementError):
        post.startup(tmp_path)

    startup_orders(tmp_path)
    lines = (tmp_path / "startup_2.txt").read_text().splitlines()
    (tmp_path / "startup_2.txt").write_text("\n".join(" ".join(line.split()[:8]) for line in lines) + "\n")
    with pytest.raises(MeasurementError, match="columns"):
        post.startup(tmp_path)

    startup_orders(tmp_path)
    lines = (tmp_path / "startup_3.txt").read_text().splitlines()
    lines[1200] = lines[1200].replace("e-", "x-", 1)
    (tmp_path / "startup_3.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="not a number"):
        post.startup(tmp_path)
