"""Flicker upconversion estimate"""

import fnmatch
import math

from lacoil import noise_table

FLICKER = "1overf"


def flicker_density(table, exclude=()):
    """Flicker part of a .noise output, the sum of every device's 1/f generator, squared units per Hz.

    Devices whose names match a glob in exclude are left out. It raises when the table holds no
    1/f generator at all, because the kit's flicker is then off or the text is not a BSIM4 table.
    """
    if not isinstance(table, noise_table.NoiseTable):
        raise TypeError("flicker_density() takes a NoiseTable from noise_table.parse()")
    exclude = [pattern.lower() for pattern in ((exclude,) if isinstance(exclude, str) else exclude)]
    found, total = 0, 0.0
    for device, parts in table.generators.items():
        if FLICKER not in parts:
            continue
        found += 1
        if not any(fnmatch.fnmatchcase(device, pattern) for pattern in exclude):
            total += parts[FLICKER]
    if found == 0:
        raise ValueError("the noise table holds no 1/f generator: flicker is off or the table is not the kit's")
    return total


def sensitivity(nominal, moved, step):
    """Change of a figure over the step of its input that moved it."""
    for name, value in (("nominal", nominal), ("moved", moved), ("step", step)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number, got {value!r}")
    if step == 0:
        raise ValueError("the step is zero")
    return (moved - nominal) / step


def phase_noise_dbc(terms, offset_hz):
    """L(df) = 10 log10[S_f / (2 df^2)] from (Hz per unit, density per root Hz) pairs taken as uncorrelated.

    S_f is the one-sided frequency-noise density that the terms imply, in Hz^2/Hz.
    """
    terms = list(terms)
    if not terms:
        raise ValueError("no term: give at least one sensitivity and density")
    if not math.isfinite(offset_hz) or offset_hz <= 0:
        raise ValueError(f"offset must be positive, got {offset_hz!r}")
    total = 0.0
    for gain, density in terms:
        if not (math.isfinite(gain) and math.isfinite(density)) or density < 0:
            raise ValueError(f"term ({gain!r}, {density!r}) is not a sensitivity and a density")
        total += (gain * density) ** 2
    if total == 0:
        return -math.inf
    return 10 * math.log10(total / (2 * offset_hz**2))


def allowed_density(limit_dbc, others, gains, offset_hz):
    """Largest input density whose paths (Hz per unit each, added in phase) keep L(df) at or below the limit.

    others lists the (Hz per unit, density) terms of every other source.
    """
    budget = 2 * offset_hz**2 * 10 ** (limit_dbc / 10)
    others = list(others)
    used = 0.0 if not others else 10 ** (phase_noise_dbc(others, offset_hz) / 10) * 2 * offset_hz**2
    if used >= budget:
        raise ValueError(f"the other sources alone reach {phase_noise_dbc(others, offset_hz):.1f} dBc/Hz")
    gain = sum(abs(value) for value in gains)
    if not math.isfinite(gain) or gain <= 0:
        raise ValueError("the input reaches the frequency through no path")
    return math.sqrt(budget - used) / gain
