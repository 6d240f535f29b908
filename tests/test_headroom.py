"""Tail headroom measure tests"""

import numpy as np
import pytest

from lacoil import headroom


def knee(source_v, edge_v):
    """A tail current of 100 uA that rolls off below edge_v as a quadratic triode region."""
    x = np.clip(source_v / edge_v, 0.0, 1.0)
    return 100e-6 * x * (2.0 - x) * (1.0 + 0.02 * source_v)


def test_trough_of_a_sine_in_the_window():
    t = np.linspace(0.0, 10e-6, 20001)
    v = 0.6 - 0.25 * np.sin(2 * np.pi * 3.35e6 * t) - np.where(t < 2e-6, 0.3, 0.0)
    measured = headroom.trough(t, v, 4e-6)
    print(f"trough after 4 us {measured:.5f} V, expected 0.35 V")
    assert measured == pytest.approx(0.35, abs=1e-4)
    assert headroom.trough(t, v, 0.0) == pytest.approx(0.05, abs=1e-4)


def test_compliance_of_a_known_knee():
    source_v = np.arange(0.05, 0.4501, 0.002)
    current = knee(source_v, 0.30)

    # Solve the 1 % point of the same curve on a fine grid
    fine = np.linspace(0.05, 0.45, 400001)
    ratio = knee(fine, 0.30) / knee(0.45, 0.30)
    expected = fine[np.argmax(ratio >= 0.99)]
    measured = headroom.compliance(source_v, current)
    print(f"compliance {measured:.5f} V, expected {expected:.5f} V")
    assert measured == pytest.approx(expected, abs=5e-4)
    assert 0.2 < measured < 0.3


def test_compliance_follows_the_edge():
    source_v = np.arange(0.02, 0.4501, 0.005)
    low = headroom.compliance(source_v, knee(source_v, 0.15))
    high = headroom.compliance(source_v, knee(source_v, 0.30))
    print(f"edges 0.15 and 0.30 V give {low:.4f} and {high:.4f} V")
    assert high == pytest.approx(2 * low, rel=0.1)


def test_compliance_reads_the_current_not_its_sign():
    source_v = np.arange(0.05, 0.4501, 0.002)
    with pytest.raises(ValueError):
        headroom.compliance(source_v, -knee(source_v, 0.30))


def test_compliance_fails_without_a_crossing():
    source_v = np.arange(0.25, 0.4501, 0.01)
    print("sweep starts above the edge, so the current never rises through 0.99")
    with pytest.raises(ValueError):
        headroom.compliance(source_v, knee(source_v, 0.15))


def test_compliance_fails_short_of_the_reference():
    source_v = np.arange(0.05, 0.40, 0.01)
    with pytest.raises(ValueError):
        headroom.compliance(source_v, knee(source_v, 0.30))


def test_garbled_sweeps_fail():
    source_v = np.arange(0.05, 0.4501, 0.01)
    current = knee(source_v, 0.30)
    garbled = current.copy()
    garbled[10] = np.nan
    with pytest.raises(ValueError):
        headroom.compliance(source_v, garbled)
    with pytest.raises(ValueError):
        headroom.compliance(source_v[::-1], current[::-1])
    with pytest.raises(ValueError):
        headroom.compliance(source_v, current[:-1])
    with pytest.raises(ValueError):
        headroom.trough([0.0, 1.0, 2.0], [0.3, "x", 0.2], 0.5)
