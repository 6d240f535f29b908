"""Datasheet plots"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lacoil import datasheet, wake  # noqa: E402

DOC = ROOT / "doc"
CAPTIONS = DOC / "plots.md"
SIZE_IN = (8.0, 4.5)
DPI = 100
CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
ENVELOPE_BINS = 1600


def pyplot():
    """matplotlib's pyplot on the Agg backend; make plots runs this in a venv under build/ that holds it."""
    try:
        import matplotlib
    except ImportError:
        raise SystemExit("plots: matplotlib is missing; run make plots, which installs it in build/venv") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(plt, figure, name):
    path = DOC / name
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    print(f"wrote doc/{name}: {size / 1024:.0f} kB", flush=True)
    if size > 150 * 1024:
        raise SystemExit(f"plots: doc/{name} is {size / 1024:.0f} kB, over 150 kB")


def amplitude_against_q(plt, results):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN)
    for corner, result in results["corners"].items():
        rows = [row for row in result["search"] if not row["noosc"]]
        q = [row["q"] for row in rows]
        colour = CORNER_COLOURS.get(corner)
        top.plot(q, [row["amplitude"] for row in rows], "o-", ms=3, color=colour, label=corner)
        top.axhline(result["trip"], color=colour, lw=0.8, ls="--")
        bottom.step(q, [row["code"] for row in rows], where="mid", color=colour, label=corner)
        missed = [row["q"] for row in result["search"] if row["noosc"]]
        if missed:
            bottom.plot(missed, [63] * len(missed), "x", color=colour, label=f"{corner} NOOSC")
    top.set_ylabel("final amplitude (V)")
    top.legend(loc="upper right", fontsize=8, ncol=3)
    top.grid(alpha=0.3)
    bottom.set_ylabel("final code")
    bottom.set_xlabel("sensor Q")
    bottom.grid(alpha=0.3)
    top.set_title("Search result against Q, model (dashed: det trip)", fontsize=10)
    save(plt, figure, "model_amplitude_q.png")


def dac_transfer(plt, results, corner="tt"):
    result = results["corners"][corner]
    codes = [row["code"] for row in result["transfer"]]
    figure, left = plt.subplots(figsize=SIZE_IN)
    left.semilogy(codes, [row["current"] * 1e6 for row in result["transfer"]], ".-", color="tab:blue", ms=4)
    left.set_xlabel("code")
    left.set_ylabel("tail current (uA)", color="tab:blue")
    left.grid(alpha=0.3, which="both")
    right = left.twinx()
    right.plot(codes, [row["amplitude"] for row in result["transfer"]], ".-", color="tab:red", ms=4)
    right.axhline(result["trip"], color="tab:red", lw=0.8, ls="--")
    right.set_ylabel("steady amplitude (V)", color="tab:red")
    left.set_title(f"DAC transfer at {corner}, Q 20, model (dashed: det trip)", fontsize=10)
    save(plt, figure, "dac_transfer.png")


def wake_waveform(plt, path):
    print(f"reading {path}", flush=True)
    columns = wake.read_columns(path)
    t = columns["time"] * 1e6
    level = 0.5 * float(np.median(columns["v(vddd)"]))
    code = datasheet.codes([columns[f"v(code{bit})"] for bit in range(6)], level)
    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=SIZE_IN,
                                                 gridspec_kw={"height_ratios": [3, 2, 1]})
    middle_t, low, high = datasheet.envelope(t, columns["v(tank)"], ENVELOPE_BINS)
    top.fill_between(middle_t, low, high, color="tab:blue", lw=0, label="TANK")
    top.plot(t[::50], columns["v(tref)"][::50], color="k", lw=0.8, label="TREF")
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=8)
    top.grid(alpha=0.3)
    middle.step(t, code, where="post", color="tab:green")
    middle.set_ylabel("CODE")
    middle.set_ylim(-2, 66)
    middle.grid(alpha=0.3)
    bottom.step(t, columns["v(ready)"], where="post", color="tab:red", label="READY")
    bottom.step(t, columns["v(en)"], where="post", color="0.5", lw=0.8, label="EN")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="center right", fontsize=8)
    top.set_title("Wake-up at tt, Q 20, whole circuit", fontsize=10)
    save(plt, figure, "wake_waveform.png")
    ready = t[np.flatnonzero(columns["v(ready)"] > level)]
    enable = t[np.flatnonzero(columns["v(en)"] > level)]
    if not ready.size or not enable.size:
        raise ValueError(f"{path}: EN or READY never rises")
    return {"final_code": int(code[-1]), "ready_us": float(ready[0]), "enable_us": float(enable[0])}


def phase_noise_shares(plt, path):
    shares, total = datasheet.read_shares(Path(path).read_text())
    percent = datasheet.share_percent(shares)
    names = sorted(shares, key=lambda name: percent[name])
    figure, axes = plt.subplots(figsize=SIZE_IN)
    bars = axes.barh([name.replace("_", " ") for name in names], [percent[name] for name in names],
                     color="tab:blue")
    for bar, name in zip(bars, names):
        axes.text(bar.get_width() + 0.5, bar.get_y() + bar.get_height() / 2, f"{shares[name]:+.1f} dB",
                  va="center", fontsize=8)
    axes.set_xlabel("share of the phase noise (%); label: dB against the tank loss")
    axes.set_xlim(0, 100)
    axes.grid(alpha=0.3, axis="x")
    axes.set_title(f"Phase-noise sources at tt, Q 20, 10 kHz offset ({total:.1f} dBc/Hz in all)", fontsize=10)
    save(plt, figure, "phase_noise_shares.png")
    return percent


def write_captions(results, arguments, wake_figures, shares):
    commit = results["commit"]
    largest = max(shares, key=shares.get)
    lines = [
        "# Plots",
        "",
        "This file and the pictures are generated by doc/plots.py (`make plots`) and are not edited by hand.",
        "",
        "## Search result against Q",
        "",
        "![Final amplitude and code against Q](model_amplitude_q.png)",
        "",
        "The final amplitude and code of the sequencer's search at Q 10 to 40 at tt, ss_cold and ff_hot, from "
        f"the model. The run is `make model-sweeps` at source commit {commit}: the Verilog-A model, fitted at "
        "each corner against the extracted core, and the det bench's trip (schematic). The tables are in the "
        "model sweeps (doc/model_sweeps.md).",
        "",
        "## DAC transfer",
        "",
        "![Tail current and amplitude against code](dac_transfer.png)",
        "",
        "The fitted tail current and the model's steady amplitude at every code at tt, Q 20, from the same run "
        "of `make model-sweeps`. The model has no swing limit, so the amplitudes of the high codes exceed what "
        "the circuit reaches.",
        "",
        "## Wake-up",
        "",
        "![TANK, CODE and READY during a wake-up](wake_waveform.png)",
        "",
        f"TANK, TREF, CODE, EN and READY from one whole-circuit wake-up at tt, Q 20, from {arguments.wake_run}. "
        "The core is the extracted layout and the other blocks are schematics, with the sequencer cosimulated. "
        f"EN rises at {wake_figures['enable_us']:.1f} us and READY at {wake_figures['ready_us']:.1f} us, with code "
        f"{wake_figures['final_code']}. TANK is drawn "
        "as the band between its lowest and highest value in each of 1600 time bins.",
        "",
        "## Phase-noise sources",
        "",
        "![Each source's share of the phase noise](phase_noise_shares.png)",
        "",
        "Each noise source's share of the phase-noise estimate at tt, Q 20, 10 kHz offset, from "
        f"{arguments.pnoise_run}. The core is the extracted layout, and the DAC, bias and clamp are schematics. "
        f"The {largest.replace('_', ' ')} gives the largest share, {shares[largest]:.0f} %. The estimate takes "
        ".noise with the loop opened at the gate and does not count flicker upconversion.",
        "",
    ]
    CAPTIONS.write_text("\n".join(lines))
    print(f"wrote {CAPTIONS.relative_to(ROOT)}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweeps", type=Path, required=True, help="sweeps.json of make model-sweeps")
    parser.add_argument("--wake", type=Path, required=True, help="wake.dat of a wake run at tt, Q 20")
    parser.add_argument("--wake-run", required=True, help="the wake run, as the caption names it")
    parser.add_argument("--pnoise", type=Path, required=True, help="command.log of a pnoise run at tt")
    parser.add_argument("--pnoise-run", required=True, help="the pnoise run, as the caption names it")
    arguments = parser.parse_args()
    plt = pyplot()
    try:
        results = json.loads(arguments.sweeps.read_text())
        amplitude_against_q(plt, results)
        dac_transfer(plt, results)
        wake_figures = wake_waveform(plt, arguments.wake)
        shares = phase_noise_shares(plt, arguments.pnoise)
    except (OSError, ValueError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    write_captions(results, arguments, wake_figures, shares)
    return 0


if __name__ == "__main__":
    sys.exit(main())
