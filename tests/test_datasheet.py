"""Datasheet figure tests"""

import math

import numpy as np
import pytest

from lacoil import datasheet

# Shares of 1, 2, 1 and 0.5 times the tank loss, and three silent sources: 5.5 in all
SHARES = {"drain": 0.0, "tail": 10 * math.log10(2), "bias_line": 0.0, "tank_loss": 0.0,
          "gate_resistance": 10 * math.log10(0.5), "tref": -math.inf, "clamp": -math.inf}


def log_text(shares=SHARES, noise_factor=10 * math.log10(5.5)):
    lines = ["ngspice: noise.sp", "pn10k_dbc = -133.5", f"noise_factor_db = {noise_factor:.6g}"]
    lines += [f"share_{name}_db = {value:.6g}" for name, value in shares.items()]
    return "\n".join(lines) + "\n"


def test_shares_known_answer():
    shares, total = datasheet.read_shares(log_text())
    percent = datasheet.share_percent(shares)
    print(f"total {total} dBc/Hz, shares {percent}")
    assert total == -133.5
    assert percent["tail"] == pytest.approx(100 * 2 / 5.5, rel=1e-5)
    assert percent["gate_resistance"] == pytest.approx(100 * 0.5 / 5.5, rel=1e-5)
    assert percent["clamp"] == 0.0
    assert max(percent, key=percent.get) == "tail"


@pytest.mark.parametrize("change", ["missing", "nan", "sum", "tank_loss", "no_total"])
def test_shares_refuse_a_garbled_log(change):
    shares = dict(SHARES)
    text = log_text()
    if change == "missing":
        del shares["tref"]
        text = log_text(shares)
    elif change == "nan":
        text = text.replace("share_drain_db = 0", "share_drain_db = nan")
    elif change == "sum":
        text = log_text(noise_factor=8.0)
    elif change == "tank_loss":
        shares["tank_loss"] = 1.0
        text = log_text(shares)
    else:
        text = text.replace("pn10k_dbc = -133.5\n", "")
    print(f"garbled log: {change}")
    with pytest.raises(ValueError):
        datasheet.read_shares(text)


def test_envelope_bins_in_both_orders():
    t = np.linspace(0, 10e-6, 10001)
    v = 1.1 + 0.5 * np.sin(2 * np.pi * 3.35e6 * t) * np.where(t < 5e-6, 1.0, 0.2)
    middle, low, high = datasheet.envelope(t, v, 10)
    print(f"first bin {low[0]:.3f} to {high[0]:.3f} V, last {low[-1]:.3f} to {high[-1]:.3f} V")
    assert middle.size == 10 and middle[0] == pytest.approx(0.5e-6)
    assert low[0] == pytest.approx(0.6, abs=1e-3) and high[0] == pytest.approx(1.6, abs=1e-3)
    assert low[-1] == pytest.approx(1.0, abs=1e-3) and high[-1] == pytest.approx(1.2, abs=1e-3)
    reverse = datasheet.envelope(t, v[::-1], 10)
    assert reverse[1][0] == pytest.approx(low[-1]) and reverse[2][-1] == pytest.approx(high[0])


def test_envelope_refuses_garbled_samples():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(ValueError):
        datasheet.envelope(t, np.full(99, 1.0), 10)
    with pytest.raises(ValueError):
        datasheet.envelope(t[::-1], np.ones(100), 10)
    with pytest.raises(ValueError):
        datasheet.envelope(t, np.where(t > 5e-7, np.nan, 1.0), 10)
    with pytest.raises(ValueError):
        datasheet.envelope(t, np.ones(100), 0)


def test_codes_from_bits():
    high, low = 1.8, 0.0
    bits = [[high, low, high], [low, low, high], [high, low, low], [low, low, low], [low, low, high],
            [high, low, low]]
    found = datasheet.codes(bits, 0.9)
    print(f"codes {found.tolist()}")
    assert found.tolist() == [1 + 4 + 32, 0, 1 + 2 + 16]
    with pytest.raises(ValueError):
        datasheet.codes([[high, low], [high]], 0.9)
    with pytest.raises(ValueError):
        datasheet.codes([], 0.9)
