import json
import math

import pytest

from motlane import model_bench
from motlane.model import (Model, ModelError, amplitude, dbm, dynamic_range_db, imd3_from_oip3, noise_figure_db,
                           oip3_from_imd3, read_parameters, thermal_floor_dbm)

LEVELS = [-30.0, -20.0, -15.0, -10.0, -6.0, -3.0, 0.0, 3.0]


def parameters(gain=lambda drive: 4.0 - 24.0 * 0.75 * drive ** 2, **changes):
    """A parameter table whose single-tone gain follows gain(A), with S21 equal to gain(0)."""
    table = {
        "corner": "tt", "code": 14, "temperature_c": 27.0, "core_ma": 20.0, "frequency_hz": 5e9,
        "s21_re": gain(0.0).real, "s21_im": gain(0.0).imag, "noise_figure_db": 4.0,
        "noise_frequency_hz": [4e9, 5e9, 6e9], "noise_figure_spectrum_db": [4.8, 4.0, 3.9],
        "tone_available_dbm": LEVELS,
        "tone_gain_re": [complex(gain(amplitude(level))).real for level in LEVELS],
        "tone_gain_im": [complex(gain(amplitude(level))).imag for level in LEVELS],
    }
    table.update(changes)
    return table


def written(tmp_path, table):
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(table))
    return path


def cubic_imd3(first, second, linear, cubic):
    """y = linear x + cubic x^3 under tones of amplitude first (lower) and second (upper)."""
    lower = 0.75 * abs(cubic) * first ** 2 * second
    upper = 0.75 * abs(cubic) * first * second ** 2
    tones = [abs(linear * one + cubic * (0.75 * one ** 3 + 1.5 * one * other ** 2))
             for one, other in ((first, second), (second, first))]
    return 20 * math.log10(max(lower, upper) / min(tones))


def test_dynamic_range_against_a_hand_computed_case():
    # kTB = 1.380649e-23 J/K x 290 K x 1 MHz = 4.0039e-15 W = -113.975 dBm
    assert thermal_floor_dbm() == pytest.approx(-113.975, abs=1e-3)
    # OIP3 +15 dBm, NF 4 dB, G 12 dB: output floor -97.975 dBm, DR = (30 + 195.950) / 3 = 75.317 dB
    assert dynamic_range_db(15.0, 4.0, 12.0) == pytest.approx(75.317, abs=1e-3)
    # 10 MHz raises the floor by 10 dB and takes 20/3 dB off
    assert dynamic_range_db(15.0, 4.0, 12.0, bandwidth_hz=1e7) == pytest.approx(75.317 - 6.667, abs=1e-3)


def test_oip3_and_imd3_in_both_directions():
    assert oip3_from_imd3(-8.0, -47.0) == pytest.approx(15.5)
    assert imd3_from_oip3(-8.0, 15.5) == pytest.approx(-47.0)
    assert oip3_from_imd3(2.0, -30.0) == pytest.approx(17.0)
    assert imd3_from_oip3(2.0, 17.0) == pytest.approx(-30.0)


def test_noise_figure_refers_the_source_to_290_kelvin():
    own = math.sqrt(4 * 1.380649e-23 * 300.15 * 50)
    assert noise_figure_db(own, 50, 300.15) == pytest.approx(0.0, abs=1e-9)
    # twice the source's noise power at 300.15 K adds 300.15/290 of a 290 K source
    assert noise_figure_db(own * math.sqrt(2), 50, 300.15) == pytest.approx(10 * math.log10(1 + 300.15 / 290), abs=1e-6)
    with pytest.raises(ModelError):
        noise_figure_db(own / 2, 50, 300.15)


@pytest.mark.parametrize("first_dbm, second_dbm", [(-20.0, -20.0), (-20.0, -26.0), (-26.0, -20.0), (-12.0, -15.0)])
@pytest.mark.parametrize("cubic", [-24.0, 24.0, -48.0])
def test_imd3_of_a_cubic_matches_its_closed_form(tmp_path, first_dbm, second_dbm, cubic):
    # the describing function of y = 4 x + cubic x^3 is G(A) = 4 + 0.75 cubic A^2
    model = Model.from_file(written(tmp_path, parameters(lambda drive: 4.0 + 0.75 * cubic * drive ** 2)))
    expected = cubic_imd3(amplitude(first_dbm), amplitude(second_dbm), 4.0, cubic)
    assert model.imd3_dbc(first_dbm, second_dbm) == pytest.approx(expected, abs=0.01)


def test_imd3_catches_a_factor_of_two_and_a_swapped_sign(tmp_path):
    compressing = Model.from_file(written(tmp_path, parameters(lambda drive: 4.0 - 18.0 * drive ** 2)))
    doubled = Model(parameters(lambda drive: 4.0 - 36.0 * drive ** 2))
    expanding = Model(parameters(lambda drive: 4.0 + 18.0 * drive ** 2))
    # at a^2 = 1e-3 V^2 each tone keeps 1 - 3 x 4.5 a^2 = 0.9865 of its gain, or 0.973 when doubled
    assert doubled.imd3_dbc(-20) - compressing.imd3_dbc(-20) == pytest.approx(
        20 * math.log10(2 * 0.9865 / 0.973), abs=0.01)
    # the sign shows in the tones, which compress or expand by 9/4 of the product's share
    assert expanding.tone_out_dbm(-20) - compressing.tone_out_dbm(-20) > 0.2


def test_imd3_slope_at_small_drive(tmp_path):
    # a compressing curve with fifth-order and AM-PM terms as well
    model = Model.from_file(written(tmp_path, parameters(
        lambda drive: (4.0 - 20.0 * drive ** 2 + 30.0 * drive ** 4) * complex(math.cos(3 * drive ** 2),
                                                                              math.sin(3 * drive ** 2)))))
    low, high = -50.0, -40.0
    assert model.imd3_dbc(high) - model.imd3_dbc(low) == pytest.approx(2 * (high - low), abs=0.05)
    products = [dbm(abs(model.two_tone(level)["above"])) for level in (low, high)]
    assert products[1] - products[0] == pytest.approx(3 * (high - low), abs=0.05)
    tones = [model.tone_out_dbm(level) for level in (low, high)]
    assert tones[1] - tones[0] == pytest.approx(high - low, abs=0.01)


def test_gain_compression_and_output_p1db(tmp_path):
    model = Model.from_file(written(tmp_path, parameters()))
    assert model.gain_db == pytest.approx(20 * math.log10(4.0))
    # 1 - 4.5 A^2 = 10^(-1/20) at A^2 = 0.024150
    drive = math.sqrt((1 - 10 ** (-1 / 20)) / 4.5)
    assert model.output_p1db_dbm() == pytest.approx(dbm(4.0 * 10 ** (-1 / 20) * drive), abs=0.01)
    assert model.single_tone_dbm(-30) == pytest.approx(-30 + model.gain_db, abs=0.01)
    with pytest.raises(ModelError):
        model.two_tone(0.0)


def test_missing_parameter_file_raises(tmp_path):
    with pytest.raises(ModelError):
        Model.from_file(tmp_path / "none.json")


@pytest.mark.parametrize("garble", [
    lambda table: table.pop("s21_re"),
    lambda table: table.pop("tone_gain_im"),
    lambda table: table.update(noise_figure_db="4.0"),
    lambda table: table.update(s21_im=None),
    lambda table: table.update(core_ma=True),
    lambda table: table.update(code=14.5),
    lambda table: table.update(tone_gain_re=[3.9, "x"] + [3.8] * 6),
    lambda table: table.update(tone_available_dbm=LEVELS[:-1]),
    lambda table: table.update(tone_available_dbm=list(reversed(LEVELS))),
    lambda table: table.update(frequency_hz=[5e9]),
])
def test_garbled_parameter_file_raises(tmp_path, garble):
    table = parameters()
    garble(table)
    with pytest.raises(ModelError):
        Model.from_file(written(tmp_path, table))


def test_unreadable_parameter_file_raises(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text('{"corner": "tt", "code": 14, "s21_re": 3.9,')
    with pytest.raises(ModelError):
        read_parameters(path)
    path.write_text(json.dumps(parameters()).replace("4.0", "NaN", 1))
    with pytest.raises(ModelError):
        read_parameters(path)


def test_noise_shares_need_both_resistor_kinds(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([
        ".subckt motlane_core a b", "xcore a b hbt_core", "xrf a b rf_path", ".ends",
        ".subckt hbt_core a b", "x1 a b b rsil l=1u w=1u", "x2 a b b rppd l=1u w=1u b=0", ".ends",
        ".subckt rf_path a b", "xrfb a b b rppd w=4u l=5u m=1 b=0", ".ends", ""]))
    contributions = tmp_path / "noise_contributions.txt"
    contributions.write_text("\n".join([
        "onoise_spectrum = 2.0e-09", "onoise_n.xdut.xcore.x1.nr1 = 1.0e-10",
        "onoise_n.xdut.xcore.x1.nr1_body thermal noise = 1.0e-10", "onoise_n.xdut.xcore.x2.nr1 = 4.0e-10",
        "onoise_n.xdut.xrf.xrfb.nr1 = 6.0e-10", ""]))
    shares, counts = model_bench.noise_shares(tmp_path, [netlist])
    assert counts == {"rppd": 2, "rsil": 1}
    assert shares["rsil"] == pytest.approx(100 * 0.01 / 4)
    assert shares["rppd"] == pytest.approx(100 * (0.16 + 0.36) / 4)

    contributions.write_text(contributions.read_text().replace("x1.nr1 = 1.0e-10", "x1.nr1 = 0"))
    with pytest.raises(model_bench.BenchError):
        model_bench.noise_shares(tmp_path, [netlist])
    contributions.write_text("onoise_n.xdut.xcore.x1.nr1 = 1.0e-10\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.noise_shares(tmp_path, [netlist])
