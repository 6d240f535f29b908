"""Bias cell layout"""

from dataclasses import dataclass

from draw import (BAR, BAR_GAP, CONTACTED, Canvas, gate_bar, isolation_rings, ring_contact, span, transistor, via2,
                  via3, write_cell)

CELL = "lacoil_bias"
PORTS = ["IREF", "EN", "IB_DAC", "IB_DET", "IB_SQ", "IB_CL", "TREF", "ENA", "ENA_B", "VDDA", "VDDD", "VSS"]

# Item terminal geometry
# Every terminal of an item ends in a met2 pad, from which a met3 stub rises to its net's met2 track in the
# channel above the row. The tracks run right to one met3 trunk a net.
TAP = 0.6
TAP_GAP = 0.4
SOURCE_BAR = (0.5, 0.9)
DRAIN_BAR = (1.3, 1.7)
SOURCE_STUB = 0.6
DRAIN_STUB = 1.4
ITEM_GAP = 2.2
STUB = 0.34
TRACK = 0.3
TRACK_SPACE = 0.3
TRUNK = 0.6
TRUNK_SPACE = 0.6
CHANNEL_GAP = 1.0
ROW_GAP = 1.6

# Widest diffusion between two taps, since Magic's LU.2 and LU.3 want every diffusion within 15 um of a tap
LATCH_SPAN = 28.0
# Clearance around the deep n-well, since nwell.7 keeps other n-wells 4.5 um away
DEEP_WELL_SPACE = 5.0

# Power nets, whose tracks and trunks are wider, since VDDA and TREF carry the pass device's current
POWER = {"VDDA": (1.2, 4.0), "VSS": (1.2, 4.0), "TREF": (1.2, 4.0)}

# Track and trunk order, filtered gate lines first and their unfiltered sides last
# Coupling between the two sides of a gate-line filter bypasses its 12 MOhm at the tank frequency. Adjacent
# tracks and trunks gave PG 108 fF to PGD, which passes PGD's noise at 3.35 MHz 27 times more strongly than the
# filter's own pole.
SIDE = {"PG": 0, "PC": 0, "PGD": 2, "PCD": 2}

# Resistor head, res_high_po of 0.35 um with a 0.19 x 2.0 um contact slot
RESISTOR_WIDTH = 0.35
HEAD = 2.1
SEGMENT_PITCH = 0.95
CHAIN_SEGMENTS = 30
CHAIN_LENGTH = 400.0

# C_T, 132 fingers of 100 x 20 um in five rows, wider than the rows above, so that the trunks sit beside those
TCAP_FINGERS = [27, 27, 26, 26, 26]

# Mirror unit order, one slot a unit, the same order in the mirror row and in the cascode row above it
# D is the diode, A IB_DAC, Q IB_SQ, N the NMOS bias, K the cascode bias, E IB_DET, C IB_CL, V the switch
# gate, F the swing's dense diode, X a dummy with every terminal on its rail. Every group of more than one
# unit has its centroid on the centre slot, where the diode sits, and a dummy closes each end.
MIRROR_ORDER = "XAAAANAAKADAANADFQQCEDQQVQXDANAADAKAANAAAAX"
# TREF replica mirror, P its diode and O its output, both centred
REPLICA_ORDER = "XOPXOXPPPOOOPXX"
# Headroom replica twins, R the replica's unit and T the twin, both centred
TWIN_ORDER = "XRTRTRRRTRTRX"
MIRROR_PITCH = 9.7


@dataclass
class Mos:
    """A kit MOS by its model's suffix (nfet, nfet_lvt, pfet, pfet_lvt, pfet_hvt), finger width and count."""
    kind: str
    width: float
    length: float
    fingers: int
    drain: str
    gate: str
    source: str
    body: str


@dataclass
class Resistor:
    length: float
    a: str
    b: str
    segments: int = 1


@dataclass
class Mim:
    side: float
    top: str
    bottom: str


@dataclass
class Isolated:
    """An NMOS in its own p-well tied to its body, inside a deep n-well on VDDA."""
    device: Mos


def mos(kind, width, length, drain, gate, source, body, fingers=1):
    return Mos(kind, width, length, fingers, drain, gate, source, body)


# Mirror units
UNIT_NETS = {
    "D": ("ND", "PGD", "PGD", "PCD"), "A": ("NA", "PG", "IB_DAC", "PC"), "Q": ("NQ", "PG", "IB_SQ", "PC"),
    "N": ("NN", "PG", "VBN", "PC"), "K": ("NK", "PG", "VBC", "PC"), "E": ("NE", "PG", "IB_DET", "PC"),
    "C": ("NC", "PG", "IB_CL", "PC"), "V": ("NV", "PG", "VSER", "PC"), "F": ("SW_NF", "PG", "SW_VA", "PC"),
    "P": ("SW_ND", "SW_PR", "SW_PR", "PC"), "O": ("SW_NO", "SW_PR", "TR", "PC"),
    "X": ("VDDA", "VDDA", "VDDA", "VDDA"),
}


def mirror_unit(letter):
    """One 2 uA unit: the 4/4 mirror device and the 16/2 cascode above it."""
    middle, gate, output, cascode_gate = UNIT_NETS[letter]
    return (mos("pfet_lvt", 4, 4, middle, gate, "VDDA", "VDDA"),
            mos("pfet_lvt", 16, 2, output, cascode_gate, middle, "VDDA"))


def twin_unit(letter):
    """One 2 uA NMOS unit: the replica's source device or the twin's diode."""
    nets = {"R": ("RM", "VBN", "RW"), "T": ("VBN", "VBN", "TWS"), "X": ("VSS", "VSS", "VSS")}[letter]
    return mos("nfet", 1, 2, *nets, "VSS")


# Devices outside the unit arrays, in groups that the rows take
# EN level shifter (XMDP to XMB2N), series switch and pin clamp (XMSER, XMPIN), gate-line pull-ups (XMPG, XMPC),
# switch gate diodes and switches (XMVA to XMST), bias line pull-downs and the cascode bias diode (XMVBN, XMKD,
# XMVBC)
SHIFT = [
    mos("pfet_hvt", 1, 0.5, "END", "EN", "VDDA", "VDDA"), mos("nfet", 0.5, 0.25, "END", "EN", "VSS", "VSS"),
    mos("nfet", 2, 0.15, "LSB", "EN", "VSS", "VSS"), mos("nfet", 2, 0.15, "LS", "END", "VSS", "VSS"),
    mos("pfet", 0.42, 0.5, "LSB", "LS", "VDDA", "VDDA"), mos("pfet", 0.42, 0.5, "LS", "LSB", "VDDA", "VDDA"),
    mos("pfet", 2, 0.25, "ENA_B", "LS", "VDDA", "VDDA"), mos("nfet", 1, 0.15, "ENA_B", "LS", "VSS", "VSS"),
    mos("pfet", 2, 0.25, "ENA", "ENA_B", "VDDA", "VDDA", 2), mos("nfet", 2, 0.15, "ENA", "ENA_B", "VSS", "VSS"),
    mos("nfet_lvt", 2.1, 0.15, "PCD", "VSER", "IREF", "VSS"), mos("nfet", 1, 0.5, "IREF", "ENA_B", "VSS", "VSS"),
    mos("pfet", 0.5, 0.5, "PGD", "ENA", "VDDA", "VDDA"), mos("pfet", 0.5, 0.5, "PCD", "ENA", "VDDA", "VDDA"),
    mos("nfet_lvt", 0.42, 0.15, "VSER", "VSER", "VS1", "VSS"), mos("nfet", 10, 2, "VS1", "VS1", "VS2", "VSS"),
    mos("nfet", 0.5, 0.15, "VS2", "ENA", "VSS", "VSS"), mos("nfet", 0.5, 0.5, "VSER", "ENA_B", "VSS", "VSS"),
    mos("pfet", 0.42, 20, "VSER", "ENA_B", "VDDA", "VDDA"),
    mos("nfet", 0.5, 0.5, "VBN", "ENA_B", "VSS", "VSS"), mos("nfet", 1, 4, "VBC", "VBC", "KS", "VSS"),
    mos("nfet", 0.5, 0.5, "VBC", "ENA_B", "VSS", "VSS"),
]
# Twin switches (XMTS), cascode bias switches (XMKS), headroom replica cascodes and switches (XMRK, XMRS),
# replica pull-down (XMTR), OTA tail (XMOT, XMOTS), bleed (XMBL, XMBLS)
SWITCHES = (
    [mos("nfet", 0.5, 0.15, "TWS", "EN", "VSS", "VSS")] * 4 + [mos("nfet", 0.5, 0.15, "KS", "EN", "VSS", "VSS")] * 2
    + [mos("nfet", 0.5, 0.5, "RX", "VBC", "RM", "VSS")] * 7 + [mos("nfet", 0.5, 0.15, "RW", "EN", "VSS", "VSS")] * 7
    + [mos("nfet", 0.5, 0.5, "TR", "ENA_B", "VSS", "VSS")]
    + [mos("nfet", 1, 2, "OT", "VBN", "OTS", "VSS")] * 5 + [mos("nfet", 0.5, 0.15, "OTS", "ENA", "VSS", "VSS")] * 5
    + [mos("nfet", 1, 2, "TREF", "VBNF", "BLS", "VSS")] * 8 + [mos("nfet", 0.5, 0.15, "BLS", "ENA", "VSS", "VSS")] * 8
)
# Core device replica (XMRC), OTA (XMIA to XMOB), pass device and discharge (XMP, XMDIS), swing current
# (XMA, XMB of lacoil_bias_swing, with its pull-down and pull-up)
BUFFER = [
    Isolated(mos("nfet_lvt", 0.42, 0.15, "TR", "TR", "RS", "RS", 2)),
    mos("nfet", 4, 1, "OA", "TREF", "OT", "VSS", 2), mos("nfet", 4, 1, "OB", "TRF", "OT", "VSS", 2),
    mos("pfet", 2.5, 0.25, "OA", "OA", "VDDA", "VDDA", 7), mos("pfet", 2.5, 0.25, "OB", "OA", "VDDA", "VDDA", 7),
    mos("pfet", 0.5, 0.5, "OA", "ENA", "VDDA", "VDDA"), mos("pfet", 0.5, 0.5, "OB", "ENA", "VDDA", "VDDA"),
    mos("pfet", 4, 0.25, "TREF", "OB", "VDDA", "VDDA", 14), mos("nfet", 2, 0.5, "TREF", "ENA_B", "VSS", "VSS", 2),
    mos("nfet", 4, 8, "SW_VA", "SW_VA", "VSS", "VSS"), mos("nfet_lvt", 10, 4, "SW_PR", "SW_VA", "SW_VS", "VSS", 4),
    mos("nfet", 0.5, 0.5, "SW_VA", "ENA_B", "VSS", "VSS"), mos("pfet", 0.5, 0.5, "SW_PR", "ENA", "VDDA", "VDDA"),
]
# Filter bypass switches, timer, kick and inverters of lacoil_bias_bypass
BYPASS = [
    mos("pfet_lvt", 2, 0.35, "PGD", "HOLD", "PG", "PGD"), mos("nfet_lvt", 2, 0.15, "PGD", "TIMER_B", "PG", "VSS"),
    mos("pfet_lvt", 2, 0.35, "PCD", "HOLD", "PC", "PCD"), mos("nfet_lvt", 2, 0.15, "PCD", "TIMER_B", "PC", "VSS"),
    mos("pfet_lvt", 1, 4, "TIMER", "PGD", "VDDA", "VDDA"), mos("nfet", 0.5, 0.5, "TIMER", "ENA_B", "VSS", "VSS"),
    mos("nfet_lvt", 2, 0.15, "PGD", "ENA", "KICKM", "VSS"), mos("nfet_lvt", 2, 0.15, "KICKM", "TIMER_B", "KICK", "VSS"),
    mos("nfet", 0.5, 0.5, "KICK", "ENA_B", "VSS", "VSS"),
    mos("pfet", 0.42, 1, "TIMER_B", "TIMER", "VDDA", "VDDA"), mos("nfet", 0.42, 1, "TIMER_B", "TIMER", "VSS", "VSS"),
    mos("pfet", 0.42, 8, "HOLD", "TIMER_B", "VDDA", "VDDA"), mos("nfet", 0.42, 0.15, "HOLD", "TIMER_B", "VSS", "VSS"),
]
# Resistors beside the gate-line chains (XRBF, XRM; XRTF, XRS, XRC), and the OTA load with the MOS filter
# capacitors (XRL, XMTF, XMBF)
BESIDE_CHAINS = [[Resistor(54, "VBN", "VBNF"), Resistor(28, "RS", "RX")],
                 [Resistor(27, "TR", "TRF"), Resistor(16.2, "SW_VS", "VSS"), Resistor(7.35, "PGD", "PCD")]]
FILTER_ROW = [Resistor(196, "OB", "OA"), mos("nfet", 10, 20, "VSS", "TRF", "VSS", "VSS", 8),
              mos("nfet", 10, 20, "VSS", "VBNF", "VSS", "VSS", 6)]

# MIMs over the top row of C_T, (item, x, height above the row's baseline)
# C_T carries nothing above met2 inside its fingers, and its tap stubs start at the tops of the taps, so the
# plates fit under its channel. Keep each stub clear of the tap stubs, 22.08 um apart from x = 0.3.
MIM_OVERLAY = [(Mim(60, "KICK", "VSS"), 33.0, 30.0), (Mim(40, "OB", "VDDA"), 120.0, 50.0),
               (Mim(40, "HOLD", "VSS"), 190.0, 50.0)]
# Gate-line filter capacitor (lacoil_bias_gate_cap) and timer capacitor (XMC of lacoil_bias_bypass)
GATE_CAP_ROWS = [
    [mos("pfet_lvt", 5, 20, "VDDA", "PG", "VDDA", "VDDA", 10)] * 2,
    [mos("pfet_lvt", 5, 20, "VDDA", "PG", "VDDA", "VDDA", 5)] + [mos("pfet_lvt", 5, 20, "VDDA", "TIMER", "VDDA", "VDDA", 7)] * 2,
]


@dataclass
class Terminal:
    net: str
    x: float
    y: float


def pad(canvas, x, y):
    """Met2 pad for a terminal's via2 and stub."""
    canvas.box("met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def tap_strip(canvas, x, y, height, kind):
    """A vertical tap of TAP width with its contacts and a pad near its head; returns the pad's centre."""
    canvas.box("tap", x, y, x + TAP, y + height)
    canvas.box("psdm" if kind == "p" else "nsdm", x - 0.125, y - 0.125, x + TAP + 0.125, y + height + 0.125)
    canvas.cuts("licon", x + 0.2, y + 0.12, x + TAP - 0.2, y + height - 0.12)
    canvas.box("li", x, y, x + TAP, y + height)
    canvas.cuts("mcon", x + 0.1, y + 0.12, x + TAP - 0.1, y + height - 0.12)
    canvas.box("met1", x + 0.05, y + 0.05, x + TAP - 0.05, y + height - 0.05)
    centre = (x + TAP / 2, y + height - 0.3)
    canvas.cuts("via1", centre[0] - 0.1, centre[1] - 0.1, centre[0] + 0.1, centre[1] + 0.1)
    pad(canvas, *centre)
    return centre


def segments(device):
    """Finger counts of the device's diffusions, each short enough for taps on both sides to reach it."""
    most = max(1, int((LATCH_SPAN - CONTACTED) / (CONTACTED + device.length)))
    if span(device.fingers, device.length) <= LATCH_SPAN / 2:
        return [device.fingers]
    counts = [most] * (device.fingers // most)
    return counts + ([device.fingers % most] if device.fingers % most else [])


def mos_item(canvas, x, y, device, tapped=True):
    """A device with a bottom gate bar, source and drain bars above it and, if tapped, taps beside it.

    A long device is split into diffusions with a tap between each two and at both ends, so that no
    diffusion lies more than 15 um from a tap. Returns the terminals, the item's right edge and its top.
    A p-channel device gets its own n-well.
    """
    polarity = device.kind[0]
    capacitor = device.source == device.drain == device.body
    tap_kind = "n" if polarity == "p" else "p"
    tap_height = max(device.width, 0.8)
    counts = segments(device) if tapped else [device.fingers]
    terminals, fets, left = [], [], x
    for fingers in counts:
        if tapped:
            centre = tap_strip(canvas, x, y, tap_height, tap_kind)
            terminals.append(Terminal(device.body, *centre))
            x += TAP + TAP_GAP
        fet = transistor(canvas, x, y, fingers, device.width, device.length, (), device.kind.endswith("lvt"),
                         polarity, device.kind.endswith("hvt"))
        fets.append(fet)
        x = fet.x2 + TAP_GAP
    strap = fets[-1].x2
    if tapped and (len(counts) > 1 or span(device.fingers, device.length) > LATCH_SPAN / 2):
        centre = tap_strip(canvas, x, y, tap_height, tap_kind)
        terminals.append(Terminal(device.body, *centre))
        x += TAP
        strap = x - 0.05
    else:
        x -= TAP_GAP
    first, top = fets[0], fets[0].y2

    # Bring every gate down to one bar under the device
    bar = y - BAR_GAP - BAR
    for fet in fets:
        for index in range(len(fet.centres) - 1):
            gate = fet.x1 + CONTACTED + index * (CONTACTED + device.length)
            canvas.box("poly", gate, bar + BAR / 2, gate + device.length, y)
    gate_bar(canvas, first.x1, fets[-1].x2, bar)

    # Contact a capacitor's gate at every diffusion, since its long stubs would otherwise add series resistance
    for fet in fets if capacitor else fets[:1]:
        gate = (fet.x1 + 0.3, bar + BAR / 2)
        canvas.cuts("via1", gate[0] - 0.1, gate[1] - 0.1, gate[0] + 0.1, gate[1] + 0.1)
        pad(canvas, *gate)
        terminals.append(Terminal(device.gate, *gate))

    # Raise the strips to the source and drain bars
    sources, drains = [], []
    for fet in fets:
        for index, centre in enumerate(fet.centres):
            level = SOURCE_BAR if index % 2 == 0 else DRAIN_BAR
            canvas.box("met1", centre - 0.13, top - 0.1, centre + 0.13, top + level[1])
            canvas.cuts("via1", centre - 0.075, top + level[0] + 0.1, centre + 0.075, top + level[1] - 0.1)
            (sources if index % 2 == 0 else drains).append(centre)
    for level, offset, net, strips in ((SOURCE_BAR, SOURCE_STUB, device.source, sources),
                                       (DRAIN_BAR, DRAIN_STUB, device.drain, drains)):
        canvas.box("met2", strips[0] - 0.13, top + level[0], x + offset + 0.4, top + level[1])
        terminals.append(Terminal(net, x + offset, top + (level[0] + level[1]) / 2))

    # Strap a capacitor's strips to its taps in met1, so that the channel's charge reaches a tap locally
    if capacitor and tapped:
        canvas.box("met1", left + 0.05, top - 0.1, strap, top + 0.3)

    # Put a p-channel device in its own n-well
    if polarity == "p":
        well_top = max(top, y + (tap_height if tapped else 0)) + 0.3
        canvas.box("nwell", left - 0.3, y - 0.3, x + 0.3, well_top)
    return terminals, x + DRAIN_BAR[1] + 0.1, top + DRAIN_BAR[1]


def isolated_item(canvas, x, y, isolated):
    """An NMOS in a p-well ring on its body, an n-well ring on VDDA and a deep n-well, as the core device."""
    device = isolated.device
    inner_x, inner_y = x + 3.6, y + 3.6
    margin = 2.0
    fet_x, fet_y = inner_x + margin, inner_y + margin + BAR_GAP + BAR
    terminals, right, top = mos_item(canvas, fet_x, fet_y, device, tapped=False)
    inner = (inner_x, inner_y, right + margin, top + margin)
    well, ring, outer = isolation_rings(canvas, inner)

    # Contact both rings on their left sides, clear of the device's stubs
    for (x1, y1, x2, _), net in ((inner, device.body), (outer, "VDDA")):
        centre = (x1 + 0.3, y1 + 2.0)
        ring_contact(canvas, x1, centre[1] - 0.3, x1 + 0.6, centre[1] + 0.3)
        pad(canvas, *centre)
        terminals.append(Terminal(net, *centre))
    return terminals, well[2] + ring + DEEP_WELL_SPACE, well[3] + ring + DEEP_WELL_SPACE


def resistor_segment(canvas, x, y, length):
    """One horizontal res_high_po segment whose body starts at x; heads of HEAD beyond both ends."""
    y2 = y + RESISTOR_WIDTH
    canvas.box("poly", x - HEAD, y, x + length + HEAD, y2)
    canvas.box("polyres", x, y, x + length, y2)
    for start in (x - HEAD + 0.06, x + length + 0.04):
        canvas.box("licon", start, y + 0.08, start + 2.0, y2 - 0.08)
        canvas.box("li", start - 0.04, y, start + 2.04, y2)


def resistor_item(canvas, x, y, resistor):
    """A resistor of one or more segments in series, stacked upwards and joined at alternate ends.

    With one segment its ends are A on the left and B on the right; with an even number both are on the left.
    """
    body = x + HEAD
    count = resistor.segments
    for index in range(count):
        resistor_segment(canvas, body, y + index * SEGMENT_PITCH, resistor.length)

    # Join neighbouring heads in li
    for index in range(count - 1):
        start = body + resistor.length + 0.04 if index % 2 == 0 else x + 0.06
        y1 = y + index * SEGMENT_PITCH
        canvas.box("li", start - 0.04, y1, start + 2.04, y1 + SEGMENT_PITCH + RESISTOR_WIDTH)

    # Implants and the precision resistor marker over the whole item
    x2 = body + resistor.length + HEAD
    y2 = y + (count - 1) * SEGMENT_PITCH + RESISTOR_WIDTH
    canvas.box("psdm", x - 0.11, y - 0.11, x2 + 0.11, y2 + 0.11)
    canvas.box("npc", x - 0.095, y - 0.095, x2 + 0.095, y2 + 0.095)
    canvas.box("rpm", x - 0.2, y - 0.5, x2 + 0.2, y2 + 0.5)

    # Contact the two ends
    last = y + (count - 1) * SEGMENT_PITCH + RESISTOR_WIDTH / 2
    if count == 1:
        ends = [(resistor.a, x + 1.0, last), (resistor.b, x2 - 1.0, last)]
    else:
        ends = [(resistor.a, x + 0.5, y + RESISTOR_WIDTH / 2), (resistor.b, x + 1.4, last)]
    terminals = []
    for net, cx, cy in ends:
        canvas.cuts("mcon", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)
        canvas.box("met1", cx - 0.25, cy - 0.25, cx + 0.25, cy + 0.25)
        canvas.cuts("via1", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)
        pad(canvas, cx, cy)
        terminals.append(Terminal(net, cx, cy))
    return terminals, x2, y2 + 0.3


def mim_item(canvas, x, y, mim):
    """A cap_mim_m3_1 square; the bottom plate leaves upwards on met3 at the left, the top on met4 at the right."""
    x1, y1, x2, y2 = x + 0.5, y + 0.5, x + 0.5 + mim.side, y + 0.5 + mim.side
    canvas.box("capm", x1, y1, x2, y2)
    canvas.box("met3", x, y, x2 + 0.5, y2 + 0.5)
    strip = (x2 - 4.0, x2 - 0.3)
    canvas.box("met4", strip[0], y1 + 0.1, strip[1], y2 + 3.0)
    canvas.cuts("via3", strip[0] + 0.1, y1 + 0.3, strip[1] - 0.1, y2 - 0.3, pitch=0.8)

    # Bottom plate tab and top plate landing
    bottom = (x + 1.0, y2 + 1.3)
    canvas.box("met3", x + 0.8, y2, x + 1.2, bottom[1])
    pad(canvas, *bottom)
    top = ((strip[0] + strip[1]) / 2, y2 + 2.6)
    canvas.box("met3", top[0] - 0.3, top[1] - 0.3, top[0] + 0.3, top[1] + 0.3)
    via3(canvas, top[0] - 0.3, top[1] - 0.3, top[0] + 0.3, top[1] + 0.3)
    pad(canvas, *top)
    return [Terminal(mim.bottom, *bottom), Terminal(mim.top, *top)], x2 + 0.5, y2 + 3.0


def draw_item(canvas, x, y, item):
    if isinstance(item, Mos):
        return mos_item(canvas, x, y, item)
    if isinstance(item, Resistor):
        return resistor_item(canvas, x, y, item)
    if isinstance(item, Mim):
        return mim_item(canvas, x, y, item)
    return isolated_item(canvas, x, y, item)


def item_bottom(item):
    """How far an item reaches below the row's baseline."""
    if isinstance(item, Isolated):
        return DEEP_WELL_SPACE
    return BAR_GAP + BAR + 0.2 if isinstance(item, Mos) else 0.0


# Rows, channels and trunks

@dataclass
class Row:
    terminals: list
    top: float
    right: float
    wide: bool = False


@dataclass
class RowPlan:
    """Groups of items, each with a slot pitch or None, items overlaid at (item, x, height), and whether the
    row reaches under the trunks."""
    groups: list
    overlay: tuple = ()
    wide: bool = False


def place_row(canvas, groups, x, y):
    """Groups of items left to right on one baseline; in a group with a pitch, each item starts at a slot."""
    terminals, top, right = [], y, x - ITEM_GAP
    for items, pitch in groups:
        start = right + ITEM_GAP
        for index, item in enumerate(items):
            at = start + index * pitch if pitch else right + ITEM_GAP
            if item is not None:
                found, right, item_top = draw_item(canvas, at, y, item)
                terminals += found
                top = max(top, item_top)
    return Row(terminals, top, right)


def track_width(net):
    return POWER.get(net, (TRACK, TRUNK))[0]


def trunk_width(net):
    return POWER.get(net, (TRACK, TRUNK))[1]


def channel_height(row):
    return CHANNEL_GAP + sum(track_width(net) + TRACK_SPACE for net in {terminal.net for terminal in row.terminals})


def route(canvas, rows, ports):
    """Stub every terminal up to its row's channel, and join each net's tracks with a met3 trunk on the right.

    The trunk field starts right of the narrow rows. A net used in a wider row gets its trunk right of every
    row, so that no trunk crosses a wide row's stubs.
    """
    field = max(row.right for row in rows if not row.wide) + 3.0
    tracks = {}
    for number, row in enumerate(rows):
        nets = sorted({terminal.net for terminal in row.terminals}, key=lambda net: (SIDE.get(net, 1), net))
        level = row.top + CHANNEL_GAP
        for net in nets:
            width = track_width(net)
            tracks[(number, net)] = (level, level + width)
            level += width + TRACK_SPACE

    # Give a trunk to every net that is a port or that more than one row uses
    uses = {}
    for number, net in tracks:
        uses.setdefault(net, []).append(number)
    trunk_nets = [net for net in sorted(uses, key=lambda net: (SIDE.get(net, 1), min(uses[net]), net))
                  if len(uses[net]) > 1 or net in ports]
    wide = {net for number, net in tracks if rows[number].wide}
    trunks, x = {}, field
    for net in [net for net in trunk_nets if net not in wide] + [net for net in trunk_nets if net in wide]:
        if net in wide:
            x = max(x, max(row.right for row in rows) + 3.0)
        trunks[net] = (x, x + trunk_width(net))
        x += trunk_width(net) + TRUNK_SPACE

    # Stubs and tracks
    for number, row in enumerate(rows):
        places = sorted(terminal.x for terminal in row.terminals)
        if any(b - a < STUB + 0.3 for a, b in zip(places, places[1:])):
            raise ValueError(f"row {number} has two stubs closer than the met3 pitch")
        spans = {}
        for terminal in row.terminals:
            low, high = tracks[(number, terminal.net)]
            middle = (low + high) / 2
            canvas.box("met3", terminal.x - STUB / 2, terminal.y - 0.2, terminal.x + STUB / 2, middle + 0.2)
            via2(canvas, terminal.x - 0.2, terminal.y - 0.2, terminal.x + 0.2, terminal.y + 0.2)
            via2(canvas, terminal.x - 0.2, middle - 0.2, terminal.x + 0.2, middle + 0.2)
            spans.setdefault(terminal.net, []).append(terminal.x)
        for net, xs in spans.items():
            low, high = tracks[(number, net)]
            end = trunks[net][1] if net in trunks else max(xs) + 0.2
            canvas.box("met2", min(xs) - 0.2, low, end, high)

    # Trunks
    for net, (x1, x2) in trunks.items():
        levels = [tracks[(number, net)] for number in uses[net]]
        bottom = min(min(low, (low + high) / 2 - 0.3) for low, high in levels)
        top = max(max(high, (low + high) / 2 + 0.3) for low, high in levels)
        canvas.box("met3", x1, bottom, x2, top)
        for low, high in levels:
            middle = (low + high) / 2
            via2(canvas, x1, min(low, middle - 0.2), x2, max(high, middle + 0.2))
    return trunks, tracks, x


def build(canvas, plan, ports):
    """Stack the planned rows upwards from the origin, route them, and label the ports on their trunks."""
    rows, y = [], 0.0
    for planned in plan:
        y += max(item_bottom(item) for items, _ in planned.groups for item in items if item is not None)
        row = place_row(canvas, planned.groups, 0.0, y)
        row.wide = planned.wide
        for item, x, height in planned.overlay:
            found, right, item_top = draw_item(canvas, x, y + height, item)
            row.terminals = [terminal for terminal in row.terminals
                             if not (x - 0.6 < terminal.x < right + 0.6 and terminal.y < item_top)] + found
        rows.append(row)
        y = row.top + channel_height(row) + ROW_GAP
    trunks, tracks, right = route(canvas, rows, ports)
    for net in ports:
        if net in trunks:
            x1, x2 = trunks[net]
            top = max(tracks[key][1] for key in tracks if key[1] == net)
            canvas.label("met3", net, (x1 + x2) / 2, top - 0.1)
    return rows, trunks, right, y


def centred(order):
    """Check that every group of more than one unit in an order shares the centre slot's centroid."""
    middle = (len(order) - 1) / 2
    for letter in set(order) - {"X"}:
        places = [index - middle for index, found in enumerate(order) if found == letter]
        if len(places) > 1 and abs(sum(places)) > 1e-9:
            raise ValueError(f"group {letter} of {order} is off centre")
    return order


def plan():
    """The cell's rows from the bottom: C_T with the MIMs over its top row, resistors, capacitors, unit arrays
    and the other devices."""
    rows = [RowPlan([([mos("nfet", 100, 20, "VSS", "TREF", "VSS", "VSS", fingers)], None)], wide=True)
            for fingers in TCAP_FINGERS]
    rows[-1].overlay = MIM_OVERLAY
    rows.append(RowPlan([([Resistor(CHAIN_LENGTH, "PGD", "PG", CHAIN_SEGMENTS)] + BESIDE_CHAINS[0], None)]))
    rows.append(RowPlan([([Resistor(CHAIN_LENGTH, "PCD", "PC", CHAIN_SEGMENTS)] + BESIDE_CHAINS[1], None)]))
    rows += [RowPlan([(row, None)]) for row in GATE_CAP_ROWS]
    rows.append(RowPlan([(FILTER_ROW, None)]))
    mirror = [mirror_unit(letter) for letter in centred(MIRROR_ORDER)]
    rows.append(RowPlan([([unit[0] for unit in mirror], MIRROR_PITCH), (SHIFT[:11], None)]))
    rows.append(RowPlan([([unit[1] for unit in mirror], MIRROR_PITCH), (SHIFT[11:], None)]))
    replica = [mirror_unit(letter) for letter in centred(REPLICA_ORDER)]
    twins = [twin_unit(letter) for letter in centred(TWIN_ORDER)]
    rows.append(RowPlan([([unit[0] for unit in replica], MIRROR_PITCH), (twins, MIRROR_PITCH), (BUFFER, None),
                         (BYPASS, None)]))
    rows.append(RowPlan([([unit[1] for unit in replica], MIRROR_PITCH), (SWITCHES, None)]))
    return rows


def draw():
    canvas = Canvas(CELL)
    rows, trunks, right, top = build(canvas, plan(), PORTS)
    print(f"placed {len(rows)} rows, {sum(len(row.terminals) for row in rows)} terminals, {len(trunks)} trunks",
          flush=True)

    # Label VDDD on a short piece of met3 beside the trunks, since no device here uses it
    canvas.box("met3", right, top - 4.0, right + 1.0, top - 1.0)
    canvas.label("met3", "VDDD", right + 0.5, top - 2.5)
    canvas.box("boundary", -1.0, -1.0, right + 2.0, top)
    return canvas


if __name__ == "__main__":
    write_cell(CELL, draw)
