"""DAC cell layout"""

from dataclasses import dataclass, field

from core import TAP_Y, UNIT_FINGER_WIDTH, UNIT_HEIGHT, UNIT_WIDTH, unit_cell, unit_tap
from draw import Canvas, rail, single_transistor, span, tap_stripe, transistor, via2, via12, write_cell

CELL = "lacoil_dac"

# Replica cell tracks (met3, x span in the cell); the cascode's drain shares the IB_DAC track with the source's gate
# The replicas are the core's tail unit cells, drawn by its own function at its pitch and rows.
TRACKS = {
    "VSS": (0.4, 1.9), "ENA": (2.4, 3.0), "SEL2": (3.5, 4.1), "SEL4": (4.6, 5.2), "SEL8": (5.7, 6.3),
    "IB_DAC": (7.9, 8.5), "VB_CAS": (9.0, 9.6),
}

# Replica array, rows from the bottom
# A is the replica on ENA, B the one on SEL2, C the pair on SEL4, D the four on SEL8, X a dummy. The groups
# share one centroid, and a ring of 16 dummies gives every replica neighbours on all four sides.
REPLICA_MAP = [
    "XXXXXX",
    "XDBCDX",
    "XDCADX",
    "XXXXXX",
]
SWITCH = {"A": "ENA", "B": "SEL2", "C": "SEL4", "D": "SEL8"}

# Channel tracks, met2, from the bottom up
TRACK = 0.5
TRACK_PITCH = 1.0
UPPER = ["r8", "n2", "cbs", "cbd", "cbo", "VB_CS", "ENA_B", "VDDA", "VSS", "ENA", "SEL2", "SEL4", "SEL8", "IB_DAC",
         "VB_CAS"]
LOWER = ["cbo", "cbd", "VB_CS", "E1", "E0", "ENA_B", "ENA"]
ARRAY_BUSES = ["VSS", "ENA", "SEL2", "SEL4", "SEL8", "IB_DAC", "VB_CAS"]
PORTS_UPPER = ["IB_DAC", "ENA", "VB_CAS", "VDDA", "VSS"]
PORTS_LOWER = ["E0", "E1", "VB_CS"]

# Nets that pass between the channels on met3, at x inside the first column's device zone
LINKS = {"ENA": 13.0, "ENA_B": 14.5, "VB_CS": 16.0, "cbd": 17.5, "cbo": 19.0}

# Filter resistors, res_high_po of 0.35 um, body as the schematic's l
RESISTOR_WIDTH = 0.35
RESISTOR_LENGTH = 10.5
RESISTOR_HEAD = 2.08
RESISTORS = [("IB_DAC", "VB_CS", 3.0), ("VB_CAS", "cbo", 6.0)]

# Bypass capacitors, nfet_01v8_lvt of 10 fingers of 20 x 10 um
BYPASS_FINGERS = 10
BYPASS_WIDTH = 20.0
BYPASS_LENGTH = 10.0
BYPASS_PITCH = 23.0
BYPASS_ROWS = 5
BYPASS_COLUMNS = [("VB_CS", 0.0), ("VB_CAS", 110.0)]


# Logic and bias devices in one row, left to right, with "tap" for a tap stripe
# Each device lists its strips' nets from the left, a source first.
@dataclass
class Device:
    name: str
    strips: list
    gate: str
    width: float
    length: float = 0.15
    polarity: str = "n"
    low_vt: bool = False


NMOS_ROW = [
    Device("Mcb_sw", ["VSS", "cbs"], "ENA", 4.0),
    Device("Mcb_cs", ["cbs", "cbd", "cbs", "cbd", "cbs"], "VB_CS", 4.0, 2.0),
    Device("Mcb_d", ["VSS", "cbo"], "cbo", 1.0, 0.5, low_vt=True),
    Device("Moff_ib", ["VSS", "IB_DAC"], "ENA_B", 1.0),
    Device("Moff_cs", ["VSS", "VB_CS"], "ENA_B", 1.0),
    Device("Moff_cas", ["VSS", "VB_CAS"], "ENA_B", 1.0),
    Device("Moff_cb", ["VSS", "cbo"], "ENA_B", 1.0),
    "tap",
    Device("Men_n", ["VSS", "ENA_B"], "ENA", 0.42),
    Device("Mi4_n", ["VSS", "SEL4"], "E1", 0.42),
    Device("Mn2_na", ["n2", "SEL2"], "E0", 0.84),
    Device("Mn2_nb", ["VSS", "n2"], "E1", 0.84),
    Device("Mr8_na", ["VSS", "SEL8"], "E0", 0.42),
    Device("Mr8_nb", ["VSS", "SEL8"], "E1", 0.42),
]
PMOS_ROW = [
    Device("Men_p", ["VDDA", "ENA_B"], "ENA", 0.84, polarity="p"),
    Device("Mi4_p", ["VDDA", "SEL4"], "E1", 0.84, polarity="p"),
    Device("Mn2_pa", ["VDDA", "SEL2"], "E0", 0.84, polarity="p"),
    Device("Mn2_pb", ["VDDA", "SEL2"], "E1", 0.84, polarity="p"),
    Device("Mr8_pa", ["VDDA", "r8"], "E0", 1.68, polarity="p"),
    Device("Mr8_pb", ["r8", "SEL8"], "E1", 1.68, polarity="p"),
    Device("Moff_pm", ["VDDA", "cbd"], "ENA", 1.0, polarity="p"),
    "tap",
    Device("Mcb_pd", ["VDDA", "cbd", "VDDA"], "cbd", 4.0, 1.0, polarity="p"),
    Device("Mcb_pm", ["VDDA", "cbo", "VDDA"], "cbd", 4.0, 1.0, polarity="p"),
]
ROW_GAP = 0.8
ROW_TAP_HEIGHT = 2.0
ROW_X = 9.0

# Devices and taps

def resistor(canvas, x, y):
    """A res_high_po of RESISTOR_WIDTH centred on x from y up; returns the bottom and top heads' met1."""
    half = RESISTOR_WIDTH / 2
    top = y + 2 * RESISTOR_HEAD + RESISTOR_LENGTH
    body = (y + RESISTOR_HEAD, top - RESISTOR_HEAD)
    canvas.box("poly", x - half, y, x + half, top)
    canvas.box("polyres", x - half, body[0], x + half, body[1])
    canvas.box("psdm", x - half - 0.11, y - 0.11, x + half + 0.11, top + 0.11)
    canvas.box("npc", x - half - 0.095, y - 0.095, x + half + 0.095, top + 0.095)
    canvas.box("rpm", x - half - 0.46, y - 0.2, x + half + 0.46, top + 0.2)

    # Contact each head with one long licon, as the kit's own resistor cells do
    heads = []
    for low, high in ((body[0] - 2.0, body[0]), (body[1], body[1] + 2.0)):
        canvas.box("licon", x - 0.095, low, x + 0.095, high)
        canvas.box("li", x - half, low - 0.08, x + half, high + 0.08)
        canvas.cuts("mcon", x - 0.085, low, x + 0.085, high, pitch=0.36)
        head = (x - 0.125, low - 0.055, x + 0.125, high + 0.05)
        canvas.box("met1", *head)
        heads.append(head)
    return heads


# Channels

@dataclass
class Channel:
    """Met2 tracks, one a net, each drawn from its leftmost to its rightmost connection."""
    nets: list
    bottom: float
    reach: dict = field(default_factory=dict)

    def track(self, net):
        index = self.nets.index(net)
        low = self.bottom + index * TRACK_PITCH
        return low, low + TRACK

    def top(self):
        return self.bottom + (len(self.nets) - 1) * TRACK_PITCH + TRACK

    def extend(self, net, *xs):
        low, high = self.reach.get(net, (min(xs), max(xs)))
        self.reach[net] = (min(low, *xs), max(high, *xs))

    def stub(self, canvas, net, x, y):
        """Met1 from a terminal at (x, y) to the net's track, with via1 there."""
        low, high = self.track(net)
        canvas.box("met1", x - 0.13, min(y, low), x + 0.13, max(y, high))
        canvas.cuts("via1", x - 0.075, low + 0.1, x + 0.075, high - 0.1)
        self.extend(net, x - 0.5, x + 0.5)

    def land(self, canvas, net, x1, x2):
        """Via2 from a met3 line between x1 and x2 onto the net's track."""
        low, high = self.track(net)
        via2(canvas, x1, low, x2, high)
        self.extend(net, x1 - 0.2, x2 + 0.2)

    def draw(self, canvas):
        for net, (x1, x2) in self.reach.items():
            low, high = self.track(net)
            canvas.box("met2", x1, low, x2, high)


# Replica array

def replica_array(canvas, x, y, channel):
    """The replicas and their dummies, with each column's tracks run down to the channel's buses."""
    width, height = len(REPLICA_MAP[0]) * UNIT_WIDTH, len(REPLICA_MAP) * UNIT_HEIGHT
    columns = [set() for _ in REPLICA_MAP[0]]
    for row, line in enumerate(REPLICA_MAP):
        for column, kind in enumerate(line):
            columns[column] |= unit_cell(canvas, x + column * UNIT_WIDTH, y + row * UNIT_HEIGHT, kind,
                                         TRACKS, SWITCH, "IB_DAC", "IB_DAC")

    # Tie the substrate above the top row too
    for column in range(len(REPLICA_MAP[0])):
        unit_tap(canvas, x + column * UNIT_WIDTH, y + height, TRACKS)

    # Run the tracks down to their buses
    for net in ARRAY_BUSES:
        channel.extend(net, x, x + width)
    for column, nets in enumerate(columns):
        for net in nets:
            left, right = (x + column * UNIT_WIDTH + edge for edge in TRACKS[net])
            low, _ = channel.track(net)
            canvas.box("met3", left, low, right, y + height + (TAP_Y[1] if net == "VSS" else 0.0))
            channel.land(canvas, net, left, right)
    return width, height + TAP_Y[1]


# Logic and bias row

def row_device(canvas, x, y, device, upper, lower):
    """One device of the row, its strips wired up to the upper channel and its gate down to the lower one."""
    fingers = len(device.strips) - 1
    if fingers == 1 and device.length < 0.37:
        drawn = single_transistor(canvas, x, y, device.width, device.length, device.polarity, device.low_vt)
    else:
        drawn = transistor(canvas, x, y, fingers, device.width, device.length, low_vt=device.low_vt,
                           polarity=device.polarity)
    for centre, net in zip(drawn.centres, device.strips):
        upper.stub(canvas, net, centre, y + 0.06)
    x1, y1, x2, _ = drawn.bars["bottom"]
    lower.stub(canvas, device.gate, (x1 + x2) / 2, y1 + 0.05)
    return drawn.x2


def row_tap(canvas, x, y, net, kind, upper):
    tap_stripe(canvas, x, y, x + 0.6, y + ROW_TAP_HEIGHT, kind)
    upper.stub(canvas, net, x + 0.3, y + 0.1)
    return x + 0.6


def device_group(canvas, x, y, devices, tap_net, tap_kind, upper, lower):
    """Devices left to right between taps; returns the right edge of the closing tap."""
    x = row_tap(canvas, x, y, tap_net, tap_kind, upper) + ROW_GAP
    for device in devices:
        if device == "tap":
            x = row_tap(canvas, x, y, tap_net, tap_kind, upper) + ROW_GAP
        else:
            x = row_device(canvas, x, y, device, upper, lower) + ROW_GAP
    return row_tap(canvas, x, y, tap_net, tap_kind, upper)


def device_row(canvas, y, upper, lower):
    """The NMOS devices between substrate taps, then the PMOS devices in their n-well between n-taps."""
    x = device_group(canvas, ROW_X, y, NMOS_ROW, "VSS", "p", upper, lower)

    # Keep the n-well 1.5 um clear of the last p+ tap
    well_left = x + 1.5
    x = device_group(canvas, well_left + 0.6, y, PMOS_ROW, "VDDA", "n", upper, lower)
    height = max(device.width for device in PMOS_ROW if device != "tap")
    canvas.box("nwell", well_left, y - 0.6, x + 0.6, y + height + 0.6)
    return x + 0.6


def filter_resistors(canvas, y, upper, lower):
    for top_net, bottom_net, x in RESISTORS:
        bottom, top = resistor(canvas, x, y)
        lower.stub(canvas, bottom_net, x, bottom[1] + 0.1)
        upper.stub(canvas, top_net, x, top[3] - 0.1)


# Bypass capacitors

def bypass_column(canvas, x, y, line, lower, upper):
    """BYPASS_ROWS capacitors over tap stripes; the gates go left to the line's spine, the rest right to VSS."""
    device_span = span(BYPASS_FINGERS, BYPASS_LENGTH)
    spine = (x - 2.0, x - 1.4)
    ground = (x + device_span + 0.8, x + device_span + 1.4)
    for row in range(BYPASS_ROWS + 1):
        bottom = y + row * BYPASS_PITCH

        # Tie the substrate under each capacitor and over the top one
        tap_stripe(canvas, x, bottom, x + device_span, bottom + 0.6)
        canvas.cuts("via1", x + 0.1, bottom + 0.15, x + device_span - 0.1, bottom + 0.45)
        canvas.box("met2", x, bottom, ground[1], bottom + 0.6)
        via2(canvas, ground[0], bottom, ground[1], bottom + 0.6)
        if row == BYPASS_ROWS:
            break

        # Draw the capacitor with its sources and drains on VSS
        device = transistor(canvas, x, bottom + 2.0, BYPASS_FINGERS, BYPASS_WIDTH, BYPASS_LENGTH, low_vt=True)
        top = device.y2
        rail(canvas, device, range(BYPASS_FINGERS + 1), top - 2.1, top - 0.1)
        canvas.box("met2", device.x2, top - 2.1, ground[1], top - 0.1)
        via2(canvas, ground[0], top - 2.1, ground[1], top - 0.1)
        x1, y1, _, y2 = device.bars["bottom"]
        canvas.box("met1", spine[0], y1, x1 + 0.5, y2)
        via12(canvas, spine[0], y1, spine[1], y2)

    # Run the spines up to their channels
    channel = lower if line in lower.nets else upper
    low, _ = channel.track(line)
    canvas.box("met3", spine[0], y + 1.0, spine[1], low + TRACK)
    channel.land(canvas, line, *spine)
    low, _ = upper.track("VSS")
    canvas.box("met3", ground[0], y, ground[1], low + TRACK)
    upper.land(canvas, "VSS", *ground)
    return ground[1]


# Cell

def draw():
    canvas = Canvas(CELL)

    # Stack the capacitors, the lower channel, the row, the upper channel and the replica array
    lower = Channel(LOWER, BYPASS_ROWS * BYPASS_PITCH + 2.0)
    row_y = lower.top() + 2.0
    upper = Channel(UPPER, row_y + UNIT_FINGER_WIDTH + 1.5)
    array_y = upper.top() + 1.0

    right = max(bypass_column(canvas, x, 0.0, line, lower, upper) for line, x in BYPASS_COLUMNS)
    filter_resistors(canvas, row_y - 1.0, upper, lower)
    device_row(canvas, row_y, upper, lower)
    array_width, array_height = replica_array(canvas, 0.0, array_y, upper)

    # Pass nets between the channels
    for net, x in LINKS.items():
        canvas.box("met3", x, lower.track(net)[0], x + 0.6, upper.track(net)[1])
        lower.land(canvas, net, x, x + 0.6)
        upper.land(canvas, net, x, x + 0.6)

    # Start each port's track at the cell's left edge and label it there
    left = -2.5
    for channel, ports in ((upper, PORTS_UPPER), (lower, PORTS_LOWER)):
        for net in ports:
            channel.extend(net, left)
            low, high = channel.track(net)
            canvas.label("met2", net, left + 0.3, (low + high) / 2)
        channel.draw(canvas)

    # Mark the cell's outline
    canvas.box("boundary", left, 0.0, max(right, array_width), array_y + array_height)
    return canvas


if __name__ == "__main__":
    write_cell(CELL, draw)
