"""Pushing figure"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lacoil import waveform, wake  # noqa: E402

# Frequency windows of 40 cycles, 9 and 12 us after the supply steps to 1.6 and 2.0 V
LOW_WINDOW = (150e-6, 162e-6)
HIGH_WINDOW = (175e-6, 187e-6)


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    columns = wake.read_columns(run / "push.dat")
    t, tank, tref = columns["time"], columns["v(tank)"], columns["v(tref)"]

    # Require the search to have ended before the first window
    logic = 0.5 * float(columns["v(vddd)"][-1])
    ready = wake.first_rise_after(t, columns["v(ready)"], logic, 0.0)
    if ready > LOW_WINDOW[0] - 10e-6:
        raise SystemExit(f"ready rose at {ready * 1e6:.1f} us, too late for the first window")
    print(f"ready at {ready * 1e6:.2f} us")

    low = waveform.frequency(t, tank, tref, *LOW_WINDOW, min_cycles=30)
    high = waveform.frequency(t, tank, tref, *HIGH_WINDOW, min_cycles=30)
    print(f"f at 1.6 V {low / 1e6:.6f} MHz, at 2.0 V {high / 1e6:.6f} MHz")
    print(f"push_ppm = {abs(high - low) / low * 1e6:.6g}")


if __name__ == "__main__":
    main()
