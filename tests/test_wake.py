"""Wake-up measure tests"""

import math

import numpy as np
import pytest

from lacoil import wake


def test_time_average_of_a_ramp_on_uneven_steps():
    t = np.array([0.0, 1.0, 1.5, 4.0, 10.0])
    y = 2.0 * t
    print("mean of 2t over 0..4 on uneven steps, expected 4")
    assert wake.time_average(t, y, 0.0, 4.0) == pytest.approx(4.0)
    assert wake.time_average(t, y, 2.0, 10.0) == pytest.approx(12.0)


def test_time_average_weights_by_time_not_samples():
    t = np.concatenate((np.linspace(0.0, 1.0, 1001), [1.001, 2.0]))
    y = np.where(t <= 1.0, 1.0, 3.0)
    measured = wake.time_average(t, y, 0.0, 2.0)
    print(f"dense low half, sparse high half: {measured}")
    assert 1.9 < measured < 2.1


def test_time_average_refuses_a_window_outside():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(ValueError):
        wake.time_average(t, t, 0.5, 1.5)
    with pytest.raises(ValueError):
        wake.time_average(t, t, 0.8, 0.2)


def test_rises():
    t = np.linspace(0.0, 10.0, 1001)
    v = np.where((t > 2.0) & (t < 4.0) | (t > 6.05), 1.8, 0.0)
    print("pulses rise near 2 and 6.05")
    assert wake.last_rise(t, v, 0.9) == pytest.approx(6.05, abs=0.01)
    assert wake.first_rise(t, v, 0.9) == pytest.approx(2.0, abs=0.01)
    assert wake.first_rise_after(t, v, 0.9, 1.0) == pytest.approx(2.0, abs=0.01)
    assert wake.first_rise_after(t, v, 0.9, 3.0) == pytest.approx(6.05, abs=0.01)
    with pytest.raises(ValueError):
        wake.first_rise_after(t, v, 0.9, 7.0)
    with pytest.raises(ValueError):
        wake.last_rise(t, np.zeros_like(t), 0.9)
    with pytest.raises(ValueError):
        wake.first_rise(t, np.zeros_like(t), 0.9)


def envelope(settle_at, final=0.5, start=1.0):
    times = np.arange(0.0, 100.0, 0.3)
    peaks = np.where(times < settle_at, start, final)
    return times, peaks


def test_wake_time_takes_the_later_of_ready_and_settling():
    times, peaks = envelope(settle_at=60.0)
    late_ready = wake.wake_time(times, peaks, enable=5.5, ready=80.0, final=0.5)
    early_ready = wake.wake_time(times, peaks, enable=5.5, ready=20.0, final=0.5)
    print(f"ready late: {late_ready}, ready early: {early_ready}")
    assert late_ready == pytest.approx(74.5)
    assert early_ready == pytest.approx(60.0 - 5.5, abs=0.31)


def test_wake_time_band_is_ten_percent_both_ways():
    times = np.arange(0.0, 100.0, 0.5)
    for start, inside in ((0.56, False), (0.54, True), (0.44, False), (0.46, True)):
        peaks = np.where(times < 50.0, start, 0.5)
        measured = wake.wake_time(times, peaks, enable=0.0, ready=10.0, final=0.5)
        print(f"peaks at {start} before 50: wake {measured}")
        assert measured == pytest.approx(10.0 if inside else 50.0)


def test_wake_time_refuses_an_unsettled_end():
    times, peaks = envelope(settle_at=200.0)
    with pytest.raises(ValueError):
        wake.wake_time(times, peaks, enable=5.5, ready=20.0, final=0.5)
    with pytest.raises(ValueError):
        wake.wake_time(times, peaks, enable=30.0, ready=20.0, final=0.5)


def test_code_reads_least_significant_first():
    print("bits 1,0,0,1,0,1 give 41")
    assert wake.code([1.8, 0, 0, 1.8, 0, 1.8], 0.9) == 41
    assert wake.code([0, 1.8, 1.8, 1.8, 1.8, 1.8], 0.9) == 62
    with pytest.raises(ValueError):
        wake.code([1.8, 0.95, 0], 0.9)
    with pytest.raises(ValueError):
        wake.code([], 0.9)


def test_half_swing():
    t = np.linspace(0.0, 10e-6, 20001)
    y = 1.2 + 0.025 * np.sin(2 * math.pi * 3.35e6 * t)
    measured = wake.half_swing(t, y, 5e-6, 10e-6)
    print(f"ripple {measured}, expected 0.025")
    assert measured == pytest.approx(0.025, rel=1e-3)


def test_read_columns(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(tank) i(vdda)\n 0 1.2 -1e-3\n 1e-9 1.3 -1.1e-3\n")
    columns = wake.read_columns(path)
    assert list(columns) == ["time", "v(tank)", "i(vdda)"]
    assert columns["v(tank)"][1] == pytest.approx(1.3)
    path.write_text(" time v(tank)\n 0 1.2\n 1e-9 nonsense\n")
    with pytest.raises(ValueError):
        wake.read_columns(path)
    path.write_text(" time v(tank)\n 0 1.2 3\n 1e-9 1.3 4\n")
    with pytest.raises(ValueError):
        wake.read_columns(path)


def test_read_columns_keeps_the_last_of_a_repeated_time(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a)\n 0 1\n 1e-9 2\n 1e-9 3\n 2e-9 4\n")
    columns = wake.read_columns(path)
    print(f"times {columns['time']}, values {columns['v(a)']}")
    assert list(columns["v(a)"]) == [1.0, 3.0, 4.0]
    path.write_text(" time v(a)\n 0 1\n 2e-9 2\n 1e-9 3\n")
    with pytest.raises(ValueError):
        wake.read_columns(path)
