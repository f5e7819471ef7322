import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import box, layout, mos_bars, nm, pcell, pin, place, square, via12, via23, via34

OUT = os.environ.get("LAYOUT_DIR", "build/layout")

GAP = 0.6        # between devices of one well
WELL_GAP = 2.6   # between wells of different nets, 1.8 um of pwell once the wells overhang
TIE = 1.0        # tie stub ahead of each well's first device
TRACK = 0.8
SPINE = 1.0
LANE = 1.4       # rhigh array pitch, for the salicide block space
RIGHT = 303.0    # every row ends here, so the core sits next to the spines
CLEAR = 2.0      # end to end, between two nets that share a track

LADDER = [f"a{i}" for i in range(1, 6)] + [f"b{i}" for i in range(1, 5)]
PORTS = ["en", "settle", "vref", "ibias_ota", "ibias_cmp", "ibd", "ipr", "vdd", "vss"]
QUIET = ["g", "d1", "d2", "gm", "gl", "vref", "kick", "btimer", "rtimer"] + LADDER
DIGITAL = ["en", "enb", "settle", "bon", "rbon"]

top = layout.create_cell("bias")


def mos(kind, d, g, s, w, l, ng=1, flip=False):
    """A device; flip puts its terminal stubs at its right end instead of its left."""
    return kind, d, g, s, w, l, ng, flip


def riser(x, y):
    via12(top, x, y)
    via23(top, x, y)


def device_cell(spec):
    kind, w, l, ng = spec[0], spec[4], spec[5], spec[6]
    cell = pcell(kind, w=w * 1e-6, l=l * 1e-6, ng=ng)
    return cell, max(cell.bbox().width() / 1000, 2.0)


def row_width(groups):
    width = 0.0
    for index, (well, devices) in enumerate(groups):
        if index:
            width += WELL_GAP if (well or groups[index - 1][0]) else GAP
        width += TIE + sum(device_cell(spec)[1] for spec in devices) + GAP * (len(devices) - 1)
    return width


def row_nets(groups):
    nets = set()
    for well, devices in groups:
        nets.add(well or "vss")
        for spec in devices:
            nets.update(spec[1:4])
    return nets


def tie(well, start, end, origin):
    """Tie strip under the whole well, with its one stub at the left end."""
    y = origin - 1.18
    if well is None:
        place(top, pcell("ptap1", w=(end - start - 0.2) * 1e-6, l=0.36e-6), start + 0.1, origin - 1.36)
    else:
        box(top, "activ", start + 0.1, y - 0.18, end - 0.1, y + 0.18)
        box(top, "m1", start + 0.1, y - 0.13, end - 0.1, y + 0.13)
        x = start + 0.4
        while x < end - 0.3:
            square(top, "cont", x, y, 0.16)
            x += 1.0
    riser(start + 0.4, y)
    return well or "vss", start + 0.4, y


def row(groups, bottom, order=(), caps=(), extra=()):
    """Draws a row of wells, right-aligned at RIGHT, with every terminal on a metal3 stub up to
    its net's track in the channel above. Nets of one list in order share tracks where they do
    not overlap, nearest the devices. Each cap sits over the channel, its top plate dropping onto
    its net's track and its bottom plate tied to the vss track beneath it."""
    origin = bottom + 1.6
    x = RIGHT - row_width(groups)
    points = list(extra)
    high = origin
    for index, (well, devices) in enumerate(groups):
        if index:
            x += WELL_GAP if (well or groups[index - 1][0]) else GAP
        start = x
        x += TIE
        tallest = 0.0
        for spec in devices:
            _, d, g, s, w, l, ng, flip = spec
            cell, width = device_cell(spec)
            left = x - cell.bbox().left / 1000
            source, drain, gate = mos_bars(top, cell, left, x, x + width, origin)
            xs, xg, xd = (x + width - 0.3, x + width - 0.9, x + width - 1.5) if flip else (x + 0.3, x + 0.9, x + 1.5)
            riser(xs, source)
            riser(xg, gate)
            square(top, "via2", xd, drain, 0.19)
            box(top, "m3", xd - 0.13, drain - 0.3, xd + 0.13, drain + 0.3)
            points += [(s, xs, source), (g, xg, gate), (d, xd, drain)]
            high = max(high, gate + 0.13)
            tallest = max(tallest, cell.bbox().top / 1000)
            x += width + GAP
        x = end = x - GAP
        points.append(tie(well, start, end, origin))
        if well:
            box(top, "nwell", start - 0.2, bottom, end + 0.2, origin + tallest)

    span = {}
    for net, px, _ in points:
        lo, hi = span.get(net, (px, px))
        span[net] = (min(lo, px), max(hi, px) if net not in spine else RIGHT + 100.0)

    # quiet nets nearest the devices, digital ones furthest, supplies between
    rest = sorted(set(span) - {net for shared in order for net in shared},
                  key=lambda n: (0, QUIET.index(n)) if n in QUIET else
                  (3, DIGITAL.index(n)) if n in DIGITAL else (2, n) if n in ("vss", "vdd") else (1, n))
    levels = []
    for shared in list(order) + [[net] for net in rest]:
        first = len(levels)
        for net in shared:
            lo, hi = span[net]
            for level in levels[first:]:
                if all(lo > b + CLEAR or hi < a - CLEAR for a, b in level.values()):
                    level[net] = span[net]
                    break
            else:
                levels.append({net: span[net]})

    # a quiet track keeps an empty pitch above it, against coupling to its neighbour
    tracks = {}
    y = high + 1.0
    for level in levels:
        for net in level:
            tracks[net] = y
        y += 2 * TRACK if any(net in QUIET for net in level) else TRACK
    for net, px, py in points:
        box(top, "m3", px - 0.1, py, px + 0.1, tracks[net] + 0.15)
        via34(top, px, tracks[net])

    ceiling = y + 1.0
    for net, size in caps:
        lo, hi = span[net]
        cx = min(max((lo + hi - size) / 2, lo + 0.2 - 1.55), hi - 0.2 - 1.55)
        cy = tracks[net] + 1.65
        cap(size, cx, cy)
        ground = max(cx - 0.3, span["vss"][0])
        assert cy - 0.45 < tracks["vss"] < cy + size + 0.45 and ground < cx + size + 0.3
        square(top, "via4", ground, tracks["vss"], 0.19)
        box(top, "m4", ground - 0.3, tracks["vss"] - 0.15, ground + 0.3, tracks["vss"] + 0.15)
        ceiling = max(ceiling, cy + size + 1.6)
    return {"points": points, "span": span, "tracks": tracks, "levels": levels, "top": ceiling}


def rhigh_lane(length, x_right, y):
    """Straight rhigh strip turned to run along x and ending at x_right. Returns the centres of
    its left and right pads."""
    cell = pcell("rhigh", w=0.5e-6, l=length * 1e-6, b=0)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.R90, nm(x_right), nm(y))))
    return (x_right - length - 0.28, y + 0.25), (x_right + 0.28, y + 0.25)


def jumper(a, b):
    box(top, "m1", a[0] - 0.13, min(a[1], b[1]), a[0] + 0.13, max(a[1], b[1]))


def resistor_array():
    """Core resistor as straight 300 um lanes, a dummy lane on either side, inside a substrate
    ring. Lane 1 is xr1, with g at its right end. Returns g's pad and the ring's top line."""
    lane_y = [1.9 + (13 - k) * LANE for k in range(14)]
    pads = [rhigh_lane(300.0, 300.0, y) for y in lane_y[:12]]
    pads.append(rhigh_lane(150.0, 150.0, lane_y[12]))
    pads.append(rhigh_lane(300.0, 300.0, lane_y[13]))

    # xr12 fills half a lane and a dummy on vss the rest, so that the lane looks like the others
    filler = rhigh_lane(148.2, 300.0, lane_y[12])
    box(top, "m1", pads[12][1][0] - 0.13, lane_y[12] + 0.12, filler[0][0] + 0.13, lane_y[12] + 0.38)

    # series joints at alternate ends
    for k in range(1, 12):
        end = 0 if k % 2 else 1
        jumper(pads[k][end], pads[k + 1][end])

    # substrate ring, tied to the dummies and the vss end of xr12
    place(top, pcell("ptap1", w=304.4e-6, l=0.36e-6), -2.2, 0.0)
    place(top, pcell("ptap1", w=304.4e-6, l=0.36e-6), -2.2, lane_y[0] + 2.0)
    ring_top = lane_y[0] + 2.18
    box(top, "m1", -2.2, 0.05, 302.2, 0.31)
    box(top, "m1", -2.2, ring_top - 0.13, 302.2, ring_top + 0.13)
    box(top, "m1", -2.2, 0.05, -1.8, ring_top)
    box(top, "m1", 301.8, 0.05, 302.2, ring_top)
    for a, b in (pads[0], pads[13]):
        box(top, "m1", -2.2, a[1] - 0.13, a[0], a[1] + 0.13)
        box(top, "m1", b[0], b[1] - 0.13, 302.2, b[1] + 0.13)
    box(top, "m1", filler[1][0], filler[1][1] - 0.13, 302.2, filler[1][1] + 0.13)

    # the vss end of xr12 reaches the ring on metal2 over the filler, not through it
    via12(top, *filler[0])
    box(top, "m2", filler[0][0], filler[0][1] - 0.13, 302.0, filler[0][1] + 0.13)
    via12(top, 302.0, filler[0][1])
    return pads[1][1], ring_top


def cap(size, x, y):
    """Cmim with its top plate brought out below through a topmetal1 tongue, down to metal4."""
    place(top, pcell("cmim", w=size * 1e-6, l=size * 1e-6), x, y)
    box(top, "tm1", x + 0.55, y - 2.45, x + 2.55, y + 1.0)
    px, py = x + 1.55, y - 1.65
    square(top, "topvia1", px, py, 0.42)
    square(top, "m5", px, py, 1.0)
    square(top, "via4", px, py, 0.19)
    square(top, "m4", px, py, 0.4)
    return px, py


def link(net, lower, upper):
    """Joins a net's track in one row to its stub in the row above, on metal3 at an x where
    the lower row has no stub."""
    busy = [px for name, px, _ in lower["points"] if name != net]
    lo, hi = lower["span"][net]
    candidates = [(px, py) for name, px, py in upper["points"] if name == net
                  and all(abs(px - other) > 0.5 for other in busy)]
    px, py = min(candidates, key=lambda point: max(lo - point[0], point[0] - hi, 0.0))
    lower["span"][net] = (min(lo, px), max(hi, px))
    for level in lower["levels"]:
        if net in level:
            assert all(px > b + CLEAR or px < a - CLEAR for other, (a, b) in level.items() if other != net)
    y = lower["tracks"][net]
    via34(top, px, y)
    box(top, "m3", px - 0.1, y, px + 0.1, py)


# core resistor
g_pad, ring_top = resistor_array()
g_stub = (RIGHT + 0.8, g_pad[1])
via12(top, *g_pad)
box(top, "m2", g_pad[0], g_pad[1] - 0.13, g_stub[0], g_pad[1] + 0.13)
via23(top, *g_stub)

# core nmos
# xm1 and xm2 end the row beside the stub of g, which keeps g short
core_n = [(None, [
    mos("nmos", "enb", "en", "vss", 0.15, 0.13), mos("nmos", "d1", "enb", "vss", 0.15, 0.13),
    mos("nmos", "m2d", "d1", "g", 1, 4), mos("nmos", "g", "enb", "vss", 0.15, 0.13),
    mos("nmos", "d1", "g", "vss", 0.5, 16)])]

# header, kick timer, core pair
# xstart's stubs face xsense, so kick stays within a few um and d1 meets the pair directly
pair = {"a": mos("pmos", "d1", "d2", "vdc", 0.5, 10), "b": mos("pmos", "d2", "d2", "vdc", 0.5, 10)}
dummy = mos("pmos", "vdd", "vdd", "vdd", 0.5, 10)
core_p = [("vdd", [mos("pmos", "enb", "en", "vdd", 0.3, 1), mos("pmos", "vdc", "enb", "vdd", 2, 0.5)]),
          (None, [mos("nmos", "rk", "enb", "vss", 0.15, 0.13), mos("nmos", "kick", "enb", "rk", 0.15, 0.13)]),
          ("vdd", [mos("pmos", "d1", "kick", "vdc", 0.15, 20, flip=True), mos("pmos", "kick", "d2", "vdc", 0.5, 10),
                   dummy] + [pair[letter] for letter in "abbababaab"] + [dummy] + [
                   mos("pmos", "d2", "en", "vdd", 0.3, 1), mos("pmos", "d2", "enb", "m2d", 0.3, 1)])]

# ota boost and release boost timers, each beside its own cap, then the pmos copies for gl and gm
timers = [("vdd", [mos("pmos", "bon", "btimer", "vdc", 0.15, 4), mos("pmos", "btimer", "d2", "vdc", 0.15, 2)]),
          (None, [mos("nmos", "bon", "btimer", "vss", 0.15, 4), mos("nmos", "btimer", "enb", "bt", 0.15, 0.13),
                  mos("nmos", "bt", "enb", "vss", 0.15, 0.13), mos("nmos", "rtimer", "settle", "vss", 0.15, 0.13),
                  mos("nmos", "rbon", "rtimer", "vss", 0.15, 4)]),
          ("vdd", [mos("pmos", "rbon", "rtimer", "vdc", 0.15, 4), mos("pmos", "rtimer", "d2", "rt", 0.5, 10),
                   mos("pmos", "rt", "d2", "vdc", 0.5, 10), mos("pmos", "gl", "d2", "vdc", 1, 10, 2),
                   mos("pmos", "gm", "d2", "vdc", 1, 10, 2)])]


def stage(index, low, flip=False):
    a, b = f"a{index}", f"b{index}"
    return [(a, [mos("pmos", a, low, low, 2, 8)]), ("vdd", [mos("pmos", a, "d2", "vdc", 0.5, 10)]),
            (None, [mos("nmos", "vdc", a, b, 0.6, 6), mos("nmos", b, "gl", "vss", 1, 16, 2, flip)])]


# vref ladder, one stage after the other so that each b net meets the next stage's diode
# the last stage climbs to the row above at its diode, which ends that row
ladder = stage(1, "vss") + stage(2, "b1") + stage(3, "b2") + stage(4, "b3", flip=True)
half = mos("nmos", "vref", "gl", "vss", 2, 16, 4)
output = [(None, [mos("nmos", "gl", "enb", "vss", 0.15, 0.13), half, mos("nmos", "gl", "gl", "vss", 1, 16, 2), half, mos("nmos", "vdc", "a5", "vref", 4, 8, 8, True)]),
          ("vdd", [mos("pmos", "a5", "d2", "vdc", 0.5, 10)]), ("a5", [mos("pmos", "a5", "b4", "b4", 2, 8)])]

# output mirror units
# the row is a palindrome about its middle xcmp2 unit, so every copy shares the centroid of xmo,
# and the two wider xpr2 units keep the unit length
unit = {"o": "s1", "c": "s2", "b": "s3", "r": "rs2", "m": "gm"}
half_row = "ocbropombrco"
mirror = [mos("nmos", "vss", "vss", "vss", 0.5, 8)]
for letter in half_row + "c" + half_row[::-1]:
    mirror.append(mos("nmos", "s4", "gm", "vss", 0.65, 8) if letter == "p" else
                  mos("nmos", unit[letter], "gm", "vss", 0.5, 8))
mirror.append(mos("nmos", "vss", "vss", "vss", 0.5, 8))
mirrors = [(None, mirror + [
    mos("nmos", "ibias_ota", "en", "s1", 0.15, 0.13), mos("nmos", "ibias_cmp", "en", "s2", 0.15, 0.13),
    mos("nmos", "ibd", "en", "s3", 0.15, 0.13), mos("nmos", "ipr", "en", "s4", 0.15, 0.13),
    mos("nmos", "rs1", "en", "rs2", 0.15, 0.13), mos("nmos", "ipr", "rbon", "rs1", 0.15, 0.13)])]

# ota boost units, clamp of gm
boost = [(None, [mos("nmos", "bs", "gm", "vss", 10, 4, 20), mos("nmos", "bsw", "en", "bs", 0.15, 0.13),
                 mos("nmos", "ibias_ota", "bon", "bsw", 0.15, 0.13), mos("nmos", "gm", "enb", "vss", 0.15, 0.13)])]

specs = [core_n, core_p, timers, ladder, output, mirrors, boost]
linked = {"d1", "b4"}
count = {}
for groups in specs:
    for net in row_nets(groups):
        count[net] = count.get(net, 0) + 1
spine_nets = sorted({net for net, k in count.items() if k > 1 and net not in linked} | set(PORTS),
                    key=lambda n: (0, n) if n in DIGITAL else (1, n) if n == "vdd" else
                    (3, n) if n == "vss" else (4, n) if n in QUIET else (2, n))
# quiet spines keep an empty pitch on either side
spine = {}
x = RIGHT + 2.5
for net in spine_nets:
    x += SPINE if net in QUIET else 0.0
    spine[net] = x
    x += 2 * SPINE if net in QUIET else SPINE

rows = [row(core_n, ring_top + 1.5, order=[["g"], ["d1"]], extra=[("g", *g_stub)])]
rows.append(row(core_p, rows[-1]["top"], order=[["kick"], ["d2"], ["d1"], ["vss"]],
                caps=[("kick", 4.0), ("d1", 20.0)]))
link("d1", rows[0], rows[1])
rows.append(row(timers, rows[-1]["top"], order=[["d2"], ["btimer", "rtimer"], ["vss"]],
                caps=[("btimer", 7.75), ("rtimer", 12.0)]))
rows.append(row(ladder, rows[-1]["top"], order=[LADDER[:4], LADDER[5:]]))
rows.append(row(output, rows[-1]["top"], order=[["a5", "b4"]]))
link("b4", rows[3], rows[4])
rows.append(row(mirrors, rows[-1]["top"]))
rows.append(row(boost, rows[-1]["top"]))

# tracks, out to the spines
reach = {net: [] for net in spine_nets}
for layer in rows:
    for net, y in layer["tracks"].items():
        lo, hi = layer["span"][net]
        if net in spine:
            box(top, "m4", lo - 0.3, y - 0.15, spine[net] + 0.3, y + 0.15)
            via34(top, spine[net], y)
            reach[net].append(y)
        else:
            box(top, "m4", lo - 0.3, y - 0.15, hi + 0.3, y + 0.15)

# ring onto the vss spine
box(top, "m1", 302.2, ring_top - 0.13, spine["vss"] + 0.3, ring_top + 0.13)
riser(spine["vss"], ring_top)
reach["vss"].append(ring_top)

for net in spine_nets:
    ys = reach[net]
    end = max(ys) + (1.3 if net in PORTS else 0.4)
    box(top, "m3", spine[net] - 0.2, min(ys) - 0.4, spine[net] + 0.2, end)
    if net in PORTS:
        pin(top, net, spine[net], max(ys) + 0.7)

os.makedirs(OUT, exist_ok=True)
top.write(os.path.join(OUT, "bias.gds"))
print(f"bias {top.bbox().width() / 1000:.1f} x {top.bbox().height() / 1000:.1f} um")
