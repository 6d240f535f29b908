"""Wake-up measures"""

from pathlib import Path

import numpy as np

from lacoil import waveform


def read_columns(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path} holds {len(lines)} lines, a header and at least two rows are needed")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise ValueError(f"{path} repeats a column name")
    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path} holds a value that is not a number: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise ValueError(f"{path} has rows of another width than its header of {len(names)} names")

    # Keep the last row of a repeated time point, which ngspice writes at some breakpoints
    step = np.diff(rows[:, 0])
    if np.any(step < 0):
        raise ValueError(f"{path} has a time that runs backwards")
    rows = rows[np.append(step > 0, True)]
    return {name: rows[:, i] for i, name in enumerate(names)}


def time_average(t, y, start, stop):
    """Mean of y over start..stop, weighted by the time steps, which ngspice varies."""
    t, y = waveform._samples(t, y, "y")
    if not start < stop:
        raise ValueError("the window must start before it stops")
    if start < t[0] or stop > t[-1]:
        raise ValueError("the window reaches outside the samples")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, y)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start))


def first_rise(t, v, level):
    """Time of the first rising crossing of level, which raises when there is none."""
    crossings = waveform.rising_crossings(t, v, level)
    if crossings.size == 0:
        raise ValueError("the signal never rises through its level")
    return float(crossings[0])


def last_rise(t, v, level):
    """Time of the last rising crossing of level, which raises when there is none."""
    crossings = waveform.rising_crossings(t, v, level)
    if crossings.size == 0:
        raise ValueError("the signal never rises through its level")
    return float(crossings[-1])


def first_rise_after(t, v, level, after):
    """Time of the first rising crossing of level after a given time."""
    crossings = waveform.rising_crossings(t, v, level)
    later = crossings[crossings > after]
    if later.size == 0:
        raise ValueError("the signal does not rise through its level after the given time")
    return float(later[0])


def wake_time(peak_times, peaks, enable, ready, final, band=0.1):
    """Time from enable until ready is up and every later cycle's peak lies within band of final.

    The amplitude counts as settled from the first peak after which no peak leaves the band.
    """
    peak_times = np.asarray(peak_times, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if peak_times.shape != peaks.shape or peaks.size == 0:
        raise ValueError("peak times and peaks must be equal, non-empty lists")
    if not final > 0 or not 0 < band < 1:
        raise ValueError("final must be positive and band a fraction")
    if not enable < ready:
        raise ValueError("ready must come after enable")
    outside = np.flatnonzero(np.abs(peaks - final) > band * final)
    if outside.size and outside[-1] == peaks.size - 1:
        raise ValueError("the last peak is still outside the band")
    settled = peak_times[outside[-1] + 1] if outside.size else peak_times[0]
    return max(ready, settled) - enable


def code(bits, level):
    """Integer from logic levels, least significant bit first."""
    bits = [float(bit) for bit in bits]
    if not bits:
        raise ValueError("no bits")
    if any(abs(bit - level) < 0.2 * level for bit in bits):
        raise ValueError("a bit sits near the logic threshold")
    return sum(1 << i for i, bit in enumerate(bits) if bit > level)


def half_swing(t, y, start, stop):
    """Half of the peak-to-peak excursion of y over start..stop."""
    t, y = waveform._samples(t, y, "y")
    t, y = waveform._window(t, y, start, stop)
    return 0.5 * float(np.max(y) - np.min(y))
