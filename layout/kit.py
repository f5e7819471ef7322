"""The few lines that every layout script here needs: the kit's layers, boxes, via
stacks, the kit's PCells, a MOS device with its terminals barred, taps and pins.

Sizes are in um. Each block's own script places its devices and draws its wiring.
"""

import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "m3pin": (30, 2), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0),
}
LAYER = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def nm(value):
    return int(round(value * 1000))


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(LAYER[layer]).insert(db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def square(cell, layer, x, y, side):
    box(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def shapes(cell, pair):
    """Boxes (left, bottom, right, top) of one layer in a cell and its children."""
    found = set()
    iterator = cell.begin_shapes_rec(layout.layer(*pair))
    while not iterator.at_end():
        if not iterator.shape().is_text():
            b = iterator.shape().bbox().transformed(iterator.trans())
            found.add((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000))
        iterator.next()
    return sorted(found)


def pcell(name, **params):
    """A kit PCell from SG13_dev, sizes in metres."""
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"PCell {name} not found, is KLAYOUT_PATH set to the kit's klayout folder?")
    return cell


def place(parent, cell, x, y):
    parent.insert(db.CellInstArray(cell.cell_index(), db.Trans(nm(x), nm(y))))


# via stacks, centred on (x, y)
def via12(cell, x, y):
    square(cell, "via1", x, y, 0.19)
    box(cell, "m1", x - 0.3, y - 0.13, x + 0.3, y + 0.13)
    box(cell, "m2", x - 0.3, y - 0.13, x + 0.3, y + 0.13)


def via23(cell, x, y):
    square(cell, "via2", x, y, 0.19)
    box(cell, "m2", x - 0.3, y - 0.13, x + 0.3, y + 0.13)
    box(cell, "m3", x - 0.13, y - 0.3, x + 0.13, y + 0.3)


def via34(cell, x, y):
    square(cell, "via3", x, y, 0.19)
    box(cell, "m3", x - 0.13, y - 0.3, x + 0.13, y + 0.3)
    box(cell, "m4", x - 0.3, y - 0.15, x + 0.3, y + 0.15)


def mos_frame(device):
    """Lowest and highest y of a MOS PCell's metal1 strips and active, from its origin."""
    strips = shapes(device, LAYERS["m1"])
    active = shapes(device, LAYERS["activ"])
    bottom = min(min(s[1] for s in strips), min(a[1] for a in active))
    top = max(max(s[3] for s in strips), max(a[3] for a in active))
    return bottom, top


def mos_bars(cell, device, left, x, x1, y):
    """Places a MOS PCell at (left, y) and bars its terminals from x to x1: sources (even
    strips) down to a metal1 bar, drains (odd strips) up to a metal2 bar, gates to a
    contacted poly bar (short fingers) or each through a narrow neck to a pad (long ones),
    under a metal1 bar. Returns the y of the source, drain and gate bars' centres."""
    place(cell, device, left, y)
    strips = sorted({(s[0], s[2]) for s in shapes(device, LAYERS["m1"])})
    fingers = sorted({(p[0], p[2]) for p in shapes(device, LAYERS["poly"])})
    poly_top = max(p[3] for p in shapes(device, LAYERS["poly"]))
    bottom, top = mos_frame(device)

    source_y = (y + bottom - 0.46, y + bottom - 0.2)
    box(cell, "m1", x, source_y[0], x1, source_y[1])
    for strip in strips[0::2]:
        box(cell, "m1", left + strip[0], source_y[0], left + strip[1], y + bottom + 0.02)

    drain_y = y + top + 0.295
    box(cell, "m2", x, drain_y - 0.125, x1, drain_y + 0.125)
    for strip in strips[1::2]:
        cx = left + (strip[0] + strip[1]) / 2
        box(cell, "m1", left + strip[0], y + top - 0.02, left + strip[1], y + top + 0.44)
        box(cell, "m1", cx - 0.105, y + top + 0.15, cx + 0.105, y + top + 0.44)
        square(cell, "via1", cx, drain_y, 0.19)

    gate_y = y + top + 0.81
    length = fingers[0][1] - fingers[0][0]
    if length < 0.5:
        middle = left + (fingers[0][0] + fingers[-1][1]) / 2
        box(cell, "poly", min(left + fingers[0][0], middle - 0.15), gate_y - 0.18,
            max(left + fingers[-1][1], middle + 0.15), gate_y + 0.18)
    for finger in fingers:
        cx = left + (finger[0] + finger[1]) / 2
        if length < 0.5:
            box(cell, "poly", left + finger[0], y + poly_top - 0.01, left + finger[1], gate_y)
        else:
            box(cell, "poly", cx - 0.2, y + poly_top - 0.01, cx + 0.2, gate_y)
            square(cell, "poly", cx, gate_y, 0.36)
        square(cell, "cont", cx, gate_y, 0.16)
    box(cell, "m1", x, gate_y - 0.13, x1, gate_y + 0.13)
    return sum(source_y) / 2, drain_y, gate_y


def ntap_at(cell, cx, cy):
    """A 1 um n+ tap with a metal1 pad, drawn here rather than with ntap1, whose nBuLay
    breaks NBL.a inside wide wells. It needs an nwell drawn around it."""
    box(cell, "activ", cx - 0.5, cy - 0.5, cx + 0.5, cy + 0.5)
    for i in (-0.34, 0, 0.34):
        for j in (-0.34, 0, 0.34):
            square(cell, "cont", cx + i, cy + j, 0.16)
    box(cell, "m1", cx - 0.42, cy - 0.47, cx + 0.42, cy + 0.47)


def pin(cell, net, x, y):
    """A port's label on a metal3 pin, in the top cell."""
    box(cell, "m3pin", x - 0.2, y - 0.5, x + 0.2, y + 0.5)
    cell.shapes(LAYER["m3pin"]).insert(db.Text(net, db.Trans(nm(x), nm(y))))
