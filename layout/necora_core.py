import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import box, label, new_layout, place, via, write  # noqa: E402
import necora_bias  # noqa: E402
import necora_ota  # noqa: E402
import necora_vcm  # noqa: E402

PORTS = ["vdd", "vss", "vip", "vin", "vop", "von", "vcm", "cmo1", "cmi1", "sop", "son"]
GAP = 12.0
CHANNEL = 60.0
STUB_PITCH = 1.5

# op-amp pin, then the bias and vcm pins on the same net
JOINS = {
    "ibn": [("bias", "ibn_ota")],
    "ibp": [("bias", "ibp_ota")],
    "rep_n": [("bias", "ibn_vcm"), ("vcm", "ibn")],
    "rep_p": [("bias", "ibp_vcm"), ("vcm", "ibp")],
    "vwin": [("vcm", "vwin")],
    "vcm": [("vcm", "vcm")],
}


def moved(pins, dx, dy):
    return {net: (metal, shape.moved(dx, dy)) for net, (metal, shape) in pins.items()}


def draw(layout):
    core = layout.create_cell("necora_core")
    ota, ota_pins = necora_ota.draw(layout)
    bias, bias_pins = necora_bias.draw(layout)
    vcm, vcm_pins = necora_vcm.draw(layout)

    # vcm at the bottom, bias above it, op-amp on top; the channel on the left carries the joins
    bias_y = vcm.dbbox().height() + GAP
    ota_y = bias_y + bias.dbbox().height() + GAP - ota.dbbox().bottom
    ota_x = -ota.dbbox().left
    place(core, vcm, CHANNEL, 0.0)
    place(core, bias, CHANNEL, bias_y)
    place(core, ota, ota_x, ota_y)
    blocks = {"bias": moved(bias_pins, CHANNEL, bias_y), "vcm": moved(vcm_pins, CHANNEL, 0.0)}
    ota_pins = moved(ota_pins, ota_x, ota_y)

    # supplies: the op-amp's metal3 rails run down the left edge, the other blocks' metal4 rails reach them
    for net in ("vdd", "vss"):
        rail = ota_pins[net][1]
        box(core, "Metal3", rail.left, 0.0, rail.right, rail.top)
        for pins in blocks.values():
            metal, shape = pins[net]
            box(core, metal, rail.left, shape.bottom, shape.left + 1.0, shape.top)
            middle = (rail.left + rail.right) / 2
            for row in range(int(shape.height() // 1.0)):
                via(core, "Metal3", "Metal4", middle, shape.bottom + 0.5 + row * 1.0, columns=2)
        label(core, "Metal3", net, (rail.left + rail.right) / 2, 1.0)

    # joins: a metal3 column down from each op-amp pin, metal4 across, a metal3 stub into the pin
    stub = 0
    for net, targets in JOINS.items():
        column = ota_pins[net][1]
        x = (column.left + column.right) / 2
        lows = []
        for block, name in targets:
            shape = blocks[block][name][1]
            y = (shape.bottom + shape.top) / 2
            turn = CHANNEL - 3.0 - STUB_PITCH * stub
            stub += 1
            box(core, "Metal3", turn - 0.2, shape.bottom, shape.left + 0.6, shape.top)
            box(core, "Metal4", x - 0.2, shape.bottom, turn + 0.2, shape.top)
            via(core, "Metal3", "Metal4", turn, y)
            via(core, "Metal3", "Metal4", x, y)
            lows.append(shape.bottom)
        box(core, "Metal3", column.left, min(lows), column.right, column.top)

    # ports are labelled where the op-amp brings them out
    for net in PORTS:
        if net in ("vdd", "vss"):
            continue
        metal, shape = ota_pins[net]
        label(core, metal, net, shape.center().x, shape.center().y)

    # start-up nets, named as the extracted netlist names them, so that a bench reaches them
    # even where no schematic is matched to the layout
    for net, (metal, shape) in necora_bias.PROBED.items():
        centre = shape.moved(CHANNEL, bias_y).center()
        label(core, metal, f"xbias_{net}", centre.x, centre.y)
    return core


if __name__ == "__main__":
    layout = new_layout()
    top = draw(layout)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    write(top, os.path.join(root, "build", "gds", "necora_core.gds"))
    box_ = top.dbbox()
    print(f"necora_core {box_.width():.1f} x {box_.height():.1f} um")
