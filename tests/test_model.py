"""Oscillator model fit tests"""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lacoil import model, spice, wake, waveform

ROOT = Path(__file__).resolve().parents[1]
KNOWN = model.Core(gain=0.557, vs_ref=0.105, exponent=0.54)
CURRENTS = np.repeat([200e-6, 320e-6, 560e-6], 4)
AMPLITUDES = np.tile([0.25, 0.4, 0.55, 0.7], 3)
RP = 20 * 2 * math.pi * 4.04e6 * 4.7e-6


def test_describing_function_at_both_ends():
    print("D(0) = 1, D(x) -> 4/(pi x) for large x")
    assert model.describing_function(0.0) == pytest.approx(1.0)
    assert model.describing_function(1e-4) == pytest.approx(1.0, rel=1e-6)
    assert model.describing_function(200.0) == pytest.approx(4 / (math.pi * 200), rel=1e-2)


def test_describing_function_matches_a_sine_through_tanh():
    print("fundamental of tanh(2 sin) against the describing function at 2")
    phase = np.linspace(0, 2 * math.pi, 20001)
    fundamental = np.trapezoid(np.tanh(2 * np.sin(phase)) * np.sin(phase), phase) / math.pi
    assert model.describing_function(2.0) == pytest.approx(fundamental / 2, rel=1e-4)


def test_core_fit_recovers_known_parameters():
    conductances = KNOWN.conductance(CURRENTS, AMPLITUDES)
    found = model.fit_core(CURRENTS, AMPLITUDES, conductances)
    print(f"known {KNOWN}, found {found}")
    assert found.gain == pytest.approx(KNOWN.gain, rel=1e-4)
    assert found.vs_ref == pytest.approx(KNOWN.vs_ref, rel=1e-4)
    assert found.exponent == pytest.approx(KNOWN.exponent, abs=1e-4)
    assert found.worst_pct < 1e-3


def test_core_fit_within_tolerance_under_scatter():
    scatter = np.random.default_rng(7).normal(0, 0.01, CURRENTS.size)
    conductances = KNOWN.conductance(CURRENTS, AMPLITUDES) * (1 + scatter)
    found = model.fit_core(CURRENTS, AMPLITUDES, conductances)
    print(f"1 % scatter: found {found}")
    assert found.gain == pytest.approx(KNOWN.gain, rel=0.05)
    assert found.vs_ref == pytest.approx(KNOWN.vs_ref, rel=0.1)
    assert found.exponent == pytest.approx(KNOWN.exponent, abs=0.05)
    assert 0.5 < found.rms_pct < 2


def test_core_fit_reports_its_worst_point_in_either_order():
    conductances = KNOWN.conductance(CURRENTS, AMPLITUDES)
    for index in (0, CURRENTS.size - 1):
        bent = conductances.copy()
        bent[index] *= 1.2
        found = model.fit_core(CURRENTS, AMPLITUDES, bent)
        print(f"20 % off at point {index}: worst {found.worst_pct:.2f} %, rms {found.rms_pct:.2f} %")
        assert found.worst_pct > 5
        assert found.worst_pct > 2 * found.rms_pct


@pytest.mark.parametrize("change", ["nan", "short", "one_current", "few", "not_driving"])
def test_core_fit_refuses_bad_input(change):
    currents, amplitudes = CURRENTS.copy(), AMPLITUDES.copy()
    conductances = KNOWN.conductance(currents, amplitudes)
    if change == "nan":
        conductances[3] = math.nan
    elif change == "short":
        conductances = conductances[:-1]
    elif change == "one_current":
        currents[:] = 320e-6
    elif change == "few":
        currents, amplitudes, conductances = currents[:3], amplitudes[:3], conductances[:3]
    else:
        conductances[5] = -conductances[5]
    print(f"bad input: {change}")
    with pytest.raises(ValueError):
        model.fit_core(currents, amplitudes, conductances)


def test_steady_amplitude_balances_the_tank_loss():
    amplitude = KNOWN.steady_amplitude(340e-6, RP)
    print(f"steady amplitude at 340 uA, Q 20: {amplitude:.4f} V")
    assert 0.3 < amplitude < 0.8
    assert KNOWN.conductance(340e-6, amplitude) == pytest.approx(1 / RP, rel=1e-9)
    assert KNOWN.steady_amplitude(1e-6, RP) == 0.0


def test_dac_fit_recovers_the_unit_and_its_worst_code():
    codes = [0, 15, 16, 31, 63]
    exact = [model.tail_current(code, 5e-6) for code in codes]
    assert model.fit_dac(codes, exact).unit == pytest.approx(5e-6, rel=1e-12)
    for index in (0, len(codes) - 1):
        bent = list(exact)
        bent[index] *= 1.03
        bent[2] *= 0.995
        found = model.fit_dac(codes, bent)
        print(f"3 % off at code {codes[index]}: unit {found.unit * 1e6:.4f} uA, worst {found.worst_pct:.2f} %")
        assert 2 < found.worst_pct < 3.1


def test_dac_fit_refuses_bad_input():
    with pytest.raises(ValueError):
        model.fit_dac([0, 64], [80e-6, 1e-3])
    with pytest.raises(ValueError):
        model.fit_dac([0, 1], [80e-6])
    with pytest.raises(ValueError):
        model.fit_dac([0, 1], [80e-6, math.inf])
    with pytest.raises(ValueError):
        model.fit_dac([0, 1], [80e-6, 0.0])
    with pytest.raises(ValueError):
        model.fit_dac([5], [105e-6])


def test_chip_capacitance_on_a_plane():
    capacitances = 150e-12 + 10e-12 * AMPLITUDES - 5e-12 * np.log(CURRENTS / 1e-4)
    found = model.chip_capacitance(CURRENTS, AMPLITUDES, capacitances, 300e-6, 0.5)
    print(f"plane at 300 uA, 0.5 V: {found * 1e12:.4f} pF")
    assert found == pytest.approx(150e-12 + 5e-12 - 5e-12 * math.log(3), rel=1e-9)
    with pytest.raises(ValueError):
        model.chip_capacitance(np.full(4, 3e-4), AMPLITUDES[:4], capacitances[:4], 300e-6, 0.5)


def test_fundamental_of_a_known_admittance_on_uneven_steps():
    frequency, conductance, capacitance = 3.35e6, 4e-4, 150e-12
    rng = np.random.default_rng(3)
    t = np.cumsum(rng.uniform(1e-9, 4e-9, 6000))
    omega = 2 * math.pi * frequency
    v = 0.5 * np.sin(omega * t) + 0.02 * np.sin(3 * omega * t)
    i = conductance * v + capacitance * (0.5 * omega * np.cos(omega * t) + 0.06 * omega * np.cos(3 * omega * t))
    admittance, amplitude = model.fundamental(t, v, i, frequency, 2e-6, 6)
    print(f"admittance {admittance.real * 1e3:.5f} mS, {admittance.imag / omega * 1e12:.3f} pF, {amplitude:.5f} V")
    assert admittance.real == pytest.approx(conductance, rel=2e-3)
    assert admittance.imag / omega == pytest.approx(capacitance, rel=2e-3)
    assert amplitude == pytest.approx(0.5, rel=1e-3)


def test_fundamental_refuses_a_window_outside_the_run_or_garbled_samples():
    t = np.linspace(0, 5e-6, 5001)
    v = np.sin(2 * math.pi * 3.35e6 * t)
    with pytest.raises(ValueError):
        model.fundamental(t, v, v, 3.35e6, 3e-6, 10)
    broken = v.copy()
    broken[100] = math.nan
    with pytest.raises(ValueError):
        model.fundamental(t, broken, v, 3.35e6, 0.0, 6)
    with pytest.raises(ValueError):
        model.fundamental(t, v, v[:-1], 3.35e6, 0.0, 6)


def test_worst_error_in_either_order():
    print("worst of -4 % and +2 %, both orders")
    assert model.worst_error_pct([0.48, 0.612], [0.5, 0.6]) == pytest.approx(4.0)
    assert model.worst_error_pct([0.612, 0.48], [0.6, 0.5]) == pytest.approx(4.0)
    assert model.worst_error_pct([0.52, 0.594], [0.5, 0.6]) == pytest.approx(4.0)
    with pytest.raises(ValueError):
        model.worst_error_pct([0.5, 0.6], [0.5])
    with pytest.raises(ValueError):
        model.worst_error_pct([0.5], [0.0])


def test_verilog_a_model_oscillates_at_the_predicted_amplitude(tmp_path):
    """The compiled model, run in ngspice, settles where its describing function meets 1/Rp."""
    assert shutil.which("openvaf"), "openvaf is not on PATH"
    osdi = tmp_path / "lacoil.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "lacoil.va"), "-o", str(osdi)], check=True)
    code, unit = 34, 4.97e-6
    current = model.tail_current(code, unit)
    expected = KNOWN.steady_amplitude(current, RP)
    deck = (
        "* lacoil model at one code\n"
        f".model lacoil_fit lacoil q=20 iu={unit} gain={KNOWN.gain} vs_ref={KNOWN.vs_ref} "
        f"exponent={KNOWN.exponent} iref={model.REFERENCE_CURRENT}\n"
        f"N1 tank 0 lacoil_fit code={code}\n"
        "Ikick 0 tank pulse(0 10m 0.5u 1n 1n 19n 1)\n"
        ".control\nset wr_singlescale\nset wr_vecnames\ntran 4n 60u 0 4n\nwrdata tank.dat v(tank)\n.endc\n.end\n")
    spice.run(deck, tmp_path, "tank", init=[f"osdi {osdi}"])
    columns = wake.read_columns(tmp_path / "tank.dat")
    amplitude = waveform.peak_amplitude(columns["time"], columns["v(tank)"], cycles=10)
    frequency = waveform.frequency(columns["time"], columns["v(tank)"], start=50e-6)
    capacitance = 330e-12 + 250.9e-12 * 376.4e-12 / (250.9e-12 + 376.4e-12)
    print(f"code {code}: {amplitude:.4f} V against {expected:.4f} V predicted, {frequency / 1e6:.4f} MHz")
    assert amplitude == pytest.approx(expected, rel=0.01)
    assert frequency == pytest.approx(1 / (2 * math.pi * math.sqrt(4.7e-6 * capacitance)), rel=0.005)
