"""Phase-noise estimate of the core at its regulated code"""

import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lacoil import headroom, noise_table, phase_noise, search, spice, waveform, wake  # noqa: E402

INDUCTANCE = 4.7e-6
TANK_C = 330e-12
TRIP_V = 0.47
OFFSET_HZ = 10e3
STOP_S = 24e-6
WINDOW_S = 4e-6

# Kick, a 20 ns pulse that charges the sensor and the divider to the trip amplitude
# Started at the trip, the envelope moves toward its steady amplitude, so it lies above the trip at any later
# time exactly when the steady amplitude does. Only the codes next to the regulated one need the whole run to
# settle, and they start within a code step of it.
DIVIDER_C = 150e-12
KICK_S = 1e-6
KICK_WIDTH_S = 20e-9

# Tail compliance sweep: SRC at which the tail falls 1 % below its value at 0.45 V
COMPLIANCE_REFERENCE_V = 0.45
COARSE_START_V = 0.05
COARSE_STEP_V = 0.025
FINE_SPAN_V = 0.008
FINE_STEP_V = 0.002

# Tank-referred sources outside the core, by device name in the noise output
OUTSIDE_SOURCES = {
    "bias_line": ["*.xdac.*", "m.xmref_*", "m.xmload_*", "*.xbias.xcore.xshift.*"]
    + [f"*.xbias.xcore.{name}.*" for name in ("xmd1", "xmd2", "xrc", "xmpg", "xmpc", "xma1", "xma2", "xmq1", "xmq2",
                                              "xme1", "xme2", "xmv1", "xmv2", "xmva", "xmvb", "xmvs", "xmvser",
                                              "xmst", "xmser", "xmpin", "xmn1", "xmn2", "xmtw", "xmts", "xmvbn",
                                              "xmk1", "xmk2", "xmkd", "xmks", "xmvbc", "xmcl1", "xmcl2",
                                              "xrf", "xrfc", "xcf", "xbypass")],
    "tref": [f"*.xbias.xcore.{name}.*" for name in ("xmr1", "xmrc", "xrm", "xmrk", "xmri", "xmrs", "xmtr",
                                                   "xmot", "xmots", "xmia", "xmib", "xmla", "xmlb", "xmoa", "xmob",
                                                   "xmp", "xmbl", "xmbls", "xmdis", "xct", "xrl", "xcg", "xrtf", "xmtf", "xrbf", "xmbf")],
    "tank_loss": ["rp"],
    "clamp": ["*.xclamp.*"],
    "detector": ["*.xdet.*", "*.xcmp.*", "rvth"],
    "squarer": ["*.xsq.*"],
}

# Sources outside the specification's six, added to its sum and printed with their shares
EXTRA_SOURCES = ("clamp", "detector", "squarer")

# Subcircuits of the core that hold no noise source
NOISELESS = ("lacoil_core_mim23", "sky130_fd_pr__cap_mim_m3_1")


@dataclass
class Element:
    index: int
    name: str
    nets: list
    model: str
    sizes: dict = field(default_factory=dict)


def subcircuit_elements(text, cell="lacoil_core"):
    """The elements of one subcircuit, schematic or extracted, each from its first line."""
    elements, inside = [], False
    for index, line in enumerate(text.splitlines()):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif head == ".ends":
            if inside:
                return elements
        elif inside and head.startswith("+"):
            if not elements:
                raise RuntimeError(f"line {index + 1} continues no element of {cell}")
            elements[-1].nets += [word for word in [head[1:], *words[1:]] if word and "=" not in word]
            elements[-1].sizes.update(size(word) for word in words if "=" in word)
        elif inside:
            elements.append(Element(index, words[0], [word for word in words[1:] if "=" not in word], "",
                                    dict(size(word) for word in words if "=" in word)))
    raise RuntimeError(f"the netlist holds no complete {cell} subcircuit")


def size(word):
    name, _, value = word.partition("=")
    return name.lower(), value


def core_sources(text):
    """Sort the core's devices by their connections into drain, gate_resistance and tail patterns."""
    elements = subcircuit_elements(text)
    for element in elements:
        if element.name[0].lower() == "x":
            element.model = element.nets.pop().lower()
        else:
            element.nets, element.model = element.nets[:2], element.name[0].lower()

    # Find the gate resistor, which alone joins TANK to the gate
    resistors = [one for one in elements if one.model.startswith("sky130_fd_pr__res")
                 and "tank" in (net.lower() for net in one.nets)]
    if len(resistors) != 1:
        raise RuntimeError(f"found {len(resistors)} resistors on TANK in lacoil_core, expected one")
    gate = next(net.lower() for net in resistors[0].nets if net.lower() != "tank")

    # Give every other device to the drain or the tail, and fail on any that fits neither
    sources = {"drain": [], "gate_resistance": [f"?.xcore.{resistors[0].name.lower()}.*"], "tail": []}
    for element in elements:
        nets = [net.lower() for net in element.nets]
        pattern = f"?.xcore.{element.name.lower()}.*"
        if element is resistors[0] or element.model in ("c", *NOISELESS):
            continue
        # Count the array's dummies, silent with every terminal on VSS, with the tail that they surround
        if element.model in ("lacoil_core_unit", "lacoil_core_dummy"):
            sources["tail"].append(pattern)
        elif element.model.startswith("sky130_fd_pr__nfet") and len(nets) == 4 and nets[1] == gate:
            sources["drain"].append(pattern)
        elif element.model.startswith("sky130_fd_pr__nfet") and len(nets) == 4 and nets[3] == "vss":
            sources["tail"].append(pattern)
        else:
            raise RuntimeError(f"{element.name} ({element.model}) of lacoil_core belongs to no noise source")
    return sources, resistors[0]


# Supplies and enables of the bias block, which the TREF loop's search never crosses
BIAS_GLOBAL_NETS = ("vdda", "vss", "vddd", "en", "ena", "ena_b")


def gate_net(devices, model, width, length):
    """The net on the gates of the most devices of one model and size."""
    counts = {}
    for device in devices:
        if device.model == model and device.sizes.get("w") == width and device.sizes.get("l") == length:
            counts[device.nets[1]] = counts.get(device.nets[1], 0) + 1
    if not counts:
        raise RuntimeError(f"the extracted lacoil_bias holds no {model} w={width} l={length}")
    return max(counts, key=counts.get)


def bias_sources(text):
    """The extracted bias block's devices split into the bias line and the TREF loop."""
    return bias_groups(subcircuit_elements(text, "lacoil_bias"))


def bias_groups(elements):
    """The bias block's devices, from its flat elements, split into the bias line and the TREF loop.

    The extraction is flat and renumbered, so the TREF loop is found by its connections: every device
    reached from TREF through any terminal, without crossing the supplies, the enables or the bias lines
    PG, PC, VBN and VBC. The bias lines are told apart by the devices on their gates: the mirror units
    (4/4 um) on PG, their cascodes (16/2 um) on PC, the NMOS twins (1/2 um) on VBN and the cascode bias
    diode (1/4 um) on VBC.
    """
    devices = [element for element in elements if element.name[0].lower() == "x"]
    for device in devices:
        device.model = device.nets.pop().lower()
        device.nets = [net.lower() for net in device.nets]
    stops = set(BIAS_GLOBAL_NETS) | {
        gate_net(devices, "sky130_fd_pr__pfet_01v8_lvt", "4", "4"),
        gate_net(devices, "sky130_fd_pr__pfet_01v8_lvt", "16", "2"),
        gate_net(devices, "sky130_fd_pr__nfet_01v8", "1", "2"),
        gate_net(devices, "sky130_fd_pr__nfet_01v8", "1", "4"),
    }

    # Spread from TREF over the devices' terminals
    reached, loop, frontier = {"tref"}, set(), ["tref"]
    while frontier:
        net = frontier.pop()
        for device in devices:
            if device.name in loop or net not in device.nets:
                continue
            loop.add(device.name)
            for other in device.nets:
                if other not in reached and other not in stops:
                    reached.add(other)
                    frontier.append(other)
    names = {"tref": [], "bias_line": []}
    for device in devices:
        names["tref" if device.name in loop else "bias_line"].append(f"*.xbias.{device.name.lower()}.*")
    return names


def outside_sources(text):
    """The noise groups outside the core, the bias block's split by name or, when extracted, by connection."""
    groups = {name: list(patterns) for name, patterns in OUTSIDE_SOURCES.items()}
    elements = subcircuit_elements(text, "lacoil_bias")
    if any(element.name.lower() == "xcore" for element in elements):
        return groups
    named = [pattern for pattern in groups["bias_line"] + groups["tref"] if pattern.startswith("*.xbias.")]
    for name in ("bias_line", "tref"):
        groups[name] = [pattern for pattern in groups[name] if pattern not in named]
    for name, patterns in bias_groups(elements).items():
        groups[name] += patterns
    return groups


def open_gate(text, resistor):
    """Break the loop at the gate: TANK reaches the gate resistor only at DC, and its far end is grounded at AC."""
    lines = text.splitlines()
    words = lines[resistor.index].split()
    ends = [i for i, word in enumerate(words[1:3], 1) if word.lower() == "tank"]
    if words[0] != resistor.name or len(ends) != 1:
        raise RuntimeError(f"the gate resistor's line does not start with {resistor.name} and one TANK end")
    words[ends[0]] = "GATE_AC"
    lines[resistor.index] = "Lopen TANK GATE_AC 1G\nCopen GATE_AC VSS 1\n" + " ".join(words)
    return "\n".join(lines) + "\n"


def circuit(header, netlist, q, code):
    return (f"* lacoil core at code {code}, Q {q}\n" + spice.blocks(header, netlist)
            + "\n".join(spice.code_lines(code)) + "\n")


def sensor(q):
    rp = q * 2 * 3.14159265 * 4.04e6 * INDUCTANCE
    return rp, f"Ls tank tref {INDUCTANCE}\nCs tank tref {TANK_C}\nRp tank tref {rp}\n"


class Core:
    def __init__(self, folder, header, netlist, q):
        self.folder, self.header, self.netlist, self.q = folder, header, netlist, q
        self.rp, self.tank = sensor(q)
        self.cache = {}
        self.troughs = {}

    def oscillate(self, code):
        """Steady amplitude and frequency at a code, from a transient started by a kick."""
        if code in self.cache:
            return self.cache[code]
        deck = circuit(self.header, self.netlist, self.q, code) + self.tank + (
            f"Ikick tref tank pulse(0 {TRIP_V * (TANK_C + DIVIDER_C) / KICK_WIDTH_S:.6g} {KICK_S} 1n 1n "
            f"{KICK_WIDTH_S - 1e-9:.6g} 1)\n"
            ".control\nset wr_singlescale\nset wr_vecnames\nsave v(tank) v(tref) v(src)\n"
            f"tran 4n {STOP_S} 0 4n\nwrdata osc_{code}.dat v(tank) v(tref) v(src)\n.endc\n.end\n")
        spice.run(deck, self.folder, f"osc_{code}")
        columns = wake.read_columns(self.folder / f"osc_{code}.dat")
        t, tank, tref = columns["time"], columns["v(tank)"], columns["v(tref)"]
        times, peaks = waveform.cycle_peaks(t, tank, tref)
        late = times > STOP_S - WINDOW_S
        amplitude = float(peaks[late].mean()) if late.any() else 0.0
        frequency = waveform.frequency(t, tank, tref, start=STOP_S - WINDOW_S)
        self.troughs[code] = headroom.trough(t, columns["v(src)"], STOP_S - WINDOW_S)
        print(f"code {code}: amplitude {amplitude:.4f} V, frequency {frequency / 1e6:.4f} MHz", flush=True)
        self.cache[code] = (amplitude, frequency)
        return self.cache[code]

    def regulated_code(self):
        """Lowest code whose steady amplitude reaches the detector's trip, by the predicting search."""
        return search.lowest_reaching(lambda code: self.oscillate(code)[0], TRIP_V)

    def admittance(self, code, frequency):
        """Loop gain, r and k from the small-signal admittance at TANK without the sensor."""
        deck = circuit(self.header, self.netlist, self.q, code) + (
            "Vac tank tref dc 0 ac 1\n"
            f".control\nac lin 1 {frequency} {frequency}\n"
            "let y = -i(vac)\nlet g = -real(y)\n"
            "let h = (v(src) - v(tref))/(v(tank) - v(tref))\n"
            "let a = real(h)\nlet b = imag(h)\nlet r = b/(a - 1)\nlet k = a + r*b\n"
            'echo "g = $&g"\necho "r = $&r"\necho "k = $&k"\n.endc\n.end\n')
        found = spice.values(spice.run(deck, self.folder, "admittance"))
        return found["g"] * self.rp, found["r"], found["k"]

    def noise(self, code, frequency):
        """Tank-referred noise currents with the loop opened at the gate."""
        text = Path(self.netlist).read_text()
        core, resistor = core_sources(text)
        print(f"core noise sources: {len(core['drain'])} drain, {len(core['tail'])} tail, "
              f"{len(core['gate_resistance'])} gate resistance", flush=True)
        (self.folder / "cells_open.spice").write_text(open_gate(text, resistor))
        deck = circuit(self.header, self.folder / "cells_open.spice", self.q, code) + self.tank + (
            ".options klu=0\nIin tref tank dc 0 ac 1\n"
            f".control\nnoise v(tank,tref) iin lin 1 {frequency} {frequency} 1\n"
            "setplot noise1\nprint all\n.endc\n.end\n")
        table = noise_table.parse(spice.run(deck, self.folder, "noise"))
        return noise_table.group(table, {**core, **outside_sources(text)})


def tail_margin(core, code):
    """Lowest SRC of the steady oscillation, the tail's compliance at the same code, and their difference.

    The compliance is swept with the core device held off (TANK at VSS): a coarse sweep up to the reference,
    then a fine one across the coarse crossing. The trough clamp then conducts from TREF into TANK, which
    leaves the tail and its bias lines alone.
    """
    core.oscillate(code)
    source_min = core.troughs[code]
    last = round((COMPLIANCE_REFERENCE_V - COARSE_START_V) / COARSE_STEP_V)
    deck = circuit(core.header, core.netlist, core.q, code) + (
        f"Vsrc src 0 {COMPLIANCE_REFERENCE_V}\nVtank tank 0 0\n"
        "* Step gmin in two fixed stages, as the compliance bench does, where Newton fails at a point\n"
        ".options gminsteps=2\n"
        ".control\nset wr_singlescale\nset wr_vecnames\n"
        f"dc vsrc {COARSE_START_V} {COMPLIANCE_REFERENCE_V} {COARSE_STEP_V}\n"
        f"let tail = -i(vsrc)\nlet ratio = tail/tail[{last}]\n"
        "meas dc coarse_v when ratio=0.99 cross=1\n"
        f"let low = coarse_v - {FINE_SPAN_V}\nlet high = coarse_v + {FINE_SPAN_V}\n"
        "wrdata compliance_coarse.dat tail\n"
        f"dc vsrc $&low $&high {FINE_STEP_V}\n"
        "let tail = -i(vsrc)\nwrdata compliance_fine.dat tail\n.endc\n.end\n")
    spice.run(deck, core.folder, "compliance")

    # Merge both sweeps into one rising curve
    sweeps = [wake.read_columns(core.folder / f"compliance_{name}.dat") for name in ("coarse", "fine")]
    points = {}
    for sweep in sweeps:
        points.update((round(float(v), 6), float(i)) for v, i in zip(sweep["v-sweep"], sweep["tail"]))
    source_v = sorted(points)
    compliance = headroom.compliance(source_v, [points[v] for v in source_v], COMPLIANCE_REFERENCE_V)
    print(f"code {code}: lowest SRC {source_min:.4f} V, compliance {compliance:.4f} V", flush=True)
    return source_min, compliance, source_min - compliance


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    q = float(os.environ.get("SIGNOFF_Q", "20"))
    core = Core(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], q)

    # Search the code, then take the amplitude step to the next code
    code = core.regulated_code()
    amplitude, frequency = core.oscillate(code)
    step = 100 * (core.oscillate(min(code + 1, 63))[0] / amplitude - 1) if code < 63 else 0.0

    # Take the tail's margin at the SRC trough
    source_min, compliance, margin = tail_margin(core, code)

    # Take the loop gain at the code's bias point
    loop_gain, r, k = core.admittance(code, frequency)
    print(f"loop gain {loop_gain:.3f}, r {r:.3f}, k {k:.3f}", flush=True)

    # Put the device at its large-signal gm, where the loop gain is one, so its drain noise scales by 1/LG
    sources = core.noise(code, frequency)
    sources["drain"] /= loop_gain

    # Add the clamp, detector and squarer here, since the estimate takes exactly its six named sources
    extra = {name: sources.pop(name) for name in EXTRA_SOURCES}
    result = phase_noise.estimate(sources, rp_ohm=core.rp, amplitude_v=amplitude, f0_hz=frequency,
                                  inductance_h=INDUCTANCE, offset_hz=OFFSET_HZ)
    total = sum(sources.values()) + sum(extra.values())
    total_dbc = phase_noise.phase_noise_dbc(total, core.rp, amplitude, frequency, result.q, OFFSET_HZ)
    print(f"six sources {result.total_dbc_hz:.2f} dBc/Hz, with the clamp, detector and squarer {total_dbc:.2f} dBc/Hz",
          flush=True)

    figures = {"pn10k_dbc": total_dbc, "code": code, "amp_v": amplitude, "f0_mhz": frequency / 1e6,
               "loop_gain": loop_gain, "r": r, "k": k, "amp_step_pct": step,
               "noise_factor_db": 10 * math.log10(total / sources["tank_loss"]),
               "src_min_v": source_min, "compliance_v": compliance, "tail_margin_v": margin}
    figures.update({f"share_{name}_db": share for name, share in result.share_db.items()})
    for name, density in extra.items():
        figures[f"share_{name}_db"] = 10 * math.log10(density / sources["tank_loss"]) if density > 0 else -math.inf
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
