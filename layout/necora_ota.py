import os
import re
import sys
from itertools import product

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import box, device, label, new_layout, place, via, write  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATICS = [os.path.join(ROOT, "ip", "necora_ota.spice"), os.path.join(ROOT, "ip", "necora_vcm.spice")]

# mirror nets: the first of each pair is drawn on the left of the axis, the second on the right
PAIRS = [("vip", "vin"), ("v1n", "v1p"), ("v2n", "v2p"), ("vop", "von"), ("z1p", "z1n"), ("g3p", "g3n"),
         ("sop", "son")]
SWAP = {**{a: b for a, b in PAIRS}, **{b: a for a, b in PAIRS}}
LEFT = {a for a, _ in PAIRS}
RAILS = ("vdd", "vss")

CHANNEL_PITCH = 0.8
TRACK_PITCH = 0.5
GATE_PITCH = 0.8
DEVICE_GAP = 1.0


def snap(value):
    return round(value / 0.005) * 0.005


def um(value):
    return f"{round(value, 4):g}u"


def swap(net):
    return SWAP.get(net, net)


def side(net):
    if net in LEFT:
        return "left"
    if net in SWAP:
        return "right"
    return "shared"


# schematic

def number(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "": 1e6}
    match = re.fullmatch(r"([0-9.eE+-]+)([unm]?)", text)
    if not match:
        raise ValueError(f"unreadable size {text}")
    return float(match.group(1)) * scale[match.group(2)]


def read_devices(paths):
    """Instance name: (nets, model, sizes in um and counts), from the schematic subcircuits."""
    devices = {}
    for path in paths:
        with open(path) as handle:
            for line in handle:
                words = line.split("$")[0].split()
                if not words or not words[0].lower().startswith("x"):
                    continue
                nets = [word for word in words[1:] if "=" not in word]
                sizes = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                model = nets.pop()
                devices[words[0].lower()] = (nets, model, {key: number(value) if key in ("w", "l") else int(value)
                                                           for key, value in sizes.items()})
    return devices


DEVICES = read_devices(SCHEMATICS)


def mos_size(name):
    nets, model, sizes = DEVICES[name]
    return sizes["w"] / sizes["ng"], sizes["l"], sizes["ng"]


def unit(name, fingers=None, gate_side="bottom"):
    nets, model, sizes = DEVICES[name]
    drain, gate, source, _ = nets
    finger, length, count = mos_size(name)
    return {"kind": "pmos" if model.endswith("pmos") else "nmos", "finger": finger, "length": length,
            "fingers": count if fingers is None else fingers, "source": source, "drain": drain,
            "gate": gate, "side": gate_side, "name": name}


def units(name, size, gate_side="bottom"):
    """A device cut into units of size fingers."""
    count = mos_size(name)[2]
    if count % size:
        raise ValueError(f"{name}: {count} fingers do not split into units of {size}")
    return [unit(name, size, gate_side) for _ in range(count // size)]


def dummy(like, net):
    return {**like, "fingers": 1, "source": net, "drain": net, "gate": net, "name": "dummy"}


def mirrored(item):
    if not isinstance(item, dict):
        return item
    flipped = {"bottom": "top", "top": "bottom"}[item["side"]]
    return {**item, "source": swap(item["source"]), "drain": swap(item["drain"]), "gate": swap(item["gate"]),
            "side": flipped}


def interleave(count):
    """Order of count A units and count B units that turns into itself when rotated by half a turn with A and
    B exchanged, with the two centroids as close as such an order allows."""
    best = None
    for half in product("AB", repeat=count):
        order = list(half) + ["B" if letter == "A" else "A" for letter in reversed(half)]
        spread = abs(sum(i for i, x in enumerate(order) if x == "A") - sum(i for i, x in enumerate(order) if x == "B"))
        runs = sum(1 for a, b in zip(order, order[1:]) if a == b)
        key = (spread, runs, order[0] != "A")
        if best is None or key < best[0]:
            best = (key, order)
    return best[1]


def partner(name):
    nets, model, _ = DEVICES[name]
    for other, (other_nets, other_model, _) in DEVICES.items():
        if other != name and other_model == model and other_nets[:3] == [swap(net) for net in nets[:3]]:
            return other
    raise KeyError(f"{name} has no mirror device")


def mirror_half(name, size):
    """Left half of a row of a device and its mirror, the first gated from below and the second from above."""
    count = mos_size(name)[2] // size
    other = partner(name)
    order = interleave(count)
    cells = [unit(name, size, "bottom") if letter == "A" else unit(other, size, "top") for letter in order]
    return cells[:count]


def right_of(left):
    return [mirrored(item) for item in reversed(left)]


class Builder:
    def __init__(self, layout, cell, channel):
        self.layout = layout
        self.cell = cell
        self.cache = {}
        self.tracks = []       # (net, y, x1, x2, metal)
        self.sides = []        # (net, y, x, left): Metal2 from x out to a rail or an outline trunk
        self.half = channel / 2
        self.extent = 0.0

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = device(self.layout, name, **params)
        return self.cache[key]

    def widen(self, x):
        self.extent = max(self.extent, abs(x))

    def tap(self, kind, net, x1, x2, y):
        cell = self.pcell(kind, w=um(1.0), l=um(x2 - x1))
        place(self.cell, cell, x2, y, rotation=90)
        step = 4.0
        count = max(1, int((x2 - x1 - 1.0) // step) + 1)
        first = x1 + (x2 - x1 - (count - 1) * step) / 2
        for index in range(count):
            via(self.cell, "Metal1", "Metal2", first + index * step, y + 0.5)
        self.track(net, y + 0.5, x1, x2)
        self.widen(x1)
        self.widen(x2)

    def post(self, kind, net, x, y1, y2):
        """Upright tap bar, the sides of a guard ring."""
        cell = self.pcell(kind, w=um(1.0), l=um(y2 - y1))
        place(self.cell, cell, x, y1)
        box(self.cell, "Metal1", x + 0.08, y1 - 0.5, x + 0.92, y2 + 0.5)

    def row(self, y0, left, right, over=None, tap=None, outer=()):
        """Units left and right of the channel; gates from bars below or above, sources and drains on
        tracks over the fingers. Every track runs the whole row, so that mirror nets see the same neighbours."""
        gap = self.half
        units = [item for item in left + right if isinstance(item, dict)]
        kind = units[0]["kind"]

        bottom_gates, top_gates, channels = [], [], []
        for item in left + right:
            if not isinstance(item, dict) or item["name"] == "dummy":
                continue
            if item.get("diode"):
                for net in (item["source"], item["drain"]):
                    if net not in channels:
                        channels.append(net)
                continue
            gates = bottom_gates if item["side"] == "bottom" else top_gates
            if item["gate"] not in gates:
                gates.append(item["gate"])
            for net in (item["source"], item["drain"]):
                if net not in channels:
                    channels.append(net)
        for item in units:
            if item["name"] == "dummy" and item["source"] not in channels:
                channels.append(item["source"])
        if over is not None:
            if sorted(set(over) | set(outer)) != sorted(channels):
                raise RuntimeError(f"row tracks {over} against nets {channels}")
            channels = over
        # mirror order of gate tracks: the one nearest the fingers carries the mirror nets
        bottom_gates.sort(key=lambda net: net in SWAP)
        top_gates.sort(key=lambda net: net in SWAP)

        fingers = [item["finger"] for item in units]
        thinnest, widest = min(fingers), max(fingers)
        active = y0 + 1.0 + 1.2 + GATE_PITCH * (max(len(bottom_gates), 1) + len(outer))
        gate_y = {}
        for index, net in enumerate(reversed(bottom_gates)):
            gate_y[(net, "bottom")] = active - 1.2 - GATE_PITCH * index
        top_active = active + widest
        for index, net in enumerate(reversed(top_gates)):
            gate_y[(net, "top")] = top_active + 1.2 + GATE_PITCH * index

        if thinnest < 1.0:
            levels = [active + thinnest / 2]
        else:
            # levels centred on the fingers, so that the lowest and highest keep equal margins
            count = int((thinnest - 0.7) / TRACK_PITCH + 1e-9) + 1
            first = active + (thinnest - (count - 1) * TRACK_PITCH) / 2
            levels = [first + TRACK_PITCH * index for index in range(count)]
        if len(channels) > len(levels):
            if top_gates:
                raise RuntimeError(f"{len(channels)} tracks on {thinnest} um fingers")
            above = top_active + 0.6
            while len(levels) < len(channels):
                levels.append(above)
                above += TRACK_PITCH
        elif len(channels) > 1:
            step = (len(levels) - 1) / (len(channels) - 1)
            levels = [levels[round(index * step)] for index in range(len(channels))]
        else:
            levels = [levels[len(levels) // 2]]
        track_y = {}
        for net, level in zip(channels, levels):
            track_y.setdefault(net, []).append(level)
        # nets that run both below and above the gate tracks, in mirror order
        lowest = min([active - 1.2 + GATE_PITCH] + [y for (net, where), y in gate_y.items() if where == "bottom"])
        highest = max([top_active + 1.2 - GATE_PITCH] + [y for (net, where), y in gate_y.items() if where == "top"])
        for index, net in enumerate(outer):
            track_y.setdefault(net, []).extend([lowest - GATE_PITCH * (index + 1), highest + GATE_PITCH * (index + 1)])
        # the tap above a row gated from both sides sits as far from the top track as the lower tap from the bottom one
        top = max([top_active] + [y for ys in track_y.values() for y in ys] + [y for y in gate_y.values()])
        top += 0.8 if top_gates else 0.6

        # place
        def width(items):
            return sum(item if not isinstance(item, dict) else active_width(item) + DEVICE_GAP for item in items) - DEVICE_GAP

        placed = []
        x = -gap - width(left)
        for half, start in ((left, -gap - width(left)), (right, gap)):
            x = start
            for item in half:
                if not isinstance(item, dict):
                    x += item
                    continue
                placed.append((item, x))
                x += active_width(item) + DEVICE_GAP
        x1 = -gap - width(left) - 0.5
        x2 = gap + width(right) + 0.5

        for item, x in placed:
            length, finger, count = item["length"], item["finger"], item["fingers"]
            cell = self.pcell(item["kind"], w=um(finger * count), l=um(length), ng=str(count))
            place(self.cell, cell, x, active)
            pitch = length + 0.38
            for index in range(count + 1):
                net = item["source"] if index % 2 == 0 else item["drain"]
                strip = x + 0.15 + pitch * index
                for y in track_y[net]:
                    if y < active:
                        box(self.cell, "Metal1", strip - 0.08, y - 0.105, strip + 0.08, active + 0.2)
                    elif y > active + finger:
                        box(self.cell, "Metal1", strip - 0.08, active + finger - 0.2, strip + 0.08, y + 0.105)
                    elif finger < 1.0:
                        box(self.cell, "Metal1", strip - 0.16, active, strip + 0.16, active + finger)
                    via(self.cell, "Metal1", "Metal2", strip, y)

            gate_x = x + 0.34 + length / 2
            span = (x + 0.34, x + 0.34 + length + (count - 1) * pitch)
            if item["side"] == "bottom":
                box(self.cell, "GatPoly", span[0], active - 0.6, span[1], active - 0.18)
                via(self.cell, "GatPoly", "Metal1", gate_x, active - 0.39)
                y = gate_y[(item["gate"], "bottom")] if item["name"] != "dummy" and not item.get("diode") else None
                if y is None:
                    continue
                box(self.cell, "Metal1", gate_x - 0.1, y - 0.105, gate_x + 0.1, active - 0.31)
            else:
                box(self.cell, "GatPoly", span[0], active + finger + 0.18, span[1], active + finger + 0.6)
                via(self.cell, "GatPoly", "Metal1", gate_x, active + finger + 0.39)
                y = gate_y[(item["gate"], "top")] if item["name"] != "dummy" else None
                if y is None:
                    continue
                box(self.cell, "Metal1", gate_x - 0.1, active + finger + 0.31, gate_x + 0.1, y + 0.105)
            via(self.cell, "Metal1", "Metal2", gate_x, y)

        # dummies: gate tied by Metal1 to the source strip beside it
        for item, x in placed:
            if item["name"] != "dummy":
                continue
            gate_x = x + 0.34 + item["length"] / 2
            low = active - 0.39 if item["side"] == "bottom" else active + item["finger"] + 0.39
            box(self.cell, "Metal1", x + 0.07, low - 0.15, gate_x + 0.18, low + 0.15)
            box(self.cell, "Metal1", x + 0.07, min(low, active), x + 0.23, max(low, active + item["finger"]))

        for net, levels in track_y.items():
            for y in levels:
                self.track(net, y, x1 + 0.3, x2 - 0.3)
        for (net, _), y in gate_y.items():
            self.track(net, y, x1 + 0.3, x2 - 0.3)

        if tap is not False:
            tap_kind = "ntap1" if kind == "pmos" else "ptap1"
            self.tap(tap_kind, tap or ("vdd" if kind == "pmos" else "vss"), x1, x2, y0)
            # a row gated from both sides gets a tap on both sides, so that its mirror nets see the same shield
            if top_gates:
                self.tap(tap_kind, tap or ("vdd" if kind == "pmos" else "vss"), x1, x2, top)
                top += 1.4
        self.widen(x1)
        self.widen(x2)
        return {"bottom": y0, "active": active, "top": top, "left": x1, "right": x2, "placed": placed,
                "active_top": top_active, "tracks": track_y, "gates": gate_y}

    def track(self, net, y, x1, x2, metal="Metal2"):
        half = 0.1 if metal == "Metal2" else 0.3
        box(self.cell, metal, x1, y - half, x2, y + half)
        self.tracks.append((net, y, x1, x2, metal))

    def well(self, x1, y1, x2, y2):
        box(self.cell, "NWell", x1, y1, x2, y2)


def active_width(item):
    return item["fingers"] * (item["length"] + 0.38) + 0.3


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def stack(cell, bottom, top, x, y):
    """Via stack with pads on the metals between, which alone would be under the minimum area."""
    via(cell, bottom, top, x, y)
    for metal in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
        box(cell, metal, x - 0.3, y - 0.3, x + 0.3, y + 0.3)


# device rows

def diode_gate(builder, row, item, x):
    """Gate of a diode tied to its drain strip beside the contact below the fingers."""
    gate_x = x + 0.34 + item["length"] / 2
    drain = x + 0.15 + item["length"] + 0.38
    low = row["active"] - 0.39
    box(builder.cell, "Metal1", gate_x - 0.1, low - 0.15, drain + 0.08, low + 0.15)
    box(builder.cell, "Metal1", drain - 0.08, low - 0.15, drain + 0.08, row["active"] + 0.2)


def replica(builder, name, row, outside, well=False):
    """The vcm replica finger at the outer end of a pair row, drain and gate on a trunk at the outline."""
    item = unit(name)
    cell = builder.pcell(item["kind"], w=um(item["finger"]), l=um(item["length"]), ng="1")
    pitch = item["length"] + 0.38
    width = active_width(item)
    x = outside - width if outside < 0 else outside
    active = row["active"]
    place(builder.cell, cell, x, active)
    box(builder.cell, "GatPoly", x + 0.34, active - 0.6, x + 0.34 + item["length"], active - 0.18)
    via(builder.cell, "GatPoly", "Metal1", x + 0.34 + item["length"] / 2, active - 0.39)
    diode_gate(builder, row, item, x)
    source, drain = x + 0.15, x + 0.15 + pitch
    levels = (active + item["finger"] * 0.3, active + item["finger"] * 0.7)
    via(builder.cell, "Metal1", "Metal2", source, levels[0])
    via(builder.cell, "Metal1", "Metal2", drain, levels[1])
    builder.sides.append((item["source"], levels[0], source, outside < 0))
    builder.sides.append((f"rep_{item['kind'][0]}", levels[1], drain, outside < 0))
    if well:
        # own well and tap on vdd, apart from the pair's well on sp
        post = x - 2.0 if outside > 0 else x + width + 1.0
        builder.post("ntap1", "vdd", post, active, active + item["finger"])
        joint = post + 0.5
        box(builder.cell, "Metal1", min(joint, source), active + 1.0, max(joint, source), active + 1.4)
        builder.well(min(post, x) - 1.0, active - 1.5, max(post + 1.0, x + width) + 1.0, active + item["finger"] + 1.0)
    return x, x + width


def ring(builder, row, kind, net, margin=1.6):
    """Guard ring of taps round a row drawn without its own tap."""
    left, right = row["left"] - margin, row["right"] + margin
    top = row["top"]
    builder.tap(kind, net, left, right, row["bottom"])
    builder.tap(kind, net, left, right, top)
    for x in (left, right - 1.0):
        builder.post(kind, net, x, row["bottom"] + 1.4, top - 0.4)
    return left, right, top + 1.0


def tail_rows(builder, y):
    """The pMOS tail with its diode and the two other ibp references, four fingers a side in each row."""
    per_half = 4
    sample = unit("xptail", per_half)
    end = dummy(sample, "vdd")
    tail = units("xptail", per_half)
    half = len(tail) // 2
    rows = []
    middle = [([unit("xbp", 3)], [unit("xbp", 3)]),
              ([unit("xs1ref", 3)], [unit("xs1ref", 3)]),
              ([unit("xo3ref", 3)], [{**dummy(unit("xo3ref", 3), "vdd"), "fingers": 3}])]
    pairs = [(tail[2 * i], tail[2 * i + 1]) for i in range(half)]
    plan = [([a], [b]) for a, b in pairs[:half // 2]] + middle + [([a], [b]) for a, b in pairs[half // 2:]]
    for left, right in plan:
        row = builder.row(y, [end] + left, right + [end])
        rows.append(row)
        y = row["top"]
    return rows, y


def draw_rows(builder):
    rows = {}
    row = builder.row
    y = 0.0

    # stage-1 common-mode loop, nMOS
    end = dummy(unit("xs1rep", 1), "vss")
    bias = {**unit("xo3b"), "diode": True}
    rows["s1follow"] = row(y, [end, bias, unit("xs1rep", 2)], [unit("xs1rep", 2), end])
    x = next(x for item, x in rows["s1follow"]["placed"] if item["name"] == "xo3b")
    diode_gate(builder, rows["s1follow"], bias, x)
    end = dummy(unit("xs1f"), "vss")
    small = dummy(unit("xs1cd", 1), "vss")
    rows["s1cascode"] = row(rows["s1follow"]["top"], [small] + units("xs1cd", 2) + units("xocs", 1),
                            units("xocr", 1) + units("xs1c", 2) + [small])
    wide = dummy(unit("xs1b", 1), "vss")
    rows["s1mirror"] = row(rows["s1cascode"]["top"], [wide, unit("xs1f")] + units("xs1b", 4),
                           units("xs1a", 4) + [dummy(unit("xs1f"), "vss"), wide])
    sense = dummy(unit("xs1r1"), "vss")
    rows["s1sense"] = row(rows["s1mirror"]["top"], [sense, unit("xs1r1"), unit("xs1s2")],
                          [unit("xs1s1", gate_side="top"), unit("xs1r2", gate_side="top"), {**sense, "side": "top"}],
                          over=["vss"], outer=["s1rb", "s1sa"])

    # bias mirrors and the nMOS tail
    wide = dummy(unit("xntail", 1), "vss")
    rows["bias"] = row(rows["s1sense"]["top"], [wide] + units("xntail", 2)[:3] + [unit("xbn"), unit("xs1n")],
                       [unit("xoctail"), unit("xs1fb")] + [unit("xs2tail")] + units("xntail", 2)[:3] + [wide])

    # nMOS input pair in a guard ring, its vcm replica outside
    a, b = unit("xnp1", 2, "bottom"), unit("xnp2", 2, "top")
    end = dummy(a, "sn")
    rows["npair"] = row(rows["bias"]["top"] + 0.6, [end, a, b, b, a], [a, b, b, a, {**end, "side": "top"}],
                        over=["v1n", "sn", "v1p"], tap=False)
    left, right, top = ring(builder, rows["npair"], "ptap1", "vss")
    replica(builder, "xmn", rows["npair"], left - 1.0)

    # pMOS input pair in a well of its own on sp, guard ring of well taps, replica in a vdd well
    a, b = unit("xpp1", 2, "bottom"), unit("xpp2", 2, "top")
    end = dummy(a, "sp")
    y = top + 3.0
    rows["ppair"] = row(y, [end, a, b, b, a], [a, b, b, a, {**end, "side": "top"}], over=["v1n", "sp", "v1p"], tap=False)
    left, right, top = ring(builder, rows["ppair"], "ntap1", "sp")
    builder.well(left - 0.6, y - 0.6, right + 0.6, top + 0.6)
    replica(builder, "xmp", rows["ppair"], right + 6.0, well=True)

    # pMOS rows in one well
    y = top + 3.0
    well_bottom = y - 0.6
    tail, y = tail_rows(builder, y)
    rows["tail"] = tail
    end = dummy(unit("xs1d", 1), "vdd")
    rows["s1p"] = row(y, [end, unit("xs1d"), unit("xs1m", 4)], [unit("xs1m", 4), unit("xocd"), unit("xocrd"), end])
    left = mirror_half("xs2ln", 2)
    end = dummy(left[0], "vdd")
    rows["loads"] = row(rows["s1p"]["top"], [end] + left, right_of([end] + left), over=["v2n", "vdd", "v2p"])
    well_top = rows["loads"]["top"] + 0.6
    builder.well(-builder.extent - 0.6, well_bottom, builder.extent + 0.6, well_top)

    # stage 2 with its pull-downs
    y = well_top + 2.5
    left = [unit("xs2kn")] + mirror_half("xs2a", 2)
    end = dummy(left[1], "vss")
    rows["stage2"] = row(y, [end] + left, right_of([end] + left), over=["vss", "v2n", "t2", "v2p", "vss"])

    # stage 3, sources in a well of their own, then the sinks
    y = rows["stage2"]["top"] + 2.5
    left = mirror_half("xo3pp", 2)
    end = dummy(left[0], "vdd")
    rows["stage3"] = row(y, [end] + left, right_of([end] + left), over=["vop", "vdd", "von"])
    well_top = rows["stage3"]["top"] + 0.6
    box(builder.cell, "NWell", rows["stage3"]["left"] - 0.6, y - 0.6, rows["stage3"]["right"] + 0.6, well_top)

    y = well_top + 2.5
    left = mirror_half("xo3np", 2)
    end = dummy(left[0], "vss")
    rows["sinks"] = row(y, [end] + left, right_of([end] + left), over=["vop", "vss", "von"])
    return rows, rows["sinks"]["top"]


# passives, mirrored about the axis

def span(x, sign):
    """A track from x to the edge of the channel on its own side."""
    return (x - 0.3, -0.3) if sign < 0 else (0.3, x + 0.3)


def draw_bias_band(builder, y0):
    """The stage-1 loop's capacitors, the sink gates' coupling capacitors and their bias resistors."""
    cell = builder.cell
    levels = {"g3b": y0 + 0.8, "g3p": y0 + 1.6, "v2n": y0 + 2.4, "v1n": y0 + 3.2, "s1x": y0 + 4.0}
    body = y0 + 5.3

    # loop capacitor over the channel: its vss plate shields the trunks below
    loop = DEVICES["xcs1x"][2]
    size = loop["w"]
    place(cell, builder.pcell("cmim", w=um(size), l=um(loop["l"])), -size / 2, body + 2.0)
    top = body + 2.0 + loop["l"]
    lead = size / 2 - 6.0
    for x in (-lead, lead):
        box(cell, "TopMetal1", x - 1.0, top - 2.0, x + 1.0, top + 4.0)
        stack(cell, "Metal2", "TopMetal1", x, top + 3.0)
        stack(cell, "Metal2", "Metal5", x, y0 - 0.2)
        box(cell, "Metal5", x - 1.0, y0 - 0.7, x + 1.0, body + 2.0)
    builder.track("s1x", top + 3.0, -lead - 0.5, lead + 0.5)
    builder.track("vss", y0 - 0.2, -lead - 1.0, lead + 1.0)
    inner = size / 2 + 4.0

    # mirrored capacitors outwards: top plate lead towards the channel, bottom plate lead away from it
    pairs = [("xcffp", "v1n", "s1x"), ("xcc3p", "v2n", "g3p")]
    for name, top_net, bottom_net in pairs:
        sizes = DEVICES[name][2]
        side = sizes["w"]
        pcell = builder.pcell("cmim", w=um(side), l=um(sizes["l"]))
        for sign in (-1, 1):
            x = sign * (inner + side / 2) - side / 2
            place(cell, pcell, x, body + 2.0)
            centre = x + side / 2
            top_x, bottom_x = snap(centre - sign * side / 4), snap(centre + sign * side / 4)
            high, low = (top_net, bottom_net) if sign < 0 else (swap(top_net), swap(bottom_net))
            box(cell, "TopMetal1", top_x - 1.0, levels[top_net] - 1.0, top_x + 1.0, body + 4.0)
            stack(cell, "Metal2", "TopMetal1", top_x, levels[top_net])
            box(cell, "Metal5", bottom_x - 0.5, levels[bottom_net] - 0.3, bottom_x + 0.5, body + 2.0)
            stack(cell, "Metal2", "Metal5", bottom_x, levels[bottom_net])
            builder.track(high, levels[top_net], *span(top_x, sign))
            builder.track(low, levels[bottom_net], *span(bottom_x, sign))
        inner += side + 4.0

    # bias resistors of the sink gates, the right one the mirror image of the left
    nets, model, sizes = DEVICES["xro3p"]
    resistor = builder.pcell(model, w=um(sizes["w"]), l=um(sizes["l"]), b=str(sizes["b"]))
    outline = resistor.dbbox()
    heads = sorted(item.center().x for item in unique_heads(resistor))
    foot = min(item.bottom for item in unique_heads(resistor))
    for sign in (-1, 1):
        g3 = "g3p" if sign < 0 else swap("g3p")
        if sign < 0:
            origin = -inner - outline.right
            place(cell, resistor, origin, body)
            xs = [origin + hx for hx in heads]
        else:
            origin = inner + outline.right
            place(cell, resistor, origin, body, rotation=180, mirror=True)
            xs = [origin - hx for hx in heads]
        near, far = sorted(xs, key=abs)
        for x, net in ((near, g3), (far, "g3b")):
            level = levels["g3p" if net == g3 else "g3b"]
            box(cell, "Metal1", x - 0.15, level - 0.2, x + 0.15, body + foot + 0.1)
            via(cell, "Metal1", "Metal2", x, level)
        builder.track(g3, levels["g3p"], *span(near, sign))
        builder.track("g3b", levels["g3b"], *span(far, sign))
        builder.widen(far + sign * 2.0)
    return max(body + outline.top, top + 4.0) + 1.0


def unique_heads(pcell):
    layout = pcell.layout()
    found = []
    shapes = pcell.begin_shapes_rec(layout.layer(8, 0))
    while not shapes.at_end():
        item = shapes.shape().dbbox().transformed(shapes.dtrans())
        if item not in found:
            found.append(item)
        shapes.next()
    return found


def miller_rows(first, second):
    """Two rows of Miller units, each row its own mirror image about the channel with sides exchanged.

    Cm2 (C) takes the inner places of the lower row. The Cm1 units (P and N) fill the rest so that both
    sides share one centroid as nearly as the places allow; a place left over stays empty."""
    half = (first + second + 1) // 2
    slots = [(0, c) for c in range(half - second)] + [(1, c) for c in range(half)]
    slots = slots[:first]
    best = None
    for letters in product("PN", repeat=len(slots)):
        if letters[0] != "P":
            continue
        rows = [[None] * (2 * half) for _ in range(2)]
        for c in range(second):
            rows[0][half - 1 - c], rows[0][half + c] = "C", "D"
        for (r, c), letter in zip(slots, letters):
            rows[r][c] = letter
            rows[r][2 * half - 1 - c] = "N" if letter == "P" else "P"
        columns = {letter: [c for row in rows for c, item in enumerate(row) if item == letter] for letter in "PN"}
        spread = abs(sum(columns["P"]) - sum(columns["N"]))
        runs = sum(1 for row in rows for a, b in zip(row, row[1:]) if a == b and a in ("P", "N"))
        if best is None or (spread, runs) < best[0]:
            best = ((spread, runs), rows)
    return best[1]


def draw_miller(builder, y0):
    """Cm1 and Cm2 in two rows about a common centre; each unit's plates go to Metal4 buses, the lower
    row's below it and the upper row's above it."""
    cell = builder.cell
    first = sorted(name for name in DEVICES if re.fullmatch(r"xcm1p(_[0-9]+)?", name))
    second = sorted(name for name in DEVICES if re.fullmatch(r"xcm2p(_[0-9]+)?", name))
    sizes = {DEVICES[name][2]["w"] for name in first + second} | {DEVICES[name][2]["l"] for name in first + second}
    if len(sizes) != 1:
        raise RuntimeError(f"the Miller array is drawn of equal square units, the schematic has {sorted(sizes)}")
    size = sizes.pop()
    unit_cap = builder.pcell("cmim", w=um(size), l=um(size))
    pattern = miller_rows(len(first), len(second))
    columns = len(pattern[0])
    pitch = size + 3.5
    start = builder.half + 1.0
    xs = [-(start + pitch * (columns // 2 - 1 - c)) - size for c in range(columns // 2)]
    xs += [-x - size for x in reversed(xs)]
    ends = (xs[0] - 8.0, xs[-1] + size + 8.0)

    # bus order from the bottom, the same in both bands, which face the plates from opposite sides;
    # a split bus carries the left net left of the channel and its mirror net right of it
    band_a = ["vss", "von", "z1n", "v2p|v2n", "v1p|v1n", "v2p|v2n", "z1p", "vop", "vss"]
    band_b = ["vss", "von", "z1n", "z1p", "vop", "vss"]
    bus_a = [(net, y0 + 0.6 + 1.2 * index) for index, net in enumerate(band_a)]
    row0 = bus_a[-1][1] + 2.6
    row1 = row0 + size + 3.0
    bus_b = [(net, row1 + size + 2.6 + 1.2 * index) for index, net in enumerate(band_b)]
    for net, level in bus_a + bus_b:
        if "|" in net:
            right_net, left_net = net.split("|")
            builder.track(left_net, level, ends[0], -0.3, "Metal4")
            builder.track(right_net, level, 0.3, ends[1], "Metal4")
        else:
            builder.track(net, level, ends[0], ends[1], "Metal4")

    def level(bus, net):
        return next(y for name, y in bus if net in name.split("|"))

    def hook(x, y_edge, target, metal, down):
        """Lead from a plate edge to a bus: TopMetal1 for top plates, Metal5 for bottom plates."""
        half = 1.0 if metal == "TopMetal1" else 0.5
        x = snap(x)
        low, high = (target - 0.4, y_edge) if down else (y_edge, target + 0.4)
        box(cell, metal, x - half, low, x + half, high)
        stack(cell, "Metal4", metal, x, target)

    plates = {"P": ("vop", "z1p"), "N": ("von", "z1n"), "C": ("vop", "v2n"), "D": ("von", "v2p")}
    for r, (y, letters) in enumerate(((row0, pattern[0]), (row1, pattern[1]))):
        for c, letter in enumerate(letters):
            if letter is None:
                continue
            x = xs[c]
            place(cell, unit_cap, x, y)
            middle = x + size / 2
            top_net, bottom_net = plates[letter]
            bus = bus_a if r == 0 else bus_b
            down = r == 0
            edge = y if down else y + size
            # Cm2 leads sit further out than Cm1's, so no lead crosses another unit's landing
            offset = size * (0.4 if letter in "CD" else 0.2) * (-1 if c < columns // 2 else 1)
            # leads start inside the plates, whose top metal the kit insets on small units
            hook(middle - offset, edge + 1.0 if down else edge - 1.0, level(bus, top_net), "TopMetal1", down)
            hook(middle + offset, edge, level(bus, bottom_net), "Metal5", down)

    # nulling resistors beyond the ends of the lower band; Metal3 drops cross the buses to their own
    nets, model, sizes = DEVICES["xrz1p"]
    nulling = builder.pcell(model, w=um(sizes["w"]), l=um(sizes["l"]), b="0")
    heads = sorted((b.center().y, b.center().x) for b in unique_heads(nulling))
    (y_low, hx), (y_high, _) = heads
    reach = ends[1]
    for sign, z1, v1 in ((-1, "z1p", "v1n"), (1, "z1n", "v1p")):
        x = sign * (reach + 4.0)
        rx = x - hx
        place(cell, nulling, rx, row0)
        low = level(bus_a, z1)
        stack(cell, "Metal1", "Metal3", x, row0 + y_low)
        box(cell, "Metal3", x - 0.15, low - 0.3, x + 0.15, row0 + y_low + 0.3)
        via(cell, "Metal3", "Metal4", x, low)
        jog = x + sign * 1.5
        via(cell, "Metal1", "Metal2", x, row0 + y_high)
        box(cell, "Metal2", min(x, jog) - 0.15, row0 + y_high - 0.15, max(x, jog) + 0.15, row0 + y_high + 0.15)
        via(cell, "Metal2", "Metal3", jog, row0 + y_high)
        high = level(bus_a, v1)
        box(cell, "Metal3", jog - 0.15, high - 0.3, jog + 0.15, row0 + y_high + 0.3)
        via(cell, "Metal3", "Metal4", jog, high)
        box(cell, "Metal4", min(x, sign * reach) - 0.3, low - 0.3, max(x, sign * reach) + 0.3, low + 0.3)
        box(cell, "Metal4", min(jog, sign * reach) - 0.3, high - 0.3, max(jog, sign * reach) + 0.3, high + 0.3)
        builder.widen(jog + sign * 2.0)
    return bus_b[-1][1] + 1.0


def draw_sense(builder, y0):
    """Output common-mode sense: each side's chain runs from its output in the outer end to ocm at the channel."""
    cell = builder.cell
    names = sorted((name for name in DEVICES if re.fullmatch(r"xrsp[12]_[0-9]+", name)),
                   key=lambda name: (name[4], int(name.split("_")[1])))
    nets, model, sizes = DEVICES[names[0]]
    segment = builder.pcell(model, w=um(sizes["w"]), l=um(sizes["l"]), b="0")
    length = sizes["l"]
    count = len(names)
    pitch = 1.4
    levels = {"vss": y0 + 0.4, "sop": y0 + 1.2, "ocm": y0 + 2.0}
    body = y0 + 3.4
    sense = DEVICES["xcsp"][2]
    cap = builder.pcell("cmim", w=um(sense["w"]), l=um(sense["l"]))
    start = builder.half + 1.0
    for sign, out in ((-1, "sop"), (1, "son")):
        xs = [sign * (start + pitch * (count - 1 - index)) for index in range(count)]
        if sign > 0:
            xs = [x for x in xs]
        for x in xs:
            place(cell, segment, x - 0.25, body)
        for index in range(count - 1):
            a, b = sorted((xs[index], xs[index + 1]))
            y = body + length + 0.13 if index % 2 == 0 else body - 0.43
            box(cell, "Metal1", a - 0.23, y, b + 0.23, y + 0.3)
        heads = {out: xs[0], "ocm": xs[-1]}
        for net, x in heads.items():
            level = levels["sop" if net == out else "ocm"]
            box(cell, "Metal1", x - 0.23, level - 0.2, x + 0.23, body - 0.13)
            via(cell, "Metal1", "Metal2", x, level)

        # sense capacitor beyond the outer end
        side = sense["w"]
        cx = xs[0] + sign * 4.0 + (0 if sign > 0 else -side)
        place(cell, cap, cx, body + 2.0)
        top_x = cx + side / 2 - sign * 3.0
        bottom_x = cx + side / 2 + sign * 3.0
        box(cell, "TopMetal1", top_x - 1.0, levels["sop"] - 1.0, top_x + 1.0, body + 4.0)
        stack(cell, "Metal2", "TopMetal1", top_x, levels["sop"])
        box(cell, "Metal5", bottom_x - 0.5, levels["ocm"] - 0.3, bottom_x + 0.5, body + 2.0)
        stack(cell, "Metal2", "Metal5", bottom_x, levels["ocm"])
        far = bottom_x + sign * 1.0
        builder.track(out, levels["sop"], min(xs[0], top_x) - 0.3, max(xs[0], top_x) + 0.3)
        builder.track("ocm", levels["ocm"], min(far, sign * 0.3), max(far, sign * 0.3))
        builder.widen(cx + (side if sign > 0 else 0) + sign * 2.0)
    return body + length + 1.5


# channel on the axis and rails at the outline

PORTS = ["vdd", "vss", "vip", "vin", "vop", "von", "vcm", "vwin", "ibn", "ibp", "cmo1", "cmi1",
         "sop", "son", "rep_p", "rep_n"]
BELOW = ["ibn", "ibp", "vcm", "vwin", "rep_n", "rep_p"]   # pins on the lower edge, to the blocks below
GROUPS = [("ibn",), ("v1n", "v1p"), ("ibp",), ("vip", "vin"), ("sn",), ("sp",), ("v2n", "v2p"), ("t2",),
          ("vop", "von"), ("z1p", "z1n"), ("g3p", "g3n"), ("g3b",), ("vcm",), ("vwin",), ("cmd",), ("cmr",), ("tc",), ("ocm",),
          ("cmo1",), ("cmi1",), ("s1x",), ("s1d",), ("s1q",), ("s1g",), ("s1nd",), ("s1ca",), ("s1sa",), ("s1rb",)]


def route(builder, bottom, top):
    cell = builder.cell
    spans = {}
    for net, y, x1, x2, metal in builder.tracks:
        if net in RAILS:
            continue
        spans.setdefault(net, set()).add(round(y, 3))
    for net in BELOW:
        spans.setdefault(net, set()).add(bottom)
    trunk_nets = {net for net, levels in spans.items() if len(levels) > 1}
    trunk_nets -= {"rep_n", "rep_p"}

    known = {net for group in GROUPS for net in group}
    missing = trunk_nets - known
    if missing:
        raise RuntimeError(f"no channel slot planned for {sorted(missing)}")

    # slots from the axis outwards; trunks whose spans do not meet share a slot
    slots = []
    trunks = {}
    for group in GROUPS:
        nets = [net for net in group if net in trunk_nets]
        if not nets:
            continue
        low = min(min(spans[net]) for net in nets) - 0.4
        high = max(max(spans[net]) for net in nets) + 0.4
        for index, used in enumerate(slots + [[]]):
            if all(high + 1.0 < a or low - 1.0 > b for a, b in used):
                break
        if index == len(slots):
            slots.append([])
        slots[index].append((low, high))
        offset = 0.6 + CHANNEL_PITCH * index
        for net in nets:
            where = side(net)
            xs = [-offset] if where == "left" else [offset] if where == "right" else [-offset, offset]
            trunks[net] = (xs, low, high)
    if 0.6 + CHANNEL_PITCH * len(slots) > builder.half - 0.6:
        raise RuntimeError(f"{len(slots)} channel slots do not fit a channel of {2 * builder.half} um")

    for net, (xs, low, high) in trunks.items():
        for x in xs:
            box(cell, "Metal3", x - 0.15, low, x + 0.15, high)
    for net, y, x1, x2, metal in builder.tracks:
        if net in trunks:
            for x in trunks[net][0]:
                if x1 - 1e-6 <= x <= x2 + 1e-6:
                    if metal == "Metal2":
                        via(cell, "Metal2", "Metal3", x, y)
                    else:
                        via(cell, "Metal3", "Metal4", x, y)

    # outline: replica trunks, then vss and vdd rails, on both sides
    edge = builder.extent + 1.0
    outline = {"rep": edge + 0.5, "vss": edge + 2.5, "vdd": edge + 5.5}
    for sign in (-1, 1):
        for net in RAILS:
            x = sign * outline[net]
            box(cell, "Metal3", x - 1.0, bottom, x + 1.0, top)
    for net, y, x1, x2, metal in builder.tracks:
        if net not in RAILS:
            continue
        far = outline[net] + 0.8
        if metal == "Metal2":
            box(cell, "Metal2", -far, y - 0.1, far, y + 0.1)
            for sign in (-1, 1):
                via(cell, "Metal2", "Metal3", sign * outline[net], y, columns=3)
        else:
            box(cell, "Metal4", -far, y - 0.3, far, y + 0.3)
            for sign in (-1, 1):
                via(cell, "Metal3", "Metal4", sign * outline[net], y, columns=3)
    reach = {}
    for net, y, x, left in builder.sides:
        sign = -1 if left else 1
        target = outline["rep"] if net.startswith("rep") else outline[net] + 0.8
        box(cell, "Metal2", min(x, sign * target), y - 0.1, max(x, sign * target), y + 0.1)
        if net.startswith("rep"):
            via(cell, "Metal2", "Metal3", sign * target, y)
            reach[net] = (sign * target, y)
        else:
            via(cell, "Metal2", "Metal3", sign * outline[net], y, columns=3)

    # pins: the joins to the blocks below leave on Metal4 to the left of the outline
    pins = {}
    for net in RAILS:
        x = -outline[net]
        pins[net] = ("Metal3", db.DBox(x - 1.0, bottom, x + 1.0, bottom + 2.0))
    for index, net in enumerate(BELOW):
        y = bottom + 0.8 + 1.2 * index
        if net in reach:
            x, high = reach[net]
            box(cell, "Metal3", x - 0.15, y - 0.3, x + 0.15, high + 0.3)
        else:
            x = trunks[net][0][0]
            box(cell, "Metal3", x - 0.15, y - 0.3, x + 0.15, trunks[net][2])
        via(cell, "Metal3", "Metal4", x, y)
        column = -(outline["vdd"] + 2.5 + CHANNEL_PITCH * index)
        box(cell, "Metal4", column - 0.3, y - 0.3, x + 0.3, y + 0.3)
        via(cell, "Metal3", "Metal4", column, y)
        box(cell, "Metal3", column - 0.15, bottom - 0.0, column + 0.15, y + 0.3)
        pins[net] = ("Metal3", db.DBox(column - 0.15, bottom, column + 0.15, bottom + 0.5))
    for net in PORTS:
        if net in pins:
            continue
        if net in trunks:
            x = trunks[net][0][0]
            low = trunks[net][1]
            pins[net] = ("Metal3", db.DBox(x - 0.15, low, x + 0.15, low + 0.5))
            continue
        net_, y, x1, x2, metal = next(track for track in builder.tracks if track[0] == net)
        pins[net] = (metal, db.DBox(x1, y - 0.1, x1 + 0.5, y + 0.1))
    return pins


def draw(layout, channel=34.0):
    cell = layout.create_cell("necora_ota")
    builder = Builder(layout, cell, channel)
    bottom = -1.2 * len(BELOW) - 1.0
    rows, y = draw_rows(builder)
    y = draw_bias_band(builder, y + 1.5)
    y = draw_miller(builder, y + 1.0)
    y = draw_sense(builder, y + 1.0)
    pins = route(builder, bottom, y)
    return cell, pins


if __name__ == "__main__":
    layout = new_layout()
    cell, pins = draw(layout)
    for net, (metal, rect) in pins.items():
        label(cell, metal, net, rect.center().x, rect.center().y)
    write(cell, os.path.join(ROOT, "build", "gds", "necora_ota.gds"))
    outline = cell.dbbox()
    print(f"necora_ota {outline.width():.1f} x {outline.height():.1f} um")
