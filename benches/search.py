"""Amplitude search under mismatch"""

import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lacoil import search, spice, wake, waveform  # noqa: E402

# Analog blocks, sensor and bench fixture
# Every run uses this text unchanged and varies only the source values below it, so that each ngspice
# process draws the sample's mismatch for the same instances in the same order.
CIRCUIT = """\
* Supplies and enable
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Ven en_set 0 {vddd}
Ren en_set en 100

* Sensor, 4.7 uH with 330 pF and Rp = Q w0 L at 4.04 MHz
Ls tank tref 4.7u
Cs tank tref 330p
Rp tank tref {q*2*3.14159265*4.04e6*4.7u}

* Reference sink, a mirror output set up from a bench supply of its own
Vbench vbench 0 2.0
Iref_set vbench iref_gate 10u
XMref_diode iref_gate iref_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMref_sink iref iref_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Threshold, TREF + 0.45 V through 1 kOhm and 2.7 nF
Bvth vth_set 0 v = v(tref) + 0.45
Rvth vth_set vth 1k
Cvth vth 0 2.7n

* Clock, 1 MHz with 2 ns edges through 100 Ohm, rising at every whole microsecond
Vclk clk_set 0 pulse(0 {vddd} 0 2n 2n 498n 1u)
Rclk clk_set clk 100

* Analog level of the macro, without the sequencer and the flop
Xanalog vdda vddd 0 tank tref iref vth clk en cmp drst code0 code1 code2 code3 code4 code5 sq lacoil_analog

* Loads, the sequencer's CMP input and the counter flop's clock pin (1.8 fF in the kit's Liberty)
Ccmp_input cmp 0 5f
Cflop_clock sq 0 1.8f
"""

ANALOG = Path(__file__).resolve().parents[1] / "circuits" / "lacoil_analog.spice"

# Logic lines through about the output resistance of the kit's buf_2
LINE_OHMS = 500
CODE_BITS = 6

# Kick, a 20 ns current pulse into the tank after the operating point
KICK_DELAY = 10e-9
KICK_WIDTH = 20e-9
KICK_MIN_V = 0.15
KICK_MAX_V = 1.0
FIRST_GUESS_V = 0.47

# Trial timing in one run, with CLK rising at every whole microsecond
# DRST rises at the wait and is high for one cycle. The comparator evaluates on the third, fourth and fifth
# rising edges after it rises, so the first counted evaluation comes 2 us after the release, as in the
# sequencer. A wait that ends unsettled is retried with 4, 8 and 16 us, since an envelope at Q 40 and a loop
# gain near 1.5 relaxes with a time constant of several microseconds.
WAITS = (2e-6, 4e-6, 8e-6, 16e-6)
LOGIC_DELAY = 1e-9
EDGE = 2e-9
EVALUATIONS = (3e-6, 4e-6, 5e-6)
CYCLE = 1e-6
# Read CMP 10 ns before the sampling edge, where the sequencer's flop sees the previous evaluation
SAMPLE_LEAD = 10e-9

# Settle test
# The amplitude counts as settled when the mean peak of the run's last 7 cycles, which hold the last two
# evaluations, lies within 2 mV of the steady peak projected from the three groups of 7 cycles before the
# stop. An envelope that lies below 0.35 V, or above 0.60 V, and is projected to stay there is settled for
# its verdict, because the detector's trip lies within 0.43 to 0.51 V at every corner and the comparator's
# offset and TREF's ripple add less than 50 mV under mismatch.
# Group means scatter by up to about 1 mV around a flat envelope, so steps within that count as flat.
CYCLES = 7
TOLERANCE_V = 2e-3
RESOLUTION_V = 0.1e-3
SCATTER_V = 1e-3
BAND_LOW_V = 0.35
BAND_HIGH_V = 0.60
# Trials within 30 mV may read in either order, because PK droops by about 30 mV between crests and each
# evaluation meets the tank at another phase.
OVERLAP_V = 30e-3

# Kick calibration window after the pulse
GAIN_START = 0.2e-6
GAIN_STOP = 1.0e-6


class Bench:
    def __init__(self, folder, header, netlist, logic):
        self.folder, self.header, self.netlist, self.logic = Path(folder), header, netlist, logic

        # Start from the sensor's 330 pF and about 120 pF that the core adds, then calibrate on each run
        self.volts_per_coulomb = 1 / 450e-12
        self.known = {}
        self.runs = 0

    def deck(self, name, code, charge, wait, stop):
        """Deck of one trial: the circuit, the code lines, DRST and the kick."""
        lines = [f"* lacoil search trial at code {code}",
                 f".include {self.header}",
                 f".include {self.netlist}",
                 f".include {spice.WIRES}",
                 f".include {ANALOG}",
                 CIRCUIT]

        # Drive the code lines
        for bit in range(CODE_BITS):
            level = "{vddd}" if (code >> bit) & 1 else "0"
            lines.append(f"Vcode{bit} code{bit}_set 0 {level}")
            lines.append(f"Rcode{bit} code{bit}_set code{bit} {LINE_OHMS}")

        # Pulse DRST for one cycle
        rise = wait + LOGIC_DELAY
        fall = rise + CYCLE
        lines.append(f"Vdrst drst_set 0 pwl(0 0 {rise:.9g} 0 {rise + EDGE:.9g} {{vddd}} "
                     f"{fall:.9g} {{vddd}} {fall + EDGE:.9g} 0)")
        lines.append(f"Rdrst drst_set drst {LINE_OHMS}")

        # Kick the tank
        current = charge / KICK_WIDTH
        lines.append(f"Ikick tref tank pulse(0 {current:.6g} {KICK_DELAY:.9g} 1n 1n {KICK_WIDTH - 1e-9:.9g} 1)")

        lines += [".control", "set wr_singlescale", "set wr_vecnames", "save v(tank) v(tref) v(cmp)",
                  f"tran 4n {stop:.9g} 0 4n", f"wrdata {name}.dat v(tank) v(tref) v(cmp)", ".endc", ".end", ""]
        return "\n".join(lines)

    def simulate(self, code, target, wait, attempt):
        """One run at a code with the tank kicked to target, returning the verdict and the envelope."""
        stop = wait + EVALUATIONS[-1] + CYCLE
        charge = target / self.volts_per_coulomb
        name = f"code{code}_attempt{attempt}"
        spice.run(self.deck(name, code, charge, wait, stop), self.folder, name)
        self.runs += 1

        columns = wake.read_columns(self.folder / f"{name}.dat")
        t = columns["time"]
        if t[-1] < stop * (1 - 1e-6):
            raise RuntimeError(f"{name}.dat ends at {t[-1] * 1e6:.3f} us, before {stop * 1e6:.3f} us")
        times, peaks = waveform.cycle_peaks(t, columns["v(tank)"], columns["v(tref)"])

        # Calibrate the kick from the first cycles
        early = (times >= KICK_DELAY + GAIN_START) & (times < KICK_DELAY + GAIN_STOP)
        if np.count_nonzero(early) < 2:
            raise RuntimeError(f"{name}: fewer than two cycles after the kick")
        self.volts_per_coulomb = float(peaks[early].mean()) / charge

        # Take the verdict and the envelope
        samples = np.interp([wait + evaluation + CYCLE - SAMPLE_LEAD for evaluation in EVALUATIONS],
                            t, columns["v(cmp)"])
        clear = search.majority(samples, self.logic)
        trace = search.envelope(times, peaks, KICK_DELAY + GAIN_STOP, CYCLES, RESOLUTION_V, SCATTER_V)
        return clear, trace, samples

    def measure(self, code, strict):
        """Verdict and envelope at a code, held until settled; strict asks for the amplitude itself."""
        target = search.predict(code, self.known, FIRST_GUESS_V)
        for attempt, wait in enumerate(WAITS, 1):
            target = min(max(target, KICK_MIN_V), KICK_MAX_V)
            clear, trace, samples = self.simulate(code, target, wait, attempt)
            steady = abs(trace.drift) <= TOLERANCE_V
            if steady:
                self.known[code] = trace.final
            done = steady if strict else search.settled(trace, TOLERANCE_V, BAND_LOW_V, BAND_HIGH_V)
            print(f"code {code} attempt {attempt}: kick {target:.3f} V, wait {wait * 1e6:.0f} us, "
                  f"level {trace.level:.4f} V, projected {trace.final:.4f} V, "
                  f"CMP {' '.join(f'{sample:.2f}' for sample in samples)} V, "
                  f"{'clear' if clear else 'not clear'}, {'settled' if done else 'not settled'}", flush=True)
            if done:
                return clear, trace
            target = trace.final if math.isfinite(trace.final) else trace.level
        raise RuntimeError(f"code {code} did not settle in {len(WAITS)} attempts")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    logic = 0.5 * float(os.environ["SIGNOFF_VDDD"])
    bench = Bench(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], logic)
    traces = {}

    # Search as the sequencer does
    def read(code):
        clear, trace = bench.measure(code, strict=False)
        traces[code] = trace
        return clear, trace.level

    code, trials = search.run(read, BAND_LOW_V, BAND_HIGH_V, OVERLAP_V)
    verdicts = " ".join(f"{trial.code}{'+' if trial.clear else '-'}" for trial in trials)
    print(f"search: {verdicts}, final code {code}", flush=True)

    # Settle the final code's amplitude when its verdict needed only the band
    trace = traces[code]
    if abs(trace.drift) > TOLERANCE_V:
        clear, trace = bench.measure(code, strict=True)
        if not clear:
            raise RuntimeError(f"code {code} read clear in the search but not once settled")

    minutes = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60
    print(f"{bench.runs} ngspice runs, {minutes:.2f} CPU minutes", flush=True)
    print(f"amp_v = {trace.level:.6g}")
    print(f"code = {code}")


if __name__ == "__main__":
    main()
