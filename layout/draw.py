"""Small drawing primitives shared by the layout scripts: kit PCells, boxes, via stacks, labels."""

import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")

# layer, datatype
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
        "Metal5": (67, 25), "TopMetal1": (126, 25)}


def _register_kit():
    # outside klayout -zz the kit's PCell library has to be imported by hand
    if db.Library.library_by_name("SG13_dev") is not None:
        return
    os.environ.setdefault("KLAYOUT", "1")
    for folder in ("python", os.path.join("python", "pycell4klayout-api", "source", "python")):
        sys.path.insert(0, os.path.join(KIT, folder))
    import sg13g2_pycell_lib  # noqa: F401


def new_layout():
    _register_kit()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def device(layout, name, **params):
    """One kit PCell (nmos, pmos, rppd, rhigh, cmim, ptap1, ntap1, via_stack) with string values."""
    cell = layout.create_cell(name, "SG13_dev", {key: value for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    return cell


def place(parent, cell, x, y, rotation=0, mirror=False):
    """Instance of cell at (x, y) in um, rotated by a multiple of 90 degrees."""
    transform = db.DCplxTrans(1.0, rotation, mirror, x, y)
    return parent.insert(db.DCellInstArray(cell.cell_index(), transform))


def box(parent, name, x1, y1, x2, y2):
    layout = parent.layout()
    parent.shapes(layer(layout, name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(parent, bottom, top, x, y, columns=1, rows=1):
    """Via stack from metal bottom to metal top centred on (x, y)."""
    cell = device(parent.layout(), "via_stack", b_layer=bottom, t_layer=top,
                  vn_columns=columns, vn_rows=rows)
    return place(parent, cell, x, y)


def label(parent, metal, text, x, y):
    layout = parent.layout()
    number, datatype = TEXT[metal]
    parent.shapes(layout.layer(number, datatype)).insert(db.DText(text, x, y))


def write(cell, path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    cell.write(path)
