"""Model sweeps over Q and code"""

import csv
import io
import json
import math
from dataclasses import dataclass, field

import numpy as np

from lacoil import model, search

# Sensor, as in the benches
INDUCTANCE = 4.7e-6
TANK_C = 330e-12
Q_FREQUENCY = 4.04e6

# Model runs: each code in its own tank, kicked to a start amplitude, then the last window's peaks averaged
KICK_S = 0.5e-6
KICK_WIDTH_S = 20e-9
STOP_S = 60e-6
STEP_S = 4e-9
WINDOW_S = 3e-6
SETTLED_PCT = 0.5

FIT_KEYS = ("gain", "vs_ref", "exponent", "iu", "cpar", "c1", "c2")
POSITIVE_KEYS = ("gain", "vs_ref", "iu", "c1", "c2")


def parallel_resistance(q):
    """Rp = Q w0 L at the frequency at which the benches take Q."""
    if not q > 0:
        raise ValueError(f"Q {q!r} must be positive")
    return q * 2 * math.pi * Q_FREQUENCY * INDUCTANCE


@dataclass(frozen=True)
class Fit:
    corner: str
    gain: float
    vs_ref: float
    exponent: float
    iu: float
    cpar: float
    c1: float
    c2: float

    @property
    def core(self):
        return model.Core(self.gain, self.vs_ref, self.exponent)

    @property
    def chip_capacitance(self):
        return self.c1 * self.c2 / (self.c1 + self.c2) + self.cpar

    def current(self, code):
        return model.tail_current(code, self.iu)

    def steady_amplitude(self, code, q):
        """Closed-form amplitude at which the describing function meets 1/Rp, 0 where the tank cannot start."""
        return self.core.steady_amplitude(self.current(code), parallel_resistance(q))

    def card(self, q):
        """The model card of the fit at one Q."""
        return (f".model lacoil_fit lacoil inductance={INDUCTANCE} capacitance={TANK_C} q={q:g} f_q={Q_FREQUENCY} "
                f"c1={self.c1:.6e} c2={self.c2:.6e} cpar={self.cpar:.6e} iu={self.iu:.6e} gain={self.gain:.6e} "
                f"vs_ref={self.vs_ref:.6e} exponent={self.exponent:.6e} iref={model.REFERENCE_CURRENT}")


def model_deck(title, card, kicks, name):
    """A deck of the compiled model with one instance and tank for each (code, kick current) pair."""
    lines = [title, card]
    for index, (code, kick) in enumerate(kicks):
        lines += [f"N{index} tank{index} 0 lacoil_fit code={code}",
                  f"Ikick{index} 0 tank{index} pulse(0 {kick:.6g} {KICK_S} 1n 1n {KICK_WIDTH_S - 1e-9} 1)"]
    nodes = " ".join(f"v(tank{index})" for index in range(len(kicks)))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran {STEP_S} {STOP_S} 0 {STEP_S}",
              f"wrdata {name}.dat {nodes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_fit(text):
    """A fit from the model bench's JSON file; raise ValueError on a missing, extra or bad entry."""
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"the fit is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise ValueError("the fit is not a JSON object")
    expected = {"corner", *FIT_KEYS}
    if set(data) != expected:
        raise ValueError(f"the fit holds {sorted(data)}, {sorted(expected)} expected")
    corner = data["corner"]
    if not isinstance(corner, str) or not corner:
        raise ValueError("the fit names no corner")
    values = {}
    for key in FIT_KEYS:
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{key} = {value!r} is not a finite number")
        if key in POSITIVE_KEYS and value <= 0:
            raise ValueError(f"{key} = {value!r} must be positive")
        values[key] = float(value)
    fit = Fit(corner, **values)
    if not fit.chip_capacitance > 0:
        raise ValueError(f"the chip capacitance {fit.chip_capacitance!r} is not positive")
    return fit


def read_trip(text, corner):
    """The det bench's trip amplitude at a corner, from signoff's values.csv."""
    rows = list(csv.DictReader(io.StringIO(text)))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise ValueError("values.csv has no row, where and value columns")
    found = [row for row in rows if row["row"] == "det_trip" and row["where"] == corner]
    if len(found) != 1:
        raise ValueError(f"values.csv holds {len(found)} det_trip rows at {corner}, one expected")
    try:
        trip = float(found[0]["value"])
    except (TypeError, ValueError):
        raise ValueError(f"the det_trip value {found[0]['value']!r} is not a number") from None
    if not 0 < trip < 2:
        raise ValueError(f"the det_trip value {trip!r} V is out of range")
    return trip


@dataclass
class Search:
    """The sequencer's search on steady amplitudes: START at full scale, then six trials."""

    trip: float
    code: int = search.FULL_SCALE
    amplitude: float = 0.0
    noosc: bool = False
    trials: list = field(default_factory=list)

    @property
    def trace(self):
        return " ".join(f"{trial.code}{'+' if trial.clear else '-'}" for trial in self.trials)


def binary_search(steady, trip):
    """Search with steady(code) giving the steady amplitude; a code clears when it reaches trip.

    Full scale is read first, as in START, and a full scale that does not clear ends the search with
    NOOSC at code 63. Each amplitude is read once.
    """
    if not trip > 0:
        raise ValueError("the trip must be positive")
    known = {}

    def read(code):
        if code not in known:
            amplitude = float(steady(code))
            if not math.isfinite(amplitude) or amplitude < 0:
                raise ValueError(f"code {code}: amplitude {amplitude!r} is not a number at least 0")
            known[code] = amplitude
        return known[code] >= trip, known[code]

    result = Search(trip)
    clear, amplitude = read(search.FULL_SCALE)
    result.trials.append(search.Trial(search.FULL_SCALE, clear, amplitude))
    if not clear:
        result.noosc, result.amplitude = True, amplitude
        return result
    steps = search.BinarySearch()
    while not steps.done:
        code = steps.code
        clear, amplitude = read(code)
        steps.record(clear, amplitude)
        result.trials.append(search.Trial(code, clear, amplitude))
    result.code = steps.best
    result.amplitude = known[steps.best]
    return result


def falling_steps(values):
    """Codes at which a value falls below the value at the code before, with both values."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("the values must be a list of at least two numbers")
    return [(int(code), float(values[code - 1]), float(values[code]))
            for code in range(1, values.size) if values[code] < values[code - 1]]


def largest_step_pct(values, floor=0.0):
    """Largest rise in percent from one code to the next, among steps from a value above 0 and at least floor,
    and the code that the step reaches."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("the values must be a list of at least two numbers")
    steps = [(100 * (values[code] / values[code - 1] - 1), code)
             for code in range(1, values.size) if values[code - 1] > 0 and values[code - 1] >= floor]
    if not steps:
        raise ValueError(f"no step starts from a value above 0 and at least {floor:g}")
    pct, code = max(steps)
    return float(pct), int(code)


def largest_difference_pct(values, references):
    """Largest absolute difference in percent of values from references where both are above 0, and its index."""
    values = np.asarray(values, dtype=float)
    references = np.asarray(references, dtype=float)
    if values.ndim != 1 or values.shape != references.shape or not (
            np.all(np.isfinite(values)) and np.all(np.isfinite(references))):
        raise ValueError("values and references must be lists of numbers of equal length")
    both = np.flatnonzero((values > 0) & (references > 0))
    if both.size == 0:
        raise ValueError("no point where both are above 0")
    differences = np.abs(100 * (values[both] / references[both] - 1))
    worst = int(np.argmax(differences))
    return float(differences[worst]), int(both[worst])


def steady_from_peaks(times, peaks, stop, window):
    """Mean cycle peak over the last window before stop, and its change in percent from the window before."""
    times = np.asarray(times, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if times.shape != peaks.shape or not (np.all(np.isfinite(times)) and np.all(np.isfinite(peaks))):
        raise ValueError("peak times and peaks must be numbers of equal count")
    last = (times > stop - window) & (times <= stop)
    before = (times > stop - 2 * window) & (times <= stop - window)
    if not last.any() or not before.any():
        raise ValueError(f"no cycle peak in one of the last two windows of {window * 1e6:g} us")
    level, earlier = float(peaks[last].mean()), float(peaks[before].mean())
    if not earlier > 0:
        raise ValueError("the window before the last holds no positive peak")
    return level, 100 * (level / earlier - 1)
