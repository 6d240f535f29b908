"""Clamp cell layout"""

from draw import (CONTACTED, RAIL_GAP, Canvas, drains, gate_bar, mim, poly_resistor, rail, resistor_implants,
                  ring_contact, sources, tap_ring, thick_oxide, transistor, via3, via12, write_cell)

CELL = "lacoil_clamp"

# Matched row, replica and clamp from the same 5 um fingers
FINGER_WIDTH = 5.0
FINGER_LENGTH = 0.15
REPLICA_FINGERS = 2
CLAMP_FINGERS = 40
ROW_Y = 3.0

# Release switches and the power-down pull-down
TANK_SWITCH_FINGERS = 4
TANK_SWITCH_LENGTH = 0.5
PULL_DOWN_WIDTH = 0.5
PULL_DOWN_LENGTH = 0.5

# Onset resistor, res_high_po w=0.35 l=150 in series segments
# Four segments of 37.5 um span the gate hold's width. Each segment adds about 0.9 kOhm of contact head to the
# 138 kOhm body, so the extracted onset lies about 2 % above the schematic's.
RESISTOR_WIDTH = 0.35
RESISTOR_SEGMENTS = 4
RESISTOR_LENGTH = 150.0
RESISTOR_PITCH = 1.0

# Gate hold, one cap_mim_m3_1 of 40 x 40 um
MIM_SIDE = 40.0
MIM_CONTACT = 4.0

# Substrate ring, whose right edge is the cell's
RING = (0.0, 0.0, 44.4, 15.2)


# Cell

def matched_row(canvas, x):
    """Replica and clamp side by side, gates on one bottom bar; returns the devices."""
    replica = transistor(canvas, x, ROW_Y, REPLICA_FINGERS, FINGER_WIDTH, FINGER_LENGTH)
    clamp = transistor(canvas, replica.x2 + 0.6, ROW_Y, CLAMP_FINGERS, FINGER_WIDTH, FINGER_LENGTH)

    # Fill the implant between them, narrower than its own spacing
    canvas.box("nsdm", replica.x2, ROW_Y - 0.125, clamp.x1, ROW_Y + FINGER_WIDTH + 0.125)

    # Tie the replica's drain down to its bar
    centre = replica.centres[1]
    canvas.box("met1", centre - 0.13, replica.bars["bottom"][3], centre + 0.13, ROW_Y + 0.06)
    return replica, clamp


def draw():
    canvas = Canvas(CELL)
    middle = FINGER_WIDTH / 2
    lower = (ROW_Y + 0.1, ROW_Y + middle - RAIL_GAP)
    upper = (ROW_Y + middle + RAIL_GAP, ROW_Y + FINGER_WIDTH - 0.1)
    top_bar = (ROW_Y + FINGER_WIDTH + 0.3, ROW_Y + FINGER_WIDTH + 0.8)
    right_edge = RING[2]

    # Tie the substrate around the devices
    tap_ring(canvas, *RING, "p")

    # Draw the pull-down with its bar on the ENA_B bus
    pull_down = transistor(canvas, 1.5, top_bar[0] - 0.3 - PULL_DOWN_WIDTH, 1, PULL_DOWN_WIDTH, PULL_DOWN_LENGTH,
                           ("top",))
    canvas.box("li", RING[0], pull_down.y1 + 0.04, pull_down.centres[0] + 0.085, pull_down.y2 - 0.04)

    # Draw the matched row and the release switches to its right
    replica, clamp = matched_row(canvas, 3.4)
    tank_switch = transistor(canvas, clamp.x2 + 1.5, ROW_Y, TANK_SWITCH_FINGERS, FINGER_WIDTH, TANK_SWITCH_LENGTH,
                             ("top",))
    thick_oxide(canvas, tank_switch)
    source_switch = transistor(canvas, tank_switch.x2 + 1.5, ROW_Y, 1, FINGER_WIDTH, FINGER_LENGTH, bars=())
    gate = source_switch.x1 + CONTACTED + FINGER_LENGTH / 2
    canvas.box("poly", gate - FINGER_LENGTH / 2, source_switch.y2, gate + FINGER_LENGTH / 2, top_bar[0])
    gate_bar(canvas, gate - 0.25, gate + 0.25, top_bar[0])

    # Join the bottom bars and the pull-down's drain on IB_CL, out to the left for the gate hold
    bar = clamp.bars["bottom"]
    canvas.box("met1", 0.1, bar[1], bar[2], bar[3])
    drain = pull_down.centres[1]
    canvas.box("met1", drain - 0.13, bar[3] - 0.1, drain + 0.13, pull_down.y1 + 0.06)
    island = (0.1, bar[1] - 0.4, 1.5, bar[3] + 0.4)
    canvas.box("met1", *island)
    canvas.box("met3", *island)
    via12(canvas, *island)
    via3(canvas, *island)

    # Join the switches' and the pull-down's bars on ENA_B, out to the right
    canvas.box("met1", pull_down.bars["top"][0], top_bar[0], right_edge, top_bar[1])

    # Rail TANK under the clamp and the TANK switch, out to the bottom
    rail(canvas, clamp, sources(clamp), *lower)
    rail(canvas, tank_switch, drains(tank_switch), *lower)
    canvas.box("met2", clamp.x2, lower[0], tank_switch.x1, lower[1])
    tank_pin = (tank_switch.x1 + 0.8, RING[1], tank_switch.x2 - 0.8, lower[0])
    canvas.box("met2", *tank_pin)

    # Rail TREF over the clamp and both switches, out to the right
    rail(canvas, clamp, drains(clamp), *upper)
    rail(canvas, tank_switch, sources(tank_switch), *upper)
    rail(canvas, source_switch, sources(source_switch), *upper)
    canvas.box("met2", clamp.x2, upper[0], right_edge, upper[1])

    # Rail SRC under the source switch, out to the bottom
    rail(canvas, source_switch, drains(source_switch), *lower)
    source_pin = (source_switch.x1, RING[1], source_switch.x2, lower[0])
    canvas.box("met2", *source_pin)

    # Draw the onset resistor in series segments, the first from the replica's source, the last to the ring
    segment = RESISTOR_LENGTH / RESISTOR_SEGMENTS
    x, y = 1.4, top_bar[1] + 1.2
    heads = [poly_resistor(canvas, x, y + index * RESISTOR_PITCH, segment) for index in range(RESISTOR_SEGMENTS)]
    resistor_implants(canvas, x, y, heads[0][1][2], heads[-1][0][3])
    for index in range(RESISTOR_SEGMENTS - 1):
        side = 1 if index % 2 == 0 else 0
        low, high = heads[index][side], heads[index + 1][side]
        canvas.box("li", low[0], low[1], low[2], high[3])
    last = heads[-1][0]
    canvas.box("li", RING[0], last[1], last[0] + 0.1, last[3])

    # Rail VON over the replica's sources, up to the first segment
    rail(canvas, replica, sources(replica), lower[0], upper[1])
    first = heads[0][0]
    canvas.box("met2", replica.x1, upper[1], replica.x2, first[3] + 0.1)
    canvas.box("met2", first[0] + 0.3, first[1] - 0.1, replica.x2, first[3] + 0.1)
    canvas.cuts("via1", first[0] + 0.4, first[1], first[2] - 0.2, first[3])

    # Place the gate hold over the devices, its contact strip taken left to IB_CL
    # Only met1 and met2 run under its bottom plate, which VSS holds as a shield. Keep every other met3 1.34 um
    # from the top plate and 1.2 um from the bottom plate, as Magic's capm.11 and the kit's capm.2b ask.
    capm_x, capm_y = 3.0, 1.0
    margins = (0.14, capm_y, right_edge - capm_x - MIM_SIDE, 0.14)
    contact = mim(canvas, capm_x, capm_y, MIM_SIDE, MIM_CONTACT, margins)
    canvas.box("met4", island[0], island[1], contact[0] + 0.1, island[3])

    # Tie the bottom plate to the ring at the bottom
    vss = (38.0, RING[1], 40.0, RING[1] + 0.6)
    ring_contact(canvas, *vss)
    canvas.box("met2", *vss)
    canvas.cuts("via2", vss[0] + 0.09, vss[1] + 0.09, vss[2] - 0.09, vss[3] - 0.09)

    # Stub ENA and VDDA, which the schematic leaves unconnected, so that the cell keeps every port
    enable = (9.0, RING[1], 9.6, 1.2)
    supply = (17.0, RING[1], 17.6, 1.2)
    canvas.box("met2", *enable)
    canvas.box("met2", *supply)

    # Label the ports
    canvas.label("met2", "TANK", (tank_pin[0] + tank_pin[2]) / 2, 0.3)
    canvas.label("met2", "SRC", (source_pin[0] + source_pin[2]) / 2, 0.3)
    canvas.label("met2", "TREF", right_edge - 0.3, (upper[0] + upper[1]) / 2)
    canvas.label("met3", "IB_CL", (island[0] + island[2]) / 2, (island[1] + island[3]) / 2)
    canvas.label("met2", "ENA", (enable[0] + enable[2]) / 2, 0.3)
    canvas.label("met1", "ENA_B", right_edge - 0.3, (top_bar[0] + top_bar[1]) / 2)
    canvas.label("met2", "VDDA", (supply[0] + supply[2]) / 2, 0.3)
    canvas.label("met2", "VSS", (vss[0] + vss[2]) / 2, 0.3)

    # Mark the cell's outline
    box = canvas.cell.bbox()
    canvas.box("boundary", box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
    return canvas


if __name__ == "__main__":
    write_cell(CELL, draw)
