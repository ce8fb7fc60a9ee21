import os
import sys

import klayout.db as db

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
KIT = os.path.join(KLAYOUT, "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0),
}
PINS = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2), "m5": (67, 2)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = ["via1", "via2", "via3", "via4", "topvia1"]
GAP = 1.4
PITCH = 0.8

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


class Mos:
    """One kit transistor: its strips count from the left, sources on the even ones."""

    def __init__(self, cell, kind, w, l, ng, x, y):
        place(cell, kind + "HV", x, y, w=f"{w}u", l=f"{l}u", ng=ng)
        self.cell, self.kind, self.l, self.ng, self.x, self.y = cell, kind, l, ng, x, y
        self.height = w / ng
        self.width = ng * (l + 0.38) + 0.3
        self.top = y + self.height

    def strip(self, index):
        return self.x + 0.15 + index * (self.l + 0.38)

    def finger(self, index):
        return self.x + 0.34 + self.l / 2 + index * (self.l + 0.38)

    def gate(self):
        """Poly bar over the upper finger ends with a contact on each finger and a Metal1 bar; returns the bar's y."""
        poly = (self.top + 0.1, self.top + 0.6)
        centre = self.top + 0.4
        left, right = self.finger(0) - self.l / 2, self.finger(self.ng - 1) + self.l / 2
        rect(self.cell, "poly", left, poly[0], right, poly[1])
        for index in range(self.ng):
            x = self.finger(index)
            rect(self.cell, "cont", x - 0.08, centre - 0.08, x + 0.08, centre + 0.08)
        rect(self.cell, "m1", min(left, self.finger(0) - 0.2), centre - 0.13, max(right, self.finger(self.ng - 1) + 0.2),
             centre + 0.13)
        return centre

    def gate_left(self):
        """Gate bar on top, carried past the left end to a contact there; returns its y."""
        centre = self.gate()
        pin = self.x - 0.6
        rect(self.cell, "poly", pin - 0.25, self.top + 0.1, self.finger(0), self.top + 0.6)
        rect(self.cell, "cont", pin - 0.08, centre - 0.08, pin + 0.08, centre + 0.08)
        rect(self.cell, "m1", pin - 0.2, centre - 0.13, self.finger(0), centre + 0.13)
        return centre

    def tap(self, strips, y):
        """Vias from the listed strips up to a Metal2 track at y, which must lie over the active."""
        for index in strips:
            via(self.cell, self.strip(index), y, "m1", "m2")

    def sources(self):
        return list(range(0, self.ng + 1, 2))

    def drains(self):
        return list(range(1, self.ng + 1, 2))


def track(cell, metal, x1, x2, y, width=0.4):
    rect(cell, metal, x1, y - width / 2, x2, y + width / 2)


def column(cell, metal, x, y1, y2, width=0.4):
    rect(cell, metal, x - width / 2, y1, x + width / 2, y2)


def draw_reset():
    cell = layout.create_cell("read_amp_reset")
    width = 40.0

    # reset switch, its outer strips on out, the lone middle strip on the summing node
    switch = Mos(cell, "nmos", 16, 0.6, 2, 4.0, 2.2)
    load_n = Mos(cell, "nmos", 10, 0.6, 2, 9.0, 2.2)
    load_p = Mos(cell, "pmos", 10, 0.5, 2, 15.0, 2.2)
    rect(cell, "tgo", switch.x - 0.3, 1.3, load_p.x + load_p.width + 0.7, 11.5)

    # substrate ties along the bottom, vss on Metal2
    vss_y = 0.6
    place(cell, "ptap1", 1.0, vss_y - 0.39, w="12u", l="0.78u")
    track(cell, "m2", 0, width, vss_y, 0.6)
    for x in (1.5, 6.5, 11.5):
        via(cell, x, vss_y, "m1", "m2")

    # out on the outer strips of all three
    out_y = 3.0
    for device in (switch, load_n, load_p):
        device.tap([0, 2], out_y)
    track(cell, "m2", switch.strip(0) - 0.2, load_p.strip(2) + 0.2, out_y)

    # the load's middle strips up to the capacitor's top plate
    load_y = 5.0
    load_n.tap([1], load_y)
    load_p.tap([1], load_y)
    track(cell, "m2", load_n.strip(1) - 0.2, load_p.strip(1) + 0.2, load_y)
    via(cell, load_p.strip(1), load_y, "m2", "m3")
    track(cell, "m3", load_p.strip(1) - 0.2, 24.0, load_y)
    via(cell, 23.5, load_y, "m3", "tm1")

    # summing node out to the left edge between vss shields on Metal1, Metal2 and Metal3
    sum_y = 7.0
    switch.tap([1], sum_y)
    track(cell, "m2", 0, switch.strip(1) + 0.2, sum_y)
    for shield_y in (sum_y - 0.85, sum_y + 0.85):
        track(cell, "m2", 0, switch.strip(1) + 1.0, shield_y, 0.3)
        via(cell, 0.5, shield_y, "m1", "m3")
        via(cell, switch.strip(1) + 0.8, shield_y, "m2", "m3")
    rect(cell, "m1", 0, sum_y - 1.05, switch.x - 0.4, sum_y + 1.05)
    rect(cell, "m3", 0, sum_y - 1.05, switch.strip(1) + 1.0, sum_y + 1.05)
    column(cell, "m3", 0.5, vss_y, sum_y, 0.6)
    via(cell, 0.5, vss_y, "m2", "m3")

    # gates: rst on Metal2 up the left of the load, rstn beside it
    rst_y = switch.gate()
    load_rst_y = load_n.gate()
    rstn_y = load_p.gate()
    rect(cell, "m1", switch.finger(0) - 0.2, rst_y - 0.13, 8.2, rst_y + 0.13)
    via(cell, 8.0, rst_y, "m1", "m2")
    via(cell, load_n.finger(0), load_rst_y, "m1", "m2")
    rect(cell, "m2", 7.8, load_rst_y - 0.2, load_n.finger(0) + 0.2, load_rst_y + 0.2)
    column(cell, "m2", 8.0, load_rst_y - 0.2, 12.2)
    via(cell, load_p.finger(1), rstn_y, "m1", "m2")
    column(cell, "m2", load_p.finger(1), rstn_y, 12.2)

    # pmos well and its tap to vdd
    rect(cell, "nwell", load_p.x - 0.62, load_p.y - 0.62, load_p.x + load_p.width + 2.6, load_p.top + 0.62)
    place(cell, "ntap1", load_p.x + load_p.width + 1.0, load_p.y + 1.8, w="1u", l="0.78u")
    vdd_x = load_p.x + load_p.width + 1.5
    via(cell, vdd_x, load_p.y + 2.19, "m1", "m2")
    column(cell, "m2", vdd_x, load_p.y + 2.19, 12.2)

    # load capacitor above, its lower plate to vss
    place(cell, "cmim", 2.0, 13.5, w="36.5u", l="36.5u")
    rect(cell, "tm1", 22.68, load_y - 0.82, 24.32, 14.0)
    for x in (34.0, 37.0):
        via(cell, x, vss_y, "m2", "m5")
        column(cell, "m5", x, vss_y, 13.0, 1.0)

    # ports on the top cell
    label(cell, "m2", "out", switch.strip(2), out_y)
    label(cell, "m2", "inn", 0.2, sum_y)
    label(cell, "m2", "rst", 8.0, 12.0)
    label(cell, "m2", "rstn", load_p.finger(1), 12.0)
    label(cell, "m2", "vdd", vdd_x, 12.0)
    label(cell, "m2", "vss", 20.0, vss_y)
    return cell


class Channel:
    """Metal4 trunks between two rows, one a net."""

    def __init__(self, base):
        self.base = base
        self.nets = []

    def y(self, net):
        if net not in self.nets:
            self.nets.append(net)
        return self.base + 0.6 + self.nets.index(net) * PITCH

    @property
    def top(self):
        return self.base + 0.6 + len(self.nets) * PITCH


def apart(other, low, high):
    """Least distance of two Metal3 drops' centres: 0.4 um drops keep 0.21 um apart (M3.b), and 0.24 um
    where they run side by side for more than 1 um (M3.e; taken here from 0.9 um). A drop's metal lies 0.25 um
    inside its span."""
    run = min(high, other[3]) - max(low, other[2]) - 0.5
    return 0.64 if run > 0.9 else 0.62


class Wiring:
    """Pins of every net, each dropped on Metal3 to its channel's trunk; Metal5 joins a net's trunks.

    A pin may offer several x positions (every strip of a strapped terminal); the first one whose
    drop clears the drops already drawn is taken.
    """

    def __init__(self, cell):
        self.cell = cell
        self.pins = {}
        self.taps = {}

    def pin(self, net, x, y, metal, channel, optional=False):
        channel.y(net)
        choices = list(x) if isinstance(x, (list, tuple)) else [x]
        self.pins.setdefault(net, []).append((choices[0], y, metal, channel, choices, optional))

    def free(self, channel, start, stop, step=12.0):
        """Groups of x positions for taps from start to stop, one group a step."""
        groups, x = [], start
        while x < stop:
            groups.append([x + 0.25 * k for k in range(int(min(step, stop - x) / 0.25))])
            x += step
        return groups

    def tap(self, net, x, channel):
        """A point on the net's trunk that something else (a capacitor plate, a port) reaches."""
        self.taps.setdefault(net, []).append((x, channel))

    def draw(self, joiners):
        cell = self.cell
        trunks = {}
        drops = []
        order = sorted(((len(pin[4]), net, pin) for net, pins in self.pins.items() for pin in pins),
                       key=lambda item: item[0])
        for _, net, (_, y, metal, channel, choices, optional) in order:
            trunk_y = channel.y(net)
            low, high = min(y, trunk_y) - 0.45, max(y, trunk_y) + 0.45
            for x in choices:
                clash = [other for other in drops if other[2] < high and low < other[3]
                         and abs(other[0] - x) < apart(other, low, high)
                         and not (other[1] == net and abs(other[0] - x) < 1e-6)]
                if not clash:
                    break
            else:
                if optional:
                    continue
                raise RuntimeError(f"no clear drop for {net} at y {y:.2f}")
            drops.append((x, net, low, high))
            if metal != "m3":
                via(cell, x, y, metal, "m3")
            column(cell, "m3", x, min(y, trunk_y) - 0.2, max(y, trunk_y) + 0.2)
            via(cell, x, trunk_y, "m3", "m4")
            trunks.setdefault((net, id(channel)), (channel, []))[1].append(x)
        for net, taps in self.taps.items():
            for x, channel in taps:
                trunks.setdefault((net, id(channel)), (channel, []))[1].append(x)
        spans = {}
        for (net, _), (channel, xs) in trunks.items():
            if net in joiners:
                xs = xs + [joiners[net]]
                via(cell, joiners[net], channel.y(net), "m4", "m5")
                spans.setdefault(net, []).append(channel.y(net))
            track(cell, "m4", min(xs) - 0.2, max(xs) + 0.2, channel.y(net))
        for net, ys in spans.items():
            column(cell, "m5", joiners[net], min(ys) - 0.2, max(ys) + 0.2)


class Row:
    """Transistors side by side, sources strapped low and drains high over the active.

    A device either stands alone, its gate contacted left of it, or abuts the one before on a shared
    source strip, its gate then contacted over its first finger. Every terminal drops to the channel
    above the row unless it is listed in `down`; an abutted row must send its strips down.
    """

    def __init__(self, cell, wiring, kind, y, x=0.0):
        self.cell, self.wiring, self.kind, self.y, self.x0, self.x = cell, wiring, kind, y, x, x
        self.devices = []

    def add(self, w, l, ng, source, drain, gate, down=(), abut=False):
        if abut:
            previous = self.devices[-1]
            x = previous.x + previous.width - 0.3
        else:
            x = self.x
        device = Mos(self.cell, self.kind, w, l, ng, x, self.y)
        device.nets = {"source": source, "drain": drain, "gate": gate}
        device.down = set(down)
        device.abutted = abut
        self.devices.append(device)
        self.x = x + device.width + GAP
        return device

    def dummy(self, w, l, rail, down=(), abut=False):
        return self.add(w, l, 1, rail, rail, rail, down, abut)

    @property
    def top(self):
        return max(device.top for device in self.devices)

    @property
    def right(self):
        return self.x - GAP

    def finish(self, below, above):
        for device in self.devices:
            nets = device.nets
            source_y = self.y + min(0.5, device.height / 2)
            drain_y = source_y if device.ng == 1 else self.y + 1.6
            for strips, terminal, y in ((device.sources(), "source", source_y), (device.drains(), "drain", drain_y)):
                device.tap(strips, y)
                if len(strips) > 1:
                    track(self.cell, "m2", device.strip(strips[0]) - 0.2, device.strip(strips[-1]) + 0.2, y)
                channel = below if terminal in device.down else above
                self.wiring.pin(nets[terminal], [device.strip(index) for index in strips], y, "m2", channel)
            channel = below if "gate" in device.down else above
            if len(set(nets.values())) == 1:
                # a dummy: its gate bar runs on over its outer strip, so it needs no pin of its own
                bar = device.gate()
                if device.abutted:
                    rect(self.cell, "m1", device.finger(0), device.top - 0.2, device.strip(1) + 0.08, bar + 0.13)
                else:
                    rect(self.cell, "m1", device.strip(0) - 0.08, device.top - 0.2, device.finger(0), bar + 0.13)
            elif device.abutted:
                fingers = [device.finger(index) for index in range(device.ng)]
                self.wiring.pin(nets["gate"], fingers, device.gate(), "m1", channel)
            else:
                self.wiring.pin(nets["gate"], device.x - 0.6, device.gate_left(), "m1", channel)

        # one oxide and implant region over the whole row
        left, right = self.x0 - 0.9, self.right + 0.4
        rect(self.cell, "tgo", left, self.y - 0.75, right, self.top + 0.75)
        if self.kind == "pmos":
            rect(self.cell, "psd", left, self.y - 0.4, right, self.top + 0.4)


def well_tie(cell, wiring, row, net, channel, left=None, right=None):
    """An n-well over part of a pmos row with a tap strip along its lower edge, tied down to the channel below."""
    left = row.x0 if left is None else left
    right = row.right if right is None else right
    top = max(device.top for device in row.devices if left <= device.x < right)
    # the tap lies 1.3 um inside the well, so that its buried layer falls within the one the well makes
    rect(cell, "nwell", left - 0.62, row.y - 3.3, right + 0.62, top + 0.62)
    tap_y = row.y - 1.95
    place(cell, "ntap1", left + 0.8, tap_y, w=f"{right - left - 1.6}u", l="0.78u")
    for xs in wiring.free(channel, left + 1.3, right - 1.3):
        wiring.pin(net, xs, tap_y + 0.39, "m1", channel, optional=True)


def substrate_tie(cell, wiring, row, channel):
    """A substrate tap strip under an nmos row, tied down to vss in the channel below."""
    place(cell, "ptap1", row.x0, row.y - 1.9, w=f"{row.right - row.x0}u", l="0.78u")
    for xs in wiring.free(channel, row.x0 + 0.5, row.right - 0.5):
        wiring.pin("vss", xs, row.y - 1.51, "m1", channel, optional=True)


def capacitor(cell, wiring, side, x, channel, top_net, bottom_net, bottom_channel=None):
    """A MIM capacitor between its plates' trunks, each plate reached from the left."""
    bottom_channel = bottom_channel or channel
    top_y, bottom_y = channel.y(top_net), bottom_channel.y(bottom_net)
    assert abs(top_y - bottom_y) < side - 2.0, "plates' trunks do not both cross the capacitor"
    place(cell, "cmim", x, (top_y + bottom_y - side) / 2, w=f"{side}u", l=f"{side}u")
    via(cell, x - 2.2, top_y, "m4", "tm1")
    rect(cell, "tm1", x - 2.2, top_y - 0.82, x + 1.0, top_y + 0.82)
    wiring.tap(top_net, x - 2.2, channel)
    via(cell, x - 1.0, bottom_y, "m4", "m5")
    rect(cell, "m5", x - 1.2, bottom_y - 0.3, x + 0.5, bottom_y + 0.3)
    wiring.tap(bottom_net, x - 1.0, bottom_channel)
    return x + side


def draw_core():
    cell = layout.create_cell("read_amp_core")
    wiring = Wiring(cell)
    down = ("source", "drain", "gate")
    strips = ("source", "drain")

    def channel(base, nets):
        lane = Channel(base)
        for net in nets:
            lane.y(net)
        return lane

    bottom = channel(0.0, ["vss"])

    # fold row: sinks ABBAABBA and nmos cascodes ABBA between dummies, and the clamps with their mirrors
    fold = Row(cell, wiring, "nmos", 4.6)
    fold.dummy(16, 1, "vss")
    for side in "ABBAABBA":
        fold.add(64, 1, 4, "vss", "fold_left" if side == "A" else "fold_right", "bias_n")
    fold.dummy(16, 1, "vss")
    fold.add(16, 1, 1, "vss", "fold_left", "fold_left")
    fold.add(128, 1, 8, "vss", "out", "fold_left")
    fold.add(16, 1, 1, "vss", "fold_right", "fold_right")
    fold.add(32, 1, 2, "vss", "boost_p", "fold_right")
    fold.dummy(10, 0.5, "vss")
    for side in "ABBA":
        if side == "A":
            fold.add(20, 0.5, 2, "fold_left", "mirror", "cascode_n")
        else:
            fold.add(20, 0.5, 2, "fold_right", "out", "cascode_reg")
    fold.dummy(10, 0.5, "vss")
    # nets reached only from below lie low, nets reached from both sides in the middle, the rest high
    folds = channel(fold.top + 1.2, ["vss", "bias_n", "cascode_n", "out", "mirror", "boost_p", "fold_left",
                                     "fold_right", "cascode_reg", "regulator_tail", "tail", "vdd"])
    fold.finish(bottom, folds)
    place(cell, "ptap1", fold.x0, 2.2, w=f"{fold.right - fold.x0}u", l="0.78u")
    for xs in wiring.free(bottom, fold.x0 + 0.5, fold.right - 0.5):
        wiring.pin("vss", xs, 2.59, "m1", bottom, optional=True)

    # input pair, common centroid in its own well at the tail and abutted on shared tail strips;
    # the regulator's pair and tail beside it in a well at vdd
    pair = Row(cell, wiring, "pmos", folds.top + 3.2)
    pair.dummy(10, 0.5, "tail", strips)
    for side in "ABBA" * 5:
        if side == "A":
            pair.add(40, 0.5, 4, "tail", "fold_left", "inp", strips, abut=True)
        else:
            pair.add(40, 0.5, 4, "tail", "fold_right", "inn", strips, abut=True)
    pair.dummy(10, 0.5, "tail", strips, abut=True)
    pair_end = pair.right
    pair.x += 2.5
    regulator_left = pair.x
    pair.add(20, 2, 2, "vdd", "regulator_tail", "bias_p", ("drain",))
    pair.add(8, 1, 1, "regulator_tail", "regulator_mirror", "bias_n_low", ("source",))
    pair.add(8, 1, 1, "regulator_tail", "cascode_reg", "fold_right", down)

    # the summing node's trunk runs next to the row with a vss trunk over it
    inputs = channel(pair.top + 1.2, ["inn", "vss", "inp", "vdd", "bias_p", "regulator_mirror", "bias_n_low",
                                      "bias_n", "cascode_n", "cascode_reg"])
    pair.finish(folds, inputs)
    well_tie(cell, wiring, pair, "tail", folds, right=pair_end)
    well_tie(cell, wiring, pair, "vdd", folds, left=regulator_left)
    inn = [pin[0] for pin in wiring.pins["inn"]]
    wiring.tap("vss", min(inn) - 1.0, inputs)
    wiring.tap("vss", max(inn) + 1.0, inputs)

    # bias row: sink bias leg, regulator load, cascode biases, limit and reference mirror
    bias = Row(cell, wiring, "nmos", inputs.top + 3.0)
    bias.add(20, 0.5, 2, "bias_n_low", "bias_n", "cascode_n", down)
    bias.add(32, 1, 2, "vss", "bias_n_low", "bias_n", down)
    bias.add(8, 2, 1, "vss", "regulator_mirror", "regulator_mirror", down)
    bias.add(8, 2, 1, "vss", "cascode_reg", "regulator_mirror", down)
    bias.add(2.6, 1.5, 1, "vss", "cascode_n", "cascode_n", down)
    bias.add(40, 1, 4, "cascode_n", "limit_gate", "limit_gate", ("source",))
    bias.add(20, 1, 2, "cascode_reg", "vdd", "limit_gate", ("source",))
    bias.add(14, 1, 1, "vss", "ib", "ib", ("source",))
    bias.add(14, 1, 1, "vss", "bias_p", "ib", ("source",))
    bias.add(14, 1, 1, "vss", "cascode_p", "ib", ("source",))
    biases = channel(bias.top + 1.2, ["limit_gate", "ib", "bias_p", "cascode_p", "vdd", "tail", "boost_p",
                                      "out", "mirror", "top_left", "top_right"])
    bias.finish(inputs, biases)
    substrate_tie(cell, wiring, bias, inputs)

    # mirror row: tops and pmos cascodes interleaved ABBA between dummies, the upward boost and the tail
    mirror = Row(cell, wiring, "pmos", biases.top + 3.2)
    mirror.dummy(10, 0.5, "vdd", down)
    for side in "ABBA":
        mirror.add(20, 0.5, 2, "vdd", "top_left" if side == "A" else "top_right", "mirror", down)
    mirror.dummy(10, 0.5, "vdd", down)
    mirror.dummy(10, 1, "vdd", down)
    for side in "ABBA":
        if side == "A":
            mirror.add(20, 1, 2, "top_left", "mirror", "cascode_p", down)
        else:
            mirror.add(20, 1, 2, "top_right", "out", "cascode_p", down)
    mirror.dummy(10, 1, "vdd", down)
    mirror.add(120, 0.5, 6, "vdd", "out", "boost_p", down)
    mirror.add(16, 0.5, 1, "vdd", "boost_p", "boost_p", down)
    mirror.add(2, 2, 1, "vdd", "boost_p", "bias_p", down)
    mirror.add(200, 2, 20, "vdd", "tail", "bias_p", down)
    mirror.finish(biases, None)
    well_tie(cell, wiring, mirror, "vdd", biases)

    # pmos bias row
    sourced = channel(mirror.top + 1.2, ["vdd", "bias_p", "cascode_n", "bias_n", "cascode_p", "limit_gate"])
    sources = Row(cell, wiring, "pmos", sourced.top + 3.2)
    sources.add(10, 2, 1, "vdd", "bias_p", "bias_p", down)
    sources.add(10, 2, 1, "vdd", "cascode_n", "bias_p", down)
    sources.add(17, 2, 1, "vdd", "bias_n", "bias_p", down)
    sources.add(2, 1, 1, "vdd", "cascode_p", "cascode_p", down)
    sources.add(1, 40, 1, "vdd", "limit_gate", "bias_p", down)
    sources.finish(sourced, None)
    well_tie(cell, wiring, sources, "vdd", sourced)
    rect(cell, "nwell", mirror.x0 - 0.62, mirror.top, max(mirror.right, sources.right) + 0.62, sources.y - 2.0)

    # decoupling and regulator capacitors right of the rows
    right = max(row.right for row in (fold, pair, bias, mirror, sources)) + 4.0
    capacitor(cell, wiring, 36.5, right, folds, "bias_n", "vss", bottom)
    end = capacitor(cell, wiring, 10, right, inputs, "cascode_reg", "vss")
    capacitor(cell, wiring, 14.1, end + 6.0, inputs, "cascode_n", "vss")
    end = capacitor(cell, wiring, 14.1, right, sourced, "vdd", "bias_p")
    capacitor(cell, wiring, 14.1, end + 6.0, sourced, "vdd", "cascode_p")

    # a net with trunks in several channels joins them on a Metal5 vertical near the middle of its pins
    ports = ("inp", "inn", "out", "ib", "vdd", "vss")
    joiners = {}
    for net in sorted(wiring.pins, key=lambda name: -len(wiring.pins[name])):
        lanes = {id(pin[3]) for pin in wiring.pins[net]} | {id(tap[1]) for tap in wiring.taps.get(net, [])}
        if len(lanes) < 2 and net not in ports:
            continue
        xs = sorted(pin[0] for pin in wiring.pins[net])
        x = xs[len(xs) // 2] if net not in ports else -2.0
        while any(abs(x - other) < 1.0 for other in joiners.values()):
            x -= 0.5
        joiners[net] = x
    wiring.draw(joiners)

    # ports, labelled on their Metal5 joiners
    for net in ports:
        pins = wiring.pins[net]
        label(cell, "m5", net, joiners[net], pins[0][3].y(net))
    return cell


def picture(folder, png):
    """Both cells side by side, the reset cell left of the core, from the built GDS."""
    import pya

    both = db.Layout()
    for name in ("read_amp_core", "read_amp_reset"):
        both.read(os.path.join(folder, name + ".gds"))
    top = both.create_cell("read_amp")
    core, reset = both.cell("read_amp_core"), both.cell("read_amp_reset")
    shift = reset.dbbox().right - core.dbbox().left + 10.0
    top.insert(db.DCellInstArray(reset.cell_index(), db.DTrans(db.DVector(-shift, 0))))
    top.insert(db.DCellInstArray(core.cell_index(), db.DTrans()))

    view = pya.LayoutView()
    view.show_layout(both, False)
    view.active_cellview().cell = top
    view.load_layer_props(os.path.join(KLAYOUT, "tech", "sg13g2.lyp"))
    view.max_hier()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false")):
        view.set_config(key, value)
    view.zoom_fit()
    view.save_image(png, 800, 520)


def write(cell, path):
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path, options)


# klayout -zz -r layout/read_amp.py -rd gds=FOLDER -rd png=PNG draws the picture of the built cells
if "png" in globals():
    picture(globals()["gds"], globals()["png"])
else:
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    write(draw_reset(), os.path.join(folder, "read_amp_reset.gds"))
    write(draw_core(), os.path.join(folder, "read_amp_core.gds"))
