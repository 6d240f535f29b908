"""Wake-up figures"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lacoil import waveform, wake  # noqa: E402

WINDOW = 5e-6
REST_V = 0.05


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    columns = wake.read_columns(run / "wake.dat")
    t = columns["time"]
    tank, tref, src = columns["v(tank)"], columns["v(tref)"], columns["v(xlacoil.xanalog.src)"]
    vdda = columns["v(vdda)"]
    logic = 0.5 * float(columns["v(vddd)"][-1])
    end = float(t[-1])

    # Find the first enable, the last enable and the ready after it
    first_enable = wake.first_rise(t, columns["v(en)"], logic)
    enable = wake.last_rise(t, columns["v(en)"], logic)
    ready = wake.first_rise_after(t, columns["v(ready)"], logic, enable)
    print(f"first enable at {first_enable * 1e6:.3f} us, last enable at {enable * 1e6:.3f} us, "
          f"ready at {ready * 1e6:.3f} us")

    # Take the final amplitude from the last cycles and the wake-up from the envelope
    peak_times, peaks = waveform.cycle_peaks(t, tank, tref)
    final = float(peaks[peak_times > end - WINDOW].mean())
    wake_us = 1e6 * wake.wake_time(peak_times, peaks, enable, ready, final)

    # Count the flop against the tank after ready
    ratio = 2.0 * waveform.frequency_ratio(t, columns["v(fout)"], tank, logic, tref, start=ready + 1e-6, stop=end)
    # Count the squarer against the tank too, which tells a double edge at the flop's clock from a flop slip
    squarer_ratio = waveform.frequency_ratio(t, columns["v(xlacoil.sq)"], tank, logic, tref, start=ready + 1e-6,
                                             stop=end)

    # Take the frequency, the supply current and the review figures over the final window
    frequency = waveform.frequency(t, tank, tref, start=end - WINDOW, stop=end)
    iact = -1e3 * wake.time_average(t, columns["i(vdda)"], end - WINDOW, end)
    code = wake.code([columns[f"v(code{i})"][-1] for i in range(6)], logic)
    noosc = int(columns["v(noosc)"][-1] > logic)
    ripple = 1e3 * wake.half_swing(t, tref, end - WINDOW, end)
    late = t > end - WINDOW
    # Take SRC's trough in the final window, which the compliance bench's compliance_v is to be read against
    source_trough = float(src[late].min())

    # Open the stress and minimum windows at the first enable, so that a power-down inside the run counts
    # The stress window opens once TREF first leaves VSS. Until then the core rests as in power-down, with TANK
    # at VSS and the supply itself across its gate and drain. The rest is printed on its own, because charge
    # from the enable edge moves it by microvolts.
    after = t > first_enable
    powered = t > wake.first_rise_after(t, tref, REST_V, first_enable)
    gate_drain = abs(tank - vdda)[powered].max()
    gate_source = abs(tank - src)[powered].max()
    rest = float(abs(tank - vdda)[after & ~powered].max())
    # The deep n-well sits on VDDA, so the p-well (SRC) forward-biases it only above VDDA
    forward = float((src - vdda)[after].max())
    # Take VTH's own final value as its target, since TREF carries the tank's ripple and VTH does not
    vth = columns["v(vth)"]
    vth_settle = 1e6 * waveform.settle_time(t, vth, wake.time_average(t, vth, end - WINDOW, end), 0.01, start=enable)

    figures = {
        "wake_us": wake_us,
        "amp_v": final,
        "f_mhz": frequency / 1e6,
        "count_ratio": ratio,
        "sq_ratio": squarer_ratio,
        "iact_ma": iact,
        "code": code,
        "noosc": noosc,
        "tref_ripple_mv": ripple,
        "src_trough_v": source_trough,
        "src_min_v": float(src[after].min()),
        "tank_max_v": float(tank[after].max()),
        "tank_min_v": float(tank[after].min()),
        "gate_stress_v": float(max(gate_drain, gate_source)),
        "pwell_forward_v": forward,
        "rest_stress_v": rest,
        "vth_settle_us": vth_settle,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
