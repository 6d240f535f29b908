"""Waveform measures"""

import numpy as np


def _samples(t, v, name="v"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and values must be one-dimensional")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} samples, {name} has {v.size}")
    if t.size < 2:
        raise ValueError("at least two samples are needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError(f"time or {name} holds a NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise strictly")
    return t, v


def _relative(t, v, reference):
    reference = np.asarray(reference, dtype=float)
    if reference.ndim == 0:
        reference = np.full_like(v, float(reference))
    if reference.shape != v.shape or not np.all(np.isfinite(reference)):
        raise ValueError("reference must be a number or a finite waveform on the same time points")
    return v - reference


def _window(t, v, start, stop):
    keep = np.ones(t.size, dtype=bool)
    if start is not None:
        keep &= t >= start
    if stop is not None:
        keep &= t <= stop
    if np.count_nonzero(keep) < 2:
        raise ValueError("the window holds fewer than two samples")
    return t[keep], v[keep]


def rising_crossings(t, v, level=0.0, hysteresis=0.0):
    """Times at which v rises through level, interpolated linearly between samples.

    A crossing counts only after v has been below level - hysteresis since the last one.
    """
    t, v = _samples(t, v)
    if hysteresis < 0:
        raise ValueError("hysteresis must not be negative")
    times = []
    armed = v[0] < level - hysteresis
    for i in range(1, v.size):
        if armed and v[i - 1] < level <= v[i]:
            times.append(t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]))
            armed = False
        if v[i] < level - hysteresis:
            armed = True
    return np.asarray(times)


def frequency(t, v, reference=0.0, start=None, stop=None, min_cycles=3, hysteresis=0.0):
    """Frequency from the first to the last rising zero crossing of v - reference in the window."""
    t, v = _samples(t, v)
    t, v = _window(t, _relative(t, v, reference), start, stop)
    crossings = rising_crossings(t, v, 0.0, hysteresis)
    if crossings.size < min_cycles + 1:
        raise ValueError(f"{crossings.size} rising crossings in the window, {min_cycles + 1} needed")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def cycle_peaks(t, v, reference=0.0, hysteresis=0.0):
    """Time and height of the largest v - reference in each full cycle between rising crossings.

    The height is refined by a parabola through the largest sample and its neighbours.
    """
    t, v = _samples(t, v)
    relative = _relative(t, v, reference)
    crossings = rising_crossings(t, relative, 0.0, hysteresis)
    if crossings.size < 2:
        raise ValueError("no full cycle: fewer than two rising crossings")
    times, peaks = [], []
    for begin, end in zip(crossings[:-1], crossings[1:]):
        inside = np.flatnonzero((t >= begin) & (t <= end))
        if inside.size == 0:
            raise ValueError("a cycle holds no sample")
        i = inside[np.argmax(relative[inside])]
        peak_time, peak = t[i], relative[i]
        if 0 < i < t.size - 1:
            ya, yb, yc = relative[i - 1], relative[i], relative[i + 1]
            ta, tc = t[i] - t[i - 1], t[i + 1] - t[i]
            if np.isclose(ta, tc, rtol=1e-6):
                curvature = ya - 2 * yb + yc
                if curvature < 0:
                    offset = 0.5 * (ya - yc) / curvature
                    peak = yb - 0.25 * (ya - yc) * offset
                    peak_time = t[i] + offset * ta
        times.append(peak_time)
        peaks.append(peak)
    return np.asarray(times), np.asarray(peaks)


def peak_amplitude(t, v, reference=0.0, cycles=10, hysteresis=0.0):
    """Mean of the per-cycle peaks of v - reference over the last `cycles` full cycles."""
    if not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ValueError("cycles must be a positive whole number")
    _, peaks = cycle_peaks(t, v, reference, hysteresis)
    if peaks.size < cycles:
        raise ValueError(f"{peaks.size} full cycles, {cycles} needed")
    return float(np.mean(peaks[-cycles:]))


def settle_time(t, y, target, tolerance, start=None):
    """Time from start until y enters target +/- tolerance for the last time, interpolated.

    Samples before start are not looked at. It raises when the last sample is still outside.
    """
    t, y = _samples(t, y, "y")
    if not np.isfinite(target) or not np.isfinite(tolerance) or tolerance <= 0:
        raise ValueError("target must be finite and tolerance positive")
    begin = t[0] if start is None else float(start)
    t, y = _window(t, y, begin, None)
    error = y - target
    outside = np.flatnonzero(np.abs(error) > tolerance)
    if outside.size == 0:
        return max(0.0, t[0] - begin)
    last = outside[-1]
    if last == t.size - 1:
        raise ValueError("y is still outside the band at the last sample")
    edge = target + np.sign(error[last]) * tolerance
    entered = t[last] + (edge - y[last]) * (t[last + 1] - t[last]) / (y[last + 1] - y[last])
    return float(entered - begin)


def frequency_ratio(t, numerator, denominator, reference_numerator=0.0, reference_denominator=0.0,
                    start=None, stop=None, min_cycles=3):
    """Ratio of the frequencies of two waveforms on the same time points and window."""
    upper = frequency(t, numerator, reference_numerator, start, stop, min_cycles)
    lower = frequency(t, denominator, reference_denominator, start, stop, min_cycles)
    return upper / lower
