# ==============================================================================
# unit_grid.py  Common-centroid grid of both DAC arrays
# ==============================================================================
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"),
             os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # registers the SG13_dev PCells

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Bit of each unit in the core, top row first. 'e' marks the three positions
# of the balance-only units, which are dummies in the sink array. Every bit
# position's point mirror about the centre holds the same bit. Bit 0 has one
# unit, so it sits just below the centre and an 'e' mirrors it.
FLOORPLAN = """
5 4 5 2 5 4 5 3 5 4 5
3 5 4 5 1 5 4 5 3 5 4
e 5 4 5 3 e 5 4 5 2 5
5 2 5 4 5 0 3 5 4 5 e
4 5 3 5 4 5 1 5 4 5 3
5 4 5 3 5 4 5 2 5 4 5
"""

CORE = [row.split() for row in reversed(FLOORPLAN.split("\n")) if row.strip()]
ROWS, COLUMNS = len(CORE) + 2, len(CORE[0]) + 2


def position(row, column):
    """Bit of a grid position, with '-' for the dummy ring."""
    inside = 0 < row < ROWS - 1 and 0 < column < COLUMNS - 1
    return CORE[row - 1][column - 1] if inside else "-"


# ------------------------------------------------------------------------------
# Layout and kit cells
# ------------------------------------------------------------------------------
layout = db.Layout()
layout.dbu = 0.001
technology = db.Technology()
technology.load(os.path.join(KIT, "tech", "sg13g2.lyt"))
db.Technology.register_technology(technology)
layout.technology_name = "sg13g2"

ACTIV    = layout.layer(1, 0)
GATPOLY  = layout.layer(5, 0)
METAL1   = layout.layer(8, 0)
METAL2   = layout.layer(10, 0)
METAL3   = layout.layer(30, 0)
NWELL    = layout.layer(31, 0)
PSD      = layout.layer(14, 0)
THICK_OX = layout.layer(44, 0)
LABEL    = {"Metal2": layout.layer(10, 25), "Metal3": layout.layer(30, 25)}


def kit_cell(name, **parameters):
    return layout.create_cell(name, "SG13_dev", parameters)


def place(parent, child, x, y, mirrored=False):
    # A mirrored device keeps its active area where the unmirrored one would be.
    if mirrored:
        where = db.DTrans(db.DTrans.M90, x + child.dbbox(ACTIV).right, y)
    else:
        where = db.DTrans(x, y)
    parent.insert(db.DCellInstArray(child.cell_index(), where))


def box(parent, layer, x1, y1, x2, y2):
    parent.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(parent, metal, text, x, y):
    parent.shapes(LABEL[metal]).insert(db.DText(text, x, y))


def write(path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)


def active_top(device, at):
    return at[1] + device.dbbox(ACTIV).top


def stub(parent, from_x, line_x, y):
    # Metal2 from a contact to a column line, long enough for M2.d
    left = min(from_x, line_x) - 0.145
    right = max(from_x + 0.145, line_x + 0.145, left + 0.8)
    box(parent, METAL2, left, y - 0.1, right, y + 0.1)
    place(parent, m2_m3, line_x, y)


# ------------------------------------------------------------------------------
# Vias
# ------------------------------------------------------------------------------
poly_m1     = kit_cell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)
poly_m2     = kit_cell("via_stack", b_layer="GatPoly", t_layer="Metal2", vn_columns=1, vn_rows=1)
m1_m2       = kit_cell("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=1)
m2_m3       = kit_cell("via_stack", b_layer="Metal2", t_layer="Metal3", vn_columns=1, vn_rows=1)
m1_m3       = kit_cell("via_stack", b_layer="Metal1", t_layer="Metal3", vn_columns=1, vn_rows=1)
m2_m3_two   = kit_cell("via_stack", b_layer="Metal2", t_layer="Metal3", vn_columns=2, vn_rows=1)
m1_m3_three = kit_cell("via_stack", b_layer="Metal1", t_layer="Metal3", vn_columns=3, vn_rows=1)
