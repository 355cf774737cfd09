# Drawing primitives of the core's layout scripts (layout/ssf_meter.py, tail_mirror.py, error_amp.py).
# Units are um; layers are IHP SG13G2 GDS numbers. Imported by the block scripts under klayout -zz.
import os

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
    "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
}
KIT = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech")


def new_layout(top_name):
    ly = pya.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    return ly, ly.create_cell(top_name)


def um(v):
    return int(round(v * 1000))


def rect(cell, layer, x1, y1, x2, y2):
    li = cell.layout().layer(*LAYERS[layer])
    cell.shapes(li).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def pcell(cell, name, params, x, y):
    """Place one SG13_dev PCell with its origin at (x, y); returns the PCell's bbox in um."""
    sub = cell.layout().create_cell(name, "SG13_dev", params)
    if sub is None:
        raise RuntimeError("PCell %s %s not made" % (name, params))
    cell.insert(pya.CellInstArray(sub.cell_index(), pya.Trans(pya.Vector(um(x), um(y)))))
    return sub.dbbox().moved(x, y)


def via1(cell, x, y):
    """Via1 centred at (x, y) with 0.05 um of Metal1 and Metal2 around it."""
    rect(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, "Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    rect(cell, "Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def poly_contact(cell, x, y):
    """Cont on GatPoly centred at (x, y): 0.07 um of poly and 0.05 um of Metal1 around it."""
    rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(cell, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(cell, "Metal1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def pin(cell, layer, name, x1, y1, x2, y2):
    """A port: a pin shape and its label on LAYER.pin."""
    rect(cell, layer + ".pin", x1, y1, x2, y2)
    li = cell.layout().layer(*LAYERS[layer + ".pin"])
    cell.shapes(li).insert(pya.Text(name, pya.Trans(pya.Vector(um((x1 + x2) / 2), um((y1 + y2) / 2)))))


def write_gds(ly, path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    ly.write(path)


def write_png(gds, path, width=900, height=420):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    view = pya.LayoutView()
    view.load_layout(gds, "sg13g2", True)
    view.load_layer_props(os.path.join(KIT, "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, width, height)
