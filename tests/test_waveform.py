"""Waveform measure tests"""

import math

import numpy as np
import pytest

from lacoil import waveform

F_TANK = 3.35e6
STEP = 0.37e-9
TREF = 1.2


def sine(cycles=40, frequency=F_TANK, amplitude=0.47, offset=TREF, delay=0.0, step=STEP):
    t = np.arange(0.0, cycles / frequency, step)
    return t, offset + amplitude * np.sin(2 * math.pi * frequency * (t - delay))


def test_frequency_of_a_sine():
    t, v = sine()
    measured = waveform.frequency(t, v, reference=TREF)
    print(f"frequency {measured:.6e} Hz, expected {F_TANK:.6e}")
    assert measured == pytest.approx(F_TANK, rel=1e-6)


def test_frequency_about_a_moving_reference():
    t, v = sine()
    ripple = TREF + 0.02 * np.sin(2 * math.pi * 7e3 * t)
    measured = waveform.frequency(t, v - TREF + ripple, reference=ripple)
    assert measured == pytest.approx(F_TANK, rel=1e-6)


def test_crossings_are_the_rising_ones():
    delay = 0.1 / F_TANK
    t, v = sine(cycles=5, delay=delay)
    crossings = waveform.rising_crossings(t, v, TREF)
    expected = delay + np.arange(crossings.size) / F_TANK
    print(f"first crossings at {crossings[:2] * F_TANK} periods, expected {expected[:2] * F_TANK}")
    assert crossings.size == 5
    assert np.allclose(crossings, expected, rtol=0, atol=1e-12)


def test_frequency_uses_only_the_window():
    t1, v1 = sine(cycles=20, frequency=3.0e6)
    t2, v2 = sine(cycles=40, frequency=F_TANK)
    t = np.concatenate([t1, t1[-1] + STEP + t2])
    v = np.concatenate([v1, v2])
    start = t1[-1] + STEP
    late = waveform.frequency(t, v, TREF, start=start)
    early = waveform.frequency(t, v, TREF, stop=t1[-1])
    print(f"early window {early:.4e} Hz, late window {late:.4e} Hz")
    assert late == pytest.approx(F_TANK, rel=1e-5)
    assert early == pytest.approx(3.0e6, rel=1e-5)


def test_hysteresis_ignores_ripple_at_the_crossing():
    t = np.arange(0.0, 10 / F_TANK, STEP)
    square = np.where(np.sin(2 * math.pi * F_TANK * t) >= 0, 1.0, -1.0)
    noisy = square + 0.3 * np.sin(2 * math.pi * 40 * F_TANK * t)
    clean = waveform.frequency(t, noisy, hysteresis=0.5)
    print(f"square with ripple: {clean:.4e} Hz")
    assert clean == pytest.approx(F_TANK, rel=1e-3)


@pytest.mark.parametrize("cycles", [0.5, 2.5])
def test_too_few_crossings_fail(cycles):
    t, v = sine(cycles=cycles)
    with pytest.raises(ValueError, match="crossings"):
        waveform.frequency(t, v, TREF)


def test_flat_signal_fails():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(ValueError):
        waveform.frequency(t, np.full_like(t, TREF), TREF)


def asymmetric(t, amplitude):
    phase = 2 * math.pi * F_TANK * t
    return amplitude * np.sin(phase) + 0.05 * np.sin(2 * phase + 0.7)


def test_peak_amplitude_is_the_top_above_the_reference():
    t, _ = sine()
    v = TREF + asymmetric(t, 0.47)
    dense = asymmetric(np.linspace(0, 1 / F_TANK, 200001), 0.47)
    measured = waveform.peak_amplitude(t, v, reference=TREF, cycles=10)
    print(f"peak {measured:.5f} V, top {dense.max():.5f} V, bottom {-dense.min():.5f} V")
    assert measured == pytest.approx(dense.max(), abs=1e-5)
    assert abs(dense.max() + dense.min()) > 0.01


@pytest.mark.parametrize("first, last", [(0.3, 0.6), (0.6, 0.3)])
def test_peak_amplitude_takes_the_last_cycles(first, last):
    t, _ = sine(cycles=40)
    envelope = np.where(t < 30 / F_TANK, first, last)
    v = TREF + envelope * np.sin(2 * math.pi * F_TANK * t)
    measured = waveform.peak_amplitude(t, v, reference=TREF, cycles=8)
    print(f"{first} V then {last} V: {measured:.4f} V")
    assert measured == pytest.approx(last, abs=1e-4)


def test_peak_amplitude_needs_enough_cycles():
    t, v = sine(cycles=5)
    with pytest.raises(ValueError, match="cycles"):
        waveform.peak_amplitude(t, v, TREF, cycles=10)


def test_cycle_peaks_follow_a_growing_envelope():
    t, _ = sine(cycles=20)
    envelope = 0.1 + 0.4 * t / t[-1]
    v = TREF + envelope * np.sin(2 * math.pi * F_TANK * t)
    times, peaks = waveform.cycle_peaks(t, v, TREF)
    expected = 0.1 + 0.4 * times / t[-1]
    assert peaks.size == 18
    assert np.allclose(peaks, expected, atol=2e-4)


TAU = 1e-6


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_an_exponential(sign):
    t = np.linspace(0, 10 * TAU, 20001)
    y = 1.0 + sign * 0.5 * np.exp(-t / TAU)
    measured = waveform.settle_time(t, y, target=1.0, tolerance=0.01)
    expected = TAU * math.log(50)
    print(f"from {'above' if sign > 0 else 'below'}: {measured * 1e6:.4f} us, expected {expected * 1e6:.4f} us")
    assert measured == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("early, late", [(0.3, 0.03), (0.03, 0.3)])
def test_settle_time_takes_the_last_excursion(early, late):
    t = np.linspace(0, 20 * TAU, 20001)
    y = np.ones_like(t)
    y[(t > 2 * TAU) & (t < 3 * TAU)] += early
    y[(t > 8 * TAU) & (t < 9 * TAU)] -= late
    measured = waveform.settle_time(t, y, target=1.0, tolerance=0.01)
    print(f"excursions {early} then {late}: settled at {measured * 1e6:.3f} us")
    assert measured == pytest.approx(9 * TAU, abs=2e-9)


def test_settle_time_counts_from_start():
    t = np.linspace(0, 10 * TAU, 20001)
    y = 1.0 + 0.5 * np.exp(-t / TAU)
    measured = waveform.settle_time(t, y, target=1.0, tolerance=0.01, start=1 * TAU)
    assert measured == pytest.approx(TAU * (math.log(50) - 1), rel=1e-3)


def test_settle_time_inside_from_the_start_is_zero():
    t = np.linspace(0, TAU, 11)
    assert waveform.settle_time(t, np.ones_like(t), target=1.0, tolerance=0.01) == 0.0


def test_never_settling_fails():
    t = np.linspace(0, 10 * TAU, 1001)
    y = 1.0 + 0.5 * np.exp(-t / (10 * TAU))
    with pytest.raises(ValueError, match="outside"):
        waveform.settle_time(t, y, target=1.0, tolerance=0.01)


def divider_output(t, frequency):
    return np.where(np.sin(2 * math.pi * frequency * t + 0.3) >= 0, 1.8, 0.0)


def test_frequency_ratio_of_a_divider():
    t, tank = sine(cycles=60)
    fout = divider_output(t, F_TANK / 2)
    halved = waveform.frequency_ratio(t, fout, tank, reference_numerator=0.9, reference_denominator=TREF)
    doubled = waveform.frequency_ratio(t, tank, fout, reference_numerator=TREF, reference_denominator=0.9)
    print(f"fout/tank {halved:.6f}, tank/fout {doubled:.6f}")
    assert halved == pytest.approx(0.5, rel=1e-4)
    assert doubled == pytest.approx(2.0, rel=1e-4)


@pytest.mark.parametrize("case", ["nan", "backwards", "repeated", "length", "two_d", "short", "text"])
def test_garbled_waveform_fails(case):
    t, v = sine(cycles=20)
    if case == "nan":
        v = v.copy()
        v[100] = np.nan
    elif case == "backwards":
        t = t[::-1]
    elif case == "repeated":
        t = t.copy()
        t[50] = t[49]
    elif case == "length":
        v = v[:-1]
    elif case == "two_d":
        t, v = t.reshape(-1, 1), v.reshape(-1, 1)
    elif case == "short":
        t, v = t[:1], v[:1]
    elif case == "text":
        v = ["high"] * t.size
    print(f"garbled input: {case}")
    for measure in (lambda: waveform.frequency(t, v, TREF),
                    lambda: waveform.peak_amplitude(t, v, TREF, cycles=5),
                    lambda: waveform.settle_time(t, v, TREF, 0.5),
                    lambda: waveform.frequency_ratio(t, v, v, TREF, TREF)):
        with pytest.raises(ValueError):
            measure()


def test_reference_of_the_wrong_length_fails():
    t, v = sine(cycles=10)
    with pytest.raises(ValueError, match="reference"):
        waveform.peak_amplitude(t, v, reference=np.full(t.size - 1, TREF), cycles=5)
