import os
import sys

import klayout.db as db

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
KIT = os.path.join(KLAYOUT, "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0),
}
PINS = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = ["via1", "via2", "via3", "via4", "topvia1"]
GATE_OFFSET = 0.5

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
pin_layer = {name: layout.layer(*number) for name, number in PINS.items()}


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(cell, metal, text, x, y):
    cell.shapes(pin_layer[metal]).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    cell.shapes(pin_layer[metal]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def via(cell, x, y, lower, upper):
    """Cuts and landing pads from metal `lower` up to metal `upper` at one point."""
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last):
        cut = CUTS[level]
        half = 0.21 if cut == "topvia1" else 0.095
        rect(cell, cut, x - half, y - half, x + half, y + half)
    for level in range(first, last + 1):
        metal = METALS[level]
        if metal == "tm1":
            half = 0.82
        elif metal == "m5" and last == METALS.index("tm1"):
            half = 0.31
        else:
            half = 0.2
        rect(cell, metal, x - half, y - half, x + half, y + half)


def place(cell, device, x, y, **parameters):
    variant = layout.create_cell(device, "SG13_dev", {key: str(value) for key, value in parameters.items()})
    cell.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(db.DVector(x, y))))


def strip(x, l, index):
    """Centre of a kit transistor's index-th source or drain strip."""
    return x + 0.15 + index * (l + 0.38)


def active_width(l, ng):
    return ng * (l + 0.38) + 0.3


def height(device):
    w, l, ng = device
    return w / ng


def mos(cell, kind, device, x, y, straps, contact, up, down, up_y, down_y):
    """One kit transistor with its gate straps, gate contacts and drain and source strips.

    Strips in `up` run to a Metal2 connector at up_y, strips in `down` to one at down_y.
    Returns the gate contacts' positions, one for each strap in `straps`.
    """
    w, l, ng = device
    place(cell, kind, x, y, w=f"{w}u", l=f"{l}u", ng=ng)
    top = y + height(device)
    width = active_width(l, ng)
    gate_x = x - GATE_OFFSET if contact == "left" else x + width + GATE_OFFSET

    # gate straps across the finger ends, contacts beyond the active
    contacts = []
    for strap in straps:
        strap_y = (top + 0.18, top + 0.58) if strap == "top" else (y - 0.58, y - 0.18)
        gate_y = (strap_y[0] + strap_y[1]) / 2
        rect(cell, "poly", min(x + 0.34, gate_x - 0.15), strap_y[0], max(x + width - 0.34, gate_x + 0.15), strap_y[1])
        rect(cell, "cont", gate_x - 0.08, gate_y - 0.08, gate_x + 0.08, gate_y + 0.08)
        via(cell, gate_x, gate_y, "m1", "m2")
        contacts.append((gate_x, gate_y))

    # strips to their connectors
    for strips, end in ((up, up_y), (down, down_y)):
        if not strips:
            continue
        centres = [strip(x, l, index) for index in strips]
        for centre in centres:
            rect(cell, "m1", centre - 0.08, (y + top) / 2, centre + 0.08, end)
            via(cell, centre, end, "m1", "m2")
        rect(cell, "m2", centres[0] - 0.2, end - 0.3, centres[-1] + 0.2, end + 0.3)
    return contacts


# devices as (w, l, fingers)
# Few and wide fingers, because Magic extracts every finger as a device of its own and each one costs
# simulation time. Fully on, as these switches are, a 56 um pmos finger carries about 2 % less current
# per um than a 7 um one, and a 24 um nmos finger no less than a 10 um one (tt, 27 and 125 C).
TOP_NMOS = (10, 0.6, 1)
TOP_PMOS = (28, 0.5, 1)
BOTTOM = (12, 0.6, 2)  # two fingers, so the island has only the shared middle strip and leaks less
LINE_NMOS = (80, 0.6, 4)
LINE_PMOS = (224, 0.5, 4)  # contacted at both ends for the gate resistance of 56 um fingers
BUS_NMOS = (96, 0.6, 4)

# cell geometry
PITCH = 31.0
BBUS = (0.4, 2.4)
BBUS_Y = 1.4
VSS_LINE = (2.7, 3.2)
SHIELDS = ((0.3, 0.7), (2.1, 2.5))
BOT_LINE = (1.2, 1.6)
NMOS_X = 4.6
PMOS_X = 9.0
BOTTOM_Y = 4.4
ISLAND = (strip(NMOS_X, BOTTOM[1], 1), BOTTOM_Y + height(BOTTOM) + 1.1)
CAP_Y = ISLAND[1] + 1.4
PLATE_Y = CAP_Y + 27.6
TG_Y = PLATE_Y + 0.7
TBUS_Y = TG_Y + max(height(TOP_NMOS), height(TOP_PMOS)) + 1.3
TBUS = (TBUS_Y - 1.0, TBUS_Y + 1.0)
VDD_RAIL = (TBUS_Y + 1.7, TBUS_Y + 2.7)
HEIGHT = TBUS_Y + 3.5
TBUS_TAPS = (5.5, 6.7, 7.9, 9.1)
TOP_GATE_X = NMOS_X - GATE_OFFSET
TOPN_GATE_X = PMOS_X + active_width(TOP_PMOS[1], TOP_PMOS[2]) + GATE_OFFSET

# end geometry: the line switches at the outer edge, the bus switch under the top nmos
SWITCH_LEFT = -22.0
SWITCH_NMOS_X = SWITCH_LEFT + 5.5
SWITCH_PMOS_X = SWITCH_NMOS_X + 7.2
LINE_NMOS_Y = TBUS_Y - 1.3 - height(LINE_NMOS)
LINE_PMOS_Y = TBUS_Y - 1.3 - height(LINE_PMOS)
WL_Y = LINE_NMOS_Y - 0.9
RL_Y = BOTTOM_Y + height(BUS_NMOS) + 0.9
BUS_START = SWITCH_NMOS_X - GATE_OFFSET
TIE_X = SWITCH_LEFT + 1.6


def draw_cell():
    cell = layout.create_cell("column_cell")

    # rails and vss shields beside the bottom-switch gate line
    rect(cell, "m2", 0, VSS_LINE[0], PITCH, VSS_LINE[1])
    rect(cell, "m1", 0, VDD_RAIL[0], PITCH, VDD_RAIL[1])
    for left, right in SHIELDS:
        rect(cell, "m2", left, VSS_LINE[0], right, HEIGHT)

    # storage capacitor: the island is the upper plate
    place(cell, "cmim", 3.6, CAP_Y, w="25.8u", l="25.8u")

    # vss strip on Metal5 between neighbouring plates, so that writing a neighbour does not kick a held plate
    rect(cell, "m5", SHIELDS[0][0], CAP_Y - 0.6, SHIELDS[0][0] + 1.0, CAP_Y + 26.4)
    for strip_y in (CAP_Y + 0.1, CAP_Y + 25.7):
        via(cell, SHIELDS[0][0] + 0.2, strip_y, "m2", "m5")

    # top switch: sources up to the top bus, drains down to the plate
    top = mos(cell, "nmosHV", TOP_NMOS, NMOS_X, TG_Y, ["top"], "left", [0], [1], TBUS_Y, PLATE_Y)[0]
    topn = mos(cell, "pmosHV", TOP_PMOS, PMOS_X, TG_Y, ["top"], "right", [0], [1], TBUS_Y, PLATE_Y)[0]
    rect(cell, "m2", strip(NMOS_X, TOP_NMOS[1], 0) - 0.2, TBUS_Y - 0.3, strip(PMOS_X, TOP_PMOS[1], 0) + 0.2,
         TBUS_Y + 0.3)
    rect(cell, "m2", strip(NMOS_X, TOP_NMOS[1], 1) - 0.2, PLATE_Y - 0.3, strip(PMOS_X, TOP_PMOS[1], 1) + 0.2,
         PLATE_Y + 0.3)
    via(cell, 8.0, PLATE_Y, "m2", "m5")
    rect(cell, "m5", 7.6, CAP_Y + 26.1, 8.4, PLATE_Y + 0.3)
    for gate_x, gate_y in (top, topn):
        rect(cell, "m2", gate_x - 0.2, gate_y, gate_x + 0.2, HEIGHT)

    # pmos well and its taps to vdd
    rect(cell, "nwell", PMOS_X - 0.62, TG_Y - 0.62, 16.1, TG_Y + height(TOP_PMOS) + 1.2)
    for tap_y in (TG_Y + 2.8, TG_Y + height(TOP_PMOS) - 2.8):
        place(cell, "ntap1", 14.6, tap_y, w="1u", l="0.78u")
    rect(cell, "m1", 14.9, TG_Y + 3.1, 15.3, VDD_RAIL[0])

    # bottom switch: bottom bus on the outer strips, island on the middle one
    bot = mos(cell, "nmosHV", BOTTOM, NMOS_X, BOTTOM_Y, ["bottom"], "left", [1], [0, 2], ISLAND[1], BBUS_Y)[0]
    rect(cell, "m1", BOT_LINE[0] - 0.05, bot[1] - 0.18, bot[0] + 0.15, bot[1] + 0.18)
    via(cell, 1.4, bot[1], "m1", "m2")
    rect(cell, "m2", BOT_LINE[0], bot[1] - 0.2, BOT_LINE[1], HEIGHT)

    # island up to the capacitor's upper plate
    via(cell, ISLAND[0], ISLAND[1], "m2", "tm1")
    rect(cell, "tm1", ISLAND[0] - 1.0, ISLAND[1] - 0.82, ISLAND[0] + 1.0, CAP_Y + 1.1)

    # substrate ties on the shield
    for tap_y in (BOTTOM_Y + 2.1, TG_Y + 1.8):
        place(cell, "ptap1", 1.92, tap_y, w="0.78u", l="0.78u")
        via(cell, 2.3, tap_y + 0.39, "m1", "m2")
    return cell


def draw_switches():
    """Global switches of one end: an nmos and a pmos to the top bus, an nmos to the bottom bus."""
    cell = layout.create_cell("column_switches")
    left = SWITCH_LEFT
    nmos_x, pmos_x = SWITCH_NMOS_X, SWITCH_PMOS_X
    nmos_l, pmos_l = LINE_NMOS[1], LINE_PMOS[1]

    rect(cell, "m2", left, VSS_LINE[0], 0, VSS_LINE[1])
    rect(cell, "m1", left, VDD_RAIL[0], 0, VDD_RAIL[1])
    rect(cell, "m2", left + 0.4, VSS_LINE[0], left + 0.8, HEIGHT)

    # top bus switches; the buses take the inner strips, whose junctions are shared, and the line
    # strips meet on Metal2 across the pmos
    mos(cell, "nmosHV", LINE_NMOS, nmos_x, LINE_NMOS_Y, ["top"], "left", [1, 3], [0, 2, 4], TBUS_Y, WL_Y)
    gates_n = mos(cell, "pmosHV", LINE_PMOS, pmos_x, LINE_PMOS_Y, ["bottom", "top"], "right", [1, 3], [0, 2, 4],
                  TBUS_Y, WL_Y)
    rect(cell, "m2", strip(nmos_x, nmos_l, 1) - 0.2, TBUS_Y - 0.3, strip(pmos_x, pmos_l, 3) + 0.2, TBUS_Y + 0.3)
    rect(cell, "m2", strip(nmos_x, nmos_l, 0) - 0.2, WL_Y - 0.3, strip(pmos_x, pmos_l, 4) + 0.2, WL_Y + 0.3)
    rect(cell, "m2", gates_n[0][0] - 0.2, gates_n[0][1], gates_n[0][0] + 0.2, HEIGHT)
    for x in (nmos_x + 1.5, nmos_x + 3.6, pmos_x - 1.0, pmos_x + 1.6):
        via(cell, x, TBUS_Y, "m2", "m3")

    # pmos well and its taps along the fingers
    well_right = pmos_x + active_width(pmos_l, LINE_PMOS[2]) + 2.6
    rect(cell, "nwell", pmos_x - 0.62, LINE_PMOS_Y - 0.62, well_right, LINE_PMOS_Y + height(LINE_PMOS) + 0.62)
    tap_x = well_right - 2.0
    for tap_y in (LINE_PMOS_Y + 2.0, LINE_PMOS_Y + height(LINE_PMOS) / 2, LINE_PMOS_Y + height(LINE_PMOS) - 2.8):
        place(cell, "ntap1", tap_x, tap_y, w="1u", l="0.78u")
    rect(cell, "m1", tap_x + 0.35, LINE_PMOS_Y + 2.3, tap_x + 0.65, VDD_RAIL[0])

    # bottom bus switch; its gate line runs up through the top nmos gate contact
    gate_b = mos(cell, "nmosHV", BUS_NMOS, nmos_x, BOTTOM_Y, ["bottom"], "left", [0, 2, 4], [1, 3], RL_Y, BBUS_Y)[0]
    rect(cell, "m2", gate_b[0] - 0.2, gate_b[1], gate_b[0] + 0.2, HEIGHT)
    for x in (nmos_x + 1.5, nmos_x + 2.7):
        via(cell, x, BBUS_Y, "m2", "m3")

    # line ports out to the left edge on Metal3
    first = strip(nmos_x, nmos_l, 0)
    for y in (WL_Y, RL_Y):
        via(cell, first, y, "m2", "m3")
        rect(cell, "m3", left, y - 0.3, first + 0.2, y + 0.3)

    def tie(x, y, w, l, stub_end):
        """A substrate tie w by l um at (x, y), strapped on Metal1 from its middle to the vss line."""
        place(cell, "ptap1", x, y, w=f"{w:g}u", l=f"{l:g}u")
        rect(cell, "m1", left + 0.4, y + l / 2 - 0.25, stub_end, y + l / 2 + 0.25)
        via(cell, left + 0.6, y + l / 2, "m1", "m2")

    # substrate ties between the nmos switches
    for tap_y in (RL_Y + 0.8, WL_Y - 1.6):
        tie(nmos_x, tap_y, 4, 0.78, nmos_x + 1.0)

    # and a strip beside each, so that every part of their active lies within 20 um of a tie (LU.b);
    # at the right end, the nearest of the cells' ties are 41 um away
    for bottom, device in ((BOTTOM_Y, BUS_NMOS), (LINE_NMOS_Y, LINE_NMOS)):
        tie(TIE_X, bottom + 1.0, 0.78, height(device) - 2.0, TIE_X + 0.39)
    return cell


def draw_column():
    column = layout.create_cell("column")
    cell = draw_cell()
    switches = draw_switches()
    positions = 18
    right_end = positions * PITCH

    column.insert(db.DCellInstArray(switches.cell_index(), db.DTrans()))
    column.insert(db.DCellInstArray(switches.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(right_end, 0))))
    for position in range(positions):
        column.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(position * PITCH, 0))))

    # buses over every position
    rect(column, "m3", BUS_START, TBUS[0], right_end - BUS_START, TBUS[1])
    rect(column, "m3", BUS_START, BBUS[0], right_end - BUS_START, BBUS[1])

    # bus taps on the 16 cells
    for index in range(16):
        x = (index + 1) * PITCH
        for offset in TBUS_TAPS:
            via(column, x + offset, TBUS_Y, "m2", "m3")
        via(column, x + ISLAND[0], BBUS_Y, "m2", "m3")
        label(column, "m2", f"bot{index}", x + 1.4, HEIGHT - 0.2)
        label(column, "m2", f"top{index}", x + TOP_GATE_X, HEIGHT - 0.2)
        label(column, "m2", f"topn{index}", x + TOPN_GATE_X, HEIGHT - 0.2)

    # dummy cells: both bus sides, plate, island and all three gates to vss
    # The pmos gate goes to vss too, because the match drops a dummy only when its gate is
    # shorted to its source and drain.
    for x in (0.0, (positions - 1) * PITCH):
        rect(column, "m2", x + 2.1, TBUS_Y - 0.3, x + NMOS_X, TBUS_Y + 0.3)
        rect(column, "m2", x + 2.1, PLATE_Y - 0.3, x + strip(NMOS_X, TOP_NMOS[1], 1), PLATE_Y + 0.3)
        rect(column, "m2", x + 2.1, ISLAND[1] - 0.2, x + ISLAND[0], ISLAND[1] + 0.2)
        rect(column, "m2", x + ISLAND[0] - 0.2, BBUS_Y, x + ISLAND[0] + 0.2, VSS_LINE[1])
        rect(column, "m2", x + BOT_LINE[1], ISLAND[1] + 2.5, x + SHIELDS[1][0], ISLAND[1] + 3.0)
        rect(column, "m2", x + strip(PMOS_X, TOP_PMOS[1], 0), TBUS_Y - 0.3, x + TOPN_GATE_X, TBUS_Y + 0.3)

    # ports of the switches and supplies
    for mirror, names in ((False, ("wl", "rl", "wr", "wrn")), (True, ("out", "sum", "rd", "rdn"))):
        def at(x):
            return right_end - x if mirror else x
        label(column, "m3", names[0], at(SWITCH_LEFT + 0.2), WL_Y)
        label(column, "m3", names[1], at(SWITCH_LEFT + 0.2), RL_Y)
        label(column, "m2", names[2], at(SWITCH_NMOS_X - GATE_OFFSET), HEIGHT - 0.2)
        label(column, "m2", names[3], at(SWITCH_PMOS_X + active_width(LINE_PMOS[1], LINE_PMOS[2]) + GATE_OFFSET),
              HEIGHT - 0.2)
    label(column, "m1", "vdd", SWITCH_LEFT + 2.0, (VDD_RAIL[0] + VDD_RAIL[1]) / 2)
    label(column, "m2", "vss", SWITCH_LEFT + 0.6, CAP_Y)
    return column


def picture(gds, png):
    import pya

    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KLAYOUT, "tech", "sg13g2.lyp"))
    view.max_hier()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false")):
        view.set_config(key, value)
    view.zoom_fit()
    view.save_image(png, 1600, 200)


# klayout -zz -r layout/column.py -rd gds=GDS -rd png=PNG draws the picture of a built layout
if "png" in globals():
    picture(globals()["gds"], globals()["png"])
else:
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/column.gds"
    draw_column()
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)
