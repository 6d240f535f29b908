"""Phase-noise estimate tests"""

import math
import subprocess
from pathlib import Path

import pytest

from lacoil import noise_table, phase_noise

CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23
KELVIN_27C = 300.15
INDUCTANCE = 4.7e-6
RP_Q20 = 2386.1
F_OSC = 3.35e6
AMPLITUDE = 0.47
OFFSET = 10e3
# Tank loss alone at Q 20, V 0.47 V and 3.35 MHz, worked by hand
TANK_LOSS_ONLY_DBC = -140.6


def tank_only(i2):
    sources = {name: 0.0 for name in phase_noise.SOURCES}
    sources["tank_loss"] = i2
    return sources


def run_estimate(sources, **overrides):
    settings = dict(rp_ohm=RP_Q20, amplitude_v=AMPLITUDE, f0_hz=F_OSC, inductance_h=INDUCTANCE, offset_hz=OFFSET)
    settings.update(overrides)
    return phase_noise.estimate(sources, **settings)


def test_tank_q_at_the_loaded_frequency():
    q = phase_noise.tank_q(RP_Q20, F_OSC, INDUCTANCE)
    print(f"Q at 3.35 MHz = {q:.2f}")
    assert q == pytest.approx(24.12, abs=0.01)


def test_tank_loss_alone_matches_hand_value():
    result = run_estimate(tank_only(4 * BOLTZMANN * KELVIN_27C / RP_Q20))
    print(f"tank loss alone: {result.total_dbc_hz:.2f} dBc/Hz, hand {TANK_LOSS_ONLY_DBC}")
    assert abs(result.total_dbc_hz - TANK_LOSS_ONLY_DBC) < 0.5
    assert result.noise_factor_db == pytest.approx(0.0, abs=1e-12)


def test_white_noise_current_from_ngspice_lands_on_hand_value(tmp_path):
    # Resistors across the tank give 4kT/R each: Rp at 1, 1, 2, 0.3, 0.3 and 0.1 of Rp's noise
    ratios = {"tank_loss": 1.0, "drain": 1.0, "tail": 2.0, "bias_line": 0.3, "tref": 0.3, "gate_resistance": 0.1}
    hand = TANK_LOSS_ONLY_DBC + 10 * math.log10(sum(ratios.values()))
    run = subprocess.run(["ngspice", "-b", str(CASES / "noise_tank.sp")], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120, check=True)
    table = noise_table.parse(run.stdout)
    sources = noise_table.group(table, {
        "tank_loss": "rtank_loss", "drain": "rdrain", "tail": "rtail",
        "bias_line": "rbias_line", "tref": "rtref", "gate_resistance": "rgate",
    })
    result = run_estimate(sources)
    print(f"ngspice tank: {result.total_dbc_hz:.2f} dBc/Hz, hand {hand:.2f}")
    assert abs(result.total_dbc_hz - hand) < 0.5
    for name, ratio in ratios.items():
        print(f"  {name}: {result.share_db[name]:+.2f} dB against tank loss, expected {10 * math.log10(ratio):+.2f}")
        assert result.share_db[name] == pytest.approx(10 * math.log10(ratio), abs=0.05)


def test_doubling_a_density_adds_3_db():
    single = run_estimate(tank_only(1e-23))
    double = run_estimate(tank_only(2e-23))
    print(f"doubled: {double.total_dbc_hz - single.total_dbc_hz:+.3f} dB")
    assert double.total_dbc_hz - single.total_dbc_hz == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_doubling_drain_noise_adds_3_db_to_its_share():
    sources = tank_only(1e-23)
    sources["drain"] = 1e-23
    before = run_estimate(sources)
    sources["drain"] = 2e-23
    after = run_estimate(sources)
    print(f"drain share {before.share_db['drain']:+.2f} -> {after.share_db['drain']:+.2f} dB")
    assert after.share_db["drain"] - before.share_db["drain"] == pytest.approx(3.0103, abs=1e-3)
    assert after.total_dbc_hz - before.total_dbc_hz == pytest.approx(10 * math.log10(3 / 2), abs=1e-9)


def test_amplitude_and_offset_enter_squared():
    base = run_estimate(tank_only(1e-23)).total_dbc_hz
    louder = run_estimate(tank_only(1e-23), amplitude_v=2 * AMPLITUDE).total_dbc_hz
    closer = run_estimate(tank_only(1e-23), offset_hz=OFFSET / 2).total_dbc_hz
    print(f"twice the amplitude {louder - base:+.2f} dB, half the offset {closer - base:+.2f} dB")
    assert louder - base == pytest.approx(-6.0206, abs=1e-3)
    assert closer - base == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("name", phase_noise.SOURCES)
def test_missing_source_fails(name):
    sources = tank_only(1e-23)
    del sources[name]
    print(f"without {name}")
    with pytest.raises(KeyError, match=name):
        run_estimate(sources)


def test_unknown_source_fails():
    sources = tank_only(1e-23)
    sources["flicker"] = 1e-24
    with pytest.raises(KeyError, match="flicker"):
        run_estimate(sources)


@pytest.mark.parametrize("value", [-1e-23, math.nan, math.inf, "1e-23", None])
def test_garbled_density_fails(value):
    sources = tank_only(1e-23)
    sources["tail"] = value
    print(f"tail = {value!r}")
    with pytest.raises((ValueError, TypeError)):
        run_estimate(sources)


def test_silent_tank_fails():
    with pytest.raises(ValueError, match="tank_loss"):
        run_estimate(tank_only(0.0))


@pytest.mark.parametrize("setting", ["rp_ohm", "amplitude_v", "f0_hz", "inductance_h", "offset_hz"])
def test_non_positive_setting_fails(setting):
    with pytest.raises(ValueError):
        run_estimate(tank_only(1e-23), **{setting: 0.0})
