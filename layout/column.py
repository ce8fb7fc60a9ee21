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


def mos(cell, device, w, l, ng, x, y, strap, contact, up, down, up_y, down_y):
    """One kit transistor with its gate strap, gate contact and drain and source strips.

    Strips in `up` run to a Metal2 connector at up_y, strips in `down` to one at down_y.
    Returns the gate contact's position.
    """
    place(cell, device, x, y, w=f"{w}u", l=f"{l}u", ng=ng)
    height = w / ng
    width = active_width(l, ng)

    # gate strap across the finger ends, contact beyond the active
    if strap == "top":
        strap_y = (y + height + 0.18, y + height + 0.58)
    else:
        strap_y = (y - 0.58, y - 0.18)
    gate_x = x - GATE_OFFSET if contact == "left" else x + width + GATE_OFFSET
    gate_y = (strap_y[0] + strap_y[1]) / 2
    rect(cell, "poly", min(x + 0.34, gate_x - 0.15), strap_y[0], max(x + width - 0.34, gate_x + 0.15), strap_y[1])
    rect(cell, "cont", gate_x - 0.08, gate_y - 0.08, gate_x + 0.08, gate_y + 0.08)
    via(cell, gate_x, gate_y, "m1", "m2")

    # strips to their connectors
    for strips, end in ((up, up_y), (down, down_y)):
        if not strips:
            continue
        centres = [strip(x, l, index) for index in strips]
        for centre in centres:
            rect(cell, "m1", centre - 0.08, y + height / 2, centre + 0.08, end)
            via(cell, centre, end, "m1", "m2")
        rect(cell, "m2", centres[0] - 0.2, end - 0.3, centres[-1] + 0.2, end + 0.3)
    return gate_x, gate_y


# cell geometry
PITCH = 31.0
HEIGHT = 53.0
BBUS = (0.4, 2.4)
TBUS = (48.5, 50.5)
VSS_LINE = (2.7, 3.2)
VDD_RAIL = (51.2, 52.2)
SHIELDS = ((0.3, 0.7), (2.1, 2.5))
BOT_LINE = (1.2, 1.6)
TBUS_Y = 49.5
BBUS_Y = 1.4
PLATE_Y = 40.5
ISLAND = (5.73, 11.5)
NMOS_X = 4.6
PMOS_X = 9.0
TG_Y = 41.2
BOTTOM_Y = 4.4
TOP_GATE_X = NMOS_X - GATE_OFFSET
TOPN_GATE_X = PMOS_X + active_width(0.5, 4) + GATE_OFFSET
SWITCH_NMOS_X = -36.5
SWITCH_PMOS_X = -18.4


def draw_cell():
    cell = layout.create_cell("column_cell")

    # rails and vss shields beside the bottom-switch gate line
    rect(cell, "m2", 0, VSS_LINE[0], PITCH, VSS_LINE[1])
    rect(cell, "m1", 0, VDD_RAIL[0], PITCH, VDD_RAIL[1])
    for left, right in SHIELDS:
        rect(cell, "m2", left, VSS_LINE[0], right, HEIGHT)

    # storage capacitor: the island is the upper plate
    place(cell, "cmim", 3.6, 12.9, w="25.8u", l="25.8u")

    # vss strip on Metal5 between neighbouring plates, so that writing a neighbour does not kick a held plate
    rect(cell, "m5", SHIELDS[0][0], 12.3, SHIELDS[0][0] + 1.0, 39.3)
    for strip_y in (13.0, 38.6):
        via(cell, SHIELDS[0][0] + 0.2, strip_y, "m2", "m5")

    # top switch: sources up to the top bus, drains down to the plate
    top = mos(cell, "nmosHV", 10, 0.6, 2, NMOS_X, TG_Y, "top", "left", [0, 2], [1], TBUS_Y, PLATE_Y)
    topn = mos(cell, "pmosHV", 28, 0.5, 4, PMOS_X, TG_Y, "top", "right", [0, 2, 4], [1, 3], TBUS_Y, PLATE_Y)
    rect(cell, "m2", strip(NMOS_X, 0.6, 0) - 0.2, TBUS_Y - 0.3, strip(PMOS_X, 0.5, 4) + 0.2, TBUS_Y + 0.3)
    rect(cell, "m2", strip(NMOS_X, 0.6, 1) - 0.2, PLATE_Y - 0.3, strip(PMOS_X, 0.5, 3) + 0.2, PLATE_Y + 0.3)
    via(cell, 8.0, PLATE_Y, "m2", "m5")
    rect(cell, "m5", 7.6, 39.0, 8.4, PLATE_Y + 0.3)
    for gate_x, gate_y in (top, topn):
        rect(cell, "m2", gate_x - 0.2, gate_y, gate_x + 0.2, HEIGHT)

    # pmos well and its tap to vdd
    rect(cell, "nwell", PMOS_X - 0.62, TG_Y - 0.62, 16.1, TG_Y + 7.0 + 1.2)
    place(cell, "ntap1", 14.6, 44.0, w="1u", l="0.78u")
    rect(cell, "m1", 14.9, 44.3, 15.3, VDD_RAIL[0])

    # bottom switch: bottom bus on the outer strips, island on the middle one
    bot = mos(cell, "nmosHV", 12, 0.6, 2, NMOS_X, BOTTOM_Y, "bottom", "left", [1], [0, 2], ISLAND[1], BBUS_Y)
    rect(cell, "m1", BOT_LINE[0] - 0.05, bot[1] - 0.18, bot[0] + 0.15, bot[1] + 0.18)
    via(cell, 1.4, bot[1], "m1", "m2")
    rect(cell, "m2", BOT_LINE[0], bot[1] - 0.2, BOT_LINE[1], HEIGHT)

    # island up to the capacitor's upper plate
    via(cell, ISLAND[0], ISLAND[1], "m2", "tm1")
    rect(cell, "tm1", ISLAND[0] - 1.0, ISLAND[1] - 0.82, ISLAND[0] + 1.0, 14.0)

    # substrate ties on the shield
    for tap_y in (6.5, 43.0):
        place(cell, "ptap1", 1.92, tap_y, w="0.78u", l="0.78u")
        via(cell, 2.3, tap_y + 0.39, "m1", "m2")
    return cell


def draw_switches():
    """Global switches of one end: an nmos and a pmos to the top bus, an nmos to the bottom bus."""
    cell = layout.create_cell("column_switches")
    left = -42.0
    nmos_x, pmos_x = SWITCH_NMOS_X, SWITCH_PMOS_X

    rect(cell, "m2", left, VSS_LINE[0], 0, VSS_LINE[1])
    rect(cell, "m1", left, VDD_RAIL[0], 0, VDD_RAIL[1])
    rect(cell, "m2", left + 0.4, VSS_LINE[0], left + 0.8, HEIGHT)

    # top bus switches, 16 fingers each
    mos(cell, "nmosHV", 80, 0.6, 16, nmos_x, 33.6, "top", "left", list(range(0, 17, 2)), list(range(1, 17, 2)),
               TBUS_Y, 32.7)
    gate_n = mos(cell, "pmosHV", 224, 0.5, 16, pmos_x, 33.6, "top", "right", list(range(0, 17, 2)),
                 list(range(1, 17, 2)), TBUS_Y, 32.7)
    rect(cell, "m2", strip(nmos_x, 0.6, 0) - 0.2, TBUS_Y - 0.3, strip(pmos_x, 0.5, 16) + 0.2, TBUS_Y + 0.3)
    rect(cell, "m2", strip(nmos_x, 0.6, 1) - 0.2, 32.4, strip(pmos_x, 0.5, 15) + 0.2, 33.0)
    rect(cell, "m2", gate_n[0] - 0.2, gate_n[1], gate_n[0] + 0.2, HEIGHT)
    for x in (-30.0, -20.0, -10.0):
        via(cell, x, TBUS_Y, "m2", "m3")

    # pmos well and tap
    rect(cell, "nwell", pmos_x - 0.62, 33.6 - 0.62, -1.2, 33.6 + 14.0 + 0.62)
    place(cell, "ntap1", -2.6, 40.0, w="1u", l="0.78u")
    rect(cell, "m1", -2.25, 40.3, -1.95, VDD_RAIL[0])

    # bottom bus switch; its gate line runs up through the top nmos gate contact
    gate_b = mos(cell, "nmosHV", 96, 0.6, 16, nmos_x, BOTTOM_Y, "bottom", "left", list(range(1, 17, 2)),
                 list(range(0, 17, 2)), 11.3, BBUS_Y)
    rect(cell, "m2", gate_b[0] - 0.2, gate_b[1], gate_b[0] + 0.2, HEIGHT)
    for x in (-30.0, -25.0):
        via(cell, x, BBUS_Y, "m2", "m3")

    # line ports out to the left edge on Metal3
    first_odd = strip(nmos_x, 0.6, 1)
    for y in (32.7, 11.3):
        via(cell, first_odd, y, "m2", "m3")
        rect(cell, "m3", left, y - 0.3, first_odd + 0.2, y + 0.3)

    # substrate ties under and over the nmos switches
    for tap_y in (31.2, 12.3):
        place(cell, "ptap1", nmos_x, tap_y, w="16u", l="0.78u")
        rect(cell, "m1", left + 0.4, tap_y + 0.14, nmos_x + 1.0, tap_y + 0.64)
        via(cell, left + 0.6, tap_y + 0.39, "m1", "m2")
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
    rect(column, "m3", -37.0, TBUS[0], right_end + 37.0, TBUS[1])
    rect(column, "m3", -37.0, BBUS[0], right_end + 37.0, BBUS[1])

    # bus taps on the 16 cells
    for index in range(16):
        x = (index + 1) * PITCH
        for offset in (6.0, 8.0, 10.0, 12.0):
            via(column, x + offset, TBUS_Y, "m2", "m3")
        via(column, x + 5.73, BBUS_Y, "m2", "m3")
        label(column, "m2", f"bot{index}", x + 1.4, HEIGHT - 0.2)
        label(column, "m2", f"top{index}", x + TOP_GATE_X, HEIGHT - 0.2)
        label(column, "m2", f"topn{index}", x + TOPN_GATE_X, HEIGHT - 0.2)

    # dummy cells: both bus sides, plate, island and all three gates to vss
    # The pmos gate goes to vss too, because the match drops a dummy only when its gate is
    # shorted to its source and drain.
    for x in (0.0, (positions - 1) * PITCH):
        rect(column, "m2", x + 2.1, TBUS_Y - 0.3, x + 4.6, TBUS_Y + 0.3)
        rect(column, "m2", x + 2.1, PLATE_Y - 0.3, x + 5.6, PLATE_Y + 0.3)
        rect(column, "m2", x + 2.1, ISLAND[1] - 0.2, x + ISLAND[0], ISLAND[1] + 0.2)
        rect(column, "m2", x + 5.5, BBUS_Y, x + 5.95, VSS_LINE[1])
        rect(column, "m2", x + BOT_LINE[1], 20.0, x + SHIELDS[1][0], 20.5)
        rect(column, "m2", x + PMOS_X + 3.0, TBUS_Y - 0.3, x + TOPN_GATE_X, TBUS_Y + 0.3)

    # ports of the switches and supplies
    for mirror, names in ((False, ("wl", "rl", "wr", "wrn")), (True, ("out", "sum", "rd", "rdn"))):
        def at(x):
            return right_end - x if mirror else x
        label(column, "m3", names[0], at(-41.8), 32.7)
        label(column, "m3", names[1], at(-41.8), 11.3)
        label(column, "m2", names[2], at(SWITCH_NMOS_X - GATE_OFFSET), HEIGHT - 0.2)
        label(column, "m2", names[3], at(SWITCH_PMOS_X + active_width(0.5, 16) + GATE_OFFSET), HEIGHT - 0.2)
    label(column, "m1", "vdd", -40.0, 51.7)
    label(column, "m2", "vss", -41.4, 20.0)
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
