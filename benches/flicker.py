"""Flicker upconversion estimate at the regulated code"""

import fnmatch
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import pnoise  # noqa: E402

from lacoil import flicker, noise_table, phase_noise, spice, waveform, wake  # noqa: E402

OFFSET_HZ = 10e3
LIMIT_DBC = -130.0
UNIT_A = 5e-6
IREF_A = 10e-6
GUESS_CODE = 31

# Sensitivity runs
# Each run holds one input moved from its own operating point on, so the bias is settled whatever its
# filters and the sensitivities are DC ones.
# The kick leaves the tank near its amplitude, and the window holds at least 40 cycles.
# The maximum time step is fixed and binds at every point, so that every run takes the same steps.
# The integration's phase error grows as the square of the step (about 150 ppm at 2 ns), but only its
# change between runs, far below the 7 ppm that each step of an input makes, enters a sensitivity.
# A run whose steps fall below the maximum in the window is refused.
# Loosen the truncation error's tolerance, because it otherwise cut the step at every edge of the squarer's
# output at ss_cold, differently in each run. With trtol 20 the maximum step binds at every point.
STEP_S = 2e-9
TRUNCATION_TOLERANCE = 20
KICK_A = 2e-3
WINDOW_START_S = 13.5e-6
STOP_S = 26e-6
MIN_CYCLES = 40
TAIL_STEP = 0.01
IREF_STEP = 0.01
TREF_STEP_V = 5e-3


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise RuntimeError(f"the blocks' netlist holds '{old}' {text.count(old)} times, expected once")
    return text.replace(old, new)


def tail_current(code):
    """Nominal tail current at a code, Iu (16 + M) 2^E."""
    return UNIT_A * (16 + (code & 15)) * 2 ** (code >> 4)


def moved_blocks(header, netlist, code, iref=IREF_A, tref_shift=0.0):
    """The blocks at a code, with the reference scaled and the tank's DC level moved from the buffer's."""
    text = spice.blocks(header, netlist)
    text = replace_once(text, "Iref_set vdda iref_gate 10u", f"Iref_set vdda iref_gate {iref:.9g}")
    text = replace_once(text, "ib_cl tref ena", "ib_cl tref_buffer ena")
    text += f"Vshift tref tref_buffer dc {tref_shift:.9g}\n"
    return f"* lacoil flicker sensitivity at code {code}\n" + text + "\n".join(spice.code_lines(code)) + "\n"


def oscillate(folder, name, blocks, tank, extra_tail=0.0):
    """Frequency over the window and the mean SRC, from a run at a fixed maximum step."""
    deck = blocks + tank + (
        f"Iextra src 0 dc {extra_tail:.9g}\n"
        f"Ikick tref tank pulse(0 {KICK_A} 0.5u 1n 1n 100n 1)\n"
        f".options trtol={TRUNCATION_TOLERANCE}\n"
        ".control\nset wr_singlescale\nset wr_vecnames\nsave v(tank) v(tref) v(src)\n"
        f"tran {STEP_S} {STOP_S} 0 {STEP_S}\nwrdata {name}.dat v(tank) v(tref) v(src)\n.endc\n.end\n")
    spice.run(deck, folder, name)
    columns = wake.read_columns(folder / f"{name}.dat")
    t, tank_v, tref_v = columns["time"], columns["v(tank)"], columns["v(tref)"]
    crossings = waveform.rising_crossings(t[t >= WINDOW_START_S], (tank_v - tref_v)[t >= WINDOW_START_S])
    if crossings.size < MIN_CYCLES + 1:
        raise RuntimeError(f"{name}: {crossings.size - 1} cycles in the window, {MIN_CYCLES} needed")
    points = int(((t > WINDOW_START_S) & (t < STOP_S)).sum())
    if points > 1.02 * (STOP_S - WINDOW_START_S) / STEP_S:
        raise RuntimeError(f"{name}: {points} time points in the window, so the step did not stay at {STEP_S} s")
    frequency = waveform.frequency(t, tank_v, tref_v, start=WINDOW_START_S, min_cycles=MIN_CYCLES)
    src = wake.time_average(t, columns["v(src)"], WINDOW_START_S, STOP_S)
    tref = wake.time_average(t, tref_v, WINDOW_START_S, STOP_S)
    print(f"{name}: {frequency:.3f} Hz over {crossings.size - 1} cycles, SRC {src:.4f} V, TREF {tref:.4f} V",
          flush=True)
    return frequency, src, tref


def noise(folder, name, blocks, src_v, tank_v, output):
    """.noise at 10 kHz with SRC and TANK held at their running levels and a unit current at IREF as the input.

    Holding TANK keeps the core device's current off the tail's, since TREF would otherwise move it.
    """
    deck = blocks + (
        f"Vtank tank 0 dc {tank_v:.6f}\n"
        f"Vhold src 0 dc {src_v:.6f}\nHtail tail_current 0 Vhold 1\n"
        ".options klu=0\nIin iref 0 dc 0 ac 1\n"
        f".control\nnoise {output} iin lin 1 {OFFSET_HZ} {OFFSET_HZ} 1\n"
        "setplot noise1\nprint all\n.endc\n.end\n")
    return noise_table.parse(spice.run(deck, folder, name))


def baseband(table, exclude):
    """Whole noise at the .noise frequency, flicker and thermal, less the devices that match exclude."""
    return sum(v2 for device, v2 in table.devices.items()
               if not any(fnmatch.fnmatchcase(device, pattern) for pattern in exclude))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    q = float(os.environ.get("SIGNOFF_Q", "20"))
    core = pnoise.Core(folder, header, netlist, q)

    # Find the regulated code by steps from a guess, which ends where the binary search ends
    code = GUESS_CODE
    if core.oscillate(code)[0] >= pnoise.TRIP_V:
        while code > 0 and core.oscillate(code - 1)[0] >= pnoise.TRIP_V:
            code -= 1
    else:
        while code < 63 and core.oscillate(code)[0] < pnoise.TRIP_V:
            code += 1
        if core.oscillate(code)[0] < pnoise.TRIP_V:
            raise RuntimeError(f"full scale does not reach {pnoise.TRIP_V} V")
    amplitude, frequency = core.oscillate(code)
    print(f"regulated code {code}", flush=True)

    # Take the white estimate as the specification's bench does
    loop_gain, _, _ = core.admittance(code, frequency)
    sources = core.noise(code, frequency)
    sources["drain"] /= loop_gain
    white = sum(sources.values())
    q_loaded = phase_noise.tank_q(core.rp, frequency, pnoise.INDUCTANCE)
    white_dbc = phase_noise.phase_noise_dbc(white, core.rp, amplitude, frequency, q_loaded, OFFSET_HZ)

    # Move the tail, IREF and the tank's DC level one at a time
    nominal_blocks = moved_blocks(header, netlist, code)
    tail_step = TAIL_STEP * tail_current(code)
    f_nominal, src_v, tref_v = oscillate(folder, "nominal", nominal_blocks, core.tank)
    f_tail, _, _ = oscillate(folder, "tail", nominal_blocks, core.tank, extra_tail=tail_step)
    f_iref, _, _ = oscillate(folder, "iref", moved_blocks(header, netlist, code, iref=IREF_A * (1 + IREF_STEP)),
                          core.tank)
    f_tref, _, _ = oscillate(folder, "tref", moved_blocks(header, netlist, code, tref_shift=TREF_STEP_V), core.tank)
    per_tail = flicker.sensitivity(f_nominal, f_tail, tail_step)
    per_iref = flicker.sensitivity(f_nominal, f_iref, IREF_A * IREF_STEP)
    per_tref = flicker.sensitivity(f_nominal, f_tref, TREF_STEP_V)

    # Take the flicker of the tail's current and of TREF, less the core device's own
    core_text = Path(netlist).read_text()
    own, _ = pnoise.core_sources(core_text)
    core_own = [pattern.replace("?", "*") for pattern in own["drain"] + own["gate_resistance"]]
    reference = ["m.xmref_*"]
    tail_table = noise(folder, "tail_noise", nominal_blocks, src_v, tref_v, "v(tail_current)")
    tref_table = noise(folder, "tref_noise", nominal_blocks, src_v, tref_v, "v(tref)")
    tail_a2 = flicker.flicker_density(tail_table, exclude=core_own)
    tref_v2 = flicker.flicker_density(tref_table, exclude=core_own)
    tail_own_a2 = flicker.flicker_density(tail_table, exclude=core_own + reference)
    tref_own_v2 = flicker.flicker_density(tref_table, exclude=core_own + reference)
    terms = [(per_tail, math.sqrt(tail_a2)), (per_tref, math.sqrt(tref_v2))]
    own_terms = [(per_tail, math.sqrt(tail_own_a2)), (per_tref, math.sqrt(tref_own_v2))]
    flicker_dbc = flicker.phase_noise_dbc(terms, OFFSET_HZ)
    baseband_dbc = flicker.phase_noise_dbc([(per_tail, math.sqrt(baseband(tail_table, core_own))),
                                            (per_tref, math.sqrt(baseband(tref_table, core_own)))], OFFSET_HZ)
    own_dbc = flicker.phase_noise_dbc(own_terms, OFFSET_HZ)

    # Find the reference noise that keeps the estimate within the stretch aim
    tail_gain = math.sqrt(tail_table.gain2)
    tref_gain = math.sqrt(tref_table.gain2)
    iref_limit = flicker.allowed_density(LIMIT_DBC, own_terms, [per_tail * tail_gain, per_tref * tref_gain],
                                         OFFSET_HZ)
    reference_part = per_tail**2 * (tail_a2 - tail_own_a2) + per_tref**2 * (tref_v2 - tref_own_v2)
    reference_share = 100 * reference_part / (per_tail**2 * tail_a2 + per_tref**2 * tref_v2)
    print("estimate: flicker from .noise times the frequency's DC sensitivities, taken as uncorrelated", flush=True)

    figures = {
        "code": code, "amp_v": amplitude, "f0_mhz": frequency / 1e6,
        "tail_hz_per_a": per_tail, "iref_hz_per_a": per_iref, "tref_hz_per_v": per_tref,
        "tail_flicker_pa_rthz": 1e12 * math.sqrt(tail_a2), "tref_flicker_nv_rthz": 1e9 * math.sqrt(tref_v2),
        "tail_gain_from_iref": tail_gain, "tref_gain_from_iref_v_per_a": tref_gain,
        "iref_share_pct": reference_share,
        "flicker_pn10k_dbc": flicker_dbc, "flicker_own_pn10k_dbc": own_dbc, "baseband_pn10k_dbc": baseband_dbc,
        "white_pn10k_dbc": white_dbc,
        "pn10k_with_flicker_dbc": 10 * math.log10(10 ** (white_dbc / 10) + 10 ** (flicker_dbc / 10)),
        "iref_limit_pa_rthz": 1e12 * iref_limit,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
