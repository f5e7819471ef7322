import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import LAYERS, box, layout, mos_bars, mos_frame, nm, pcell, pin, place, shapes, square, via12, via23, via34

OUT = os.environ.get("LAYOUT_DIR", "build/layout")

GAP = 0.7        # between slots in a group, for the pSD space
WELL_GAP = 2.0   # between an nwell group and a substrate group
MARGIN = 0.8     # tap strip beyond the outer slots
PITCH = 0.8      # metal4 tracks
SPINE = 1.0      # metal3 spines right of the rows

cell = layout.create_cell("comparator")
stubs = []
tracks = []


class Mos:
    """A MOS slot: its PCell, nets and which terminals take a stub against the row's direction."""

    def __init__(self, kind, d, g, s, w, l, ng=1, flip=""):
        self.kind = kind
        self.nets = {"d": d, "g": g, "s": s}
        self.device = pcell(kind, w=w * 1e-6, l=l * 1e-6, ng=ng)
        self.active = max(a[2] for a in shapes(self.device, LAYERS["activ"]))
        self.width = max(self.active, 2.0)
        self.top = mos_frame(self.device)[1]
        self.flip = flip


def nmos(d, g, s, w, l, ng=1, flip=""):
    return Mos("nmos", d, g, s, w, l, ng, flip)


def pmos(d, g, s, w, l, ng=1, flip=""):
    return Mos("pmos", d, g, s, w, l, ng, flip)


def span(units):
    return sum(unit.width for unit in units) + GAP * (len(units) - 1)


def width(groups):
    return sum(span(units) + 2 * MARGIN for units in groups) + WELL_GAP * (len(groups) - 1)


def row_top(groups, y):
    return y + max(unit.top for units in groups for unit in units) + 1.11


def tap_strip(target, kind, x0, x1, y):
    """A substrate or well tie 0.6 um high from x0 to x1, its metal1 centred at y. The well
    tie is drawn by hand like kit.ntap_at, because ntap1 brings nBuLay."""
    if kind == "nmos":
        place(target, pcell("ptap1", w=(x1 - x0) * 1e-6, l=0.6e-6), x0, y - 0.3)
        return
    box(target, "activ", x0, y - 0.3, x1, y + 0.3)
    for k in range(int((x1 - x0 - 0.58) / 0.34) + 1):
        square(target, "cont", x0 + 0.29 + 0.34 * k, y, 0.16)
    box(target, "m1", x0 + 0.21, y - 0.13, x1 - 0.21, y + 0.13)


def row(groups, x, y, mirror=None, turn=False, outward=False):
    """Draws groups of slots from x with device origins at y, each group over a tie strip
    of its own supply; returns the stub points. Sources on that supply are tied to the
    strip, a drain on it is tied down to the rail, and a diode's drain is joined to its
    gate, all without a stub. Neighbours with the same source net share one bar. Stubs go
    up from the bars, or with mirror, the name of a cell drawn upside down about y, down
    from them. They sit at the right of each slot with turn set. The strip's own stub
    leaves on the strip's side with outward set."""
    target = layout.create_cell(mirror) if mirror else cell
    origin = 0 if mirror else y
    points = []
    for units in groups:
        x0 = x
        supply = "vdd" if units[0].kind == "pmos" else "vss"
        x = x0 + MARGIN
        previous = None
        for unit in units:
            x1 = x + unit.width
            source, drain, gate = mos_bars(target, unit.device, x + (unit.width - unit.active) / 2, x, x1, origin)
            d, g, s = (unit.nets[t] for t in "dgs")
            spot = [x1 - 0.3 - 0.6 * k if turn else x + 0.3 + 0.6 * k for k in range(3)]
            if s == supply:
                box(target, "m1", x, origin - 1.13, x1, origin - 0.2)
            if previous and previous[0] == s:
                box(target, "m1", previous[1], origin - 0.46, x, origin - 0.2)
            if d == supply:
                via12(target, spot[0], source)
                box(target, "m2", spot[0] - 0.13, source, spot[0] + 0.13, gate if g == supply else drain)
                if g == supply:
                    via12(target, spot[0], gate)
            elif g == supply:
                raise ValueError(f"gate on {supply} with the drain on {d}")
            if d == g != supply:
                box(target, "m2", spot[1] - 0.13, drain, spot[1] + 0.13, gate)
            for k, (terminal, level) in enumerate(zip("sgd", (source, gate, drain))):
                net = unit.nets[terminal]
                if net == supply or (terminal == "d" and net == g):
                    continue
                if terminal == "d":
                    square(target, "via2", spot[k], level, 0.19)
                    box(target, "m3", spot[k] - 0.13, level - 0.3, spot[k] + 0.13, level + 0.3)
                else:
                    via12(target, spot[k], level)
                    via23(target, spot[k], level)
                points.append((net, spot[k], level, (terminal in unit.flip) == bool(mirror)))
            previous = (s, x1)
            x = x1 + GAP
        x1 = x - GAP + MARGIN
        tap_strip(target, units[0].kind, x0, x1, origin - 1.0)
        via12(target, x0 + 0.4, origin - 1.0)
        via23(target, x0 + 0.4, origin - 1.0)
        points.append((supply, x0 + 0.4, origin - 1.0, outward == bool(mirror)))
        if supply == "vdd":
            box(target, "nwell", x0 - 0.5, origin - 1.8, x1 + 0.5, origin + max(u.top for u in units) + 1.2)
        x = x1 + WELL_GAP
    if not mirror:
        return points
    cell.insert(db.CellInstArray(target.cell_index(), db.Trans(0, True, 0, nm(y))))
    return [(net, px, y - py, up) for net, px, py, up in points]


def channel(points, order, bottom):
    """Metal3 stubs from the rows on either side to one metal4 track a net, with an empty
    pitch for each blank name."""
    level = {net: bottom + 0.6 + k * PITCH for k, net in enumerate(order) if net}
    for net, x, y, _ in points:
        box(cell, "m3", x - 0.1, min(y, level[net]), x + 0.1, max(y, level[net]))
        via34(cell, x, level[net])
        stubs.append((net, x, min(y, level[net]), max(y, level[net])))
    for net, y in level.items():
        xs = [x for name, x, _, _ in points if name == net]
        tracks.append((net, y, min(xs), max(xs)))


def check_stubs():
    """Stops on two stubs of different nets closer than the metal3 space."""
    for k, (net, x, y0, y1) in enumerate(stubs):
        for other, ox, oy0, oy1 in stubs[k + 1:]:
            if net != other and abs(x - ox) < 0.47 and y0 - 0.3 < oy1 + 0.51 and oy0 - 0.3 < y1 + 0.51:
                raise RuntimeError(f"stubs of {net} and {other} collide near x {x:.2f}, {ox:.2f}")


def spines(nets, x, ports):
    """Metal3 spines, one a net, each joining that net's tracks; ports labelled at the top."""
    for net in nets:
        ys = [y for name, y, _, _ in tracks if name == net]
        box(cell, "m3", x - 0.2, min(ys) - 0.5, x + 0.2, max(ys) + 1.2)
        for y in ys:
            via34(cell, x, y)
        if net in ports:
            pin(cell, net, x, max(ys) + 0.6)
        for k, (name, y, x0, x1) in enumerate(tracks):
            if name == net:
                tracks[k] = (name, y, x0, x)
        x += SPINE
    for _, y, x0, x1 in tracks:
        box(cell, "m4", x0 - 0.3, y - 0.15, x1 + 0.3, y + 0.15)


def units(pattern):
    nets = {"t": ("ts", "nb"), "s": ("ys", "nb"), "n": ("nb", "nb"), "d": ("vss", "vss")}
    return [[nmos(nets[c][0], nets[c][1], "vss", 1, 8) for c in pattern]]


def up(points):
    return [p for p in points if p[3]]


def down(points):
    return [p for p in points if not p[3]]


def height(order):
    return 1.2 + (len(order) - 1) * PITCH


def draw():
    # xnb, xtail and xsrc as w 1 um, l 8 um units about one centre, xnb in the middle
    lower = units("dtstntstd")
    upper = units("dtstdtstd")

    # input pair in abba, dummies at the ends, tail switch beside it
    pair = [[nmos("vss", "vss", "vss", 3, 4),
             nmos("x1", "inp", "tail", 3, 4), nmos("x2", "inn", "tail", 3, 4),
             nmos("x2", "inn", "tail", 3, 4), nmos("x1", "inp", "tail", 3, 4),
             nmos("vss", "vss", "vss", 3, 4),
             nmos("tail", "en", "ts", 0.15, 0.13)]]

    # Halves of xld1, xlx1, xld2 and xlx2, then the same in mirror order, so that the
    # latch ratio sees no gradient. xdummy and xgain load x1 and x2 alike from the ends.
    loads = [[pmos("vdd", "x1", "vdd", 1, 2),
              pmos("vdd", "vdd", "vdd", 0.5, 4),
              pmos("x1", "x1", "vdd", 0.5, 4), pmos("x1", "x2", "vdd", 0.65, 4),
              pmos("x2", "x2", "vdd", 0.5, 4), pmos("x2", "x1", "vdd", 0.65, 4),
              pmos("x2", "x1", "vdd", 0.65, 4), pmos("x2", "x2", "vdd", 0.5, 4),
              pmos("x1", "x2", "vdd", 0.65, 4), pmos("x1", "x1", "vdd", 0.5, 4),
              pmos("vdd", "vdd", "vdd", 0.5, 4),
              pmos("y", "x2", "vdd", 1, 2, flip="d")]]

    # bias, power-down and output; the y devices sit over xgain to keep y short
    output = [[pmos("nb", "ibias", "vdd", 1, 4), pmos("ibias", "ibias", "vdd", 2, 4, 2),
               pmos("ibias", "en", "vdd", 0.3, 0.5), pmos("y", "en", "vdd", 0.3, 0.5),
               pmos("dout", "y", "vdd", 0.5, 1)],
              [nmos("dout", "y", "vss", 0.15, 0.13), nmos("y", "en", "ys", 0.15, 0.13)]]

    # tracks from the bottom of each channel, blanks keeping x1, x2, y and dout apart
    lower_tracks = ["vss", "ts", "ys", "nb"]
    pair_tracks = ["ts", "en", "vss", "tail", "inp", "inn", "", "x1", "", "x2"]
    output_tracks = ["vdd", "vss", "nb", "ibias", "ys", "en", "dout", "", "y"]

    right = width(lower)
    loads_x = right - width(loads)
    pair_x = loads_x + span(loads[0]) / 2 - span(pair[0][:6]) / 2

    # unit rows, the upper one upside down so that both face their channel
    y = 1.8
    below = row(lower, 0, y)
    base = row_top(lower, y)
    y = base + height(lower_tracks) + row_top(upper, 0)
    channel(below + row(upper, 0, y, mirror="comparator_units", turn=True), lower_tracks, base)

    # the loads face the pair across one channel, so x1 and x2 stay short
    y += 1.8 + 0.6 + 1.8
    below = row(pair, pair_x, y)
    base = row_top(pair, y)
    y = base + height(pair_tracks) + row_top(loads, 0)
    above = row(loads, loads_x, y, mirror="comparator_loads", turn=True, outward=True)
    channel(below + down(above), pair_tracks, base)

    # The output row faces the loads' channel. It is set 1 um left of the spines so that
    # the stub of y from xgain clears the stub of ys from xsrcs.
    base = y + 1.8
    y = base + height(output_tracks) + row_top(output, 0)
    channel(up(above) + row(output, right - width(output) - 1.0, y, mirror="comparator_output"),
            output_tracks, base)

    check_stubs()
    spines(["nb", "ts", "ys", "en", "ibias", "dout", "inp", "inn", "vdd", "vss"], right + 1.5,
           ["inp", "inn", "en", "ibias", "dout", "vdd", "vss"])


if __name__ == "__main__":
    draw()
    os.makedirs(OUT, exist_ok=True)
    cell.write(os.path.join(OUT, "comparator.gds"))
