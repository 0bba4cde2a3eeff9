import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import box, device, label, new_layout, place, via, write  # noqa: E402

PORTS = ["vdd", "vss", "vip", "vin", "vop", "von", "vcm", "vwin", "ibn", "ibp", "cmo1", "cmi1",
         "sop", "son", "rep_p", "rep_n"]
RAILS = {"vdd": (0.0, 2.0), "vss": (2.6, 4.6)}
TRUNK_START = 5.4
TRUNK_PITCH = 1.0
ROW_START = 50.0
DEVICE_GAP = 1.0
TRACK_PITCH = 0.5
GATE_PITCH = 0.8
LONG_PITCH = 1.2
SENSE_SEGMENTS = 25
SENSE_SEGMENT = 1925.0 / SENSE_SEGMENTS
CAP_UNIT = 36.5


def um(value):
    return f"{round(value, 4):g}u"


def mos(kind, finger, length, fingers, source, drain, gate):
    return {"kind": kind, "finger": finger, "length": length, "fingers": fingers,
            "source": source, "drain": drain, "gate": gate}


def dummy(kind, finger, length, net):
    return mos(kind, finger, length, 1, net, net, net)


def active_width(unit):
    return unit["fingers"] * (unit["length"] + 0.38) + 0.3


class Router:
    """Vertical Metal3 trunks left of the rows, one per net, fed by Metal2 branches."""

    def __init__(self, cell):
        self.cell = cell
        self.x = {net: (low + high) / 2 for net, (low, high) in RAILS.items()}
        self.low = {}
        self.high = {}
        self.next = TRUNK_START
        self.branches = []

    def trunk(self, net):
        if net not in self.x:
            self.x[net] = self.next
            self.next += TRUNK_PITCH
        return self.x[net]

    def reach(self, net, y):
        self.trunk(net)
        self.low[net] = min(self.low.get(net, y), y)
        self.high[net] = max(self.high.get(net, y), y)

    def branch(self, net, y, right):
        x = self.trunk(net)
        half = 0.35 if net in RAILS else 0.145
        for other, other_y in self.branches:
            if other != net and abs(other_y - y) < 0.45:
                raise RuntimeError(f"branch of {net} at {y:.3f} meets {other} at {other_y:.3f}")
        self.branches.append((net, y))
        box(self.cell, "Metal2", x - half, y - 0.1, max(right, x) + 0.15, y + 0.1)
        via(self.cell, "Metal2", "Metal3", x, y, columns=3 if net in RAILS else 1)
        self.reach(net, y)

    def finish(self, bottom, top):
        pins = {}
        for net, (low, high) in RAILS.items():
            box(self.cell, "Metal3", low, bottom, high, top)
            pins[net] = ("Metal3", db.DBox(low, bottom, high, top))
        for net, x in self.x.items():
            if net in RAILS:
                continue
            low = bottom if net in PORTS else self.low[net] - 0.3
            box(self.cell, "Metal3", x - 0.15, low, x + 0.15, self.high[net] + 0.3)
            if net in PORTS:
                pins[net] = ("Metal3", db.DBox(x - 0.15, bottom, x + 0.15, bottom + 1.0))
        return pins


class Builder:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.router = Router(cell)
        self.cache = {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = device(self.layout, name, **params)
        return self.cache[key]

    # well and substrate ties

    def tap(self, kind, net, x1, x2, y, tie=None):
        length = x2 - x1
        cell = self.pcell(kind, w=um(1.0), l=um(length))
        place(self.cell, cell, x2, y, rotation=90)
        step = 4.0
        count = max(1, int((length - 1.0) // step) + 1)
        first = x1 + (length - (count - 1) * step) / 2
        if tie is None:
            for index in range(count):
                via(self.cell, "Metal1", "Metal2", first + index * step, y + 0.5)
            self.router.branch(net, y + 0.5, x2 - 0.2)
            return
        # a second tap in a row is tied up to a source strip, because its own branch would cross the first
        strip, active = tie
        box(self.cell, "Metal1", strip - 0.08, y + 0.5, strip + 0.08, active + 0.2)

    # device rows

    def row(self, y0, units, taps=None, start=ROW_START):
        """Units left to right, gates from bars below, sources and drains on tracks over the fingers."""
        gates = []
        channels = []
        for unit in units:
            if isinstance(unit, dict):
                if unit["gate"] not in gates:
                    gates.append(unit["gate"])
                for net in (unit["source"], unit["drain"]):
                    if net not in channels:
                        channels.append(net)
        fingers = [unit["finger"] for unit in units if isinstance(unit, dict)]
        thinnest, widest = min(fingers), max(fingers)
        active = y0 + 2.8 + GATE_PITCH * (len(gates) - 1)

        gate_y = {net: active - 1.2 - GATE_PITCH * index for index, net in enumerate(gates)}
        track_y = {}
        over = []
        if thinnest < 1.0:
            over = [active + thinnest / 2]
        else:
            y = active + 0.35
            while y <= active + thinnest - 0.35 + 1e-9:
                over.append(y)
                y += TRACK_PITCH
        if len(channels) < len(over) and len(channels) > 1:
            # spread the tracks over the fingers to keep neighbouring nets apart
            step = (len(over) - 1) / (len(channels) - 1)
            over = [over[round(index * step)] for index in range(len(channels))]
        above = active + widest + 0.6
        for index, net in enumerate(channels):
            if index < len(over):
                track_y[net] = over[index]
            else:
                track_y[net] = above
                above += TRACK_PITCH
        top = max([active + widest] + list(track_y.values())) + 0.6

        right = {}
        placed = []
        x = start
        for unit in units:
            if not isinstance(unit, dict):
                x += unit
                continue
            length, finger, count = unit["length"], unit["finger"], unit["fingers"]
            cell = self.pcell(unit["kind"], w=um(finger * count), l=um(length), ng=str(count))
            place(self.cell, cell, x, active)
            pitch = length + 0.38

            for index in range(count + 1):
                net = unit["source"] if index % 2 == 0 else unit["drain"]
                strip = x + 0.15 + pitch * index
                y = track_y[net]
                if y > active + finger:
                    box(self.cell, "Metal1", strip - 0.08, active + finger - 0.2, strip + 0.08, y + 0.105)
                elif finger < 1.0:
                    box(self.cell, "Metal1", strip - 0.16, active, strip + 0.16, active + finger)
                via(self.cell, "Metal1", "Metal2", strip, y)
                right[net] = max(right.get(net, strip), strip)

            box(self.cell, "GatPoly", x + 0.34, active - 0.6, x + 0.34 + length + (count - 1) * pitch, active - 0.18)
            gate_x = x + 0.34 + length / 2
            via(self.cell, "GatPoly", "Metal1", gate_x, active - 0.39)
            y = gate_y[unit["gate"]]
            box(self.cell, "Metal1", gate_x - 0.1, y - 0.105, gate_x + 0.1, active - 0.31)
            via(self.cell, "Metal1", "Metal2", gate_x, y)
            right[unit["gate"]] = max(right.get(unit["gate"], gate_x), gate_x)

            placed.append((unit, x, active))
            x += active_width(unit) + DEVICE_GAP
        end = x - DEVICE_GAP

        for net, y in list(gate_y.items()) + list(track_y.items()):
            self.router.branch(net, y, right[net])
        if taps is None:
            kind = "ntap1" if units[0]["kind"] == "pmos" else "ptap1"
            rail = "vdd" if kind == "ntap1" else "vss"
            taps = [(kind, rail, start - 0.5, end + 0.5)]
        for index, (kind, net, x1, x2) in enumerate(taps):
            tie = None
            if index > 0:
                unit, unit_x, _ = next(entry for entry in placed if entry[1] > x1 and entry[0]["source"] == net)
                tie = (unit_x + 0.15, active)
            self.tap(kind, net, x1, end + 0.5 if x2 is None else x2, y0, tie)
        return {"bottom": y0, "active": active, "top": top, "active_top": active + widest, "left": start - 0.5, "right": end + 0.5,
                "placed": placed}

    def well(self, x1, y1, x2, y2):
        box(self.cell, "NWell", x1, y1, x2, y2)


def pair_row(kind, finger, length, source, first, second):
    """Halves A B B A A B B A of two ng=8 devices, dummies at the ends."""
    a = mos(kind, finger, length, 2, source, first[0], first[1])
    b = mos(kind, finger, length, 2, source, second[0], second[1])
    end = dummy(kind, finger, length, source)
    return [end, a, b, b, a, a, b, b, a, end]


def draw_transistors(builder):
    rows = {}
    row = builder.row
    y = 2.0

    # nmos rows
    rows["ocamp"] = row(y, [dummy("nmos", 4, 2, "vss"), mos("nmos", 4, 2, 2, "tc", "cmd", "ocm"),
                            mos("nmos", 4, 2, 2, "tc", "cmr", "vcm"), dummy("nmos", 4, 2, "vss")])
    rows["stage2"] = row(rows["ocamp"]["top"], [
        dummy("nmos", 4, 1, "vss"), mos("nmos", 4, 1, 4, "t2", "v2n", "v1p"),
        mos("nmos", 4, 1, 4, "t2", "v2p", "v1n"), dummy("nmos", 4, 1, "vss")])
    rows["bleed"] = row(rows["stage2"]["top"], [
        dummy("nmos", 4, 8, "vss"), mos("nmos", 4, 8, 1, "vss", "v2p", "ibn"),
        mos("nmos", 4, 8, 1, "vss", "v2n", "ibn"), dummy("nmos", 4, 8, "vss")])
    rows["ibn"] = row(rows["bleed"]["top"], [
        dummy("nmos", 4, 4, "vss"), mos("nmos", 4, 4, 14, "vss", "vop", "ibn"),
        mos("nmos", 4, 4, 1, "vss", "tc", "ibn"), mos("nmos", 4, 4, 1, "vss", "ibn", "ibn"),
        mos("nmos", 4, 4, 4, "vss", "t2", "ibn"), mos("nmos", 4, 4, 14, "vss", "von", "ibn"),
        dummy("nmos", 4, 4, "vss")])

    # input pairs with their vcm replicas
    replica_n = [mos("nmos", 14, 2.3, 1, "vss", "rep_n", "rep_n"), 5.0]
    rows["npair"] = row(rows["ibn"]["top"], replica_n + pair_row(
        "nmos", 14, 2.3, "sn", ("v1n", "vip"), ("v1p", "vin")))
    y = rows["npair"]["top"] + 2.0
    replica_p = [mos("pmos", 14, 2.3, 1, "vdd", "rep_p", "rep_p"), 5.0]
    replica_end = ROW_START + active_width(replica_p[0])
    pair_start = replica_end + DEVICE_GAP + 5.0
    rows["ppair"] = row(y, replica_p + pair_row(
        "pmos", 14, 2.3, "sp", ("v1n", "vip"), ("v1p", "vin")),
        taps=[("ntap1", "vdd", ROW_START - 0.5, replica_end + 0.5), ("ntap1", "sp", pair_start - 0.5, None)])
    ppair = rows["ppair"]
    builder.well(ROW_START - 1.0, ppair["bottom"] - 0.3, replica_end + 1.0, ppair["active"] + 14.6)
    builder.well(pair_start - 1.0, ppair["bottom"] - 0.3, ppair["right"] + 0.5, ppair["active"] + 14.6)

    # pmos rows in one well
    y = ppair["top"] + 3.0
    well_bottom = y - 0.3
    rows["stage3"] = row(y, [
        dummy("pmos", 10, 0.5, "vdd"), mos("pmos", 10, 0.5, 14, "vdd", "vop", "v2n"),
        mos("pmos", 10, 0.5, 14, "vdd", "von", "v2p"), dummy("pmos", 10, 0.5, "vdd")])
    rows["loads"] = row(rows["stage3"]["top"], [
        dummy("pmos", 2, 2, "vdd"), mos("pmos", 2, 2, 10, "vdd", "v2p", "cmd"),
        mos("pmos", 2, 2, 2, "vdd", "cmd", "cmd"), mos("pmos", 2, 2, 2, "vdd", "cmr", "cmr"),
        mos("pmos", 2, 2, 10, "vdd", "v2n", "cmd"), dummy("pmos", 2, 2, "vdd")])

    # pmos tail in nine rows of 8 fingers, diode in the middle row
    tail = [dummy("pmos", 4, 24, "vdd"), mos("pmos", 4, 24, 8, "vdd", "sp", "ibp"), dummy("pmos", 4, 24, "vdd")]
    diode = [dummy("pmos", 4, 24, "vdd"), mos("pmos", 4, 24, 6, "vdd", "ibp", "ibp"), dummy("pmos", 4, 24, "vdd")]
    y = rows["loads"]["top"]
    for index in range(10):
        name = "xbp" if index == 4 else f"tail{index}"
        rows[name] = row(y, diode if index == 4 else tail)
        y = rows[name]["top"]
    rows["pmos_well"] = (well_bottom, y)
    return rows


def draw_stage1_loop(builder, rows):
    """The stage-1 common-mode loop and the nMOS tail, a block of its own above the tail rows."""
    row = builder.row
    well_bottom, y = rows["pmos_well"]
    rows["s1ref"] = row(y, [
        dummy("pmos", 4, 24, "vdd"), mos("pmos", 4, 24, 6, "vdd", "s1q", "ibp"), dummy("pmos", 4, 24, "vdd")])
    rows["s1d"] = row(rows["s1ref"]["top"], [
        dummy("pmos", 4, 8, "vdd"), mos("pmos", 4, 8, 2, "vdd", "s1d", "s1d"),
        mos("pmos", 4, 8, 4, "vdd", "s1x", "s1d"), dummy("pmos", 4, 8, "vdd")])
    rows["pmos_well"] = (well_bottom, rows["s1d"]["active_top"] + 1.0)

    y = rows["pmos_well"][1] + 1.5
    rows["s1n"] = row(y, [
        dummy("nmos", 4, 8, "vss"), mos("nmos", 4, 8, 8, "s1rb", "s1g", "s1g"),
        mos("nmos", 4, 8, 8, "s1sa", "s1ca", "s1g"), mos("nmos", 4, 8, 2, "vss", "s1nd", "cmo1"),
        mos("nmos", 4, 8, 12, "vss", "sn", "cmi1"), dummy("nmos", 4, 8, "vss")])
    rows["s1sense"] = row(rows["s1n"]["top"], [
        dummy("nmos", 0.6, 18, "vss"), mos("nmos", 0.6, 18, 1, "vss", "s1rb", "vwin"),
        mos("nmos", 0.6, 18, 1, "vss", "s1rb", "vwin"), mos("nmos", 0.6, 18, 1, "vss", "s1sa", "v1p"),
        mos("nmos", 0.6, 18, 1, "vss", "s1sa", "v1n"), dummy("nmos", 0.6, 18, "vss"),
        2.0, mos("nmos", 4, 2, 4, "s1ca", "s1d", "s1q"), mos("nmos", 4, 2, 4, "s1g", "s1q", "s1q")])

    # tail diode held at sn, its follower and the follower's sink
    rows["s1follow"] = row(rows["s1sense"]["top"], [
        dummy("nmos", 4, 4, "vss"), mos("nmos", 4, 4, 4, "vss", "cmo1", "ibn"), dummy("nmos", 4, 4, "vss"),
        2.0, mos("nmos", 2, 2, 1, "cmo1", "vdd", "s1x"),
        2.0, mos("nmos", 18.67, 2.3, 2, "s1nd", "s1x", "vcm")])
    return rows["s1follow"]["top"]


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def stack(cell, bottom, top, x, y):
    """Via stack with pads on the metals between, which alone would be under the minimum area."""
    via(cell, bottom, top, x, y)
    for metal in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
        box(cell, metal, x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def jog(builder, net, x, y_from, y_track):
    box(builder.cell, "Metal1", x - 0.1, y_track - 0.105, x + 0.1, y_from)
    via(builder.cell, "Metal1", "Metal2", x, y_track)
    return x


def draw_resistors(builder, y0):
    cell = builder.cell
    nets = ["sop", "z1p", "v1n", "ocm", "son", "z1n", "v1p", "s1x", "vss"]
    track = {net: y0 + 0.6 + LONG_PITCH * index for index, net in enumerate(nets)}
    right = {}
    body = track[nets[-1]] + 1.4

    # output common-mode sense, one chain sop rsp ocm rsn son of 100 unit segments
    segment = builder.pcell("rppd", w=um(0.5), l=um(SENSE_SEGMENT), b="0")
    pitch = 1.4
    count = 4 * SENSE_SEGMENTS
    for index in range(count):
        place(cell, segment, ROW_START + pitch * index, body)
    for index in range(count - 1):
        x = ROW_START + pitch * index
        y = body + SENSE_SEGMENT + 0.13 if index % 2 == 0 else body - 0.43
        box(cell, "Metal1", x + 0.02, y, x + pitch + 0.48, y + 0.3)
    middle = ROW_START + pitch * (2 * SENSE_SEGMENTS - 0.5) + 0.25
    right["sop"] = jog(builder, "sop", ROW_START + 0.25, body - 0.13, track["sop"])
    right["ocm"] = jog(builder, "ocm", middle, body - 0.13, track["ocm"])
    right["son"] = jog(builder, "son", ROW_START + pitch * (count - 1) + 0.25, body - 0.13, track["son"])

    # nulling resistors
    x = ROW_START + pitch * count + 3.0
    nulling = builder.pcell("rppd", w=um(1.0), l=um(5.0), b="0")
    for low, high in (("z1p", "v1n"), ("z1n", "v1p")):
        place(cell, nulling, x, body)
        right[low] = jog(builder, low, x + 0.5, body - 0.13, track[low])
        box(cell, "Metal1", x + 0.02, body + 5.13, x + 1.7, body + 5.43)
        right[high] = jog(builder, high, x + 1.6, body + 5.43, track[high])
        x += 4.0

    # sense capacitors across the resistors
    x += 3.0
    unit = builder.pcell("cmim", w=um(11.5), l=um(11.5))
    for top, bottom in (("sop", "ocm"), ("son", "ocm")):
        place(cell, unit, x, body + 2.0)
        box(cell, "TopMetal1", x + 1.0, track[top] - 0.82, x + 3.0, body + 4.0)
        stack(cell, "Metal2", "TopMetal1", x + 2.0, track[top])
        box(cell, "Metal5", x + 7.5, track[bottom] - 0.3, x + 8.5, body + 2.0)
        stack(cell, "Metal2", "Metal5", x + 8.0, track[bottom])
        right[top] = max(right[top], x + 2.0)
        right[bottom] = max(right[bottom], x + 8.0)
        x += 16.0

    # compensation of the tail diode loop
    x += 3.0
    place(cell, builder.pcell("cmim", w=um(41.0), l=um(41.0)), x, body + 2.0)
    box(cell, "TopMetal1", x + 1.0, track["s1x"] - 0.82, x + 3.0, body + 4.0)
    stack(cell, "Metal2", "TopMetal1", x + 2.0, track["s1x"])
    box(cell, "Metal5", x + 7.5, track["vss"] - 0.3, x + 8.5, body + 2.0)
    stack(cell, "Metal2", "Metal5", x + 8.0, track["vss"])
    right["s1x"] = x + 2.0
    right["vss"] = x + 8.0

    for net in nets:
        builder.router.branch(net, track[net], right[net])
    return body + SENSE_SEGMENT + 1.0


def draw_capacitors(builder, y0):
    """Cm1 and Cm2 of both sides as 14 equal units, p side above n side."""
    cell = builder.cell
    router = builder.router
    unit = builder.pcell("cmim", w=um(CAP_UNIT), l=um(CAP_UNIT))
    pitch = 40.0
    low = y0 + 5.0
    gap = low + CAP_UNIT
    high = gap + 8.0
    columns = [ROW_START + 2.0 + pitch * index for index in range(7)]

    lines = {"z1n": gap + 1.6, "v2p": gap + 3.2, "v2n": gap + 4.8, "z1p": gap + 6.4}
    for column, x in enumerate(columns):
        place(cell, unit, x, low)
        place(cell, unit, x, high)
        middle = x + CAP_UNIT / 2
        n_net = "v2p" if column == 0 else "z1n"
        p_net = "v2n" if column == 0 else "z1p"
        box(cell, "Metal5", middle - 0.5, gap, middle + 0.5, lines[n_net] + 0.3)
        box(cell, "Metal5", middle - 0.5, lines[p_net] - 0.3, middle + 0.5, high)
        via(cell, "Metal4", "Metal5", middle, lines[n_net])
        via(cell, "Metal4", "Metal5", middle, lines[p_net])
        box(cell, "TopMetal1", middle - 2.0, high + CAP_UNIT - 1.5, middle + 2.0, high + CAP_UNIT + 3.0)
        box(cell, "TopMetal1", middle - 2.0, low - 3.0, middle + 2.0, low + 1.5)
    for net, y in lines.items():
        far = columns[0] if net.startswith("v2") else columns[-1]
        x = router.trunk(net)
        box(cell, "Metal4", x - 0.2, y - 0.2, far + CAP_UNIT / 2 + 0.5, y + 0.2)
        via(cell, "Metal3", "Metal4", x, y)
        router.reach(net, y)

    end = columns[-1] + CAP_UNIT / 2 + 2.0
    # the kit's top plate overhangs the MIM, so the buses keep 2 um from it
    for net, y in (("vop", high + CAP_UNIT + 3.0), ("von", low - 3.0)):
        x = router.trunk(net)
        box(cell, "TopMetal1", x - 0.82, y - 1.0, end, y + 1.0)
        stack(cell, "Metal3", "TopMetal1", x, y)
        router.reach(net, y)
    return high + CAP_UNIT + 5.0


def draw(layout):
    cell = layout.create_cell("necora_ota")
    builder = Builder(layout, cell)

    # devices, the stage-1 loop last
    rows = draw_transistors(builder)
    top = draw_stage1_loop(builder, rows)
    well_bottom, well_top = rows["pmos_well"]
    right = max(entry["right"] for name, entry in rows.items()
                if isinstance(entry, dict) and entry["active"] > well_bottom and entry["active"] < well_top)
    builder.well(ROW_START - 1.0, well_bottom, right + 0.5, well_top)

    # passives above the devices
    top = draw_resistors(builder, top + 1.0)
    top = draw_capacitors(builder, top)

    pins = builder.router.finish(0.0, top)
    if builder.router.next > ROW_START - 2.0:
        raise RuntimeError("the trunks run into the rows")
    return cell, pins


if __name__ == "__main__":
    layout = new_layout()
    cell, pins = draw(layout)
    for net, (metal, rect) in pins.items():
        label(cell, metal, net, rect.center().x, rect.center().y)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    write(cell, os.path.join(root, "build", "gds", "necora_ota.gds"))
