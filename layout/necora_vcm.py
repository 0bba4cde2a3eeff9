import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import box, device, place, via  # noqa: E402
from necora_bias import PITCH, POWER, RAIL, power, rail, resistor, string, terminals, write_labelled  # noqa: E402

LEFT = 3.0         # pins and track ends left of the resistors
# channel tracks from the lower row up; the stubs of tap (lower row) and ibp (upper row)
# nearly share one x, so tap must keep a lower track than ibp
TRACKS = ["vcm", "tap", "vwin", "ibn", "ibp"]


def capacitor(cell, size, x, y):
    """MIM unit with its lower left corner at (x, y); returns the MIM box."""
    pcell = device(cell.layout(), "cmim", w=f"{size:g}u", l=f"{size:g}u")
    place(cell, pcell, x, y)
    return db.DBox(x, y, x + size, y + size)


def bridge(cell, first, second, y1, y2):
    """Join two neighbouring MIM units: bottom plates on Metal5, top plates on TopMetal1."""
    box(cell, "Metal5", first.right, y1, second.left, y2)
    box(cell, "TopMetal1", first.right - 1.0, y1, second.left + 1.0, y2)


def pads(cell, x, y, metals):
    """Landing pads that give the inner metals of a via stack their minimum area."""
    for metal in metals:
        box(cell, metal, x - 0.3, y - 0.15, x + 0.3, y + 0.15)


def stub(cell, head, level):
    """Metal3 from a resistor head to a channel track."""
    x, y = head
    via(cell, "Metal1", "Metal3", x, y)
    pads(cell, x, y, ["Metal2"])
    via(cell, "Metal2", "Metal3", x, level)
    box(cell, "Metal3", x - 0.15, min(y, level) - 0.1, x + 0.15, max(y, level) + 0.1)


def draw(layout):
    cell = layout.create_cell("necora_vcm")

    filters = [resistor(layout, "rhigh", 0.5, 900, 13) for _ in range(24)]
    dividers = [resistor(layout, "rppd", 0.5, 250, 3) for _ in range(21)]
    windows = [resistor(layout, "rhigh", 0.5, 900, 13) for _ in range(16)]
    body = max(pcell.dbbox().top for pcell in filters + dividers)

    # lower row, heads up: the low-pass from tap to vcm
    lower_y = POWER + 1.0 + body
    filter_heads, lower_end = string(cell, filters, LEFT, lower_y, flip=True)
    head_low = filter_heads[0][0][1]

    # channel tracks between the rows
    level = {net: head_low + 1.0 + index * PITCH for index, net in enumerate(TRACKS)}
    head_high = level[TRACKS[-1]] + 1.0

    # upper row, heads down: divider from ibp to ibn, then the window divider from vdd to vss
    upper_y = head_high - terminals(dividers[0])[0][1]
    divider_heads, x = string(cell, dividers, LEFT, upper_y)
    window_heads, upper_end = string(cell, windows, x + 2.0, upper_y)
    right = max(lower_end, upper_end) + 2.0
    top = upper_y + body + POWER - 0.5

    # channel
    nodes = {
        "tap": [filter_heads[0][0], divider_heads[9][1]],
        "vcm": [filter_heads[-1][1]],
        "vwin": [window_heads[7][1]],
        "ibp": [divider_heads[0][0]],
        "ibn": [divider_heads[-1][1]],
    }
    spans = {}
    for net, heads in nodes.items():
        for head in heads:
            stub(cell, head, level[net])
        spans[net] = [head[0] for head in heads]

    # pins on the left outline
    # the replica diodes xmp and xmn are drawn in the op-amp beside the input pairs they copy,
    # so ibp and ibn leave this cell as plain pins
    pins = {}
    for net in ("vcm", "vwin", "ibp", "ibn"):
        spans[net].append(0.4)
        via(cell, "Metal2", "Metal3", 0.4, level[net])
        pins[net] = ("Metal3", db.DBox(0.0, level[net] - 0.18, 1.2, level[net] + 0.18))
        box(cell, "Metal3", 0.0, level[net] - 0.18, 1.2, level[net] + 0.18)

    # filter capacitors over the low-pass, window capacitors over the window divider
    size = 52.0
    filter_caps = [capacitor(cell, size, 5.0 + index * (size + 2.2), POWER + 4.0) for index in range(4)]
    window_x = window_heads[0][0][0] + 8.0
    window_caps = [capacitor(cell, size, window_x, head_high + 6.0),
                   capacitor(cell, 36.0, window_x + size + 2.2, head_high + 6.0)]
    for caps in (filter_caps, window_caps):
        for first, second in zip(caps, caps[1:]):
            bridge(cell, first, second, first.bottom + 10.0, first.bottom + 20.0)

    # top plates to their tracks through TopMetal1 leads
    for net, cap, y in (("vcm", filter_caps[0], filter_caps[0].top - 0.17),
                        ("vwin", window_caps[0], window_caps[0].bottom + 0.17)):
        x = cap.center().x
        via(cell, "Metal2", "TopMetal1", x, level[net])
        pads(cell, x, level[net], ["Metal3", "Metal4"])
        box(cell, "TopMetal1", x - 1.0, min(y, level[net]), x + 1.0, max(y, level[net]))
        spans[net].append(x)
    for net, xs in spans.items():
        box(cell, "Metal2", min(xs) - 0.145, level[net] - 0.13, max(xs) + 0.145, level[net] + 0.13)

    # window divider ends on Metal4, bottom plates to vss
    vdd_x, vdd_y = window_heads[0][0]
    via(cell, "Metal1", "Metal4", vdd_x, vdd_y)
    pads(cell, vdd_x, vdd_y, ["Metal2", "Metal3"])
    box(cell, "Metal4", vdd_x - 0.3, vdd_y - 0.1, vdd_x + 0.3, top)
    vss_x, vss_y = window_heads[-1][1]
    via(cell, "Metal1", "Metal4", vss_x, vss_y)
    pads(cell, vss_x, vss_y, ["Metal2", "Metal3"])
    box(cell, "Metal4", vss_x - 0.5, POWER - 0.5, vss_x + 0.5, top - POWER)
    for cap in (filter_caps[-1], window_caps[-1]):
        y = cap.bottom + 15.0
        box(cell, "Metal5", cap.right + 0.6, y - 2.0, vss_x + 0.5, y + 2.0)
        via(cell, "Metal4", "Metal5", vss_x, y, 2, 2)

    # supply rails
    vss_y = rail(cell, "ptap1", 1.0, right, POWER - RAIL)
    pins["vss"] = power(cell, 0.0, right + 1.0, 0.0, POWER, vss_y, LEFT, right)
    box(cell, "Metal4", 0.0, top - POWER + 1.0, right + 1.0, top)
    pins["vdd"] = ("Metal4", db.DBox(0.0, top - POWER + 1.0, right + 1.0, top))
    return cell, pins


if __name__ == "__main__":
    write_labelled(draw, "build/gds/necora_vcm.gds")
