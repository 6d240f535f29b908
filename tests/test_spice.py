"""ngspice log reader tests"""

import pytest

from lacoil import spice


def test_values_reads_name_equals_number_lines():
    log = "Circuit: lacoil\ng = 9.0559e-04\nr = 3.17e-01\nloop gain 2.1\nk = 0.407 extra\n"
    found = spice.values(log)
    print(f"found {found}")
    assert found == {"g": pytest.approx(9.0559e-04), "r": pytest.approx(0.317), "k": pytest.approx(0.407)}


def test_values_keeps_the_sign():
    assert spice.values("g = -1.5e-3\n")["g"] == pytest.approx(-1.5e-3)


def test_values_skips_a_garbled_value():
    found = spice.values("g = nan-ish\nr = 0.3\n")
    assert "g" not in found
    assert found["r"] == pytest.approx(0.3)


def test_run_fails_on_an_error(tmp_path):
    deck = "bad deck\nR1 a 0 1k\nX1 a b nokit_device\n.control\nop\n.endc\n.end\n"
    with pytest.raises(RuntimeError):
        spice.run(deck, tmp_path, "bad")
