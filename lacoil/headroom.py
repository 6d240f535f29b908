"""Tail headroom measures"""

import numpy as np

from lacoil import waveform


def trough(t, v, start, stop=None):
    """Lowest sample of v from start to stop."""
    t, v = waveform._samples(t, v)
    t, v = waveform._window(t, v, start, stop)
    return float(v.min())


def compliance(source_v, current, reference_v=0.45, fall=0.01):
    """Source voltage at which the current first rises to (1 - fall) of its value at reference_v.

    The sweep must rise strictly and reach reference_v, and the current must cross that level below it,
    interpolated linearly between points.
    """
    source_v, current = waveform._samples(source_v, current, "current")
    if not 0 < fall < 1:
        raise ValueError("fall must lie between 0 and 1")
    if not source_v[0] < reference_v <= source_v[-1]:
        raise ValueError(f"the sweep from {source_v[0]:g} to {source_v[-1]:g} V does not reach {reference_v:g} V")
    full = float(np.interp(reference_v, source_v, current))
    if full <= 0:
        raise ValueError(f"the current at {reference_v:g} V is {full:g}, not positive")

    # Take the first rising crossing of the level below the reference
    below = source_v <= reference_v
    crossings = waveform.rising_crossings(source_v[below], current[below] / full, 1 - fall)
    if crossings.size == 0:
        raise ValueError(f"the current never rises through {1 - fall:g} of its value at {reference_v:g} V")
    return float(crossings[0])
