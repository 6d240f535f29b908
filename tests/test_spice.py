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


def test_code_lines_hold_each_bit_of_the_code():
    lines = spice.code_lines(37)
    print("\n".join(lines))
    assert lines == ["Vm0 m0 0 {1*vddd}", "Vm1 m1 0 {0*vddd}", "Vm2 m2 0 {1*vddd}",
                     "Vm3 m3 0 {0*vddd}", "Vm4 m4 0 {0*vddd}", "Vm5 m5 0 {1*vddd}"]


def test_blocks_include_the_header_first_and_every_block_once():
    text = spice.blocks("header.spice", "cells.spice")
    lines = text.splitlines()
    print(f"{len(lines)} lines")
    assert lines[:2] == [".include header.spice", ".include cells.spice"]
    assert lines[2].endswith("circuits/lacoil_wires.spice")
    for cell in ("lacoil_bias", "lacoil_dac", "lacoil_core", "lacoil_clamp", "lacoil_det", "lacoil_cmp", "lacoil_sq",
                 "lacoil_wires"):
        assert sum(line.endswith(f" {cell}") for line in lines) == 1
    assert text.endswith("\n")
