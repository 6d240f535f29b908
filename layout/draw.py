"""Shared drawing functions"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "hvtp": (78, 44), "hvi": (75, 20), "hvntm": (125, 20), "rpm": (86, 20), "urpm": (79, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "boundary": (235, 4),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Cuts, size and space
CUTS = {
    "licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17),
    "via2": (0.2, 0.2), "via3": (0.2, 0.2),
}

# Transistor pitch parts
CONTACTED = 0.34
BAR_GAP = 0.3
BAR = 0.5
ENDCAP = 0.13
RAIL_GAP = 0.15

def nm(value):
    return int(round(value * 200)) * 5


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.indexes = {}

    def layer(self, name):
        if name not in self.indexes:
            number, datatype = LAYERS.get(name) or LABELS[name.removesuffix(".label")]
            self.indexes[name] = self.layout.layer(number, datatype)
        return self.indexes[name]

    def box(self, layer, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"empty {layer} box {x1}, {y1}, {x2}, {y2}")
        self.cell.shapes(self.layer(layer)).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layer(metal + ".label")).insert(db.Text(text, nm(x), nm(y)))

    def cuts(self, layer, x1, y1, x2, y2, pitch=None):
        """Fill a box with a centred grid of cuts; the box is where the cuts may lie."""
        size, space = CUTS[layer]
        step = pitch or size + space
        columns = math.floor((x2 - x1 - size) / step + 1e-6) + 1
        rows = math.floor((y2 - y1 - size) / step + 1e-6) + 1
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {layer} in {x1}, {y1}, {x2}, {y2}")
        left = (x1 + x2 - (columns - 1) * step - size) / 2
        bottom = (y1 + y2 - (rows - 1) * step - size) / 2
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * step, bottom + j * step
                self.box(layer, x, y, x + size, y + size)

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


@dataclass
class Transistor:
    x1: float
    x2: float
    y1: float
    y2: float
    centres: list
    bars: dict


def span(fingers, length):
    """Width of a device's diffusion."""
    return (fingers + 1) * CONTACTED + fingers * length


def contact_strip(canvas, x_centre, y1, y2):
    """Licon, li, mcon and met1 up one source or drain."""
    half = 0.085
    canvas.cuts("licon", x_centre - half, y1 + 0.12, x_centre + half, y2 - 0.12)
    canvas.box("li", x_centre - half, y1 + 0.04, x_centre + half, y2 - 0.04)
    canvas.cuts("mcon", x_centre - half, y1 + 0.12, x_centre + half, y2 - 0.12)
    canvas.box("met1", x_centre - 0.13, y1 + 0.06, x_centre + 0.13, y2 - 0.06)


def gate_bar(canvas, x1, x2, y1):
    """Poly bar with licon, li, mcon and met1 over it."""
    y2 = y1 + BAR
    canvas.box("poly", x1, y1, x2, y2)
    canvas.box("npc", x1 - 0.1, y1, x2 + 0.1, y2)
    canvas.cuts("licon", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
    canvas.box("li", x1, y1, x2, y2)
    canvas.cuts("mcon", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
    canvas.box("met1", x1, y1, x2, y2)


def transistor(canvas, x, y, fingers, width, length, bars=("bottom",), low_vt=False, polarity="n", high_vt=False):
    """A device with vertical fingers; even strips are sources, odd strips drains.

    A p-channel device needs an n-well around it that encloses its diffusion by at least 0.18 um, which the
    caller draws, since neighbouring devices share one.
    """
    if polarity not in ("n", "p") or (high_vt and (low_vt or polarity != "p")):
        raise ValueError(f"no {polarity}-channel device with low_vt={low_vt}, high_vt={high_vt}")
    x2 = x + span(fingers, length)
    y2 = y + width
    canvas.box("diff", x, y, x2, y2)
    canvas.box("nsdm" if polarity == "n" else "psdm", x - 0.125, y - 0.125, x2 + 0.125, y2 + 0.125)
    if low_vt:
        canvas.box("lvtn", x - 0.18, y - 0.18, x2 + 0.18, y2 + 0.18)
    if high_vt:
        canvas.box("hvtp", x - 0.18, y - 0.18, x2 + 0.18, y2 + 0.18)

    # Draw the gates out to their bars
    low = y - BAR_GAP - BAR if "bottom" in bars else y - ENDCAP
    high = y2 + BAR_GAP + BAR if "top" in bars else y2 + ENDCAP
    gates = [x + CONTACTED + i * (CONTACTED + length) for i in range(fingers)]
    for gate in gates:
        canvas.box("poly", gate, low, gate + length, high)
    found = {}
    if "bottom" in bars:
        gate_bar(canvas, gates[0], gates[-1] + length, y - BAR_GAP - BAR)
        found["bottom"] = (gates[0], y - BAR_GAP - BAR, gates[-1] + length, y - BAR_GAP)
    if "top" in bars:
        gate_bar(canvas, gates[0], gates[-1] + length, y2 + BAR_GAP)
        found["top"] = (gates[0], y2 + BAR_GAP, gates[-1] + length, y2 + BAR_GAP + BAR)

    # Contact every source and drain
    centres = [x + CONTACTED / 2 + i * (CONTACTED + length) for i in range(fingers + 1)]
    for centre in centres:
        contact_strip(canvas, centre, y, y2)
    return Transistor(x, x2, y, y2, centres, found)


def rail(canvas, device, strips, y1, y2):
    """Met2 rail over a device, tied to the given strips by via1."""
    canvas.box("met2", device.x1, y1, device.x2, y2)
    low, high = max(y1, device.y1) + 0.1, min(y2, device.y2) - 0.1
    for index in strips:
        centre = device.centres[index]
        canvas.cuts("via1", centre - 0.075, low, centre + 0.075, high)


def sources(device):
    return range(0, len(device.centres), 2)


def drains(device):
    return range(1, len(device.centres), 2)


def via12(canvas, x1, y1, x2, y2):
    """Met1 to met3 in one box."""
    canvas.box("met2", x1, y1, x2, y2)
    canvas.cuts("via1", x1 + 0.06, y1 + 0.09, x2 - 0.06, y2 - 0.09)
    canvas.cuts("via2", x1 + 0.09, y1 + 0.09, x2 - 0.09, y2 - 0.09)


def via2(canvas, x1, y1, x2, y2):
    canvas.cuts("via2", x1 + 0.09, y1 + 0.09, x2 - 0.09, y2 - 0.09)


def via3(canvas, x1, y1, x2, y2):
    canvas.cuts("via3", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)


def tap_ring(canvas, x1, y1, x2, y2, kind):
    """Tap ring of 0.6 um with licon and li; p+ in the p-well, n+ in the n-well."""
    width = 0.6
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2), (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]
    implant = "psdm" if kind == "p" else "nsdm"
    canvas.box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y1 + width + 0.125)
    canvas.box(implant, x1 - 0.125, y2 - width - 0.125, x2 + 0.125, y2 + 0.125)
    canvas.box(implant, x1 - 0.125, y1 - 0.125, x1 + width + 0.125, y2 + 0.125)
    canvas.box(implant, x2 - width - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    for sx1, sy1, sx2, sy2 in sides:
        canvas.box("tap", sx1, sy1, sx2, sy2)
        canvas.box("li", sx1, sy1, sx2, sy2)
    for sx1, sy1, sx2, sy2 in sides[:2]:
        canvas.cuts("licon", sx1 + 0.3, sy1 + 0.2, sx2 - 0.3, sy2 - 0.2)
    for sx1, sy1, sx2, sy2 in sides[2:]:
        canvas.cuts("licon", sx1 + 0.2, sy1 + 0.9, sx2 - 0.2, sy2 - 0.9)


def isolation_rings(canvas, inner):
    """P-well tap ring on inner, then the n-well ring on VDDA over a deep n-well's edge and its n+ tap ring.

    Returns the n-well ring's inner edge, its width and the outer tap ring.
    """
    tap_ring(canvas, *inner, "p")
    well = (inner[0] - 1.6, inner[1] - 1.6, inner[2] + 1.6, inner[3] + 1.6)
    ring = 2.0
    canvas.box("nwell", well[0] - ring, well[1] - ring, well[2] + ring, well[1])
    canvas.box("nwell", well[0] - ring, well[3], well[2] + ring, well[3] + ring)
    canvas.box("nwell", well[0] - ring, well[1], well[0], well[3])
    canvas.box("nwell", well[2], well[1], well[2] + ring, well[3])
    canvas.box("dnwell", well[0] - ring + 0.5, well[1] - ring + 0.5, well[2] + ring - 0.5, well[3] + ring - 0.5)
    outer = (well[0] - 1.3, well[1] - 1.3, well[2] + 1.3, well[3] + 1.3)
    tap_ring(canvas, *outer, "n")
    return well, ring, outer


def ring_contact(canvas, x1, y1, x2, y2):
    """Li of a ring up to a met2 rail that crosses it."""
    canvas.cuts("mcon", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
    canvas.box("met1", x1 + 0.02, y1, x2 - 0.02, y2)
    canvas.cuts("via1", x1 + 0.1, y1 + 0.15, x2 - 0.1, y2 - 0.15)


def single_transistor(canvas, x, y, width, length, polarity="n", low_vt=False):
    """One finger too short for a gate bar of its own, with a poly pad under its diffusion instead."""
    device = transistor(canvas, x, y, 1, width, length, bars=(), low_vt=low_vt, polarity=polarity)
    centre = x + CONTACTED + length / 2
    pad = (centre - 0.25, y - BAR_GAP - BAR, centre + 0.25, y - BAR_GAP)
    canvas.box("poly", x + CONTACTED, pad[3] - 0.05, x + CONTACTED + length, y)
    gate_bar(canvas, pad[0], pad[2], pad[1])
    device.bars["bottom"] = pad
    return device


def thick_oxide(canvas, device, margin=0.5):
    """HVI around a 5 V device and its bars, HVNTM around its n+ diffusion."""
    low = min([device.y1] + [bar[1] for bar in device.bars.values()])
    high = max([device.y2] + [bar[3] for bar in device.bars.values()])
    canvas.box("hvi", device.x1 - margin, low - margin, device.x2 + margin, high + margin)
    canvas.box("hvntm", device.x1 - 0.185, device.y1 - 0.185, device.x2 + 0.185, device.y2 + 0.185)


def tap_stripe(canvas, x1, y1, x2, y2, kind="p"):
    """Tap with licon, li, mcon and met1 over it; p+ on the substrate, n+ in an n-well."""
    canvas.box("tap", x1, y1, x2, y2)
    canvas.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    canvas.cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    canvas.box("li", x1, y1 + 0.04, x2, y2 - 0.04)
    canvas.cuts("mcon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    canvas.box("met1", x1, y1 + 0.05, x2, y2 - 0.05)


def poly_resistor(canvas, x, y, length, width=0.35):
    """A horizontal res_high_po segment from x; returns the li of its two heads.

    Magic extracts the length of the 66/13 marker, so the marker is drawn at the segment's length. Each head
    holds the kit's 0.19 x 2.0 um contact and extends the poly 2.08 um past the marker.
    """
    head = 2.08
    x2 = x + head + length + head
    y2 = y + width
    canvas.box("poly", x, y, x2, y2)
    canvas.box("polyres", x + head, y, x2 - head, y2)
    heads = []
    for left, right in ((x + 0.08, x + head), (x2 - head, x2 - 0.08)):
        canvas.box("licon", left, y + (width - 0.19) / 2, right, y + (width + 0.19) / 2)
        canvas.box("li", left - 0.08, y, right + 0.08, y2)
        canvas.cuts("mcon", left + 0.05, y + 0.09, right - 0.05, y2 - 0.09)
        canvas.box("met1", left - 0.03, y - 0.03, right + 0.03, y2 + 0.03)
        heads.append((left - 0.08, y, right + 0.08, y2))
    return heads


def resistor_implants(canvas, x1, y1, x2, y2):
    """RPM, PSDM and NPC over the poly of a group of resistor segments."""
    canvas.box("rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    canvas.box("psdm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    canvas.box("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)


def mim(canvas, x, y, side, strip, margins):
    """A cap_mim_m3_1 with its met3 bottom plate and a centred met4 contact strip; returns the strip.

    Margins are the bottom plate's extents past the top plate (left, bottom, right, top), at least 0.14 um.
    """
    x2, y2 = x + side, y + side
    canvas.box("capm", x, y, x2, y2)
    plate = (x - margins[0], y - margins[1], x2 + margins[2], y2 + margins[3])
    canvas.box("met3", *plate)
    middle = (x + x2) / 2
    contact = (middle - strip / 2, y + 0.2, middle + strip / 2, y2 - 0.2)
    canvas.box("met4", *contact)
    canvas.cuts("via3", contact[0] + 0.1, contact[1] + 0.1, contact[2] - 0.1, contact[3] - 0.1, pitch=0.8)
    return contact


def write_cell(cell, draw):
    """Draw a cell and write it to the GDS file named on the command line."""
    target = Path(sys.argv[1] if len(sys.argv) > 1 else f"build/layout/{cell}.gds")
    print(f"drawing {cell}", flush=True)
    canvas = draw()
    canvas.write(target)
    box = canvas.cell.bbox()
    print(f"wrote {target}: {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um", flush=True)
