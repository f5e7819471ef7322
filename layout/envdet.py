import os
import sys
from collections import defaultdict

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import LAYERS, box, layout, mos_bars, mos_frame, nm, ntap_at, pcell, pin, place, shapes, square, \
    via12, via23, via34

OUT = os.environ.get("LAYOUT_DIR", "build/layout")
BOUNDARY = layout.layer(189, 0)

# resistor strips, shared with inject so that the six units form one array
PITCH = 2.0         # strip to strip; the outer strips sit half a space in from the cell edge
STRIP_EAST = 142.0  # east end of every strip's body
WIDTH = 143.0       # cell width of envdet and inject

TOP = 8.5           # drain-side edge of every device in the bottom rows
RAIL = (6.0, 6.4)   # metal1 vss rail between the strips and the bottom rows
SLOT = 2.0
GAP = 0.4
BAND = 11.0         # via islands of the caps, between the bottom rows and the plates
PLATE = 12.5        # lower edge of every MIM


def strip(cell, y):
    """A rhigh unit lying east-west with its body from y to y + 1; returns its west and east pads."""
    unit = pcell("rhigh", w=1e-6, l=141e-6, b=0)
    cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Trans.R90, nm(STRIP_EAST), nm(y))))
    pads = []
    for left, bottom, right, top in shapes(unit, LAYERS["m1"]):
        pads.append((STRIP_EAST - top, y + left, STRIP_EAST - bottom, y + right))
    return sorted(pads)


def stack(cell, x, y, low, high):
    """Square vias from metal low up to metal high (1 to 4) at (x, y)."""
    for level in range(low, high + 1):
        square(cell, f"m{level}", x, y, 0.4)
        if level < high:
            square(cell, f"via{level}", x, y, 0.19)


def boundary(cell, height):
    cell.shapes(BOUNDARY).insert(db.Box(0, 0, nm(WIDTH), nm(height)))


def unit(cell, kind, w, l, x, top, ng=1, slot=0.0):
    """A MOS PCell with its slot from x and its drain side at top, barred by mos_bars.
    Returns the slot's right end and the source, drain and gate bar centres."""
    device = pcell(kind, w=w * 1e-6, l=l * 1e-6, ng=ng)
    bbox = device.bbox()
    left = x - bbox.left / 1000
    x1 = x + max(bbox.width() / 1000, slot)
    bars = mos_bars(cell, device, left, x, x1, top - mos_frame(device)[1])
    return (x1, *bars)


def doubler(cell, x):
    """Half of the doubler (xm1 or xm2). The gate poly bar is run 0.1 um past the end fingers,
    whose contacts would otherwise stick out of it (Cnt.g)."""
    unit(cell, "nmos", 25, 0.13, x, TOP, ng=50)
    box(cell, "poly", x + 0.24, TOP + 0.63, x + 25.56, TOP + 0.99)


def ptap(cell, x):
    """A substrate tap with its metal1 run down to the rail."""
    place(cell, pcell("ptap1", w=1e-6, l=1e-6), x, 7.6)
    box(cell, "m1", x + 0.08, RAIL[0], x + 0.92, 8.52)


class Channel:
    """Metal4 tracks at fixed heights, reached from the bars by metal3 stubs."""

    def __init__(self, cell, tracks):
        self.cell = cell
        self.tracks = tracks
        self.reach = defaultdict(list)
        self.stubs = []

    def drop(self, net, x, y, metal="m1"):
        if metal == "m1":
            via12(self.cell, x, y)
        via23(self.cell, x, y)
        track = self.tracks[net]
        low, high = min(y, track) - 0.3, max(y, track) + 0.3
        for other, ox, olow, ohigh in self.stubs:
            if other != net and abs(ox - x) < 0.5 and olow < high + 0.21 and low < ohigh + 0.21:
                raise ValueError(f"stubs of {net} and {other} meet at x = {x:.2f}")
        self.stubs.append((net, x, low, high))
        box(self.cell, "m3", x - 0.13, min(y, track), x + 0.13, max(y, track))
        via34(self.cell, x, track)
        self.reach[net].append(x)

    def reach_to(self, net, x):
        self.reach[net].append(x)

    def draw(self):
        for net, xs in self.reach.items():
            y = self.tracks[net]
            box(self.cell, "m4", min(xs) - 0.3, y - 0.15, max(xs) + 0.3, y + 0.15)


def logic_row(cell, channel, x, top, devices):
    """Small devices in slots, every terminal on a channel track; vss sources drop to the rail."""
    for kind, w, l, drain, gate, source in devices:
        if kind == "ntap":
            ntap_at(cell, x + 0.5, top)
            channel.drop("vdd", x + 0.5, top)
            x += 1.0 + GAP
            continue
        x1, source_y, drain_y, gate_y = unit(cell, kind, w, l, x, top, slot=SLOT)
        if source == "vss":
            box(cell, "m1", x, RAIL[0], x + 0.3, source_y)
        else:
            channel.drop(source, x + 0.3, source_y)
        channel.drop(gate, x + 0.9, gate_y)
        channel.drop(drain, x + 1.5, drain_y, "m2")
        x = x1 + GAP
    return x


def dummy(cell, x, tie):
    """A shorted nmos dummy, its three bars run on to the tap column at tie."""
    x1, _, drain_y, _ = unit(cell, "nmos", 0.15, 0.13, x, TOP)
    a, b = min(x, tie), max(x1, tie + 1.0)
    box(cell, "m1", a, TOP - 0.76, b, TOP - 0.5)
    box(cell, "m2", a, drain_y - 0.125, b, drain_y + 0.125)
    box(cell, "m1", a, TOP + 0.68, b, TOP + 0.94)
    square(cell, "via1", tie + 0.5, drain_y, 0.19)
    box(cell, "m1", tie + 0.08, RAIL[0], tie + 0.92, TOP + 0.94)


def diode(cell, drain_strip_x):
    box(cell, "m1", drain_strip_x - 0.08, TOP + 0.4, drain_strip_x + 0.08, TOP + 0.72)


def cap(cell, side, x, y=PLATE):
    """A cmim with its MIM's lower left corner at (x, y); returns its top plate."""
    plate = pcell("cmim", w=side * 1e-6, l=side * 1e-6)
    place(cell, plate, x, y)
    left, bottom, right, top = shapes(plate, LAYERS["tm1"])[0]
    return x + left, y + bottom, x + right, y + top


def top_down(cell, x, edge, y):
    """A topmetal1 tongue from a top plate's edge to an island at y, through to metal4."""
    box(cell, "tm1", x - 1.0, edge, x + 1.0, y + 0.7 if y > edge else y - 0.7)
    square(cell, "topvia1", x, y, 0.42)
    square(cell, "m5", x, y, 1.0)
    square(cell, "via4", x, y, 0.19)
    square(cell, "m4", x, y, 0.4)


def bottom_down(cell, x):
    """A metal5 tongue from a bottom plate down to metal4 in the band."""
    box(cell, "m5", x - 0.5, BAND - 0.5, x + 0.5, PLATE - 0.4)
    square(cell, "via4", x, BAND, 0.19)
    square(cell, "m4", x, BAND, 0.4)


def envdet():
    cell = layout.create_cell("envdet")

    # ro strips along the south edge, bodies east-west; inject's four units continue the array below
    ro1 = strip(cell, 0.5)
    ro2 = strip(cell, 0.5 + PITCH)
    spare = strip(cell, 0.5 + 2 * PITCH)
    box(cell, "m1", ro1[1][0], ro1[1][1], ro1[1][2], ro2[1][3])
    box(cell, "m1", ro2[0][0], ro2[0][1], ro2[0][2], RAIL[1])
    box(cell, "m1", spare[1][0], spare[1][1], spare[1][2], RAIL[1])
    box(cell, "m1", ro2[0][0], RAIL[0], spare[1][2], RAIL[1])

    # doubler row: each replica beside its device in the same orientation, shorted dummies at the ends
    ptap(cell, 1.4)
    dummy(cell, 3.4, 1.4)
    x1, _, _, _ = unit(cell, "nmos", 0.15, 0.13, 4.9, TOP)
    diode(cell, 5.62)
    box(cell, "m1", 4.2, TOP - 0.76, 5.0, TOP - 0.5)
    doubler(cell, 6.3)
    box(cell, "m1", x1 - 0.1, TOP - 0.96, 6.1, TOP - 0.5)
    box(cell, "m1", 6.0, TOP - 0.96, 6.4, TOP - 0.7)
    box(cell, "m1", x1, TOP + 0.68, 6.3, TOP + 0.94)
    for x in (12.0, 20.0, 28.0):
        box(cell, "m1", x, RAIL[0], x + 0.4, TOP - 0.9)
    ptap(cell, 32.6)
    box(cell, "m1", 32.0, TOP - 0.96, 32.7, TOP - 0.7)
    doubler(cell, 34.1)
    box(cell, "m2", 32.0, TOP + 0.17, 34.2, TOP + 0.42)
    unit(cell, "nmos", 0.15, 0.13, 61.2, TOP)
    diode(cell, 61.92)
    box(cell, "m1", 60.2, TOP - 0.76, 61.3, TOP - 0.5)
    box(cell, "m1", 59.8, TOP + 0.68, 61.3, TOP + 0.94)
    box(cell, "m2", 59.8, TOP + 0.17, 60.8, TOP + 0.42)
    unit(cell, "nmos", 0.15, 0.13, 62.8, TOP)
    box(cell, "m1", 62.0, TOP - 0.76, 62.9, TOP - 0.5)
    box(cell, "m2", 62.0, TOP + 0.17, 62.9, TOP + 0.42)
    dummy(cell, 64.4, 65.6)
    ptap(cell, 65.6)

    # x from the replicas' sources up to the drain bar
    via12(cell, 60.5, TOP - 0.63)
    via23(cell, 60.5, TOP - 0.63)
    box(cell, "m3", 60.37, TOP - 0.63, 60.63, TOP + 0.295)
    via23(cell, 60.5, TOP + 0.295)

    # caps: co and cg1 on one vss plate, cc and cb on one x plate
    co = cap(cell, 11, 1.5)
    cg1 = cap(cell, 18, 13.7)
    # cc's x bottom plate lies 0.7 um from cg1's vss one: two plates over 10 um wide side by
    # side need 0.6 um (M5.f)
    cc = cap(cell, 30, 33.6)
    cb = cap(cell, 18, 64.6)
    box(cell, "m5", 12.9, PLATE - 0.6, 13.3, PLATE + 11.6)
    box(cell, "m5", 63.8, PLATE - 0.6, 64.8, PLATE + 18.6)

    # vss plate to xm1's source bar
    bottom_down(cell, 8.0)
    via34(cell, 8.0, BAND)
    box(cell, "m3", 7.87, TOP - 0.83, 8.13, BAND)
    via23(cell, 8.0, TOP - 0.83)
    via12(cell, 8.0, TOP - 0.83)

    # x plate down to the shared drain bar
    for x in (40.0, 52.0):
        bottom_down(cell, x)
        via34(cell, x, BAND)
        box(cell, "m3", x - 0.13, TOP + 0.295, x + 0.13, BAND)
        via23(cell, x, TOP + 0.295)

    # g1 plate straight down to xm1's gate bar
    top_down(cell, 22.0, cg1[1] + 0.5, BAND)
    via34(cell, 22.0, BAND)
    box(cell, "m3", 21.87, TOP + 0.81, 22.13, BAND)
    via23(cell, 22.0, TOP + 0.81)
    via12(cell, 22.0, TOP + 0.81)

    # venv: ro1's west pad, co and xm2's source bar on one metal3 column and one short metal4 track
    column = 0.75
    stack(cell, column, (ro1[0][1] + ro1[0][3]) / 2, 1, 3)
    box(cell, "m3", column - 0.2, 1.0, column + 0.2, BAND + 0.3)
    top_down(cell, co[0] + 1.0, co[1] + 0.5, BAND)
    box(cell, "m4", column - 0.3, BAND - 0.15, co[0] + 1.2, BAND + 0.15)
    via34(cell, column, BAND)
    via34(cell, column, 6.9)
    box(cell, "m4", column - 0.3, 6.75, 34.9, 7.05)
    via12(cell, 34.6, TOP - 0.83)
    via23(cell, 34.6, TOP - 0.83)
    box(cell, "m3", 34.47, 6.9, 34.73, TOP - 0.83)
    via34(cell, 34.6, 6.9)
    pin(cell, "venv", column, 9.0)

    # rf on its own island above cc
    top_down(cell, 48.0, cc[3] - 0.5, 44.0)
    via34(cell, 48.0, 44.0)
    box(cell, "m3", 47.7, 43.4, 48.3, 44.6)
    pin(cell, "rf", 48.0, 44.0)

    # Bias and enable logic east of cb, one channel below and one between the pmos rows.
    # g2 sits between g1 and vdd, a track away from off, which switches.
    low = Channel(cell, {net: 10.3 + 0.6 * k for k, net in enumerate(
        ["g1", "g2", "vdd", "off", "test_en_b", "test_en", "en", "stack", "kick", "kstack", "copy1", "copy2"])})
    high = Channel(cell, {net: 20.5 + 0.6 * k for k, net in enumerate(["ibd", "vdd", "copy1", "copy2", "kick"])})

    # g2 from cb and xm2's gate bar, off to xmc2
    top_down(cell, 66.2, cb[1] + 0.5, BAND)
    low.reach_to("g2", 66.2)
    low.drop("g2", 59.4, TOP + 0.81)
    low.drop("off", 63.3, TOP + 0.81)

    # g1 from xm1's gate bar under the row to the logic; cg1 holds g1, so the long run costs little
    via12(cell, 31.6, TOP + 0.81)
    via23(cell, 31.6, TOP + 0.81)
    box(cell, "m3", 31.47, 6.2, 31.73, TOP + 0.81)
    via34(cell, 31.6, 6.2)
    box(cell, "m4", 31.3, 6.05, 84.3, 6.35)
    via34(cell, 84.0, 6.2)
    box(cell, "m3", 83.87, 6.2, 84.13, low.tracks["g1"])
    via34(cell, 84.0, low.tracks["g1"])
    low.reach_to("g1", 84.0)

    # cut switches first, next to the g2 drop
    end_a = logic_row(cell, low, 86.0, 18.7, [
        ("ntap", 0, 0, "", "", ""),
        ("pmos", 0.3, 0.5, "g2", "off", "copy2"),
        ("pmos", 0.3, 0.5, "g1", "off", "copy1"),
        ("pmos", 0.15, 4, "copy2", "kick", "vdd"),
        ("pmos", 0.15, 4, "copy1", "kick", "vdd"),
        ("pmos", 0.15, 0.5, "off", "en", "vdd"),
        ("pmos", 0.15, 0.5, "off", "test_en_b", "vdd"),
        ("pmos", 0.15, 0.5, "test_en_b", "test_en", "vdd"),
        ("ntap", 0, 0, "", "", "")])

    # enable logic east of the pmos row, clear of its stubs
    ptap(cell, end_a)
    end = logic_row(cell, low, end_a + 1.4, TOP, [
        ("nmos", 0.15, 0.13, "test_en_b", "test_en", "vss"),
        ("nmos", 0.15, 0.13, "off", "en", "stack"),
        ("nmos", 0.15, 0.13, "stack", "test_en_b", "vss"),
        ("nmos", 0.15, 0.13, "kick", "off", "kstack"),
        ("nmos", 0.15, 0.13, "kstack", "test_en_b", "vss"),
        ("nmos", 0.15, 0.13, "g1", "off", "vss")])
    ptap(cell, end)

    # mirror units symmetric about the kick unit
    end_b = logic_row(cell, high, 86.0, 25.3, [
        ("ntap", 0, 0, "", "", ""),
        ("pmos", 1, 4, "copy1", "ibd", "vdd"),
        ("pmos", 1, 4, "ibd", "ibd", "vdd"),
        ("pmos", 1, 4, "kick", "ibd", "vdd"),
        ("pmos", 1, 4, "ibd", "ibd", "vdd"),
        ("pmos", 1, 4, "copy2", "ibd", "vdd"),
        ("ntap", 0, 0, "", "", "")])
    box(cell, "nwell", 85.4, 17.6, max(end_a, end_b) + 0.2, 26.4)

    # kick cap above the mirror
    ck = cap(cell, 5, 120.0, 29.0)

    # spines east of the logic, the ports at their tops
    spines = {net: 131.0 + 1.2 * k for k, net in enumerate(
        ["vss", "vdd", "copy1", "copy2", "kick", "ibd", "en", "test_en"])}
    reach = defaultdict(list)
    for channel in (low, high):
        for net, y in channel.tracks.items():
            if net in spines:
                channel.reach_to(net, spines[net])
                via34(cell, spines[net], y)
                reach[net].append(y)
    stack(cell, spines["vss"], 6.2, 1, 3)
    reach["vss"].append(6.2)

    # ck's plates to the vss and kick spines
    square(cell, "via4", 122.5, 28.7, 0.19)
    box(cell, "m4", 122.2, 28.55, spines["vss"] + 0.3, 28.85)
    via34(cell, spines["vss"], 28.7)
    reach["vss"].append(28.7)
    kick_y = (ck[1] + ck[3]) / 2
    box(cell, "tm1", ck[2] - 0.5, kick_y - 1.0, ck[2] + 2.7, kick_y + 1.0)
    square(cell, "topvia1", ck[2] + 2.0, kick_y, 0.42)
    square(cell, "m5", ck[2] + 2.0, kick_y, 1.0)
    square(cell, "via4", ck[2] + 2.0, kick_y, 0.19)
    box(cell, "m4", ck[2] + 1.8, kick_y - 0.15, spines["kick"] + 0.3, kick_y + 0.15)
    via34(cell, spines["kick"], kick_y)
    reach["kick"].append(kick_y)

    for net, x in spines.items():
        port = net in ("vss", "vdd", "ibd", "en", "test_en")
        top = 34.5 if port else max(reach[net])
        box(cell, "m3", x - 0.2, min(reach[net]) - 0.3, x + 0.2, top + 0.3)
        if port:
            pin(cell, net, x, 34.0)

    low.draw()
    high.draw()
    boundary(cell, 45.5)
    return cell


if __name__ == "__main__":
    os.makedirs(OUT, exist_ok=True)
    envdet().write(os.path.join(OUT, "envdet.gds"))
