"""Datasheet figures from bench logs and waveforms"""

import math

import numpy as np

from lacoil import spice

SHARES = ("drain", "tail", "bias_line", "tank_loss", "gate_resistance", "tref", "clamp")

# Largest difference in dB of the shares' sum from the printed noise factor that counts as rounding
NOISE_FACTOR_SLACK_DB = 0.01


def read_shares(text):
    """Each source's share of the phase noise in dB against the tank loss, and the total in dBc/Hz, from the
    pnoise bench's log; the shares must add up to its noise factor."""
    found = spice.values(text)
    names = [f"share_{name}_db" for name in SHARES] + ["noise_factor_db", "pn10k_dbc"]
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"the log holds no {', '.join(missing)}")
    shares = {name: found[f"share_{name}_db"] for name in SHARES}
    if any(math.isnan(value) or value == math.inf for value in shares.values()) or shares["tank_loss"] != 0:
        raise ValueError("a share is not a number, or the tank loss is not at 0 dB")
    total = 10 * math.log10(sum(10 ** (value / 10) for value in shares.values()))
    if abs(total - found["noise_factor_db"]) > NOISE_FACTOR_SLACK_DB:
        raise ValueError(f"the shares add up to {total:.3f} dB, but the noise factor is "
                         f"{found['noise_factor_db']:.3f} dB")
    return shares, found["pn10k_dbc"]


def share_percent(shares):
    """Each source's part of the total noise power in percent, from shares in dB."""
    power = {name: 10 ** (value / 10) for name, value in shares.items()}
    whole = sum(power.values())
    if not whole > 0:
        raise ValueError("the shares hold no power")
    return {name: 100 * value / whole for name, value in power.items()}


def envelope(t, v, bins):
    """Middle time and lowest and highest v in each of some equal time bins that hold a sample."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("time and values must be numbers of equal count, two at least")
    if np.any(np.diff(t) < 0) or not t[-1] > t[0]:
        raise ValueError("time must rise")
    if not isinstance(bins, int) or bins < 1:
        raise ValueError("the bin count must be a positive whole number")
    edges = np.linspace(t[0], t[-1], bins + 1)
    index = np.clip(np.searchsorted(edges, t, side="right") - 1, 0, bins - 1)
    low = np.full(bins, np.inf)
    high = np.full(bins, -np.inf)
    np.minimum.at(low, index, v)
    np.maximum.at(high, index, v)
    filled = np.isfinite(low)
    return 0.5 * (edges[:-1] + edges[1:])[filled], low[filled], high[filled]


def codes(bits, level):
    """Code at each sample from bit waveforms, least significant first, each read against a logic level."""
    bits = [np.asarray(bit, dtype=float) for bit in bits]
    if not bits or any(bit.shape != bits[0].shape for bit in bits) or not level > 0:
        raise ValueError("the bits must be waveforms of equal length and the level positive")
    return sum((bit > level).astype(int) << index for index, bit in enumerate(bits))
