"""Amplitude search"""

import math
from dataclasses import dataclass

import numpy as np

FULL_SCALE = 63
FIRST_STEP = 32
DECIDE_SAMPLES = 3


def tail_units(code):
    """Tail current of a code in unit cells, (16 + mantissa) 2^exponent."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= FULL_SCALE:
        raise ValueError(f"code {code!r} is not a whole number from 0 to {FULL_SCALE}")
    return (16 + (code & 15)) << (code >> 4)


def majority(levels, threshold):
    """Verdict from the comparator's samples: clear when most of them lie above the logic threshold."""
    levels = [float(level) for level in levels]
    if len(levels) != DECIDE_SAMPLES:
        raise ValueError(f"{len(levels)} comparator samples, {DECIDE_SAMPLES} needed")
    if not threshold > 0:
        raise ValueError("the logic threshold must be positive")
    for level in levels:
        if not math.isfinite(level):
            raise ValueError("a comparator sample is not a number")
        if abs(level - threshold) < 0.2 * threshold:
            raise ValueError(f"a comparator sample of {level:.3f} V sits near the logic threshold")
    return 2 * sum(level > threshold for level in levels) > len(levels)


@dataclass(frozen=True)
class Envelope:
    """Mean cycle peak in the last window, and the steady peak projected from the windows before it."""

    level: float
    final: float

    @property
    def drift(self):
        return self.final - self.level


def envelope(peak_times, peaks, start, cycles, resolution, scatter=0.0):
    """Level and projected steady value of an envelope, from its last three groups of whole cycles.

    Only peaks after start count. The groups hold equal numbers of consecutive cycle peaks, so that they
    span equal times, and the steps between their means form a geometric series for an exponential
    approach. A series that does not shrink projects to infinity in the direction of its last step. Steps
    smaller than resolution count as flat, so that the scatter of single peaks does not read as a trend.
    Two steps that both lie within scatter count as flat too, because the group means scatter that much
    around a flat envelope, and the ratio of such steps says nothing about a trend.
    """
    peak_times = np.asarray(peak_times, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if peak_times.ndim != 1 or peak_times.shape != peaks.shape:
        raise ValueError("peak times and peaks must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(peak_times)) and np.all(np.isfinite(peaks))):
        raise ValueError("a peak or its time is not a number")
    if not isinstance(cycles, (int, np.integer)) or cycles < 1 or not resolution >= 0 or not scatter >= 0:
        raise ValueError("cycles must be a positive whole number, the resolution and scatter not negative")

    # Average each group
    later = peaks[peak_times > start]
    if later.size < 3 * cycles:
        raise ValueError(f"{later.size} cycle peaks after the start, {3 * cycles} needed")
    first, second, last = (float(group.mean()) for group in later[-3 * cycles:].reshape(3, cycles))

    # Sum the remaining steps
    before, after = second - first, last - second
    if abs(after) <= resolution or max(abs(before), abs(after)) <= scatter:
        final = last
    elif abs(after) < abs(before):
        ratio = after / before
        final = last + after * ratio / (1 - ratio)
    else:
        final = math.copysign(math.inf, after)
    return Envelope(level=last, final=final)


def settled(trace, tolerance, low, high):
    """True when the projected drift is within tolerance, or the envelope stays on one side of low..high.

    low and high bound the amplitudes at which the detector can trip, so an envelope that lies below low
    and is projected to stay there, or above high, cannot change its verdict by settling further.
    """
    if not tolerance > 0 or not low < high:
        raise ValueError("the tolerance must be positive and low below high")
    if abs(trace.drift) <= tolerance:
        return True
    return max(trace.level, trace.final) < low or min(trace.level, trace.final) > high


def predict(code, known, default):
    """Expected steady peak at a code, from steady peaks at other codes.

    The square of the amplitude is taken as linear in the tail current, as for a weakly nonlinear
    oscillator, through the two known codes nearest in current. One known code gives its own amplitude.
    """
    units = tail_units(code)
    points = sorted((abs(tail_units(other) - units), tail_units(other), amplitude)
                    for other, amplitude in known.items() if amplitude > 0)
    if not points:
        return default
    if len(points) == 1 or points[0][1] == points[1][1]:
        return points[0][2]
    (_, units_a, amplitude_a), (_, units_b, amplitude_b) = points[:2]
    slope = (amplitude_b ** 2 - amplitude_a ** 2) / (units_b - units_a)
    square = amplitude_a ** 2 + slope * (units - units_a)
    return math.sqrt(square) if square > 0 else 0.0


@dataclass(frozen=True)
class Trial:
    code: int
    clear: bool
    amplitude: float


class BinarySearch:
    """The sequencer's six-step search for the lowest code that reads clear.

    Each trial code is floor | (step - 1), with step from 32 down to 1. A clear verdict keeps the trial
    code as the best so far, and a failed one sets the step's bit in floor.
    """

    def __init__(self):
        self.step = FIRST_STEP
        self.floor = 0
        self.best = FULL_SCALE
        self.trials = []

    @property
    def done(self):
        return self.step == 0

    @property
    def code(self):
        if self.done:
            raise ValueError("the search has taken all its steps")
        return self.floor | (self.step - 1)

    def record(self, clear, amplitude):
        code = self.code
        self.trials.append(Trial(code, bool(clear), float(amplitude)))
        if clear:
            self.best = code
        else:
            self.floor |= self.step
        self.step >>= 1


def check(trials, low, high, overlap):
    """Raise unless the verdicts agree with the amplitudes that the trials measured.

    A clear verdict below low, a failed one above high, or a clear verdict at a lower amplitude than a
    failed one, by more than overlap, shows a swapped or broken verdict.
    """
    cleared = [trial for trial in trials if trial.clear]
    failed = [trial for trial in trials if not trial.clear]
    for trial in cleared:
        if trial.amplitude < low:
            raise ValueError(f"code {trial.code} read clear at {trial.amplitude:.3f} V, below {low} V")
    for trial in failed:
        if trial.amplitude > high:
            raise ValueError(f"code {trial.code} read not clear at {trial.amplitude:.3f} V, above {high} V")
    if cleared and failed:
        lowest = min(cleared, key=lambda trial: trial.amplitude)
        highest = max(failed, key=lambda trial: trial.amplitude)
        if lowest.amplitude < highest.amplitude - overlap:
            raise ValueError(f"code {lowest.code} read clear at {lowest.amplitude:.3f} V, but code "
                             f"{highest.code} read not clear at {highest.amplitude:.3f} V")


def run(read, low, high, overlap):
    """Search with read(code) returning (clear, amplitude), and return the final code and the trials.

    When no trial clears, the final code is full scale, which must read clear itself.
    """
    search = BinarySearch()
    while not search.done:
        clear, amplitude = read(search.code)
        search.record(clear, amplitude)
    trials = list(search.trials)

    # Read full scale when nothing cleared
    if not any(trial.clear for trial in trials):
        clear, amplitude = read(FULL_SCALE)
        trials.append(Trial(FULL_SCALE, bool(clear), float(amplitude)))
        if not clear:
            raise ValueError("full scale does not read clear")

    check(trials, low, high, overlap)
    return search.best, trials


def lowest_reaching(amplitude_at, target, first=FULL_SCALE // 2):
    """Lowest code whose steady amplitude reaches target, with amplitude_at(code) taken to rise with the code.

    Each trial goes to the code that the amplitudes known so far predict, or halves the open range while
    no trial oscillates or the prediction falls outside it, and the search ends when two neighbouring codes
    straddle the target. It ends where a binary search ends, in fewer runs because the amplitude rises
    nearly in proportion to the tail current.
    """
    known = {}
    below, above = -1, FULL_SCALE + 1
    code = first
    while True:
        known[code] = amplitude_at(code)
        if known[code] >= target:
            above = code
        else:
            below = code
        if below == FULL_SCALE:
            raise ValueError(f"full scale reaches {known[code]:.4f} V, below {target} V")
        if above - below == 1:
            return above

        # Halve the range where the law gives nothing or contradicts a known verdict
        predicted = predicted_code(known, target)
        if predicted is None or not below < predicted <= above:
            code = (below + above) // 2
        else:
            code = min(predicted, above - 1)


def predicted_code(known, target):
    """Lowest code predicted to reach target, or None while no known code oscillates.

    The amplitude is taken as linear in the tail current through the two oscillating codes nearest to
    target in amplitude, or as proportional to it when only one code oscillates or the two do not rise.
    """
    points = sorted((abs(amplitude - target), code, amplitude) for code, amplitude in known.items() if amplitude > 0)
    if not points:
        return None
    _, code, amplitude = points[0]
    needed = tail_units(code) * target / amplitude
    if len(points) > 1:
        _, other_code, other_amplitude = points[1]
        slope = (other_amplitude - amplitude) / (tail_units(other_code) - tail_units(code))
        if slope > 0:
            needed = tail_units(code) + (target - amplitude) / slope
    return next((candidate for candidate in range(FULL_SCALE + 1) if tail_units(candidate) >= needed), FULL_SCALE)
