import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import box, device, label, layer, new_layout, place, via, write  # noqa: E402

PITCH = 0.6        # track pitch on Metal2 and Metal3
GAP = 0.8          # active to active between PCells of one row
RAIL = 1.2         # Metal1 rail over a 1 um tap
POWER = 4.0        # Metal4 supply rails along the outline

PROBES = ["pb", "pcas", "nb", "nbc", "start"]
PROBED = {}


def number(value):
    return f"{value:g}u"


def bend_length(kind, w, bends):
    """Length that the kit's models add for the bends of a bent rppd or rhigh."""
    # leff = (b + 1) l + (2 weff / kappa + ps) b, with kappa = 1.85 and ps = 0.18 um
    weff = w + 0.006 if kind == "rppd" else w - 0.04
    return (2 * weff / 1.85 + 0.18) * bends


def stripe(kind, w, length, bends):
    """Stripe length on the 5 nm grid that keeps a bent unit at the effective length of a straight one."""
    return round((length - bend_length(kind, w, bends)) / (bends + 1) / 0.005) * 0.005


def unique(shapes):
    seen = []
    for shape in shapes:
        item = (round(shape.left, 3), round(shape.bottom, 3), round(shape.right, 3), round(shape.top, 3))
        if item not in seen:
            seen.append(item)
    return sorted(seen)


def boxes(cell, name):
    return unique(shape.dbox for shape in cell.shapes(layer(cell.layout(), name)).each())


class Frame:
    """Local coordinates of a row; flip turns its +y side downwards."""

    def __init__(self, cell, x, y, flip):
        self.cell, self.x, self.y, self.flip = cell, x, y, flip

    def gy(self, local):
        return self.y - local if self.flip else self.y + local

    def box(self, name, x1, y1, x2, y2):
        box(self.cell, name, self.x + x1, self.gy(y1), self.x + x2, self.gy(y2))

    def via(self, bottom, top, x, y, columns=1, rows=1):
        via(self.cell, bottom, top, self.x + x, self.gy(y), columns, rows)

    def place(self, pcell, x, y):
        place(self.cell, pcell, self.x + x, self.gy(y), mirror=self.flip)


class MosRow:
    """MOS PCells side by side; gates strapped on the +y side, drains and sources on -y tracks.

    Strips on the rail net run on Metal1 through the gate side to the rail.
    """

    def __init__(self, cell, kind, rail=None):
        self.cell, self.kind, self.rail = cell, kind, rail
        self.devices = []

    def add(self, w, l, ng, drain, gate, source):
        pcell = device(self.cell.layout(), self.kind, w=number(w), l=number(l), ng=str(ng))
        self.devices.append((pcell, drain, gate, source))

    def dummy(self, w, l):
        self.add(w, l, 1, self.rail, self.rail, self.rail)

    def plan(self):
        """Local positions of every strip, gate and track."""
        self.strips, self.fingers, self.offsets, self.width = [], [], [], 0.0
        for pcell, drain, gate, source in self.devices:
            active = boxes(pcell, "Activ")
            offset = self.width - min(item[0] for item in active)
            for index, (x1, y1, x2, y2) in enumerate(boxes(pcell, "Metal1")):
                self.strips.append((offset + x1, y1, offset + x2, y2, drain if index % 2 else source))
            self.fingers.append([(offset + x1, y1, offset + x2, y2) for x1, y1, x2, y2 in boxes(pcell, "GatPoly")])
            self.offsets.append(offset)
            self.width = offset + max(item[2] for item in active) + GAP
        self.width -= GAP
        self.gate_nets = []
        for _, _, gate, _ in self.devices:
            if gate != self.rail and gate not in self.gate_nets:
                self.gate_nets.append(gate)
        self.channel_nets = []
        for *_, net in self.strips:
            if net != self.rail and net not in self.channel_nets:
                self.channel_nets.append(net)
        self.gate_top = max(item[3] for fingers in self.fingers for item in fingers)
        self.bottom = min(item[1] for item in self.strips)

    def gate_y(self, net):
        index = self.gate_nets.index(net) if net in self.gate_nets else 0
        return self.gate_top + 0.35 + index * PITCH

    def track_y(self, net):
        return self.bottom - 0.5 - self.channel_nets.index(net) * PITCH

    def high(self):
        """Local top of the gate side."""
        return self.gate_top + 0.35 + max(len(self.gate_nets) - 1, 0) * PITCH + 0.2

    def low(self):
        return self.track_y(self.channel_nets[-1]) - 0.13 if self.channel_nets else self.bottom

    def build(self, x, y, flip, rail_edge=None):
        """Draw with the active bottom at (x, y); rail_edge is the global y where rail strips end."""
        frame = self.frame = Frame(self.cell, x, y, flip)
        for (pcell, *_), offset in zip(self.devices, self.offsets):
            frame.place(pcell, offset, 0)
        edge = None if rail_edge is None else (y - rail_edge if flip else rail_edge - y)

        # drains and sources
        spans = {}
        for x1, y1, x2, y2, net in self.strips:
            centre = (x1 + x2) / 2
            if net == self.rail:
                frame.box("Metal1", x1, y2, x2, edge)
                continue
            track = self.track_y(net)
            frame.box("Metal1", x1, y1, x2, track - 0.105)
            frame.via("Metal1", "Metal2", centre, track)
            spans.setdefault(net, []).append(centre)

        # gates
        gates = {}
        for (_, _, gate, _), fingers in zip(self.devices, self.fingers):
            top = max(item[3] for item in fingers)
            level = self.gate_y(gate)
            frame.box("GatPoly", fingers[0][0], top, fingers[-1][2], level + 0.2)
            for x1, _, x2, _ in fingers:
                centre = (x1 + x2) / 2
                frame.box("Metal1", centre - 0.25, level - 0.15, centre + 0.25, level + 0.15)
                if gate == self.rail:
                    frame.via("GatPoly", "Metal1", centre, level)
                    frame.box("Metal1", x1 - 0.27, level - 0.15, centre, level + 0.15)
                else:
                    frame.via("GatPoly", "Metal2", centre, level)
                    gates.setdefault(gate, []).append(centre)

        self.tracks = {}
        for net, xs in spans.items():
            self.tracks[net] = [self.track_y(net), min(xs), max(xs)]
        for net, xs in gates.items():
            self.tracks[net + "@gate"] = [self.gate_y(net), min(xs), max(xs)]
        for level, x1, x2 in self.tracks.values():
            frame.box("Metal2", x1 - 0.145, level - 0.13, x2 + 0.145, level + 0.13)

    def track(self, net, gate=False):
        """Global (y, x1, x2) of a net's track."""
        level, x1, x2 = self.tracks[net + "@gate" if gate else net]
        return self.frame.gy(level), self.frame.x + x1, self.frame.x + x2

    def reach(self, net, x, gate=False, top="Metal3"):
        """Run a track out to x on Metal2 and drop a via up to top there."""
        level, x1, x2 = self.track(net, gate)
        box(self.cell, "Metal2", min(x, x1) - 0.145, level - 0.13, max(x, x2) + 0.145, level + 0.13)
        if top != "Metal2":
            via(self.cell, "Metal2", top, x, level)
        return level


class Spine:
    """Vertical Metal3 wires at fixed x, one for each net that joins rows."""

    def __init__(self, cell, nets, x):
        self.cell = cell
        self.x = {net: x + index * 0.7 for index, net in enumerate(nets)}
        self.points = {net: [] for net in nets}
        self.right = x + (len(nets) - 1) * 0.7 + 0.15

    def join(self, row, net, gate=False):
        self.points[net].append(row.reach(net, self.x[net], gate))

    def tap(self, net, y, bottom="Metal1"):
        via(self.cell, bottom, "Metal3", self.x[net], y)
        box(self.cell, "Metal2", self.x[net] - 0.3, y - 0.15, self.x[net] + 0.3, y + 0.15)
        self.points[net].append(y)

    def build(self):
        for net, levels in self.points.items():
            if len(levels) > 1:
                x = self.x[net]
                box(self.cell, "Metal3", x - 0.15, min(levels) - 0.1, x + 0.15, max(levels) + 0.1)


def rail(cell, tap, x1, x2, y1):
    """Metal1 rail over a tap strip 1 um high, from y1 to y1 + RAIL."""
    layout = cell.layout()
    box(cell, "Metal1", x1, y1, x2, y1 + RAIL)
    length = round((x2 - x1 - 1.0) / 0.01) * 0.01
    pcell = device(layout, tap, w=number(length), l="1u")
    place(cell, pcell, x1 + 0.5, y1 + 0.1)
    return y1 + RAIL / 2


def power(cell, x1, x2, y1, y2, rail_y, stack_x1, stack_x2, step=10.0):
    """Metal4 rail from y1 to y2, tied to a Metal1 rail at rail_y by via stacks every step."""
    box(cell, "Metal4", x1, y1, x2, y2)
    x = stack_x1 + 0.5
    while x < stack_x2 - 0.5:
        via(cell, "Metal1", "Metal4", x, rail_y, 2, 2)
        x += step
    return "Metal4", db.DBox(x1, y1, x2, y2)


def pin(cell, row, net, pins):
    """Metal3 pin at the left outline (x = 0) on a row track."""
    level = row.reach(net, 0.4)
    box(cell, "Metal3", 0.0, level - 0.18, 1.2, level + 0.18)
    pins[net] = ("Metal3", db.DBox(0.0, level - 0.18, 1.2, level + 0.18))


def resistor(layout, kind, w, length, bends):
    return device(layout, kind, w=number(w), l=number(stripe(kind, w, length, bends)), b=str(bends))


def terminals(pcell):
    """The two Metal1 heads of a bent resistor, left first, as (x, y) centres."""
    heads = boxes(pcell, "Metal1")
    return [((x1 + x2) / 2, (y1 + y2) / 2) for x1, y1, x2, y2 in heads]


def string(cell, units, x, y, flip=False, gap=1.0):
    """Bent resistor units left to right, heads at y, joined in series on Metal1.

    Returns each unit's (left, right) head centres and the x after the last unit.
    """
    heads = []
    for pcell in units:
        outline = pcell.dbbox()
        origin = x - outline.left
        place(cell, pcell, origin, y, mirror=flip)
        heads.append([(origin + hx, y - hy if flip else y + hy) for hx, hy in terminals(pcell)])
        x += outline.width() + gap
    for this, following in zip(heads, heads[1:]):
        (x1, level), (x2, _) = this[1], following[0]
        box(cell, "Metal1", x1 - 0.23, level - 0.13, x2 + 0.23, level + 0.13)
    return heads, x - gap


def draw(layout):
    cell = layout.create_cell("necora_bias")

    # rows
    p0 = MosRow(cell, "pmos", rail="vdd")
    p0.add(0.15, 100, 1, "s3", "vss", "vdd")
    p0.add(0.15, 100, 1, "start", "vss", "s3")

    p1 = MosRow(cell, "pmos", rail="vdd")
    p1.dummy(4, 8)
    for drain in ("ao1", "ao3", "ao1", "a1", "a2", "ao1", "ao3", "ao1"):
        p1.add(8, 8, 2, drain, "pb", "vdd")
    p1.dummy(4, 8)
    p1.add(0.5, 20, 1, "pcas", "pcas", "vdd")

    p2 = MosRow(cell, "pmos")
    for drain, source in (("ibn_ota", "ao1"), ("ibn_vcm", "ao3"), ("ibn_ota", "ao1"), ("nbc", "a1"),
                          ("pb", "a2"), ("ibn_ota", "ao1"), ("ibn_vcm", "ao3"), ("ibn_ota", "ao1")):
        p2.add(8, 4, 2, drain, "pcas", source)

    n2 = MosRow(cell, "nmos")
    n2.add(8, 4, 2, "ibp_ota", "nbc", "do2")
    n2.add(8, 4, 2, "ibp_vcm", "nbc", "do4")
    n2.add(4, 4, 1, "pb", "nbc", "d2")
    n2.add(1, 4, 1, "nbc", "nbc", "nb")
    n2.add(8, 4, 2, "ibp_ota", "nbc", "do2")
    n2.add(1, 1, 1, "pb", "start", "nbc")
    n2.add(1, 1, 1, "pcas", "start", "nbc")

    # xmn2 in two halves around its unit xmn1
    n1 = MosRow(cell, "nmos", rail="vss")
    n1.dummy(4, 8)
    n1.add(8, 8, 2, "do4", "nb", "vss")
    n1.add(8, 8, 2, "do2", "nb", "vss")
    n1.add(8, 8, 2, "d2", "nb", "rs")
    n1.add(4, 8, 1, "nb", "nb", "vss")
    n1.add(8, 8, 2, "d2", "nb", "rs")
    n1.add(8, 8, 2, "do2", "nb", "vss")
    n1.add(8, 8, 2, "start", "nb", "vss")
    n1.add(2, 8, 1, "pcas", "nb", "vss")
    n1.dummy(4, 8)

    for row in (p0, p1, p2, n2, n1):
        row.plan()

    nets = ["vss", "vdd", "start", "pb", "pcas", "nbc", "nb", "a1", "a2", "ao1", "ao3", "do2", "do4", "d2"]
    spine = Spine(cell, nets, 2.0)
    left = spine.right + 1.5

    # stack from the bottom rail upwards
    vss_rail = POWER - RAIL
    n1_y = vss_rail + RAIL + 0.4 + n1.high()
    n1.build(left, n1_y, True, rail_edge=vss_rail + 0.3)
    n2_y = n1_y - n1.low() + 0.4 - n2.low()
    n2.build(left, n2_y, False)
    ptap_y = n2_y + n2.high() + 0.4
    ntap_y = ptap_y + RAIL + 1.4
    p2_y = ntap_y + RAIL + 0.4 + p2.high()
    p2.build(left, p2_y, True)
    p1_y = p2_y - p2.low() + 0.4 - p1.low()
    rail_mid = p1_y + p1.high() + 0.4
    p1.build(left, p1_y, False, rail_edge=rail_mid + 0.3)
    p0_y = rail_mid + RAIL + 0.4 + p0.high()
    p0.build(left, p0_y, True, rail_edge=rail_mid + RAIL - 0.3)

    right = left + max(row.width for row in (p0, p1, p2, n2, n1)) + 1.0

    # rppd string beside n1 and n2, heads at the bottom
    units = [resistor(layout, "rppd", 0.5, 97, 5) for _ in range(4)]
    res_x = left + n1.width + 4.0
    res_y = vss_rail + RAIL + 2.0
    heads, _ = string(cell, units, res_x, res_y + 0.7)
    end_x, end_y = heads[-1][1]
    box(cell, "Metal1", end_x - 0.23, vss_rail + 0.3, end_x + 0.23, end_y + 0.13)
    start_x, start_y = heads[0][0]
    rs_y = n1.reach("rs", start_x, top="Metal2")
    box(cell, "Metal2", start_x - 0.145, start_y, start_x + 0.145, rs_y)
    via(cell, "Metal1", "Metal2", start_x, start_y)
    right = max(right, heads[-1][1][0] + 2.0)

    # supply rails and taps
    vss_y = rail(cell, "ptap1", 1.0, right, vss_rail)
    rail(cell, "ptap1", 1.0, right, ptap_y)
    rail(cell, "ntap1", 1.0, right, ntap_y)
    vdd_y = rail(cell, "ntap1", 1.0, right, rail_mid)
    spine.tap("vss", vss_y)
    spine.tap("vss", ptap_y + RAIL / 2)
    spine.tap("vdd", ntap_y + RAIL / 2)
    spine.tap("vdd", vdd_y)
    top = p0_y - p0.low() + 0.6
    box(cell, "NWell", 0.5, ntap_y - 0.6, right + 0.5, top)

    # joins between rows
    for row, names in ((p0, ["start"]), (p1, ["a1", "a2", "ao1", "ao3", "pcas"]),
                       (p2, ["a1", "a2", "ao1", "ao3", "nbc", "pb"]),
                       (n2, ["do2", "do4", "d2", "nb", "pb", "nbc", "pcas"]),
                       (n1, ["do2", "do4", "d2", "nb", "start", "pcas"])):
        for net in names:
            spine.join(row, net)
    spine.join(p0, "vss", gate=True)
    spine.join(p1, "pb", gate=True)
    spine.join(p1, "pcas", gate=True)
    spine.join(p2, "pcas", gate=True)
    spine.join(n2, "nbc", gate=True)
    spine.join(n2, "start", gate=True)
    spine.join(n1, "nb", gate=True)
    spine.build()

    # pins, supplies on Metal4 along the bottom and top edges
    pins = {}
    pins["vss"] = power(cell, 0.0, right + 1.0, 0.0, vss_rail + RAIL, vss_y, left, right)
    pins["vdd"] = power(cell, 0.0, right + 1.0, rail_mid, top, vdd_y, left, right)
    for row, net in ((p2, "ibn_ota"), (p2, "ibn_vcm"), (n2, "ibp_ota"), (n2, "ibp_vcm")):
        pin(cell, row, net, pins)

    # start-up nets that the start-up bench sets and reads, labelled by the level above
    for net in PROBES:
        x, levels = spine.x[net], spine.points[net]
        y = (min(levels) + max(levels)) / 2
        PROBED[net] = ("Metal3", db.DBox(x - 0.15, y - 0.15, x + 0.15, y + 0.15))
    return cell, pins


def write_labelled(draw_block, path):
    layout = new_layout()
    cell, pins = draw_block(layout)
    for net, (metal, rectangle) in pins.items():
        label(cell, metal, net, rectangle.center().x, rectangle.center().y)
    write(cell, path)
    outline = cell.dbbox()
    print(f"{cell.name}: {outline.width():.2f} um x {outline.height():.2f} um, "
          f"{outline.width() * outline.height():.0f} um2")


if __name__ == "__main__":
    write_labelled(draw, "build/gds/necora_bias.gds")
