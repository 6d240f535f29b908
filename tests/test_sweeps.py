"""Model sweep tests"""

import json
import math

import numpy as np
import pytest

from lacoil import sweeps

FIT = {"corner": "tt", "gain": 0.557, "vs_ref": 0.105, "exponent": 0.54, "iu": 4.97e-6, "cpar": -4e-12,
       "c1": 250.9e-12, "c2": 376.4e-12}
VALUES = "row,where,value,unit,netlist\ndet_trip,tt,0.448242,V,schematic\ndet_trip,ff_hot,0.4404,V,schematic\n"


def test_read_fit_known_answer():
    fit = sweeps.read_fit(json.dumps(FIT))
    print(f"fit {fit}, chip capacitance {fit.chip_capacitance * 1e12:.2f} pF")
    assert fit.corner == "tt" and fit.gain == 0.557
    assert fit.chip_capacitance == pytest.approx(250.9e-12 * 376.4e-12 / 627.3e-12 - 4e-12)
    assert fit.current(31) == pytest.approx(4.97e-6 * 62)
    assert "q=40 " in fit.card(40) and "cpar=-4.000000e-12" in fit.card(40)


@pytest.mark.parametrize("change", ["not_json", "list", "missing", "extra", "nan", "text", "negative", "corner"])
def test_read_fit_refuses_a_garbled_file(change):
    data = dict(FIT)
    if change == "missing":
        del data["vs_ref"]
    elif change == "extra":
        data["q"] = 20
    elif change == "nan":
        data["gain"] = math.nan
    elif change == "text":
        data["iu"] = "5u"
    elif change == "negative":
        data["c2"] = -1e-12
    elif change == "corner":
        data["corner"] = ""
    text = {"not_json": "{gain: 0.5", "list": "[1, 2]"}.get(change, json.dumps(data))
    print(f"garbled fit: {change}")
    with pytest.raises(ValueError):
        sweeps.read_fit(text)


def test_read_trip_known_answer_and_garbled():
    assert sweeps.read_trip(VALUES, "tt") == pytest.approx(0.448242)
    assert sweeps.read_trip(VALUES, "ff_hot") == pytest.approx(0.4404)
    print("missing corner, doubled row, text value and no header refused")
    for text, corner in [(VALUES, "ss_cold"), (VALUES + "det_trip,tt,0.45,V,schematic\n", "tt"),
                         (VALUES.replace("0.448242", "n/a"), "tt"), ("det_trip,tt,0.44\n", "tt")]:
        with pytest.raises(ValueError):
            sweeps.read_trip(text, corner)


def test_binary_search_finds_the_lowest_clearing_code():
    for lowest in (0, 1, 12, 30, 31, 32, 49, 62, 63):
        found = sweeps.binary_search(lambda code: 0.5 if code >= lowest else 0.3, 0.45)
        assert not found.noosc and found.code == lowest and found.amplitude == 0.5
    found = sweeps.binary_search(lambda code: 0.01 * code, 0.448)
    print(f"linear amplitudes: code {found.code}, trials {found.trace}")
    assert found.code == 45 and found.trace == "63+ 31- 47+ 39- 43- 45+ 44-"


def test_binary_search_reports_noosc_and_bad_amplitudes():
    found = sweeps.binary_search(lambda code: 0.2, 0.45)
    print(f"flat 0.2 V: noosc {found.noosc}, trials {found.trace}")
    assert found.noosc and found.code == 63 and found.trace == "63-"
    with pytest.raises(ValueError):
        sweeps.binary_search(lambda code: math.nan, 0.45)
    with pytest.raises(ValueError):
        sweeps.binary_search(lambda code: 0.5, 0.0)


def test_closed_form_search_meets_the_trip():
    fit = sweeps.read_fit(json.dumps(FIT))
    for q in (10, 20, 40):
        found = sweeps.binary_search(lambda code: fit.steady_amplitude(code, q), 0.448)
        below = fit.steady_amplitude(found.code - 1, q)
        print(f"Q {q}: code {found.code} at {found.amplitude:.4f} V, code below at {below:.4f} V")
        assert found.amplitude >= 0.448 > below


def test_falling_steps_in_both_orders():
    print("one fall, rising and falling lists")
    assert sweeps.falling_steps([0.1, 0.2, 0.3]) == []
    assert sweeps.falling_steps([0.1, 0.3, 0.25, 0.4]) == [(2, 0.3, 0.25)]
    assert sweeps.falling_steps([0.4, 0.25, 0.3, 0.1]) == [(1, 0.4, 0.25), (3, 0.3, 0.1)]
    with pytest.raises(ValueError):
        sweeps.falling_steps([0.1, math.inf])


def test_largest_step_in_both_orders():
    rising = [0.0, 0.1, 0.11, 0.13, 0.14]
    pct, code = sweeps.largest_step_pct(rising)
    print(f"largest step {pct:.2f} % into code {code}")
    assert code == 3 and pct == pytest.approx(100 * (0.13 / 0.11 - 1))
    pct, code = sweeps.largest_step_pct([0.1, 0.12, 0.121, 0.122])
    assert code == 1 and pct == pytest.approx(20)
    pct, code = sweeps.largest_step_pct([0.01, 0.02, 0.2, 0.21, 0.23], floor=0.1)
    assert code == 4 and pct == pytest.approx(100 * (0.23 / 0.21 - 1))
    with pytest.raises(ValueError):
        sweeps.largest_step_pct([0.0, 0.0])
    with pytest.raises(ValueError):
        sweeps.largest_step_pct([0.01, 0.02], floor=0.1)
    with pytest.raises(ValueError):
        sweeps.largest_step_pct([0.1, math.nan])


def test_largest_difference_in_both_orders():
    print("worst of -4 % and +2 %, both orders, with a point at 0 left out")
    assert sweeps.largest_difference_pct([0.48, 0.612, 0.0], [0.5, 0.6, 0.1]) == (pytest.approx(4.0), 0)
    assert sweeps.largest_difference_pct([0.0, 0.612, 0.48], [0.1, 0.6, 0.5]) == (pytest.approx(4.0), 2)
    assert sweeps.largest_difference_pct([0.52, 0.594], [0.5, 0.6]) == (pytest.approx(4.0), 0)
    with pytest.raises(ValueError):
        sweeps.largest_difference_pct([0.5, 0.6], [0.5])
    with pytest.raises(ValueError):
        sweeps.largest_difference_pct([0.0, 0.6], [0.5, 0.0])


def test_steady_from_peaks_known_answer_and_garbled():
    times = np.arange(0, 60e-6, 0.3e-6)
    level, drift = sweeps.steady_from_peaks(times, np.where(times > 57e-6, 0.505, 0.5), 60e-6, 3e-6)
    print(f"level {level:.4f} V, drift {drift:+.3f} %")
    assert level == pytest.approx(0.505) and drift == pytest.approx(1.0)
    with pytest.raises(ValueError):
        sweeps.steady_from_peaks(times, np.full(times.size, 0.5), 80e-6, 3e-6)
    with pytest.raises(ValueError):
        sweeps.steady_from_peaks(times, np.full(times.size - 1, 0.5), 60e-6, 3e-6)
