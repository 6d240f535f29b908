"""Amplitude search tests"""

import math

import numpy as np
import pytest

from lacoil import search

LOW, HIGH, TOLERANCE, OVERLAP = 0.35, 0.60, 2e-3, 0.03


def table(onset_units, volts_squared_per_unit):
    """Made-up steady amplitude against code, with A^2 linear in the tail current above an onset."""
    return {code: math.sqrt(max(search.tail_units(code) - onset_units, 0) * volts_squared_per_unit)
            for code in range(64)}


def reader(amplitudes, trip, swapped=False):
    codes = []

    def read(code):
        codes.append(code)
        clear = amplitudes[code] >= trip
        return clear != swapped, amplitudes[code]

    return read, codes


def test_tail_units_at_the_ends_and_across_an_exponent():
    print("codes 0, 15, 16, 31, 63 carry 16, 31, 32, 62, 248 units")
    assert [search.tail_units(code) for code in (0, 15, 16, 31, 63)] == [16, 31, 32, 62, 248]
    with pytest.raises(ValueError):
        search.tail_units(64)


def test_search_finds_the_lowest_clear_code():
    # A^2 = 0.011 (units - 40): 0.45 V needs 58.4 units, and code 30 is the first with more (60)
    amplitudes = table(40, 0.011)
    read, codes = reader(amplitudes, trip=0.45)
    final, trials = search.run(read, LOW, HIGH, OVERLAP)
    print(f"trials {codes}, final code {final} at {amplitudes[final]:.3f} V")
    assert final == 30
    assert codes == [31, 15, 23, 27, 29, 30]
    assert [trial.clear for trial in trials] == [True, False, False, False, False, True]


def test_search_in_the_lowest_exponent():
    # A^2 = 0.02 (units - 8): 0.48 V needs 19.5 units, so code 4 (20 units)
    amplitudes = table(8, 0.02)
    read, codes = reader(amplitudes, trip=0.48)
    final, _ = search.run(read, LOW, HIGH, OVERLAP)
    print(f"trials {codes}, final code {final}")
    assert final == 4
    assert codes == [31, 15, 7, 3, 5, 4]


def test_search_ends_at_full_scale_when_no_trial_clears():
    # 0.0025 (248 - 160) = 0.22 V^2 clears 0.469 V at code 63 alone
    amplitudes = table(160, 0.0025)
    read, codes = reader(amplitudes, trip=0.469)
    final, trials = search.run(read, LOW, HIGH, OVERLAP)
    print(f"trials {codes}, final code {final}")
    assert final == 63
    assert codes == [31, 47, 55, 59, 61, 62, 63]
    assert trials[-1].clear


def test_swapped_verdict_is_caught_when_nothing_clears():
    read, codes = reader(table(40, 0.011), trip=0.45, swapped=True)
    with pytest.raises(ValueError, match="full scale"):
        search.run(read, LOW, HIGH, OVERLAP)
    print(f"swapped sense failed after trials {codes}")


def test_swapped_verdict_is_caught_when_everything_clears():
    read, codes = reader(table(100, 0.01), trip=0.45, swapped=True)
    with pytest.raises(ValueError, match="read clear"):
        search.run(read, LOW, HIGH, OVERLAP)
    print(f"swapped sense failed after trials {codes}")


def test_check_refuses_verdicts_out_of_amplitude_order():
    print("a clear verdict 40 mV below a failed one is refused, 20 mV is within the overlap")
    with pytest.raises(ValueError):
        search.check([search.Trial(31, True, 0.42), search.Trial(15, False, 0.46)], LOW, HIGH, OVERLAP)
    with pytest.raises(ValueError):
        search.check([search.Trial(15, False, 0.46), search.Trial(31, True, 0.42)], LOW, HIGH, OVERLAP)
    search.check([search.Trial(31, True, 0.44), search.Trial(15, False, 0.46)], LOW, HIGH, OVERLAP)


def test_majority_of_three():
    print("two of three above 0.9 V read clear, in every position")
    assert search.majority([1.8, 0.0, 1.8], 0.9)
    assert search.majority([0.0, 1.8, 1.8], 0.9)
    assert not search.majority([1.8, 0.0, 0.0], 0.9)
    assert not search.majority([0.0, 0.0, 1.8], 0.9)


def test_majority_refuses_garbled_or_missing_samples():
    for samples in ([1.8, 0.85, 0.0], [1.8, 0.0], [1.8, 0.0, 1.8, 0.0], [1.8, float("nan"), 0.0]):
        with pytest.raises(ValueError):
            search.majority(samples, 0.9)
    print("a sample near 0.9 V, two or four samples and a NaN are refused")


def exponential(final, start, tau, period=0.2985e-6, stop=8e-6):
    times = np.arange(0.15e-6, stop, period)
    return times, final + (start - final) * np.exp(-times / tau)


def test_envelope_projects_an_exponential_from_both_sides():
    for start in (0.52, 0.42):
        times, peaks = exponential(0.47, start, 2.5e-6)
        trace = search.envelope(times, peaks, 1e-6, 7, 1e-4)
        print(f"from {start} V: level {trace.level:.4f} V, projected {trace.final:.6f} V")
        assert trace.final == pytest.approx(0.47, abs=1e-6)
        assert trace.level == pytest.approx(peaks[-7:].mean())
        assert abs(trace.drift) > 2e-3


def test_envelope_that_keeps_growing_projects_to_infinity():
    times = np.arange(0.15e-6, 8e-6, 0.3e-6)
    trace = search.envelope(times, 0.1 * np.exp(times / 3e-6), 1e-6, 7, 1e-4)
    print(f"growing envelope projects to {trace.final}")
    assert trace.final == math.inf


def test_envelope_refuses_missing_or_garbled_peaks():
    times, peaks = exponential(0.47, 0.52, 2.5e-6)
    with pytest.raises(ValueError):
        search.envelope(times, peaks, 3e-6, 7, 1e-4)
    with pytest.raises(ValueError):
        search.envelope(times, peaks[:-1], 1e-6, 7, 1e-4)
    with pytest.raises(ValueError):
        search.envelope(times, np.where(times > 7e-6, np.nan, peaks), 1e-6, 7, 1e-4)


def test_settled_inside_and_outside_the_band():
    print("inside the band only the drift counts; outside it, staying outside is enough")
    assert search.settled(search.Envelope(0.471, 0.470), TOLERANCE, LOW, HIGH)
    assert not search.settled(search.Envelope(0.480, 0.470), TOLERANCE, LOW, HIGH)
    assert search.settled(search.Envelope(0.300, 0.200), TOLERANCE, LOW, HIGH)
    assert search.settled(search.Envelope(0.300, -math.inf), TOLERANCE, LOW, HIGH)
    assert not search.settled(search.Envelope(0.300, 0.400), TOLERANCE, LOW, HIGH)
    assert search.settled(search.Envelope(0.700, 0.650), TOLERANCE, LOW, HIGH)
    assert not search.settled(search.Envelope(0.700, 0.550), TOLERANCE, LOW, HIGH)


def test_predict_interpolates_the_square_of_the_amplitude():
    amplitudes = table(40, 0.011)
    known = {31: amplitudes[31], 15: 0.0, 27: amplitudes[27]}
    predicted = search.predict(29, known, 0.47)
    print(f"code 29 predicted {predicted:.4f} V, table {amplitudes[29]:.4f} V")
    assert predicted == pytest.approx(amplitudes[29], rel=1e-9)
    assert search.predict(29, {31: 0.48}, 0.47) == 0.48
    assert search.predict(29, {}, 0.47) == 0.47


def test_envelope_with_scattered_group_means_counts_as_flat():
    times = np.arange(0.15e-6, 8e-6, 0.3e-6)
    means = (0.5475, 0.5480, 0.5486)
    peaks = np.full(times.size, 0.548)
    for group, mean in enumerate(means):
        peaks[times.size - 21 + 7 * group:times.size - 14 + 7 * group] = mean
    strict = search.envelope(times, peaks, 1e-6, 7, 1e-4)
    loose = search.envelope(times, peaks, 1e-6, 7, 1e-4, scatter=1e-3)
    print(f"steps of 0.5 and 0.6 mV project to {strict.final} V alone and {loose.final:.4f} V within the scatter")
    assert strict.final == math.inf
    assert loose.final == pytest.approx(0.5486)

    # Keep projecting steps beyond the scatter
    growing = search.envelope(times, 0.1 * np.exp(times / 3e-6), 1e-6, 7, 1e-4, scatter=1e-3)
    times, peaks = exponential(0.47, 0.52, 2.5e-6)
    settling = search.envelope(times, peaks, 1e-6, 7, 1e-4, scatter=1e-3)
    print(f"growing envelope projects to {growing.final}, settling one to {settling.final:.6f} V")
    assert growing.final == math.inf
    assert settling.final == pytest.approx(0.47, abs=1e-6)
    with pytest.raises(ValueError):
        search.envelope(times, peaks, 1e-6, 7, 1e-4, scatter=-1e-3)


def lowest_by_scan(amplitudes, target):
    return next(code for code in range(64) if amplitudes[code] >= target)


def test_lowest_reaching_ends_where_a_scan_ends():
    curves = {}
    for onset in (20, 40, 80, 200):
        for slope in (0.002, 0.011, 0.05):
            curves[f"square onset {onset} slope {slope}"] = table(onset, slope)
    for onset in (10, 60):
        curves[f"linear onset {onset}"] = {code: max(search.tail_units(code) - onset, 0) * 0.004 for code in range(64)}
        curves[f"saturating onset {onset}"] = {
            code: 0.9 * math.tanh(max(search.tail_units(code) - onset, 0) / 150) for code in range(64)}
    for name, amplitudes in curves.items():
        for target in (0.25, 0.47, 0.6):
            if amplitudes[63] < target:
                with pytest.raises(ValueError):
                    search.lowest_reaching(amplitudes.__getitem__, target)
                continue
            runs = []
            found = search.lowest_reaching(lambda code: runs.append(code) or amplitudes[code], target)
            print(f"{name}, target {target} V: code {found} after {len(runs)} runs {runs}")
            assert found == lowest_by_scan(amplitudes, target)
            assert len(set(runs)) == len(runs)


def test_predicted_code_halves_while_nothing_oscillates():
    assert search.predicted_code({31: 0.0}, 0.47) is None
    assert search.predicted_code({31: 0.235}, 0.47) == search.predicted_code({31: 0.235, 10: 0.0}, 0.47)
    amplitudes = {code: search.tail_units(code) * 3e-3 for code in range(64)}
    known = {31: amplitudes[31], 47: amplitudes[47]}
    assert search.predicted_code(known, 0.47) == lowest_by_scan(amplitudes, 0.47)
