"""Model sweeps over Q and the DAC's codes at three corners"""

import json
import math
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lacoil import search, spice, sweeps, wake, waveform  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/lacoil.toml"
OUT = ROOT / "build" / "model-sweeps"
OSDI = ROOT / "build" / "model" / "lacoil.osdi"
RESULTS = OUT / "sweeps.json"
DOC = ROOT / "doc" / "model_sweeps.md"

CORNERS = ("tt", "ss_cold", "ff_hot")
Q_VALUES = tuple(range(10, 41, 2))
TRANSFER_Q = 20
CODES = tuple(range(64))

# A code that cannot start the tank is kicked to this amplitude and must decay over the first windows
DECAY_KICK_V = 0.05
DECAY_START_S = sweeps.KICK_S + 1e-6


def run_signoff(bench, corner, out):
    """Run one bench at one corner through signoff sim, echo its lines, and fail on a non-zero exit."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out.relative_to(ROOT))]
    print("run:", " ".join(command), flush=True)
    with subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as done:
        for line in done.stdout:
            print(f"  {line.rstrip()}", flush=True)
    if done.returncode != 0:
        raise RuntimeError(f"signoff sim {bench} at {corner} exited with {done.returncode}")


def fit_at(corner):
    """Run the model bench at a corner and read its fit."""
    out = OUT / corner
    run_signoff("model", corner, out)
    found = sorted(out.glob("spec/model/*/model_fit.json"))
    if len(found) != 1:
        raise RuntimeError(f"{out} holds {len(found)} model_fit.json files, one expected")
    fit = sweeps.read_fit(found[0].read_text())
    if fit.corner != corner:
        raise RuntimeError(f"{found[0]} is the fit at {fit.corner}, not at {corner}")
    return fit


def trip_at(corner):
    """Run the det bench at a corner and read its trip amplitude."""
    out = OUT / f"det_{corner}"
    run_signoff("det", corner, out)
    return sweeps.read_trip((out / "spec" / "values.csv").read_text(), corner)


class Runner:
    """Steady amplitudes of the compiled model, each code with its own tank in one deck."""

    def __init__(self, folder):
        self.folder = folder
        self.decks = 0
        if not OSDI.is_file():
            raise RuntimeError(f"{OSDI.relative_to(ROOT)} is missing; run make model")

    def steady(self, fit, q, codes, name):
        capacitance = sweeps.TANK_C + fit.chip_capacitance
        starts = {code: fit.steady_amplitude(code, q) for code in codes}
        kicks = [(code, (starts[code] or DECAY_KICK_V) * capacitance / sweeps.KICK_WIDTH_S) for code in codes]
        deck = sweeps.model_deck(f"* lacoil model at {fit.corner}, Q {q}", fit.card(q), kicks, name)
        spice.run(deck, self.folder, name, init=[f"osdi {OSDI}"])
        self.decks += 1
        columns = wake.read_columns(self.folder / f"{name}.dat")
        found = {}
        for index, code in enumerate(codes):
            times, peaks = waveform.cycle_peaks(columns["time"], columns[f"v(tank{index})"])
            where = f"{fit.corner}, Q {q}, code {code}"
            if starts[code] > 0:
                amplitude, drift = sweeps.steady_from_peaks(times, peaks, sweeps.STOP_S, sweeps.WINDOW_S)
                if abs(drift) > sweeps.SETTLED_PCT:
                    raise RuntimeError(f"{where}: the amplitude moved {drift:+.2f} % over the last window")
            else:
                level, drift = sweeps.steady_from_peaks(times, peaks, DECAY_START_S + 2 * sweeps.WINDOW_S,
                                                        sweeps.WINDOW_S)
                if not drift < 0:
                    raise RuntimeError(f"{where}: the closed form does not start, but the model grew "
                                       f"{drift:+.2f} % from {level:.4f} V")
                amplitude = 0.0
            found[code] = amplitude
        return found


def sweep_corner(fit, trip, runner):
    """The search over Q and the transfer at Q 20 at one corner."""
    rows = []
    for q in Q_VALUES:
        def steady(code):
            return runner.steady(fit, q, [code], f"{fit.corner}_q{q}_code{code}")[code]

        model_search = sweeps.binary_search(steady, trip)
        closed = sweeps.binary_search(lambda code: fit.steady_amplitude(code, q), trip)
        state = "NOOSC" if model_search.noosc else f"code {model_search.code}"
        print(f"{fit.corner} Q {q}: {state}, {model_search.amplitude:.4f} V; trials {model_search.trace}; "
              f"closed form code {closed.code}", flush=True)
        rows.append({"q": q, "code": model_search.code, "amplitude": model_search.amplitude,
                     "noosc": model_search.noosc, "trace": model_search.trace,
                     "closed_code": closed.code, "closed_amplitude": closed.amplitude, "closed_noosc": closed.noosc})

    amplitudes = runner.steady(fit, TRANSFER_Q, list(CODES), f"{fit.corner}_transfer")
    transfer = [{"code": code, "current": fit.current(code), "amplitude": amplitudes[code],
                 "closed_amplitude": fit.steady_amplitude(code, TRANSFER_Q)} for code in CODES]
    model_amplitudes = [row["amplitude"] for row in transfer]
    falling = sweeps.falling_steps(model_amplitudes)
    step_pct, step_code = sweeps.largest_step_pct(model_amplitudes, floor=trip / 2)
    closed_pct, closed_code = sweeps.largest_difference_pct(
        model_amplitudes, [row["closed_amplitude"] for row in transfer])
    print(f"{fit.corner} transfer at Q {TRANSFER_Q}: {len(falling)} falling steps, largest rise "
          f"{step_pct:.1f} % into code {step_code}, model {closed_pct:.2f} % from the closed form at worst",
          flush=True)
    return {"fit": fit.__dict__, "trip": trip, "search": rows, "transfer": transfer, "falling": falling,
            "largest_step_pct": step_pct, "largest_step_code": step_code,
            "closed_difference_pct": closed_pct, "closed_difference_code": closed_code}


def source_commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError("git cannot name the commit")
    changed = subprocess.run(["git", "status", "--porcelain", "--", "benches", "lacoil", "model", "signoff",
                              "circuits"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" with local changes" if changed else "")


def amplitude_text(value):
    return f"{value:.3f} V" if value > 0 else "no start"


def write_doc(results):
    corners = results["corners"]
    lines = [
        "# Model sweeps",
        "",
        "This file is generated by benches/model_sweeps.py (`make model-sweeps`) and is not edited by hand. "
        f"It was written from source commit {results['commit']}.",
        "",
        "The sweeps run the Verilog-A model of tank, core and chip capacitance (Oscillator model) with the "
        "parameters that the model bench fits at each corner against the extracted core. For each corner, "
        f"`signoff sim {CONFIG} model --corner CORNER --out build/model-sweeps/CORNER` writes the fit, and "
        f"`signoff sim {CONFIG} det --corner CORNER --out build/model-sweeps/det_CORNER` gives the detector's "
        "trip, which a code must reach to clear. Every amplitude below is the compiled model's, run in ngspice "
        "with build/model/lacoil.osdi, and not the closed-form balance of the describing function with 1/Rp. "
        "The closed form's code is given beside it.",
        "",
        "Each code runs in its own tank for 60 us, kicked at 0.5 us to the closed-form amplitude. Its steady "
        "amplitude is the mean cycle peak over the last 3 us, which must have moved by no more than 0.5 % from "
        "the 3 us before. A code whose closed form cannot start the tank is kicked to 0.05 V instead, must "
        "decay, and counts as 0 V (no start). Any failed run stops the sweep.",
        "",
        "## Fits",
        "",
        "| Corner | g | V_ref | n | I_u | C_par | Trip |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, result in corners.items():
        fit = result["fit"]
        lines.append(f"| {corner} | {fit['gain']:.4f} | {fit['vs_ref']:.4f} V | {fit['exponent']:.4f} | "
                     f"{fit['iu'] * 1e6:.3f} uA | {fit['cpar'] * 1e12:+.1f} pF | {result['trip']:.4f} V |")

    lines += [
        "",
        "## Search over Q",
        "",
        "The search is the sequencer's. Full scale is read first, as in START, and a full scale that does not "
        "clear ends it with NOOSC. Six trials then find the lowest clearing code, each at floor | (step - 1) "
        "with the step from 32 down to 1. The trials column lists each code read with + for clear and - for not.",
    ]
    for corner, result in corners.items():
        lines += ["", f"### {corner}", "", "| Q | Code | Amplitude | Trials | Closed-form code |", "|---|---|---|---|---|"]
        for row in result["search"]:
            code = "NOOSC" if row["noosc"] else str(row["code"])
            closed = "NOOSC" if row["closed_noosc"] else str(row["closed_code"])
            lines.append(f"| {row['q']} | {code} | {row['amplitude']:.3f} V | {row['trace']} | {closed} |")

    lines += ["", "## Failures", ""]
    failures = []
    for corner, result in corners.items():
        for row in result["search"]:
            if row["noosc"]:
                failures.append(f"| {corner} | Q {row['q']} | no code clears; full scale reaches "
                                f"{row['amplitude']:.3f} V against the trip of {result['trip']:.3f} V |")
        for code, before, after in result["falling"]:
            failures.append(f"| {corner} | code {code} | the amplitude at Q {TRANSFER_Q} falls from "
                            f"{before:.4f} V to {after:.4f} V |")
    if failures:
        lines += ["| Corner | Where | Failure |", "|---|---|---|"] + failures
    else:
        lines.append(f"None. A code clears at every Q at every corner, and the amplitude at Q {TRANSFER_Q} "
                     "never falls from one code to the next.")

    finals = [row["amplitude"] for result in corners.values() for row in result["search"] if not row["noosc"]]
    differ = sum(row["code"] != row["closed_code"] for result in corners.values() for row in result["search"])
    lines += [
        "",
        f"The final amplitudes lie between {min(finals):.3f} and {max(finals):.3f} V. The closed form picks "
        f"another code than the model at {differ} of the {len(Q_VALUES) * len(corners)} points.",
        "",
        f"## DAC transfer at Q {TRANSFER_Q}",
        "",
        "The tail current is the fitted DAC's, I_u (16 + M) 2^E. The amplitude is the model's steady "
        "amplitude at each code. The model has no swing limit, so the amplitudes of the high codes exceed what "
        "the circuit reaches. The largest step is taken among the codes at half the trip or more, and the "
        "difference from the closed form over every code that starts the tank.",
        "",
        "| Corner | Largest amplitude step | Into code | Largest difference from the closed form | At code |",
        "|---|---|---|---|---|",
    ]
    for corner, result in corners.items():
        lines.append(f"| {corner} | {result['largest_step_pct']:.1f} % | {result['largest_step_code']} | "
                     f"{result['closed_difference_pct']:.2f} % | {result['closed_difference_code']} |")
    header = "| Code | " + " | ".join(f"Current {corner} | Amplitude {corner}" for corner in corners) + " |"
    lines += ["", header, "|---|" + "---|---|" * len(corners)]
    for code in CODES:
        cells = []
        for result in corners.values():
            row = result["transfer"][code]
            cells += [f"{row['current'] * 1e6:.1f} uA", amplitude_text(row["amplitude"])]
        lines.append(f"| {code} | " + " | ".join(cells) + " |")

    cpu = results["cpu_min"]
    lines += [
        "",
        "## Run time",
        "",
        f"The sweep took {cpu['total']:.2f} CPU minutes on one core: {cpu['signoff']:.2f} in the model and det "
        f"benches and {cpu['sweeps']:.2f} in {results['decks']} ngspice runs of the model and their reading.",
        "",
    ]
    DOC.write_text("\n".join(lines))
    print(f"wrote {DOC.relative_to(ROOT)}", flush=True)


def cpu_minutes():
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(one.ru_utime + one.ru_stime for one in used) / 60


def main():
    began = time.monotonic()
    OUT.mkdir(parents=True, exist_ok=True)

    # Fit the model and read the detector's trip at each corner
    fits, trips = {}, {}
    for corner in CORNERS:
        fits[corner] = fit_at(corner)
        trips[corner] = trip_at(corner)
        print(f"{corner}: gain {fits[corner].gain:.4f}, trip {trips[corner]:.4f} V", flush=True)
    signoff_cpu = cpu_minutes()

    # Sweep the compiled model
    runner = Runner(OUT / "runs")
    corners = {corner: sweep_corner(fits[corner], trips[corner], runner) for corner in CORNERS}
    total = cpu_minutes()
    results = {"commit": source_commit(), "corners": corners, "decks": runner.decks,
               "cpu_min": {"signoff": signoff_cpu, "sweeps": total - signoff_cpu, "total": total}}
    RESULTS.write_text(json.dumps(results, indent=1) + "\n")
    print(f"wrote {RESULTS.relative_to(ROOT)}", flush=True)
    write_doc(results)
    print(f"cpu_min = {total:.3f}")
    print(f"wall_min = {(time.monotonic() - began) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, subprocess.SubprocessError) as error:
        print(f"model-sweeps: {error}", file=sys.stderr)
        sys.exit(1)
