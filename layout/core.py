"""Core cell layout"""

from dataclasses import dataclass

from draw import (CONTACTED, RAIL_GAP, Canvas, drains, isolation_rings, rail, ring_contact, sources, span,
                  transistor, via2, via3, via12, write_cell)

CELL = "lacoil_core"

# Core device finger groups
# Each group has its own diffusion and drain rail, so a later group switch connects to its drain alone.
@dataclass
class FingerGroup:
    fingers: int
    drain: str


CORE_GROUPS = [FingerGroup(8, "VDDA")]
CORE_FINGER_WIDTH = 3.0
CORE_LENGTH = 0.15

# Gate resistor, res_generic_po w=4.8 l=1
GATE_RESISTOR_WIDTH = 4.8
GATE_RESISTOR_LENGTH = 1.0

# Divider columns, each 23 units of 30 x 30 um; C1 columns (TANK to SRC) are A, C2 columns (SRC to TREF) are B
DIVIDER_COLUMNS = "BABBABABABABBAB"
DIVIDER_ROWS = 23
MIM_SIDE = 30.0
MIM_ROW_PITCH = 32.0
MIM_COLUMN_PITCH = 34.0

# Contact each MIM top plate through a centred met4 strip, not a full cover.
# Magic takes met4 over a MIM's bottom plate for wiring capacitance, though the top plate shields it, and a full
# cover would add about 80 fF to each 1.82 pF unit.
MIM_CONTACT = 4.0

# Tail unit array, rows from the bottom
# A is the always-on group of 16, B, C, D and E the groups of 8, 4, 2 and 1 on M3 to M0, and X a dummy.
# A ring of 28 dummies surrounds the 4 x 8 core of the array, and one more fills its centre, so that every
# active cell sees the same neighbours on all four sides.
UNIT_MAP = [
    "XXXXXXXXXX",
    "XAAABBAAAX",
    "XBACXDCABX",
    "XBACDECABX",
    "XAAABBAAAX",
    "XXXXXXXXXX",
]
SWITCH = {"A": "VDDA", "B": "M3", "C": "M2", "D": "M1", "E": "M0"}

# Unit cell tracks (met3, x span in the cell) and the device zone
TRACKS = {
    "VSS": (0.4, 1.9), "VDDA": (2.4, 3.0), "M3": (3.5, 4.1), "M2": (4.6, 5.2), "M1": (5.7, 6.3),
    "M0": (6.8, 7.4), "VB_CS": (7.9, 8.5), "VB_CAS": (9.0, 9.6), "SRC": (10.1, 11.1),
}
DEVICE_X = 11.6
UNIT_WIDTH = 31.3
UNIT_HEIGHT = 17.6

# Unit cell rows, bottom of each device's diffusion, with its bar below it
TAP_Y = (0.3, 0.9)
SWITCH_Y = 2.0
SOURCE_Y = 7.3
CASCODE_Y = 12.6
UNIT_FINGER_WIDTH = 4.0

# Buses under the unit array, top to bottom, (height, gap above)
UNIT_BUSES = [("VB_CAS", 1.0), ("VB_CS", 1.0), ("M0", 1.0), ("M1", 1.0), ("M2", 1.0), ("M3", 1.0),
              ("VDDA", 1.0), ("VSS", 2.0)]


# Tail unit cell

def unit_tap(canvas, x, y, tracks=TRACKS):
    """P+ tap stripe across a unit cell's device zone, with met2 over it out to the VSS track."""
    x1, x2 = x + DEVICE_X, x + DEVICE_X + span(8, 2.0)
    y1, y2 = y + TAP_Y[0], y + TAP_Y[1]
    canvas.box("tap", x1, y1, x2, y2)
    canvas.box("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    canvas.cuts("licon", x1 + 0.12, y1 + 0.1, x2 - 0.12, y2 - 0.1)
    canvas.box("li", x1, y1 + 0.04, x2, y2 - 0.04)
    canvas.cuts("mcon", x1 + 0.12, y1 + 0.1, x2 - 0.12, y2 - 0.1)
    canvas.box("met1", x1, y1 + 0.05, x2, y2 - 0.05)
    canvas.cuts("via1", x1 + 0.1, y1 + 0.15, x2 - 0.1, y2 - 0.15)
    left, right = tracks["VSS"]
    canvas.box("met2", x + left, y1, x2, y2)
    via2(canvas, x + left, y1, x + right, y2)


def unit_cell(canvas, x, y, kind, tracks=TRACKS, switch=SWITCH, source_gate="VB_CS", output="SRC"):
    """One tail unit cell at (x, y), wired to the tracks of its kind; returns the tracks it uses.

    The DAC draws its exponent replicas with this function too, with its own tracks and nets.
    """
    active = kind in switch
    gate_nets = [switch[kind], source_gate, "VB_CAS"] if active else ["VSS"] * 3
    output = output if active else "VSS"

    # Tie the substrate along the bottom
    unit_tap(canvas, x, y, tracks)

    # Draw the switch, the current source and the cascode
    switch = transistor(canvas, x + DEVICE_X, y + SWITCH_Y, 2, UNIT_FINGER_WIDTH, 0.15)
    source = transistor(canvas, x + DEVICE_X, y + SOURCE_Y, 8, UNIT_FINGER_WIDTH, 2.0)
    cascode = transistor(canvas, x + DEVICE_X, y + CASCODE_Y, 4, UNIT_FINGER_WIDTH, 0.5, low_vt=True)

    # Rail VSS from the tap over the switch's sources
    middle = UNIT_FINGER_WIDTH / 2 - RAIL_GAP
    upper = UNIT_FINGER_WIDTH / 2 + RAIL_GAP
    rail(canvas, switch, sources(switch), y + TAP_Y[0], y + SWITCH_Y + middle)

    # Join s and m across the bars
    rail(canvas, switch, drains(switch), y + SWITCH_Y + upper, y + SWITCH_Y + UNIT_FINGER_WIDTH - 0.1)
    rail(canvas, source, sources(source), y + SOURCE_Y + 0.1, y + SOURCE_Y + middle)
    canvas.box("met2", switch.x1, y + SWITCH_Y + upper, switch.x2, y + SOURCE_Y + middle)
    rail(canvas, source, drains(source), y + SOURCE_Y + upper, y + SOURCE_Y + UNIT_FINGER_WIDTH - 0.1)
    rail(canvas, cascode, sources(cascode), y + CASCODE_Y + 0.1, y + CASCODE_Y + middle)
    canvas.box("met2", cascode.x1, y + SOURCE_Y + upper, cascode.x2, y + CASCODE_Y + middle)
    rail(canvas, cascode, drains(cascode), y + CASCODE_Y + upper, y + CASCODE_Y + UNIT_FINGER_WIDTH - 0.1)

    # Tie a dummy's s and m to VSS, so that every terminal of its devices is on VSS
    if not active:
        canvas.box("met2", switch.x1, y + SWITCH_Y + middle - 0.1, switch.x2, y + SWITCH_Y + upper + 0.1)
        canvas.box("met2", cascode.x1, y + CASCODE_Y + middle - 0.1, cascode.x2, y + CASCODE_Y + upper + 0.1)

    # Take each rail that leaves the cell to its track
    leaving = [("VSS", SWITCH_Y + 0.2, SWITCH_Y + middle - 0.1),
               (output, CASCODE_Y + upper + 0.1, CASCODE_Y + UNIT_FINGER_WIDTH - 0.3)]
    for net, y1, y2 in leaving:
        left, right = tracks[net]
        canvas.box("met2", x + left, y + y1, x + DEVICE_X + 0.3, y + y2)
        via2(canvas, x + left, y + y1, x + right, y + y2)

    # Take each gate bar to its track
    for device, net in zip((switch, source, cascode), gate_nets):
        left, right = tracks[net]
        _, y1, _, y2 = device.bars["bottom"]
        canvas.box("met1", x + left, y1, device.x1 + CONTACTED, y2)
        via12(canvas, x + left, y1, x + right, y2)
    return {"VSS", output, *gate_nets}


def unit_array(canvas, x, y):
    """The tail unit cells with their column tracks and the buses under them."""
    width, height = len(UNIT_MAP[0]) * UNIT_WIDTH, len(UNIT_MAP) * UNIT_HEIGHT

    # Place the cells and collect each column's tracks
    columns = [set() for _ in UNIT_MAP[0]]
    for row, line in enumerate(UNIT_MAP):
        for column, kind in enumerate(line):
            columns[column] |= unit_cell(canvas, x + column * UNIT_WIDTH, y + row * UNIT_HEIGHT, kind)

    # Tie the substrate above the top row too, since the top cascodes are otherwise too far from a tap
    for column in range(len(UNIT_MAP[0])):
        unit_tap(canvas, x + column * UNIT_WIDTH, y + height)

    # Place the buses under the array
    buses, top = {}, y
    for net, size in UNIT_BUSES:
        top -= 1.0
        buses[net] = (top - size, top)
        canvas.box("met2", x, top - size, x + width, top)
        top -= size

    # Run the tracks down to their buses; SRC leaves upwards instead
    for column, nets in enumerate(columns):
        for net in nets - {"SRC"}:
            left, right = (x + column * UNIT_WIDTH + edge for edge in TRACKS[net])
            low, high = buses[net]
            canvas.box("met3", left, low, right, y + height + (TAP_Y[1] if net == "VSS" else 0.0))
            via2(canvas, left, low, right, high)
    return buses, [column for column, nets in enumerate(columns) if "SRC" in nets], width, height


# Core device

def core_device(canvas, x, y, groups):
    """The core device's finger groups in a row, gate bars at both ends joined on the left; returns its parts."""
    devices, left = [], x
    for group in groups:
        device = transistor(canvas, left, y, group.fingers, CORE_FINGER_WIDTH, CORE_LENGTH, ("bottom", "top"), True)
        devices.append((group, device))
        left = device.x2 + 1.0

    # Join the bars of every group at both ends
    first, last = devices[0][1], devices[-1][1]
    bottom = first.bars["bottom"]
    top = first.bars["top"]
    canvas.box("met1", first.x1 - 1.0, bottom[1], last.x2 - CONTACTED, bottom[3])
    canvas.box("met1", first.x1 - 1.0, top[1], last.x2 - CONTACTED, top[3])
    canvas.box("met1", first.x1 - 1.0, bottom[1], first.x1 - 0.5, top[3])

    # Rail SRC under, each group's drain over
    middle = CORE_FINGER_WIDTH / 2
    source_rail = (y + 0.1, y + middle - RAIL_GAP)
    drain_rail = (y + middle + RAIL_GAP, y + CORE_FINGER_WIDTH - 0.1)
    for group, device in devices:
        rail(canvas, device, sources(device), *source_rail)
        rail(canvas, device, drains(device), *drain_rail)
    return devices, source_rail, drain_rail


def core_block(canvas, x, y):
    """The core device in its p-well on SRC, inside a deep n-well on VDDA, with the gate resistor above."""
    devices, source_rail, drain_rail = core_device(canvas, x, y, CORE_GROUPS)
    right = devices[-1][1].x2
    inner = (x - 2.6, y - 2.4, right + 1.6, y + CORE_FINGER_WIDTH + 2.4)

    # Ring the p-well with SRC taps, then the n-well ring on VDDA over the deep n-well's edge
    well, ring, _ = isolation_rings(canvas, inner)

    # Join the groups' sources, and the drains of those on VDDA, out to the right across both rings
    if any(group.drain != "VDDA" for group, _ in devices):
        raise ValueError("only finger groups with their drains on VDDA are drawn")
    outside = well[2] + ring + 1.0
    canvas.box("met2", x, source_rail[0], outside, source_rail[1])
    canvas.box("met2", x, drain_rail[0], outside, drain_rail[1])
    ring_contact(canvas, inner[2] - 0.6, source_rail[0], inner[2], source_rail[1])
    ring_contact(canvas, well[2] + 0.7, drain_rail[0], well[2] + 1.3, drain_rail[1])

    # Gate resistor above the well, its lower head on the top gate bar
    bar = devices[0][1].bars["top"]
    resistor_x, resistor_y = x, well[3] + ring + 1.5
    x2 = resistor_x + GATE_RESISTOR_WIDTH
    head = 0.7
    body = (resistor_y + head, resistor_y + head + GATE_RESISTOR_LENGTH)
    top = body[1] + head
    canvas.box("poly", resistor_x, resistor_y, x2, top)
    canvas.box("polyres", resistor_x, body[0], x2, body[1])
    for y1, y2 in ((resistor_y + 0.1, body[0] - 0.25), (body[1] + 0.25, top - 0.1)):
        canvas.box("npc", resistor_x - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        canvas.cuts("licon", resistor_x + 0.1, y1, x2 - 0.1, y2)
        canvas.box("li", resistor_x, y1 - 0.05, x2, y2 + 0.05)
        canvas.cuts("mcon", resistor_x + 0.1, y1, x2 - 0.1, y2)
        canvas.box("met1", resistor_x, y1 - 0.05, x2, y2 + 0.05)
    canvas.box("met1", bar[0], bar[1], bar[0] + 1.0, resistor_y + 0.3)

    return {
        "SRC": (outside - 1.0, source_rail[0], outside, source_rail[1]),
        "VDDA": (outside - 1.0, drain_rail[0], outside, drain_rail[1]),
        "TANK": (resistor_x, body[1] + 0.2, x2, top - 0.05),
        "extent": (well[0] - ring, well[1] - ring, outside, top),
    }


# Divider

def divider(canvas, x, y):
    """C1 and C2 as whole columns of MIM units in a mirrored order; returns the buses."""
    height = (DIVIDER_ROWS - 1) * MIM_ROW_PITCH + MIM_SIDE
    top = y + height
    right = x + (len(DIVIDER_COLUMNS) - 1) * MIM_COLUMN_PITCH + MIM_SIDE

    # Draw each column: a met3 bottom plate under its units, and a met4 top plate over them
    for index, kind in enumerate(DIVIDER_COLUMNS):
        left = x + index * MIM_COLUMN_PITCH
        end = left + MIM_SIDE
        strip = (left + end - MIM_CONTACT) / 2, (left + end + MIM_CONTACT) / 2
        if kind == "A":
            canvas.box("met3", left - 0.5, y - 8.0, end + 0.5, top + 0.5)
            canvas.box("met4", strip[0], y - 14.0, strip[1], top - 0.2)
        else:
            canvas.box("met3", left - 0.5, y - 0.5, end + 0.5, top + 8.0)
            canvas.box("met4", strip[0], y + 0.2, strip[1], top + 14.0)
        for row in range(DIVIDER_ROWS):
            bottom = y + row * MIM_ROW_PITCH
            canvas.box("capm", left, bottom, end, bottom + MIM_SIDE)
            canvas.cuts("via3", strip[0] + 0.1, bottom + 0.3, strip[1] - 0.1, bottom + MIM_SIDE - 0.3, pitch=0.8)

    # Join the plates: C1 tops (TANK) and C1 bottoms (SRC) below, C2 tops (SRC) and C2 bottoms (TREF) above
    first = x + DIVIDER_COLUMNS.index("A") * MIM_COLUMN_PITCH
    last = x + DIVIDER_COLUMNS.rindex("A") * MIM_COLUMN_PITCH + MIM_SIDE
    buses = {
        "SRC": (x - 8.0, y - 8.0, right + 8.0, y - 4.0),
        "TANK": (first, y - 14.0, last, y - 10.0),
        "TREF": (x - 0.5, top + 4.0, right + 0.5, top + 8.0),
    }
    canvas.box("met3", *buses["SRC"])
    canvas.box("met4", *buses["TANK"])
    canvas.box("met3", *buses["TREF"])
    canvas.box("met4", x - 8.0, top + 10.0, right + 8.0, top + 14.0)

    # Bring C2's tops down both sides to the SRC bus
    for strap in (x - 8.0, right + 4.0):
        canvas.box("met4", strap, y - 8.0, strap + 4.0, top + 14.0)
        via3(canvas, strap, y - 8.0, strap + 4.0, y - 4.0)
    return buses, (x - 8.0, y - 14.0, right + 8.0, top + 14.0)


# Cell

def draw():
    canvas = Canvas(CELL)

    # Place the unit array at the origin, the core block to its right and the divider above both
    buses, source_columns, array_width, array_height = unit_array(canvas, 0.0, 0.0)
    core = core_block(canvas, array_width + 30.0, 30.0)
    divider_y = array_height + 20.0
    divider_buses, divider_extent = divider(canvas, 8.0, divider_y)
    source_bus = divider_buses["SRC"]

    # Run SRC up from the unit array's columns to the divider
    for column in source_columns:
        left, right = (column * UNIT_WIDTH + edge for edge in TRACKS["SRC"])
        canvas.box("met3", left, 0.0, right, source_bus[3])

    # Run SRC up from the core device
    x1, y1, x2, y2 = core["SRC"]
    canvas.box("met3", x1, y1, x2, source_bus[3])
    via2(canvas, x1, y1, x2, y2)

    # Run VDDA down from the core device to its bus
    x1, y1, x2, y2 = core["VDDA"]
    low, high = buses["VDDA"]
    canvas.box("met2", x2, y1, x2 + 2.5, y2)
    canvas.box("met2", 0.0, low, x2 + 2.5, high)
    canvas.box("met3", x2 + 1.5, low, x2 + 2.5, y2)
    via2(canvas, x2 + 1.5, y1, x2 + 2.5, y2)
    via2(canvas, x2 + 1.5, low, x2 + 2.5, high)

    # Stack TANK from the gate resistor's upper head to the divider's TANK bus
    x1, y1, x2, y2 = core["TANK"]
    via12(canvas, x1, y1, x2, y2)
    canvas.box("met3", x1, y1, x2, y2)
    tank_bus = divider_buses["TANK"]
    canvas.box("met4", x1, y1, x2, tank_bus[3])
    via3(canvas, x1, y1, x2, y2)

    # Label the ports
    canvas.label("met4", "TANK", (x1 + x2) / 2, tank_bus[1] + 2.0)
    canvas.label("met3", "SRC", source_bus[0] + 2.0, (source_bus[1] + source_bus[3]) / 2)
    tref = divider_buses["TREF"]
    canvas.label("met3", "TREF", tref[0] + 2.0, (tref[1] + tref[3]) / 2)
    for net, (low, high) in buses.items():
        canvas.label("met2", net, 0.5, (low + high) / 2)

    # Mark the cell's outline
    bottom = min(low for low, _ in buses.values())
    canvas.box("boundary", divider_extent[0], bottom, divider_extent[2], divider_extent[3])
    return canvas


if __name__ == "__main__":
    write_cell(CELL, draw)
