"""Verilog-A model fit and its check against the transistors"""

import json
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lacoil import model, spice, sweeps, wake, waveform  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "lacoil.va"

C1, C2 = 250.9e-12, 376.4e-12
DIVIDER_C = C1 * C2 / (C1 + C2)
TRIP_V = 0.47

# Tail codes and drive amplitudes of the core fit, and the codes above the regulated one that are checked
DAC_CODES = (0, 9, 18, 27, 36, 45, 54, 63)
FIT_CODES = (20, 32, 44)
FIT_AMPLITUDES = (0.25, 0.4, 0.55, 0.7)
CHECK_STEPS = (0, 3, 6)

# Drive timing in cycles: a settling lead, then each amplitude held and read over its last cycles
LEAD_CYCLES = 6
HOLD_CYCLES = 10
READ_CYCLES = 6

# Transistor runs: kicked as the model runs are, but shorter
TRANSISTOR_STOP_S = 20e-6

# Fitted parameters, written into the run folder
FIT_FILE = "model_fit.json"


def blocks(header, netlist, bits):
    """Core, DAC, bias and clamp with supplies, reference sink and code lines."""
    return spice.blocks(header, netlist) + "\n".join(bits) + "\n"


def swept_code():
    """Code lines from the value of Vcode, as in the DAC bench."""
    lines = ["Vcode code 0 0"]
    for i in range(6):
        lines.append(f"Bm{i} m{i} 0 v = {{vddd}}*(floor((v(code)+0.5)/{2 ** i}) - 2*floor((v(code)+0.5)/{2 ** (i + 1)}))")
    return lines


class Bench:
    def __init__(self, folder, header, netlist, q):
        self.folder, self.header, self.netlist, self.q = folder, header, netlist, q
        self.rp = sweeps.parallel_resistance(q)
        self.osdi = folder / "lacoil.osdi"

    def compile(self):
        """Compile the model into the run folder, so that the check uses the source as it stands."""
        print(f"openvaf: {SOURCE.relative_to(ROOT)}", flush=True)
        done = subprocess.run(["openvaf", str(SOURCE), "-o", str(self.osdi)], capture_output=True, text=True)
        if done.returncode != 0 or not self.osdi.is_file():
            raise RuntimeError(f"openvaf failed on {SOURCE.name}: {done.stdout}{done.stderr}")

    def dac(self):
        """Tail currents at some codes, SRC held near its operating point and the core device off."""
        step = DAC_CODES[1] - DAC_CODES[0]
        deck = "* lacoil tail DAC at some codes\n" + blocks(self.header, self.netlist, swept_code()).replace(
            "Xcore tank", "Xcore tank_off") + (
            "Vsrc src 0 0.6\nVtank_off tank_off 0 0\nLtank tank tref 4.7u\n"
            f".control\ndc vcode {DAC_CODES[0]} {DAC_CODES[-1]} {step}\nlet tail = -i(vsrc)\n"
            "print tail\n.endc\n.end\n")
        log = spice.run(deck, self.folder, "dac")
        currents = []
        for line in log.splitlines():
            words = line.split()
            if len(words) == 3 and words[0].isdigit():
                currents.append(float(words[2]))
        if len(currents) != len(DAC_CODES):
            raise RuntimeError(f"dac.log holds {len(currents)} tail currents, {len(DAC_CODES)} expected")
        for code, current in zip(DAC_CODES, currents):
            print(f"code {code}: tail {current * 1e6:.2f} uA", flush=True)
        return model.fit_dac(DAC_CODES, currents)

    def drive(self, code, frequency):
        """G and C at TANK against a sine drive of stepped amplitude, from the fundamental of the drive's current."""
        period = 1 / frequency
        points, time = [], 0.0
        for index, amplitude in enumerate(FIT_AMPLITUDES):
            length = (LEAD_CYCLES if index == 0 else 0) + HOLD_CYCLES
            points += [time + (1e-12 if index else 0), amplitude, time + length * period, amplitude]
            time += length * period
        pwl = ", ".join(f"{value:.6g}" if i % 2 else f"{value:.9e}" for i, value in enumerate(points))
        deck = f"* lacoil core driven at code {code}\n" + blocks(self.header, self.netlist, spice.code_lines(code)) + (
            f"Vsense tank drive 0\nBdrive drive tref v = pwl(time, {pwl}) * sin({2 * math.pi * frequency:.9e}*time)\n"
            ".control\nset wr_singlescale\nset wr_vecnames\nsave v(tank) v(tref) i(vsense)\n"
            f"tran {sweeps.STEP_S} {time:.9e} 0 {sweeps.STEP_S}\nwrdata drive_{code}.dat v(tank) v(tref) i(vsense)\n.endc\n.end\n")
        spice.run(deck, self.folder, f"drive_{code}")
        columns = wake.read_columns(self.folder / f"drive_{code}.dat")
        t, v = columns["time"], columns["v(tank)"] - columns["v(tref)"]
        results = []
        for index, amplitude in enumerate(FIT_AMPLITUDES):
            end = (LEAD_CYCLES + (index + 1) * HOLD_CYCLES) * period
            admittance, measured = model.fundamental(t, v, columns["i(vsense)"], frequency,
                                                    end - READ_CYCLES * period, READ_CYCLES)
            # Take the core's negative conductance from the current that it pushes out of TANK into the drive
            conductance, capacitance = admittance.real, -admittance.imag / (2 * math.pi * frequency)
            print(f"code {code}, {measured:.3f} V: G {conductance * 1e3:.4f} mS, C {capacitance * 1e12:.2f} pF",
                  flush=True)
            results.append((measured, conductance, capacitance))
        return results

    def oscillate(self, code, start_v):
        """Steady amplitude and frequency of the transistors at a code, kicked near the predicted amplitude."""
        kick = kick_current(start_v)
        deck = f"* lacoil core oscillating at code {code}\n" + blocks(self.header, self.netlist, spice.code_lines(code)) + (
            f"Ls tank tref {sweeps.INDUCTANCE}\nCs tank tref {sweeps.TANK_C}\nRp tank tref {self.rp}\n"
            f"Ikick tref tank pulse(0 {kick:.6g} {sweeps.KICK_S} 1n 1n {sweeps.KICK_WIDTH_S - 1e-9} 1)\n"
            ".control\nset wr_singlescale\nset wr_vecnames\nsave v(tank) v(tref)\n"
            f"tran {sweeps.STEP_S} {TRANSISTOR_STOP_S} 0 {sweeps.STEP_S}\nwrdata osc_{code}.dat v(tank) v(tref)\n.endc\n.end\n")
        spice.run(deck, self.folder, f"osc_{code}")
        columns = wake.read_columns(self.folder / f"osc_{code}.dat")
        return settled(columns["time"], columns["v(tank)"], columns["v(tref)"], TRANSISTOR_STOP_S, f"code {code}")

    def model_runs(self, card, codes, starts):
        """Steady amplitudes and frequencies of the model at the codes, each instance with its own tank."""
        kicks = [(code, kick_current(start)) for code, start in zip(codes, starts)]
        deck = sweeps.model_deck(f"* lacoil model at codes {', '.join(map(str, codes))}", card, kicks, "model")
        spice.run(deck, self.folder, "model", init=[f"osdi {self.osdi}"])
        columns = wake.read_columns(self.folder / "model.dat")
        zero = np.zeros_like(columns["time"])
        return [settled(columns["time"], columns[f"v(tank{index})"], zero, sweeps.STOP_S, f"model at code {code}")
                for index, code in enumerate(codes)]


def kick_current(amplitude):
    """Current of the kick pulse that charges the sensor and the divider to an amplitude."""
    return amplitude * (sweeps.TANK_C + DIVIDER_C) / sweeps.KICK_WIDTH_S


def settled(t, tank, tref, stop, name):
    """Mean peak over the last window, with its change from the window before, and the frequency there."""
    times, peaks = waveform.cycle_peaks(t, tank, tref)
    try:
        amplitude, drift = sweeps.steady_from_peaks(times, peaks, stop, sweeps.WINDOW_S)
    except ValueError as error:
        raise RuntimeError(f"{name}: no oscillation to measure: {error}") from None
    frequency = waveform.frequency(t, tank, tref, start=stop - sweeps.WINDOW_S)
    print(f"{name}: amplitude {amplitude:.4f} V ({drift:+.2f} % over the last {sweeps.WINDOW_S * 1e6:.0f} us), "
          f"frequency {frequency / 1e6:.4f} MHz", flush=True)
    if abs(drift) > sweeps.SETTLED_PCT:
        raise RuntimeError(f"{name}: the amplitude moved {drift:+.2f} % over the last window and has not settled")
    return amplitude, frequency, drift


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    q = float(os.environ.get("SIGNOFF_Q", "20"))
    bench = Bench(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], q)
    bench.compile()

    # Fit the DAC's unit current
    dac = bench.dac()
    print(f"DAC: unit {dac.unit * 1e6:.3f} uA, worst misfit {dac.worst_pct:.2f} %", flush=True)

    # Fit the core's G(A, I) and the capacitance at TANK from sine drives near the tank's frequency
    drive_frequency = 1 / (2 * math.pi * math.sqrt(sweeps.INDUCTANCE * (sweeps.TANK_C + DIVIDER_C)))
    currents, amplitudes, conductances, capacitances = [], [], [], []
    for code in FIT_CODES:
        for amplitude, conductance, capacitance in bench.drive(code, drive_frequency):
            currents.append(model.tail_current(code, dac.unit))
            amplitudes.append(amplitude)
            conductances.append(conductance)
            capacitances.append(capacitance)
    core = model.fit_core(currents, amplitudes, conductances)
    print(f"core: gain {core.gain:.4f}, vs_ref {core.vs_ref:.4f} V, exponent {core.exponent:.4f}, "
          f"misfit {core.rms_pct:.2f} % rms, {core.worst_pct:.2f} % worst", flush=True)

    # Take the regulated code from the fit, and the codes above it
    predicted = {code: core.steady_amplitude(model.tail_current(code, dac.unit), bench.rp) for code in range(64)}
    clear = [code for code in range(64) if predicted[code] >= TRIP_V]
    if not clear:
        raise RuntimeError(f"the fit reaches {TRIP_V} V at no code")
    first = min(clear[0], 63 - CHECK_STEPS[-1])
    codes = [first + step for step in CHECK_STEPS]
    print(f"regulated code {clear[0]} by the fit; checked codes {codes}", flush=True)

    # Take the chip capacitance at the regulated code's amplitude
    regulated = model.tail_current(clear[0], dac.unit)
    chip = model.chip_capacitance(currents, amplitudes, capacitances, regulated, predicted[clear[0]])
    cpar = chip - DIVIDER_C
    print(f"chip capacitance {chip * 1e12:.2f} pF, {cpar * 1e12:+.2f} pF over the divider", flush=True)

    # Run the model and the transistors at the codes
    fit = sweeps.Fit(os.environ.get("SIGNOFF_CORNER", ""), core.gain, core.vs_ref, core.exponent, dac.unit, cpar,
                     C1, C2)
    modelled = bench.model_runs(fit.card(q), codes, [predicted[code] for code in codes])
    transistors = [bench.oscillate(code, predicted[code]) for code in codes]
    error = model.worst_error_pct([one[0] for one in modelled], [one[0] for one in transistors])

    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    figures = {"amp_err_pct": error, "iu_ua": dac.unit * 1e6, "dac_misfit_pct": dac.worst_pct,
               "gain": core.gain, "vs_ref_v": core.vs_ref, "exponent": core.exponent, "cpar_pf": cpar * 1e12,
               "fit_rms_pct": core.rms_pct, "fit_worst_pct": core.worst_pct, "fit_regulated_code": clear[0]}
    for index, (code, (amp_m, f_m, drift_m), (amp_t, f_t, drift_t)) in enumerate(zip(codes, modelled, transistors), 1):
        figures.update({f"code_{index}": code, f"model_{index}_v": amp_m, f"tran_{index}_v": amp_t,
                        f"err_{index}_pct": 100 * (amp_m / amp_t - 1), f"model_{index}_mhz": f_m / 1e6,
                        f"tran_{index}_mhz": f_t / 1e6, f"tran_{index}_drift_pct": drift_t})
    figures["cpu_min"] = sum(one.ru_utime + one.ru_stime for one in used) / 60

    # Keep the fitted parameters for the sweeps, in SI units
    (folder / FIT_FILE).write_text(json.dumps(fit.__dict__, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
