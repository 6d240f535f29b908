"""Oscillator model fit"""

import math
from dataclasses import dataclass

import numpy as np

from lacoil import search

# Reference tail current of the core's voltage scale
REFERENCE_CURRENT = 100e-6

# Midpoints over half a cycle for the describing function
PHASES = (np.arange(256) + 0.5) * math.pi / 256


def tail_current(code, unit):
    """Tail current of a code, unit (16 + M) 2^E."""
    if not unit > 0:
        raise ValueError(f"unit current {unit!r} must be positive")
    return unit * search.tail_units(code)


def _finite(name, values, size=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty list of numbers")
    if size is not None and values.size != size:
        raise ValueError(f"{name} holds {values.size} values, {size} expected")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a NaN or infinity")
    return values


@dataclass
class Dac:
    unit: float
    worst_pct: float


def fit_dac(codes, currents):
    """Unit current that best fits the tail currents of some codes, in relative terms, and the worst misfit."""
    units = np.array([search.tail_units(code) for code in codes], dtype=float)
    currents = _finite("currents", currents, units.size)
    if units.size < 2:
        raise ValueError("the DAC fit needs at least two codes")
    if np.any(currents <= 0):
        raise ValueError("every tail current must be positive")
    ratio = units / currents
    unit = float(ratio.sum() / (ratio * ratio).sum())
    misfit = 100 * (unit * units / currents - 1)
    return Dac(unit, float(np.max(np.abs(misfit))))


def describing_function(x):
    """Describing function of tanh(v), G(A) = D(A) for unit limit and scale; D(0) = 1."""
    x = np.asarray(x, dtype=float)
    if np.any(x < 0) or not np.all(np.isfinite(x)):
        raise ValueError("amplitudes must be finite and not negative")
    flat = x.reshape(-1)
    result = np.ones_like(flat)
    moving = flat > 1e-9
    sines = np.sin(PHASES)
    drive = np.tanh(np.outer(flat[moving], sines)) * sines
    result[moving] = 2 / (math.pi * flat[moving]) * drive.mean(axis=1) * math.pi
    return result.reshape(x.shape)


@dataclass
class Core:
    gain: float
    vs_ref: float
    exponent: float
    rms_pct: float = 0.0
    worst_pct: float = 0.0

    def scale(self, current):
        return self.vs_ref * (np.asarray(current, dtype=float) / REFERENCE_CURRENT) ** self.exponent

    def conductance(self, current, amplitude):
        """Negative conductance G(A, I) at TANK of i = gain I tanh(v / vs)."""
        current = np.asarray(current, dtype=float)
        scale = self.scale(current)
        return self.gain * current / scale * describing_function(np.asarray(amplitude, dtype=float) / scale)

    def steady_amplitude(self, current, rp):
        """Amplitude at which G(A, I) = 1/Rp, or 0 where the core cannot start the tank."""
        if not (rp > 0 and current > 0):
            raise ValueError("Rp and the tail current must be positive")
        if self.conductance(current, 0.0) <= 1 / rp:
            return 0.0
        low, high = 0.0, 4 / math.pi * self.gain * current * rp
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.conductance(current, middle) > 1 / rp:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


def _log_residuals(parameters, currents, amplitudes, conductances):
    core = Core(math.exp(parameters[0]), math.exp(parameters[1]), parameters[2])
    return np.log(core.conductance(currents, amplitudes)) - np.log(conductances)


def _best_gain(vs_ref, exponent, currents, amplitudes, conductances):
    """ln gain that zeroes the mean log residual at a given voltage scale."""
    unit = Core(1.0, vs_ref, exponent).conductance(currents, amplitudes)
    return float(np.mean(np.log(conductances) - np.log(unit)))


def fit_core(currents, amplitudes, conductances):
    """Fit gain, vs_ref and exponent to measured G(A, I) in relative terms, by a grid and Levenberg-Marquardt."""
    currents = _finite("currents", currents)
    amplitudes = _finite("amplitudes", amplitudes, currents.size)
    conductances = _finite("conductances", conductances, currents.size)
    if currents.size < 4:
        raise ValueError(f"{currents.size} points, the core fit needs at least four")
    if np.any(currents <= 0) or np.any(amplitudes <= 0):
        raise ValueError("currents and amplitudes must be positive")
    if np.any(conductances <= 0):
        raise ValueError("every measured conductance must be negative at TANK (positive here): the core does not drive")
    if np.unique(currents).size < 2:
        raise ValueError("the core fit needs at least two tail currents")
    data = (currents, amplitudes, conductances)

    # Start from the best point of a coarse grid
    best = None
    for vs_ref in np.geomspace(0.01, 2.0, 40):
        for exponent in np.linspace(-0.5, 1.5, 21):
            gain = _best_gain(vs_ref, exponent, *data)
            parameters = np.array([gain, math.log(vs_ref), exponent])
            cost = float(np.sum(_log_residuals(parameters, *data) ** 2))
            if best is None or cost < best[0]:
                best = (cost, parameters)
    cost, parameters = best

    # Refine by Levenberg-Marquardt with a numerical Jacobian
    damping = 1e-3
    for _ in range(200):
        residuals = _log_residuals(parameters, *data)
        jacobian = np.empty((residuals.size, 3))
        for k in range(3):
            step = np.zeros(3)
            step[k] = 1e-6
            jacobian[:, k] = (_log_residuals(parameters + step, *data) - residuals) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residuals
        change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
        trial = parameters + change
        trial_cost = float(np.sum(_log_residuals(trial, *data) ** 2))
        if trial_cost < cost:
            parameters, damping = trial, damping / 3
            converged = cost - trial_cost < 1e-14 * max(cost, 1e-30) or np.max(np.abs(change)) < 1e-10
            cost = trial_cost
            if converged:
                break
        else:
            damping *= 10
            if damping > 1e10:
                break

    errors = 100 * np.expm1(_log_residuals(parameters, *data))
    return Core(math.exp(parameters[0]), math.exp(parameters[1]), float(parameters[2]),
                float(np.sqrt(np.mean(errors ** 2))), float(np.max(np.abs(errors))))


def chip_capacitance(currents, amplitudes, capacitances, current, amplitude):
    """Capacitance at TANK at one tail current and amplitude, from a plane in amplitude and log current."""
    currents = _finite("currents", currents)
    amplitudes = _finite("amplitudes", amplitudes, currents.size)
    capacitances = _finite("capacitances", capacitances, currents.size)
    if np.any(currents <= 0) or not current > 0:
        raise ValueError("tail currents must be positive")
    terms = np.column_stack([np.ones(currents.size), amplitudes, np.log(currents)])
    if currents.size < 3 or np.linalg.matrix_rank(terms) < 3:
        raise ValueError("the capacitance fit needs points at two amplitudes and two tail currents at least")
    plane = np.linalg.lstsq(terms, capacitances, rcond=None)[0]
    return float(plane @ [1.0, amplitude, math.log(current)])


def fundamental(t, v, i, frequency, start, cycles):
    """Fundamental admittance i/v at a frequency over whole cycles from start, by Fourier sums on ngspice's steps."""
    t = _finite("time", t)
    v = _finite("voltage", v, t.size)
    i = _finite("current", i, t.size)
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise strictly")
    if not (frequency > 0 and cycles >= 1):
        raise ValueError("the frequency and the cycle count must be positive")
    stop = start + cycles / frequency

    # Allow a window that ends past the last sample by rounding alone
    slack = 1e-3 / frequency
    if t[-1] < stop <= t[-1] + slack:
        stop = t[-1]
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"the window {start:.4g} to {stop:.4g} s lies outside the run, {t[0]:.4g} to {t[-1]:.4g} s")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 16 * cycles:
        raise ValueError("fewer than 16 samples a cycle in the window")

    # Integrate over the window's exact ends, interpolated, on the trapezoid rule
    grid = np.concatenate(([start], t[inside], [stop]))
    grid = np.unique(grid)
    turn = np.exp(-2j * math.pi * frequency * grid)
    span = stop - start
    v1 = 2 / span * np.trapezoid(np.interp(grid, t, v) * turn, grid)
    i1 = 2 / span * np.trapezoid(np.interp(grid, t, i) * turn, grid)
    if abs(v1) == 0:
        raise ValueError("the voltage has no fundamental in the window")
    return i1 / v1, abs(v1)


def worst_error_pct(model, transistor):
    """Largest absolute percentage difference of model amplitudes from transistor amplitudes."""
    model = _finite("model amplitudes", model)
    transistor = _finite("transistor amplitudes", transistor, model.size)
    if np.any(transistor <= 0):
        raise ValueError("every transistor amplitude must be positive")
    return float(np.max(np.abs(100 * (model / transistor - 1))))
