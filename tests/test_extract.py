"""Core extraction tests"""

import importlib.util
import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "extract_small.spice"
SPEC = importlib.util.spec_from_file_location("extract", ROOT / "layout" / "extract.py")
extract = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(extract)


def shuffled(text, seed):
    """The same netlist with its elements in another order and each capacitor's nets swapped."""
    lines = text.splitlines()
    body = [i for i, line in enumerate(lines) if line[:1] in ("X", "C")]
    elements = [lines[i] for i in body]
    random.Random(seed).shuffle(elements)
    swapped = []
    for line in elements:
        words = line.split()
        if words[0].startswith("C"):
            words[1], words[2] = words[2], words[1]
        swapped.append(" ".join(words))
    for i, line in zip(body, swapped):
        lines[i] = line
    return "\n".join(lines) + "\n"


def test_shuffled_copies_give_the_same_netlist():
    text = CASE.read_text()
    ports = extract.schematic_ports()
    reference = extract.tidy(text, ports)
    print(reference)
    for seed in range(5):
        print(f"shuffle {seed}")
        assert extract.tidy(shuffled(text, seed), ports) == reference


def test_merged_devices_carry_mult_beside_m():
    lines = extract.tidy(CASE.read_text(), extract.schematic_ports()).splitlines()
    fets = [line for line in lines if "fet" in line]
    assert len(fets) == 4
    for line in fets:
        words = line.split()
        multiplier = [word[2:] for word in words if word.startswith("m=")]
        assert [word for word in words if word.startswith("mult=")] == [f"mult={multiplier[0]}"]


def test_dummies_dropped_and_ports_in_schematic_order():
    lines = extract.tidy(CASE.read_text(), extract.schematic_ports()).splitlines()
    assert lines[1] == ".subckt lacoil_core TANK SRC TREF VB_CS VB_CAS M0 M1 M2 M3 VDDA VSS"
    assert not any(line.split()[1:5] == ["VSS"] * 4 for line in lines if line.startswith("X"))
    assert sum(line.startswith("X") for line in lines) == 7
    assert sum(line.startswith("C") for line in lines) == 5
    assert "a_2_15540_" in " ".join(lines)


def test_a_garbled_line_fails():
    text = CASE.read_text().replace("C2 M3", "Q2 M3")
    with pytest.raises(RuntimeError):
        extract.tidy(text, extract.schematic_ports())


def test_other_ports_fail():
    text = CASE.read_text().replace(" VDDA VSS\n", " VDDA VSS EXTRA\n", 1)
    with pytest.raises(RuntimeError):
        extract.tidy(text, extract.schematic_ports())


def test_two_extractions_of_one_layout_are_byte_identical(tmp_path):
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE must name a Python that has the klayout module"
    gds = tmp_path / "lacoil_core.gds"
    print(f"drawing {gds}")
    subprocess.run([python, str(ROOT / "layout" / "core.py"), str(gds)], check=True, capture_output=True)
    outputs = []
    for run in ("first", "second"):
        output = tmp_path / run / "lacoil_core.spice"
        output.parent.mkdir()
        print(f"extracting the {run} time")
        subprocess.run([sys.executable, str(ROOT / "layout" / "extract.py"), str(gds), str(output)], check=True)
        outputs.append(output.read_bytes())
    assert outputs[0] == outputs[1]
