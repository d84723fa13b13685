# ==============================================================================
# sink_array.py  Layout of the cathodic unit array
# ==============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from unit_grid import (GATPOLY, METAL1, METAL2, METAL3, THICK_OX, COLUMNS, CORE, ROWS,
                       active_top, box, kit_cell, label, layout, m1_m2, m1_m3, m1_m3_three,
                       m2_m3, m2_m3_two, place, poly_m1, poly_m2, position, stub, write)

OUTPUT = "build/gds/sink_array.gds"

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------
PITCH_X, PITCH_Y = 8.0, 25.6

# Column lines over each unit, left to right
LINES = ["b0", "b1", "b2", "b3", "b4", "b5", "d0", "d1", "d2", "d3", "d4", "d5"]
LINE_X = {name: 0.4 + 0.65 * index for index, name in enumerate(LINES)}

# ------------------------------------------------------------------------------
# Unit geometry (um, unit origin at the lower left of its tap)
# ------------------------------------------------------------------------------
SOURCE_AT  = (0.0, 1.3)
CASCODE_AT = (5.0, 10.6)
SWITCH_AT  = (5.0, 23.9)
GATE_AT    = {"vbn": (3.34, 0.85), "vcn": (5.84, 10.15), "bit": (5.565, 23.45)}
DRAIN_AT   = (5.98, 24.75)
ROW_LINE_Y = {"vbn": 0.85, "vcn": 10.15}

# Strips of the inner nodes s and c
S_X, C_X = 6.45, 5.07
STRIP = 0.16

# ------------------------------------------------------------------------------
# Steering below the array (um)
# ------------------------------------------------------------------------------
# Core column of each bit's output and dump switches. Their first diffusion
# lies under the b0 slot of that column, which holds no line below the b straps.
# Fingers are at most 4 um wide to keep the extracted netlist small.
STEERING_COLUMN = {5: 1, 4: 5, 3: 7, 2: 8, 1: 9, 0: 10}
FINGER_WIDTH    = {bit: min(2 ** bit, 4) for bit in STEERING_COLUMN}
FINGERS         = {bit: 2 ** bit // FINGER_WIDTH[bit] for bit in STEERING_COLUMN}
OUTPUT_Y, DUMP_Y, TAP_Y = -15.6, -22.6, -25.2
FINGER_PITCH = 0.83

# ------------------------------------------------------------------------------
# Wiring outside the array (um)
# ------------------------------------------------------------------------------
BUS_X     = {"vcn": (-5.5, -4.5), "vbn": (-4.0, -3.0), "vss": (-2.5, -0.5),
             "xn": (98.0, 100.0), "dump": (101.0, 103.0)}
STRAP_Y   = {name: -1.5 - 0.8 * index for index, name in enumerate(LINES)}
ROW_LINE  = 0.3
COLUMN    = 0.3
STRAP     = 0.3

# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------
source  = kit_cell("nmosHV", w="8u", l="6u", ng="1")
cascode = kit_cell("nmosHV", w="12u", l="1u", ng="1")
switch  = kit_cell("nmosHV", w="1u", l="0.45u", ng="1")
tap     = kit_cell("ptap1", w="6.68u", l="0.3u")

# steering switches, fingers of up to 4 um
steering = {bit: kit_cell("nmosHV", w=f"{2 ** bit}u", l="0.45u", ng=str(FINGERS[bit]))
            for bit in STEERING_COLUMN}

# ------------------------------------------------------------------------------
# Unit cells
# ------------------------------------------------------------------------------
def draw_unit(name, dummy):
    unit = layout.create_cell(name)

    # tap and devices
    place(unit, tap, 0.0, 0.0)
    box(unit, METAL1, 0.0, 0.03, PITCH_X, 0.27)
    place(unit, source, *SOURCE_AT)
    place(unit, cascode, *CASCODE_AT, mirrored=True)
    if not dummy:
        place(unit, switch, *SWITCH_AT)

    # gate contacts below each device
    device_bottom = {"vbn": SOURCE_AT[1], "vcn": CASCODE_AT[1], "bit": SWITCH_AT[1]}
    for gate, (x, y) in GATE_AT.items():
        if dummy and gate == "bit":
            continue
        box(unit, GATPOLY, x - 0.15, y - 0.15, x + 0.15, device_bottom[gate])
        box(unit, METAL1, x - 0.145, y - 0.105, x + 0.145, y + 0.25)
        place(unit, poly_m1 if dummy else poly_m2, x, y)

    # source to tap, s
    box(unit, METAL1, 0.07, 0.03, 0.07 + STRIP, SOURCE_AT[1])
    box(unit, METAL1, S_X, active_top(source, SOURCE_AT), S_X + STRIP, CASCODE_AT[1])

    if dummy:
        # every terminal to vss on first metal
        y = GATE_AT["vbn"][1]
        box(unit, METAL1, 0.07, y - 0.08, S_X + STRIP, y + 0.08)
        box(unit, METAL1, S_X, y - 0.08, S_X + STRIP, SOURCE_AT[1])
        y = GATE_AT["vcn"][1]
        box(unit, METAL1, C_X, y - 0.08, S_X + STRIP, y + 0.08)
        box(unit, METAL1, C_X, y - 0.08, C_X + STRIP, CASCODE_AT[1])
        return unit

    # c to the switch, d up to Metal2
    box(unit, METAL1, C_X, active_top(cascode, CASCODE_AT), C_X + STRIP, SWITCH_AT[1])
    place(unit, m1_m2, *DRAIN_AT)
    return unit


unit = draw_unit("sink_unit", dummy=False)
dummy = draw_unit("sink_dummy", dummy=True)

# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------
top = layout.create_cell("sink_array")
core_left, core_right = PITCH_X, (COLUMNS - 1) * PITCH_X

for row in range(ROWS):
    for column in range(COLUMNS):
        x, y = column * PITCH_X, row * PITCH_Y
        bit = position(row, column)
        active = bit.isdigit()
        place(top, unit if active else dummy, x, y)
        if not active:
            continue

        # bit gate and drain to their own column lines
        gate_x, gate_y = GATE_AT["bit"]
        stub(top, x + gate_x, x + LINE_X["b" + bit], y + gate_y)
        stub(top, x + DRAIN_AT[0], x + LINE_X["d" + bit], y + DRAIN_AT[1])

# top tap row
for column in range(COLUMNS):
    place(top, tap, column * PITCH_X, ROWS * PITCH_Y)

# ------------------------------------------------------------------------------
# Column lines and straps
# ------------------------------------------------------------------------------
# A line runs from its own strap up to the last unit of its bit in its column.
for column in range(1, COLUMNS - 1):
    bits = [CORE[row][column - 1] for row in range(ROWS - 2)]
    for name in LINES:
        used = [row for row, bit in enumerate(bits) if bit == name[1]]
        if not used:
            continue
        x = column * PITCH_X + LINE_X[name]
        reach = GATE_AT["bit"][1] if name.startswith("b") else DRAIN_AT[1]
        line_top = (max(used) + 1) * PITCH_Y + reach + 0.3
        box(top, METAL3, x - COLUMN / 2, STRAP_Y[name] - 0.15, x + COLUMN / 2, line_top)
        place(top, m2_m3, x, STRAP_Y[name])

for name, y in STRAP_Y.items():
    box(top, METAL2, core_left, y - STRAP / 2, core_right, y + STRAP / 2)
    if name.startswith("b"):
        label(top, "Metal2", name, core_left + 0.2, y)

# ------------------------------------------------------------------------------
# Steering switches
# ------------------------------------------------------------------------------
# Even diffusions are d and join above each device, odd ones join the row's
# drain line below it. The gate fingers meet on a poly bar under the device.
def steering_row(y, gate, drain):
    contacts = []
    for bit, column in STEERING_COLUMN.items():
        fingers = FINGERS[bit]
        diffusion_top = y + FINGER_WIDTH[bit]
        x = column * PITCH_X + LINE_X["b0"] - 0.15
        place(top, steering[bit], x, y)

        for finger in range(fingers):
            left = x + 0.34 + FINGER_PITCH * finger
            box(top, GATPOLY, left, y - 0.8, left + 0.45, y - 0.18)
        box(top, GATPOLY, x - 0.6, y - 0.8, left + 0.45, y - 0.5)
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


steering_row(OUTPUT_Y, "on", "xn")
steering_row(DUMP_Y, "dumpon", "dump")

# d of each bit from its strap down through both rows
for bit, column in STEERING_COLUMN.items():
    x = column * PITCH_X + LINE_X["b0"]
    strap_y = STRAP_Y["d%d" % bit]
    bar_y = FINGER_WIDTH[bit] + 0.55
    box(top, METAL3, x - COLUMN / 2, DUMP_Y + bar_y - 0.15, x + COLUMN / 2, strap_y + 0.15)
    place(top, m2_m3, x, strap_y)
    for y in (OUTPUT_Y + bar_y, DUMP_Y + bar_y):
        box(top, METAL2, x - 0.145, y - 0.1, x + 0.655, y + 0.1)
        place(top, m1_m3, x, y)

# bottom tap row
for column in range(COLUMNS):
    place(top, tap, column * PITCH_X, TAP_Y)

# ------------------------------------------------------------------------------
# Row lines, taps and buses
# ------------------------------------------------------------------------------
for row in range(1, ROWS - 1):
    for name in ("vbn", "vcn"):
        y = row * PITCH_Y + ROW_LINE_Y[name]
        box(top, METAL2, BUS_X[name][0], y - ROW_LINE / 2, core_right, y + ROW_LINE / 2)
        place(top, m2_m3_two, sum(BUS_X[name]) / 2, y)

for y in [TAP_Y + 0.15] + [row * PITCH_Y + 0.15 for row in range(ROWS + 1)]:
    box(top, METAL1, BUS_X["vss"][0], y - 0.12, COLUMNS * PITCH_X, y + 0.12)
    place(top, m1_m3_three, sum(BUS_X["vss"]) / 2, y)

bus_span = {"vcn": (-0.5, ROWS * PITCH_Y + 1.0), "vbn": (-0.5, ROWS * PITCH_Y + 1.0),
            "vss": (TAP_Y - 0.5, ROWS * PITCH_Y + 1.0),
            "xn": (DUMP_Y - 2.0, OUTPUT_Y - 1.0), "dump": (DUMP_Y - 2.0, OUTPUT_Y - 1.0)}
for name, (left, right) in BUS_X.items():
    bottom, bus_top = bus_span[name]
    box(top, METAL3, left, bottom, right, bus_top)
    label(top, "Metal3", name, (left + right) / 2, bottom + 0.5)

# ------------------------------------------------------------------------------
# Thick gate oxide and output
# ------------------------------------------------------------------------------
# One ThickGateOx rectangle covers every device. The kit cells' own rectangles
# would otherwise leave gaps narrower than TGO.e between neighbours.
box(top, THICK_OX, -0.5, TAP_Y - 0.5, COLUMNS * PITCH_X, ROWS * PITCH_Y + 0.8)

write(OUTPUT)
