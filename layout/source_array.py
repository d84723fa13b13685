# ==============================================================================
# source_array.py  Layout of the anodic unit array
# ==============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from unit_grid import (GATPOLY, METAL1, PSD, METAL2, METAL3, NWELL, THICK_OX, COLUMNS, CORE, ROWS,
                       box, kit_cell, label, layout, m1_m2, m1_m3, m1_m3_three, m2_m3,
                       m2_m3_two, place, poly_m1, poly_m2, position, stub, write)

OUTPUT = "build/gds/source_array.gds"

# ------------------------------------------------------------------------------
# Grid and lines
# ------------------------------------------------------------------------------
PITCH_X, PITCH_Y = 8.6, 26.4

# Balance-only units, in reading order of the floorplan from the bottom row
EXTRA = {}
for row, core_row in enumerate(CORE, start=1):
    for column, kind in enumerate(core_row, start=1):
        if kind == "e":
            EXTRA[(row, column)] = "e%d" % len(EXTRA)

GATE_LINES  = ["b%dn" % bit for bit in range(6)] + ["e%dn" % extra for extra in range(3)]
DRAIN_LINES = ["d%d" % bit for bit in range(6)] + ["f%d" % extra for extra in range(3)]

# Twelve slots over each unit, left to right. A column holds at most one
# balance-only unit and no bit-1 unit with it, so e and f take the b1 and d1
# slots there.
SLOTS  = ["b0n", "b1n", "b2n", "b3n", "b4n", "b5n", "d0", "d1", "d2", "d3", "d4", "d5"]
SLOT_X = {name: 0.4 + 0.65 * index for index, name in enumerate(SLOTS)}


def lines_of(kind):
    """Gate line, drain line and their slots for a bit or a balance-only unit."""
    if kind.startswith("e"):
        return kind + "n", "f" + kind[1], SLOT_X["b1n"], SLOT_X["d1"]
    return "b%sn" % kind, "d%s" % kind, SLOT_X["b%sn" % kind], SLOT_X["d%s" % kind]


def kind_at(row, column):
    kind = position(row, column)
    return EXTRA.get((row, column), kind)


# ------------------------------------------------------------------------------
# Unit geometry (um, unit origin at the lower left of the tap row below it)
# ------------------------------------------------------------------------------
# The source and the cascode have two fingers each, so the unit keeps the
# sink's aspect. The middle diffusion of both is s, one above the other.
SOURCE_AT  = (0.6, 1.4)
CASCODE_AT = (2.6, 10.45)
SWITCH_AT  = (5.0, 23.3)
GATE_AT    = {"vbp": (4.13, 0.95), "vcp": (2.05, 10.03), "bit": (5.54, 25.75)}
DRAIN_AT   = (5.93, 23.8)
ROW_LINE_Y = {"vbp": 0.95, "vcp": 10.03}

# Metal1 strips of each diffusion, from the kit cells
SOURCE_STRIPS  = [0.07, 3.45, 6.83]
CASCODE_STRIPS = [0.07, 1.45, 2.83]
SWITCH_STRIPS  = [0.07, 0.85]
STRIP = 0.16

# ------------------------------------------------------------------------------
# Taps and guard ring (um)
# ------------------------------------------------------------------------------
# One n-tap row below every unit row and one above the last, butted at both
# ends against n-tap columns, so the well ring is a single vdd net. The rows
# stop at the columns because contacts of overlapping taps would merge.
TAP_HEIGHT = 0.6
RING_LEFT  = -0.8
RING_RIGHT = COLUMNS * PITCH_X + 0.14
RING_WIDTH = 0.6

# ------------------------------------------------------------------------------
# Steering below the array (um)
# ------------------------------------------------------------------------------
# Core column of each pair of output and dump switches. Their first diffusion
# lies under the b0n slot of that column, which holds no line below the b0n
# strap. Fingers are at most 8 um wide.
STEERING_COLUMN = {"5": 1, "4": 3, "3": 5, "2": 6, "1": 7, "0": 8, "e0": 9, "e1": 10, "e2": 11}
STEERING_WIDTH  = {kind: 2 * 2 ** int(kind) if kind.isdigit() else 2 for kind in STEERING_COLUMN}
FINGER_WIDTH    = {kind: min(width, 8) for kind, width in STEERING_WIDTH.items()}
FINGERS         = {kind: STEERING_WIDTH[kind] // FINGER_WIDTH[kind] for kind in STEERING_COLUMN}
OUTPUT_Y, DUMP_Y, TAP_Y = -24.4, -35.4, -38.2
FINGER_PITCH = 0.78

# ------------------------------------------------------------------------------
# Wiring outside the array (um)
# ------------------------------------------------------------------------------
BUS_X    = {"vcp": (-5.8, -4.8), "vbp": (-4.3, -3.3), "vdd": (-2.8, -0.8),
            "xp": (104.0, 106.0), "dump": (107.0, 109.0)}
STRAP_Y  = {name: -1.5 - 0.8 * index for index, name in enumerate(GATE_LINES + DRAIN_LINES)}
ROW_LINE = 0.3
COLUMN   = 0.3
STRAP    = 0.3

# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------
source  = kit_cell("pmosHV", w="16u", l="3u", ng="2")
cascode = kit_cell("pmosHV", w="24u", l="1u", ng="2")
switch  = kit_cell("pmosHV", w="2u", l="0.4u", ng="1")
tap_row = kit_cell("ntap1", w=f"{RING_RIGHT - RING_LEFT - RING_WIDTH:.2f}u", l=f"{TAP_HEIGHT}u")
ring    = kit_cell("ntap1", w=f"{RING_WIDTH}u",
                   l=f"{ROWS * PITCH_Y + TAP_HEIGHT - TAP_Y:.2f}u")

steering = {kind: kit_cell("pmosHV", w=f"{STEERING_WIDTH[kind]}u", l="0.4u", ng=str(FINGERS[kind]))
            for kind in STEERING_COLUMN}


# ------------------------------------------------------------------------------
# Unit cells
# ------------------------------------------------------------------------------
def draw_unit(name, dummy):
    unit = layout.create_cell(name)
    source_x, source_y = SOURCE_AT
    cascode_x, cascode_y = CASCODE_AT
    source_top = source_y + 8.0
    cascode_top = cascode_y + 12.0
    left_strip, s_strip, right_strip = (source_x + x for x in SOURCE_STRIPS)
    c_left, _, c_right = (cascode_x + x for x in CASCODE_STRIPS)

    place(unit, source, source_x, source_y)
    place(unit, cascode, cascode_x, cascode_y)

    # gate bars joining each device's two fingers, contacted at one end
    box(unit, GATPOLY, source_x + 0.34, 0.75, source_x + 6.72, source_y - 0.18)
    box(unit, GATPOLY, GATE_AT["vcp"][0] - 0.15, 9.8, cascode_x + 2.72, cascode_y - 0.18)
    for gate in ("vbp", "vcp"):
        place(unit, poly_m1 if dummy else poly_m2, *GATE_AT[gate])

    # one implant over the stack, which the kit cells leave 0.25 um apart
    box(unit, PSD, source_x - 0.18, source_y - 0.4, source_x + 7.24, SWITCH_AT[1] + 2.4)

    # outer source diffusions to the tap row, s up to the cascode
    for x in (left_strip, right_strip):
        box(unit, METAL1, x, 0.3, x + STRIP, source_y)
    box(unit, METAL1, s_strip, source_top, s_strip + STRIP, cascode_y)

    if not dummy:
        # contact pads widened to M1.d's area
        x, y = GATE_AT["vbp"]
        box(unit, METAL1, x - 0.23, y - 0.105, x + 0.23, y + 0.105)
        x, y = GATE_AT["vcp"]
        box(unit, METAL1, x - 0.35, y - 0.105, x + 0.145, y + 0.105)

    if dummy:
        # gates, s and c on vdd through first metal
        y = GATE_AT["vbp"][1]
        box(unit, METAL1, left_strip, y - 0.105, right_strip + STRIP, y + 0.105)
        box(unit, METAL1, s_strip, y, s_strip + STRIP, source_y)
        x, y = GATE_AT["vcp"]
        box(unit, METAL1, x - 0.145, y - 0.105, c_right + STRIP, y + 0.105)
        for strip in (c_left, c_right):
            box(unit, METAL1, strip, y, strip + STRIP, cascode_y)
        return unit

    # c over the cascode to the switch
    switch_x, switch_y = SWITCH_AT
    box(unit, METAL1, c_left, cascode_top + 0.2, c_right + STRIP, cascode_top + 0.5)
    for strip in (c_left, c_right):
        box(unit, METAL1, strip, cascode_top, strip + STRIP, cascode_top + 0.2)
    c_up = switch_x + SWITCH_STRIPS[0]
    box(unit, METAL1, c_up, cascode_top + 0.5, c_up + STRIP, switch_y)

    # switch, gate contacted above it, d up to Metal2
    place(unit, switch, switch_x, switch_y)
    x, y = GATE_AT["bit"]
    box(unit, GATPOLY, x - 0.15, switch_y + 2.0, x + 0.15, y + 0.15)
    place(unit, poly_m2, x, y)
    box(unit, METAL1, x - 0.145, y - 0.105, x + 0.145, y + 0.25)
    place(unit, m1_m2, *DRAIN_AT)
    return unit


unit = draw_unit("source_unit", dummy=False)
dummy = draw_unit("source_dummy", dummy=True)

# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------
top = layout.create_cell("source_array")
core_left, core_right = PITCH_X, (COLUMNS - 1) * PITCH_X

for row in range(ROWS):
    for column in range(COLUMNS):
        x, y = column * PITCH_X, row * PITCH_Y
        kind = kind_at(row, column)
        place(top, dummy if kind == "-" else unit, x, y)
        if kind == "-":
            continue

        # bit gate and drain to their own column lines
        _, _, gate_slot, drain_slot = lines_of(kind)
        stub(top, x + GATE_AT["bit"][0], x + gate_slot, y + GATE_AT["bit"][1])
        stub(top, x + DRAIN_AT[0], x + drain_slot, y + DRAIN_AT[1])

# ------------------------------------------------------------------------------
# Column lines and straps
# ------------------------------------------------------------------------------
# A line runs from its own strap up to the last unit of its kind in its column.
for column in range(1, COLUMNS - 1):
    kinds = [kind_at(row, column) for row in range(1, ROWS - 1)]
    assert not ("1" in kinds and any(kind.startswith("e") for kind in kinds)), column
    for kind in sorted(set(kinds)):
        gate_line, drain_line, gate_slot, drain_slot = lines_of(kind)
        last = max(row for row, other in enumerate(kinds, start=1) if other == kind)
        for name, slot, reach in ((gate_line, gate_slot, GATE_AT["bit"][1]),
                                  (drain_line, drain_slot, DRAIN_AT[1])):
            x = column * PITCH_X + slot
            line_top = last * PITCH_Y + reach + 0.3
            box(top, METAL3, x - COLUMN / 2, STRAP_Y[name] - 0.15, x + COLUMN / 2, line_top)
            place(top, m2_m3, x, STRAP_Y[name])

for name, y in STRAP_Y.items():
    box(top, METAL2, core_left, y - STRAP / 2, core_right, y + STRAP / 2)
    if name in GATE_LINES:
        label(top, "Metal2", name, core_left + 0.2, y)


# ------------------------------------------------------------------------------
# Steering switches
# ------------------------------------------------------------------------------
# Even diffusions are the collection net and join above each device, odd ones
# join the row's drain line below it. The gate fingers meet on a poly bar under
# the device.
def steering_row(y, gate, drain):
    contacts = []
    for kind, column in STEERING_COLUMN.items():
        fingers = FINGERS[kind]
        diffusion_top = y + FINGER_WIDTH[kind]
        x = column * PITCH_X + SLOT_X["b0n"] - 0.15
        place(top, steering[kind], x, y)

        for finger in range(fingers):
            left = x + 0.34 + FINGER_PITCH * finger
            box(top, GATPOLY, left, y - 0.8, left + 0.4, y - 0.18)
        box(top, GATPOLY, x - 0.6, y - 0.8, left + 0.4, y - 0.5)
        box(top, METAL1, x - 0.595, y - 0.755, x - 0.305, y - 0.4)
        place(top, poly_m2, x - 0.45, y - 0.65)
        contacts.append(x - 0.45)

        for region in range(fingers + 1):
            strip_x = x + 0.07 + FINGER_PITCH * region
            if region % 2:
                box(top, METAL1, strip_x, y - 1.7, strip_x + STRIP, y)
            else:
                box(top, METAL1, strip_x, diffusion_top, strip_x + STRIP, diffusion_top + 0.7)
        last_even = fingers - fingers % 2
        box(top, METAL1, x + 0.07, diffusion_top + 0.4,
            x + 0.07 + STRIP + FINGER_PITCH * last_even, diffusion_top + 0.7)

    # gate and drain lines
    box(top, METAL2, min(contacts) - 0.15, y - 0.8, max(contacts) + 0.15, y - 0.5)
    label(top, "Metal2", gate, min(contacts), y - 0.65)
    first = min(STEERING_COLUMN.values()) * PITCH_X
    box(top, METAL1, first, y - 1.7, BUS_X[drain][1], y - 1.4)
    place(top, m1_m3_three, sum(BUS_X[drain]) / 2, y - 1.55)


steering_row(OUTPUT_Y, "onn", "xp")
steering_row(DUMP_Y, "dumpn", "dump")

# collection net of each pair from its strap down through both rows
for kind, column in STEERING_COLUMN.items():
    x = column * PITCH_X + SLOT_X["b0n"]
    strap_y = STRAP_Y[lines_of(kind)[1]]
    bar_y = FINGER_WIDTH[kind] + 0.55
    box(top, METAL3, x - COLUMN / 2, DUMP_Y + bar_y - 0.15, x + COLUMN / 2, strap_y + 0.15)
    place(top, m2_m3, x, strap_y)
    for y in (OUTPUT_Y + bar_y, DUMP_Y + bar_y):
        box(top, METAL2, x - 0.145, y - 0.1, x + 0.655, y + 0.1)
        place(top, m1_m3, x, y)

# ------------------------------------------------------------------------------
# Taps, guard ring and buses
# ------------------------------------------------------------------------------
tap_rows = [TAP_Y] + [row * PITCH_Y for row in range(ROWS + 1)]
for y in tap_rows:
    place(top, tap_row, RING_LEFT + RING_WIDTH, y)
    box(top, METAL1, BUS_X["vdd"][0], y + 0.1, RING_RIGHT + RING_WIDTH, y + TAP_HEIGHT - 0.1)
    place(top, m1_m3_three, sum(BUS_X["vdd"]) / 2, y + TAP_HEIGHT / 2)
for x in (RING_LEFT, RING_RIGHT):
    place(top, ring, x, TAP_Y)

for row in range(1, ROWS - 1):
    for name in ("vbp", "vcp"):
        y = row * PITCH_Y + ROW_LINE_Y[name]
        box(top, METAL2, BUS_X[name][0], y - ROW_LINE / 2, core_right, y + ROW_LINE / 2)
        place(top, m2_m3_two, sum(BUS_X[name]) / 2, y)

array_top = ROWS * PITCH_Y + TAP_HEIGHT
bus_span = {"vcp": (-0.5, array_top + 0.5), "vbp": (-0.5, array_top + 0.5),
            "vdd": (TAP_Y - 0.5, array_top + 0.5),
            "xp": (DUMP_Y - 2.0, OUTPUT_Y - 1.0), "dump": (DUMP_Y - 2.0, OUTPUT_Y - 1.0)}
for name, (left, right) in BUS_X.items():
    bottom, bus_top = bus_span[name]
    box(top, METAL3, left, bottom, right, bus_top)
    label(top, "Metal3", name, (left + right) / 2, bottom + 0.5)

# ------------------------------------------------------------------------------
# Well and thick gate oxide
# ------------------------------------------------------------------------------
# One NWell and one ThickGateOx rectangle cover every device and tap, so no
# gap between the kit cells' own rectangles is left narrower than NW.b or TGO.e.
well = (RING_LEFT - 0.8, TAP_Y - 0.8, RING_RIGHT + RING_WIDTH + 0.8, array_top + 0.8)
box(top, NWELL, *well)
box(top, THICK_OX, *well)

write(OUTPUT)
