"""Flicker upconversion estimate tests"""

import math

import pytest

from lacoil import flicker, noise_table

from test_noise_table import KIT_MOS, KIT_PRINT

# A frequency sensitivity of 10 MHz/A on 1 nA/rtHz is 0.01 Hz/rtHz of frequency noise,
# so L(10 kHz) = 10 log10(1e-4 / (2 * 1e8)) = -123.01 dBc/Hz, worked by hand.
GAIN = 1e7
DENSITY = 1e-9
OFFSET = 10e3
KNOWN_DBC = -123.0103


def test_known_frequency_noise_gives_its_phase_noise():
    level = flicker.phase_noise_dbc([(GAIN, DENSITY)], OFFSET)
    print(f"L(10 kHz) = {level:.4f} dBc/Hz")
    assert level == pytest.approx(KNOWN_DBC, abs=1e-3)


def test_double_density_adds_6_db_and_a_second_equal_source_3_db():
    one = flicker.phase_noise_dbc([(GAIN, DENSITY)], OFFSET)
    double = flicker.phase_noise_dbc([(GAIN, 2 * DENSITY)], OFFSET)
    two = flicker.phase_noise_dbc([(GAIN, DENSITY), (-GAIN, DENSITY)], OFFSET)
    print(f"one {one:.3f}, double {double:.3f}, two sources {two:.3f}")
    assert double - one == pytest.approx(20 * math.log10(2), abs=1e-6)
    assert two - one == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_no_term_or_a_negative_density_fails():
    with pytest.raises(ValueError):
        flicker.phase_noise_dbc([], OFFSET)
    with pytest.raises(ValueError):
        flicker.phase_noise_dbc([(GAIN, -DENSITY)], OFFSET)
    with pytest.raises(ValueError):
        flicker.phase_noise_dbc([(GAIN, DENSITY)], 0.0)


def test_sensitivity_keeps_its_sign_in_both_orders():
    up = flicker.sensitivity(3.35e6, 3.35e6 + 25.0, 3e-6)
    down = flicker.sensitivity(3.35e6 + 25.0, 3.35e6, 3e-6)
    print(f"up {up:.4g} Hz/A, down {down:.4g} Hz/A")
    assert up == pytest.approx(25.0 / 3e-6)
    assert down == pytest.approx(-up)
    with pytest.raises(ValueError):
        flicker.sensitivity(3.35e6, 3.35e6 + 25.0, 0.0)
    with pytest.raises(ValueError):
        flicker.sensitivity(3.35e6, float("nan"), 3e-6)


def test_flicker_density_takes_only_the_1overf_generators():
    table = noise_table.parse(KIT_PRINT)
    density = flicker.flicker_density(table)
    print(f"flicker {math.sqrt(density):.4e} V/rtHz")
    assert density == pytest.approx(4.883965e-07 ** 2, rel=1e-6)
    assert flicker.flicker_density(table, exclude=[KIT_MOS]) == 0.0


def test_a_table_without_flicker_fails():
    stripped = noise_table.NoiseTable(frequency_hz=1e4, output_v2_hz=1.0, input_density2=1.0,
                                      devices={"rext": 1.0}, generators={"rext": {"thermal": 1.0}})
    with pytest.raises(ValueError):
        flicker.flicker_density(stripped)
    with pytest.raises(TypeError):
        flicker.flicker_density(KIT_PRINT)


def test_allowed_density_lands_on_the_limit():
    others = [(GAIN, 0.2 * DENSITY)]
    allowed = flicker.allowed_density(-130.0, others, [GAIN], OFFSET)
    level = flicker.phase_noise_dbc(others + [(GAIN, allowed)], OFFSET)
    print(f"allowed {allowed:.4e} A/rtHz gives {level:.4f} dBc/Hz")
    assert level == pytest.approx(-130.0, abs=1e-6)
    with pytest.raises(ValueError):
        flicker.allowed_density(-130.0, [(GAIN, DENSITY)], [GAIN], OFFSET)
    with pytest.raises(ValueError):
        flicker.allowed_density(-130.0, others, [0.0], OFFSET)
