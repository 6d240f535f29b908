"""Pushing figure"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lacoil import waveform, wake  # noqa: E402

# Frequency window of 40 cycles, 9.8 us after the tank's kick, in each supply's run
WINDOW = (10e-6, 22.5e-6)


def amplitude(t, tank, tref, window):
    times, peaks = waveform.cycle_peaks(t, tank, tref)
    inside = (times > window[0]) & (times < window[1])
    if not inside.any():
        raise SystemExit(f"no tank cycle inside {window[0] * 1e6:.1f} to {window[1] * 1e6:.1f} us")
    return float(peaks[inside].mean())


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    runs = {}
    for supply in ("low", "high"):
        columns = wake.read_columns(run / f"push_{supply}.dat")
        runs[supply] = columns["time"], columns["v(tank)"], columns["v(tref)"]

    # Report the amplitude that each window holds
    low_amplitude = amplitude(*runs["low"], WINDOW)
    high_amplitude = amplitude(*runs["high"], WINDOW)
    print(f"amplitude at 1.6 V {low_amplitude:.4f} V, at 2.0 V {high_amplitude:.4f} V")

    low = waveform.frequency(*runs["low"], *WINDOW, min_cycles=40)
    high = waveform.frequency(*runs["high"], *WINDOW, min_cycles=40)
    print(f"f at 1.6 V {low / 1e6:.6f} MHz, at 2.0 V {high / 1e6:.6f} MHz")
    print(f"amp_v = {low_amplitude:.6g}")
    print(f"push_ppm = {abs(high - low) / low * 1e6:.6g}")


if __name__ == "__main__":
    main()
