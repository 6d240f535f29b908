"""Phase-noise estimate"""

import math
from collections.abc import Mapping
from dataclasses import dataclass

# Every source that the estimate must name, as tank-referred current densities in A^2/Hz
SOURCES = ("drain", "tail", "bias_line", "tank_loss", "gate_resistance", "tref")


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TypeError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be finite and positive, got {value!r}")
    return float(value)


def _density(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TypeError(f"noise source {name} must be a number, got {value!r}")
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"noise source {name} must be finite and not negative, got {value!r}")
    return float(value)


def _decibels(ratio):
    return 10.0 * math.log10(ratio) if ratio > 0 else -math.inf


def tank_q(rp_ohm, f0_hz, inductance_h):
    """Q of the tank at the oscillation frequency, Rp / (2 pi f0 L)."""
    rp_ohm = _positive("rp_ohm", rp_ohm)
    f0_hz = _positive("f0_hz", f0_hz)
    inductance_h = _positive("inductance_h", inductance_h)
    return rp_ohm / (2.0 * math.pi * f0_hz * inductance_h)


def phase_noise_dbc(i2_a2_hz, rp_ohm, amplitude_v, f0_hz, q, offset_hz):
    """L(df) = 10 log10[(i2 Rp^2 / V^2) (f0 / (2 Q df))^2] in dBc/Hz, V being the peak amplitude."""
    i2_a2_hz = _density("i2_a2_hz", i2_a2_hz)
    rp_ohm = _positive("rp_ohm", rp_ohm)
    amplitude_v = _positive("amplitude_v", amplitude_v)
    f0_hz = _positive("f0_hz", f0_hz)
    q = _positive("q", q)
    offset_hz = _positive("offset_hz", offset_hz)
    ratio = (i2_a2_hz * rp_ohm**2 / amplitude_v**2) * (f0_hz / (2.0 * q * offset_hz)) ** 2
    return _decibels(ratio)


@dataclass(frozen=True)
class Estimate:
    """Result of estimate(); every figure is an estimate from .noise, not a periodic noise analysis."""

    total_dbc_hz: float
    q: float
    source_dbc_hz: dict
    share_db: dict
    noise_factor_db: float


def estimate(sources, *, rp_ohm, amplitude_v, f0_hz, inductance_h, offset_hz=10e3):
    """Sum the named tank-referred noise currents and return the phase noise at offset_hz.

    sources maps exactly the names in SOURCES to densities in A^2/Hz. share_db gives each source
    against tank_loss in dB (0 dB is as much as the tank's own loss, -inf is a silent source), and
    noise_factor_db is the total against tank_loss. Flicker upconversion is not counted.
    """
    if not isinstance(sources, Mapping):
        raise TypeError(f"sources must be a mapping of name to A^2/Hz, got {type(sources).__name__}")
    missing = [name for name in SOURCES if name not in sources]
    unknown = sorted(str(name) for name in sources if name not in SOURCES)
    if missing or unknown:
        raise KeyError(f"noise sources missing {missing}, unknown {unknown}; exactly {list(SOURCES)} are required")

    densities = {name: _density(name, sources[name]) for name in SOURCES}
    tank_loss = densities["tank_loss"]
    if tank_loss <= 0:
        raise ValueError("tank_loss must be positive, since every share is taken against it")

    q = tank_q(rp_ohm, f0_hz, inductance_h)
    total = sum(densities.values())

    def level(i2):
        if i2 == 0:
            return -math.inf
        return phase_noise_dbc(i2, rp_ohm, amplitude_v, f0_hz, q, offset_hz)

    return Estimate(
        total_dbc_hz=level(total),
        q=q,
        source_dbc_hz={name: level(i2) for name, i2 in densities.items()},
        share_db={name: _decibels(i2 / tank_loss) for name, i2 in densities.items()},
        noise_factor_db=_decibels(total / tank_loss),
    )
