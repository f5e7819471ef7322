import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (LAYER, LAYERS, box, layout, mos_bars, mos_frame, nm, ntap_at, pcell, pin, place, shapes,
                 square, via12, via23, via34)

OUT = os.environ.get("LAYOUT_DIR", "build/layout")


STUB = 0.6      # pitch of the vertical metal3 stubs
TRACK = 1.6     # pitch of the metal4 tracks; wide spaces keep the coupling between nets low
SPINE = 1.6     # pitch of the metal3 spines right of the rows
GAP = 0.6       # between slots in a row
REACH = 18.0    # furthest from a tap that a row leaves any active; the kit allows 20 um (LU.a, LU.b)
WELL_GAP = 2.0  # between slots on nwells of different nets


class Device:
    """One kit PCell with its terminals brought to metal3 stub points."""

    def __init__(self, kind, nets, **params):
        self.kind = kind
        self.nets = nets
        if kind == "ntap":
            self.cell = None
            self.bbox = db.Box(-310, -310, 1310, 1310)
        else:
            self.cell = pcell(kind, **params)
            self.bbox = self.cell.bbox()
        self.width = max(self.bbox.width() / 1000, 3 * STUB + 0.2)
        self.well = nets.get("b") if kind == "pmos" else None
        if kind == "ntap":
            self.well = nets["b"]

    def terminals(self):
        if self.kind in ("nmos", "pmos"):
            return [self.nets["d"], self.nets["g"]] + ([] if self.nets["join"] else [self.nets["s"]])
        return [] if self.nets.get("tie") else [self.nets[k] for k in ("a", "b") if k in self.nets]

    def extent(self):
        """Lowest and highest y of the drawn slot, relative to the PCell origin."""
        if self.kind in ("nmos", "pmos"):
            bottom, top = self.mos_frame()
            return min(bottom - 0.46, self.bbox.bottom / 1000), max(top + 0.99, self.bbox.top / 1000)
        return self.bbox.bottom / 1000, self.bbox.top / 1000

    def mos_frame(self):
        return mos_frame(self.cell)

    def draw(self, cell, x, y):
        """Places the device with its slot's left edge at x and origin at y; returns stub points."""
        left = x - self.bbox.left / 1000
        x1 = x + self.width
        if self.kind == "ntap":
            return self.draw_ntap(cell, x, y)
        if self.kind not in ("nmos", "pmos"):
            place(cell, self.cell, left, y)
        if self.kind == "ptap1":
            middle = self.bbox.center()
            cx, cy = left + middle.x / 1000, y + middle.y / 1000
            via12(cell, cx, cy)
            via23(cell, cx, cy)
            return [(self.nets["b"], cx, cy)]
        if self.kind == "rhigh":
            # the lower pad's stub is set aside so it can pass the upper pad
            pads = sorted(shapes(self.cell, LAYERS["m1"]), key=lambda p: p[1])
            points = []
            for pad, net, offset in zip(pads, (self.nets["a"], self.nets["b"]), (STUB + 0.1, 0)):
                cx, cy = left + (pad[0] + pad[2]) / 2, y + (pad[1] + pad[3]) / 2
                box(cell, "m1", cx, cy - 0.13, cx + offset, cy + 0.13)
                via12(cell, cx + offset, cy)
                via23(cell, cx + offset, cy)
                points.append((net, cx + offset, cy))
            return points
        source_mid, drain_y, gate_y = mos_bars(cell, self.cell, left, x, x1, y)
        source_y = (source_mid - 0.13, source_mid + 0.13)

        # turned terminals take their stubs at the right end of the slot
        xs, xg, xd = (x + x1 - p if t in self.nets["turn"] else p
                      for t, p in zip("sgd", (x + 0.3, x + 0.3 + STUB, x + 0.3 + 2 * STUB)))
        if self.nets["join"]:
            # source bar run on to the neighbour's (left at -1, right at +1), which carries the stub
            edge = x - GAP - 0.1 if self.nets["join"] < 0 else x1 + GAP + 0.1
            box(cell, "m1", min(x, edge), source_y[0], max(x1, edge), source_y[1])
        else:
            via12(cell, xs, sum(source_y) / 2)
            via23(cell, xs, sum(source_y) / 2)
        via12(cell, xg, gate_y)
        via23(cell, xg, gate_y)
        square(cell, "via2", xd, drain_y, 0.19)
        box(cell, "m3", xd - 0.13, drain_y - 0.3, xd + 0.13, drain_y + 0.3)
        points = [(self.nets["g"], xg, gate_y), (self.nets["d"], xd, drain_y)]
        if not self.nets["join"]:
            points.append((self.nets["s"], xs, sum(source_y) / 2))
        return points

    def draw_ntap(self, cell, x, y):
        # Drawn here rather than with ntap1, whose nBuLay breaks NBL.a inside wide wells.
        cx, cy = x + self.width / 2, y + 0.5
        ntap_at(cell, cx, cy)
        if self.nets["tie"]:
            # a second tap of a long well: tied to its neighbour's source bar, with no stub
            # that would stretch the well net's track
            edge = x - GAP - 0.1 if self.nets["tie"] < 0 else x + self.width + GAP + 0.1
            box(cell, "m1", cx - 0.42, y - 0.46, cx + 0.42, cy)
            box(cell, "m1", min(cx, edge), y - 0.46, max(cx, edge), y - 0.2)
            return []
        via12(cell, cx, cy)
        via23(cell, cx, cy)
        return [(self.nets["b"], cx, cy)]


def mos(kind, d, g, s, b, w, l, ng=1, join=0, turn=""):
    return Device(kind, {"d": d, "g": g, "s": s, "b": b, "join": join, "turn": turn},
                  w=w * 1e-6, l=l * 1e-6, ng=ng)


def ptap():
    return Device("ptap1", {"b": "vss"}, w=1e-6, l=1e-6)


def ntap(net, tie=0):
    return Device("ntap", {"b": net, "tie": tie})


class Sheet:
    """A leaf cell built from rows of devices, each row with a channel of metal4 tracks above it.

    A hung row has no channel of its own. It sits over the channel of the row before it,
    and its stubs run down into that channel.
    """

    def __init__(self, name, quiet, low=(), local=()):
        self.cell = layout.create_cell(name)
        self.quiet = quiet
        self.low = low
        self.local = local
        self.rows = []
        self.hung = set()
        self.starts = {}

    def row(self, devices, taps=True, hang=False, start=0.0):
        """Adds a row, with a tap at each end and wherever a device would lie over REACH from one.
        An nmos longer than twice REACH also gets a tap at its middle, drawn by place."""
        if hang:
            self.hung.add(len(self.rows))
        self.starts[len(self.rows)] = start
        if not taps:
            self.rows.append(devices)
            return
        tapped = []
        run = 0.0
        well = "none"
        for device in devices:
            if device.kind == "pmos" and device.well != well:
                if tapped and tapped[-1].kind != "ntap":
                    tapped.append(ntap(well))
                well = device.well
                tapped.append(ntap(well))
                run = 0.0
            elif run + device.width > REACH:
                tapped.append(ntap(well) if device.kind == "pmos" else ptap())
                run = 0.0
            elif not tapped and device.kind != "pmos":
                tapped.append(ptap())
            tapped.append(device)
            run += device.width + GAP
        tapped.append(ntap(well) if devices[-1].kind == "pmos" else ptap())
        self.rows.append(tapped)

    def place(self, devices, x, y, below=False):
        """Draws a row with its lowest edge at y; returns its stub points and its top edge.

        The middle of an nmos longer than twice REACH is out of reach of the taps at its ends,
        so a tap at its middle sits in the channel: above the row, or below it for a hung row.
        """
        low = min(d.extent()[0] for d in devices)
        high = max(d.extent()[1] for d in devices)
        origin = y - low
        points = []
        wells = []
        middles = []
        previous = None
        for device in devices:
            if previous is not None:
                x += WELL_GAP if (previous.well != device.well and (previous.well or device.well)) else GAP
            points += device.draw(self.cell, x, origin)
            if device.well:
                wells.append((device.well, x, x + device.width, origin + device.bbox.bottom / 1000,
                              origin + device.bbox.top / 1000))
            if device.kind == "nmos" and device.width > 2 * REACH:
                middles.append(x + device.width / 2)
            x += device.width
            previous = device
        for middle in middles:
            tap = ptap()
            # 0.3 um clear of the row's poly pads and metal1 bars
            tap_y = origin + low - 0.3 - tap.bbox.top / 1000 if below else origin + high + 0.3 - tap.bbox.bottom / 1000
            points += tap.draw(self.cell, middle - tap.bbox.width() / 2000, tap_y)
        self.nwells(wells)
        self.right = max(self.right, x)
        return points, origin + high

    def build(self, x0=0.0, y0=0.0):
        cell = self.cell
        y = y0
        self.right = x0
        layout_rows = []
        for index, devices in enumerate(self.rows):
            if index in self.hung:
                continue
            points, top = self.place(devices, x0 + self.starts[index], y)
            channel = top + 0.6
            hung = self.rows[index + 1] if index + 1 in self.hung else []
            nets = sorted({net for net, _, _ in points})
            above = sorted({net for device in hung for net in device.terminals()})
            shared = [net for net in self.local if net in nets and net in above]
            low = [net for net in self.low if net in nets]
            nets = [net for net in nets if net not in low and net not in shared]

            # The gigaohm nets take the lowest tracks, below even the quiet nets, where their
            # stubs are shortest; nets that do not overlap share a track.
            lanes = []
            for net in low:
                xs = [px for name, px, _ in points if name == net]
                a, b = min(xs) - 1.0, max(xs) + 1.0
                lane = next((lane for lane in lanes if all(b < lo or a > hi for _, lo, hi in lane)), None)
                if lane is None:
                    lane = []
                    lanes.append(lane)
                lane.append((net, a, b))
            quiet = [net for net in self.quiet if net in nets]
            if quiet:
                # the amplifier inputs get a vss track on either side
                order = ["shield0"]
                for k, net in enumerate(quiet, 1):
                    nets.remove(net)
                    order += [net, f"shield{k}"]
                nets = order + nets

            # a hung row's own nets lie above the shared ones, its local nets nearest to it
            upper = [net for net in above if net not in shared and net not in self.local]
            upper += [net for net in self.local if net in above and net not in shared]
            levels = [[net for net, _, _ in lane] for lane in lanes] + [[net] for net in nets + shared]
            tracks = {net: channel + 0.35 + k * TRACK for k, level in enumerate(levels) for net in level}
            hung_tracks = {net: channel + 0.35 + (len(levels) + k) * TRACK for k, net in enumerate(upper)}
            for net, px, py in points:
                box(cell, "m3", px - 0.1, py, px + 0.1, tracks[net] + 0.15)
                via34(cell, px, tracks[net])
            y = channel + (len(levels) + len(upper)) * TRACK + 0.9
            if not hung:
                layout_rows.append((points, tracks))
                continue

            hung_points, top = self.place(hung, x0 + self.starts[index + 1], y, below=True)
            for net, px, py in hung_points:
                ty = tracks[net] if net in shared else hung_tracks[net]
                box(cell, "m3", px - 0.1, ty - 0.15, px + 0.1, py)
                via34(cell, px, ty)
            points += [p for p in hung_points if p[0] in shared]
            layout_rows.append((points, tracks))
            layout_rows.append(([p for p in hung_points if p[0] not in shared], hung_tracks))
            y = top + 2.0
        self.top = y
        return layout_rows

    def nwells(self, wells):
        groups = []
        for well in wells:
            if groups and groups[-1][0] == well[0]:
                net, a, _, lo, hi = groups[-1]
                groups[-1] = (net, a, well[2], min(lo, well[3]), max(hi, well[4]))
            else:
                groups.append(well)
        for _, a, b, lo, hi in groups:
            box(self.cell, "nwell", a, lo, b, hi)

    def spines(self, layout_rows, ports, straps=()):
        """Metal3 spines right of the rows, one a net, each as long as its taps.

        The quiet nets' spines come last, between supply spines, so that few tracks cross them.
        """
        reach = {}
        for _, tracks in layout_rows:
            for net, y in tracks.items():
                net = "vss" if net.startswith("shield") else net
                reach.setdefault(net, []).append(y)
        for net, _, y in straps:
            reach.setdefault(net, []).append(y)
        last = ["vdd", self.quiet[1], "vss", self.quiet[0]] if len(self.quiet) > 1 else ["vss", self.quiet[0]]
        nets = [net for net in ports if net not in last]
        nets += sorted(net for net, ys in reach.items() if len(ys) > 1 and net not in ports and net not in last)
        nets += last
        x = self.right + 1.5
        spine = {}
        for net in nets:
            spine[net] = x
            box(self.cell, "m3", x - 0.2, min(reach[net]) - 0.5, x + 0.2, max(reach[net]) + 1.2)
            x += SPINE
        for points, tracks in layout_rows:
            for net, y in tracks.items():
                xs = [p[1] for p in points if p[0] == net] or [p[1] for p in points if p[0] in self.quiet]
                target = "vss" if net.startswith("shield") else net
                if target in spine:
                    box(self.cell, "m4", min(xs) - 0.3, y - 0.15, spine[target] + 0.3, y + 0.15)
                    via34(self.cell, spine[target], y)
                else:
                    box(self.cell, "m4", min(xs) - 0.3, y - 0.15, max(xs) + 0.3, y + 0.15)
        for net, x_strap, y in straps:
            strap(self.cell, x_strap, y, spine[net])
        for net in ports:
            self.label(net, spine[net], max(reach[net]) + 0.6)
        self.spine = spine
        self.width = x

    def label(self, net, x, y):
        pin(self.cell, net, x, y)


def rhigh(a, b, w, l):
    return Device("rhigh", {"a": a, "b": b}, w=w * 1e-6, l=l * 1e-6, b=0)


def interleave(pattern, units):
    return [units[letter].pop(0) for letter in pattern]


def ota():
    sheet = Sheet("ota", ["inn", "inp"])

    # folding mirror in ng=1 units, interleaved and mirrored row by row
    m5 = [mos("nmos", "f1", "nl", "vss", "vss", 0.5, 16) for _ in range(17)]
    m6 = [mos("nmos", "f2", "nl", "vss", "vss", 0.5, 16) for _ in range(17)]
    sequence = interleave("ab" * 17, {"a": m5, "b": m6})
    for k in range(0, 34, 4):
        units = sequence[k:k + 4]
        sheet.row(units[::-1] if k % 8 else units)

    # self-cascodes
    m7 = [mos("nmos", "nl", "nl", "f1", "vss", 8, 4, 2) for _ in range(6)]
    m8 = [mos("nmos", "out", "nl", "f2", "vss", 8, 4, 2) for _ in range(6)]
    sheet.row(interleave("ababab", {"a": m7[:3], "b": m8[:3]}))
    sheet.row(interleave("bababa", {"a": m7[3:], "b": m8[3:]}))

    # cascode bias
    sheet.row([mos("nmos", "nb", "nb", "vss", "vss", 0.3, 20),
               mos("nmos", "vb3", "nb", "vss", "vss", 0.3, 20),
               mos("nmos", "vb3", "nb", "vss", "vss", 0.3, 20)])

    # reference, cascode sources side by side, cascode bias
    sheet.row([mos("pmos", "vb3", "vb3", "vdd", "vdd", 1, 20),
               mos("pmos", "nb", "ibias", "vdd", "vdd", 1, 2),
               mos("pmos", "ibias", "ibias", "vdd", "vdd", 4, 2, 4),
               mos("pmos", "t1", "ibias", "vdd", "vdd", 6, 2, 6),
               mos("pmos", "t2", "ibias", "vdd", "vdd", 6, 2, 6)])

    # cascodes in abba, tail
    m9 = [mos("pmos", "nl", "vb3", "t1", "vdd", 8, 2, 2) for _ in range(2)]
    m10 = [mos("pmos", "out", "vb3", "t2", "vdd", 8, 2, 2) for _ in range(2)]
    sheet.row(interleave("abba", {"a": m9, "b": m10}))
    sheet.row([mos("pmos", "tail", "ibias", "vdd", "vdd", 14, 2, 14) for _ in range(2)])
    sheet.row([mos("pmos", "tail", "ibias", "vdd", "vdd", 14, 2, 14) for _ in range(2)])

    # input pair in common centroid over two rows, dummies at the ends, taps on the axis
    m1 = [mos("pmos", "f1", "inp", "tail", "tail", 10, 2, 2) for _ in range(4)]
    m2 = [mos("pmos", "f2", "inn", "tail", "tail", 10, 2, 2) for _ in range(4)]
    for pattern in ("dabtbad", "dbatabd"):
        units = {"a": m1, "b": m2, "t": [ntap("tail")],
                 "d": [mos("pmos", "tail", "tail", "tail", "tail", 5, 2, 1) for _ in range(2)]}
        sheet.row([ntap("tail")] + interleave(pattern, units) + [ntap("tail")], taps=False)

    rows = sheet.build()
    sheet.spines(rows, ["inp", "inn", "out", "ibias", "vdd", "vss"])
    return sheet


PITCH = 8.4     # unit capacitor pitch; leaves room for a vg via between the units
UNIT = 5.8


def cap_escape(cell, x, y, side, inward):
    """From a top plate whose edge is at (x, y), a topmetal1 tongue to a metal5 island
    and a via down to metal4; side is the tongue's width along the edge, inward +1 or -1."""
    box(cell, "tm1", x - side / 2, y, x + side / 2, y - inward * 3.0)
    ty = y - inward * 2.2
    square(cell, "topvia1", x, ty, 0.42)
    square(cell, "m5", x, ty, 1.0)
    square(cell, "via4", x, ty, 0.19)
    square(cell, "m4", x, ty, 0.4)
    return x, ty


def strap(cell, x, y, x_spine):
    box(cell, "m4", min(x, x_spine) - 0.3, y - 0.2, max(x, x_spine) + 0.3, y + 0.2)
    via34(cell, x_spine, y)


def unit_array(cell, x0, y0):
    """Cg and Cf units with a dummy ring; returns metal4 points of vin, vg and vout."""
    columns, rows = 11, 7
    centre = (5, 3)
    corners = {(1, 1), (9, 1), (1, 5), (9, 5)}
    unit = pcell("cmim", w=UNIT * 1e-6, l=UNIT * 1e-6)
    kinds = {}
    for i in range(columns):
        for j in range(rows):
            ring = i in (0, columns - 1) or j in (0, rows - 1)
            kinds[i, j] = "dummy" if ring or (i, j) in corners else ("cf" if (i, j) == centre else "cg")
            place(cell, unit, x0 + i * PITCH, y0 + j * PITCH)

    def plate(i, j):
        return (x0 + i * PITCH + 0.38, y0 + j * PITCH + 0.38, x0 + i * PITCH + 5.42, y0 + j * PITCH + 5.42)

    def bridge(layer, i, j, di, dj, margin):
        a, b = plate(i, j), plate(i + di, j + dj)
        if di:
            box(cell, layer, a[2] - 0.1, a[1] + margin, b[0] + 0.1, a[3] - margin)
        else:
            box(cell, layer, a[0] + margin, a[3] - 0.1, a[2] - margin, b[1] + 0.1)

    # top plates: vg rows joined by a few columns, the dummies as one vin ring
    vertical = {(2, 1), (3, 2), (7, 3), (8, 4)}
    for (i, j), kind in kinds.items():
        right, up = kinds.get((i + 1, j)), kinds.get((i, j + 1))
        if kind == "dummy":
            if right == "dummy":
                bridge("tm1", i, j, 1, 0, 0)
            if up == "dummy":
                bridge("tm1", i, j, 0, 1, 0)
        else:
            if right in ("cg", "cf"):
                bridge("tm1", i, j, 1, 0, 0)
            if (i, j) in vertical:
                bridge("tm1", i, j, 0, 1, 0)

    # bottom plates: vin joined up the columns and along the ring rows, kept off
    # the vg joints and away from Cf, so that vg sees little vin below it
    for (i, j), kind in kinds.items():
        if j + 1 < rows and (i, j) not in vertical and centre not in ((i, j), (i, j + 1)):
            bridge("m5", i, j, 0, 1, 1.5)
        if j in (0, rows - 1) and i + 1 < columns:
            bridge("m5", i, j, 1, 0, 1.5)
    box(cell, "m5", x0 - 0.6, y0 - 3.2, x0 + columns * PITCH - 2.0, y0 - 0.6)

    # vg down under its first column joint
    gx, gy = x0 + 2 * PITCH + UNIT / 2, y0 + PITCH + UNIT + (PITCH - UNIT) / 2
    square(cell, "topvia1", gx, gy, 0.42)
    square(cell, "m5", gx, gy, 0.62)
    square(cell, "via4", gx, gy, 0.19)
    square(cell, "m4", gx, gy, 0.4)

    # vout from the Cf bottom plate, out along the gap below its row
    cx, cy = x0 + centre[0] * PITCH + UNIT / 2, y0 + centre[1] * PITCH
    square(cell, "via4", cx, cy - 0.4, 0.19)
    box(cell, "m4", cx - 0.2, cy - 1.5, cx + 0.2, cy - 0.2)

    # dummies tied down to the vin bar below the ring
    for i in range(columns - 1):
        a = plate(i, 0)
        x = (a[0] + a[2]) / 2
        box(cell, "tm1", x - 1.0, a[1], x + 1.0, y0 - 2.7)
        square(cell, "topvia1", x, y0 - 1.8, 0.42)

    vin = (x0 + columns * PITCH - 2.6, y0 - 2.0)
    square(cell, "via4", vin[0], vin[1], 0.19)
    square(cell, "m4", vin[0], vin[1], 0.4)
    return {"vin": vin, "vg": (gx, gy), "vout": (cx, cy - 1.3)}


def divider(cell, rows):
    """Centre's two caps over its own track, in the band between the filter row's tracks and
    vg, where no quiet net runs under a plate."""
    points, tracks = rows[-2]
    xs = [x for net, x, _ in points if net == "centre"]
    gap = (min(xs) + max(xs)) / 2
    left = gap - (PITCH + UNIT) / 2
    y = (max(rows[-3][1].values()) + tracks["vg"] - UNIT) / 2
    unit = pcell("cmim", w=UNIT * 1e-6, l=UNIT * 1e-6)
    place(cell, unit, left, y)
    place(cell, unit, left + PITCH, y)

    # top plates joined over the gap, down to centre's track
    box(cell, "tm1", left + 5.32, y + 0.38, left + PITCH + 0.48, y + 5.42)
    square(cell, "topvia1", gap, tracks["centre"], 0.42)
    square(cell, "m5", gap, tracks["centre"], 0.62)
    square(cell, "via4", gap, tracks["centre"], 0.19)
    square(cell, "m4", gap, tracks["centre"], 0.4)

    # vss plate onto the shield below vg
    square(cell, "via4", left + UNIT / 2, tracks["shield0"], 0.19)
    square(cell, "m4", left + UNIT / 2, tracks["shield0"], 0.4)

    # vout plate onto a vout stub under it
    vx = next(x for net, x, _ in points if net == "vout" and left + PITCH < x < left + PITCH + UNIT)
    vy = (tracks["centre"] + tracks["shield0"]) / 2
    via34(cell, vx, vy)
    square(cell, "via4", vx, vy, 0.19)
    square(cell, "m4", vx, vy, 0.4)


def sink(stack, k, n, turn=""):
    """Device n of the follow ("f") or gate ("g") sink stack of bias cell k."""
    nodes = [f"follow{k}" if stack == "f" else f"gate{k}"] + [f"{stack}{m}_{k}" for m in (1, 2, 3)] + ["vss"]
    w, ng = (0.3, 2) if stack == "f" else (0.15, 1)
    return mos("nmos", nodes[n], "nref", nodes[n + 1], "vss", w, 20, ng, turn=turn)


def network():
    sheet = Sheet("bbamp_network", ["vg", "vfilter"], ["middle1", "middle2", "centre"],
                  ["gate1", "gate2", "copy1", "copy2", "follow1", "follow2"])

    # sink stacks; the first two start next to their pseudo-resistor pairs
    for k in (1, 2):
        sheet.row([sink("f", k, 1), sink("f", k, 2)])
        sheet.row([sink("f", k, 3)] + [sink("g", k, n) for n in (1, 2, 3)])
    sheet.row([sink("f", 3, 0), sink("f", 3, 1)])
    sheet.row([sink("f", 3, 2), sink("f", 3, 3)])
    sheet.row([sink("g", 3, n) for n in range(4)])

    # third follower beside its copy, nref diode
    sheet.row([mos("nmos", "vdd", "vref", "follow3", "vss", 0.3, 1),
               mos("nmos", "copy3", "copy3", "follow3", "vss", 0.3, 1),
               mos("nmos", "nref", "nref", "vss", "vss", 0.6, 20, 4)])

    # settle inverter, reference bypass, comparator link
    sheet.row([mos("nmos", "settleb", "settle", "vss", "vss", 0.15, 0.13),
               mos("nmos", "vref", "settle", "vfilter", "vss", 0.5, 0.13),
               rhigh("vref", "vmid", 0.5, 10)])

    # third replica, current sources; the nref source is four copies of the ipr diode
    sheet.row([mos("pmos", "gate3", "gate3", "copy3", "copy3", 3.75, 1, 25)])
    sheet.row([mos("pmos", "ipr", "ipr", "vdd", "vdd", 2, 5, 4)]
              + [mos("pmos", "nref", "ipr", "vdd", "vdd", 2, 5, 4) for _ in range(4)]
              + [mos("pmos", "copy3", "ipr", "vdd", "vdd", 1, 5, 2),
                 mos("pmos", "settleb", "settle", "vdd", "vdd", 0.3, 0.13)])

    # filter element and bypass
    sheet.row([mos("pmos", "vfilter", "gate3", "vref", "vref", 0.15, 2),
               mos("pmos", "vref", "settleb", "vfilter", "vref", 0.5, 0.13)])

    # Every device on the middle and centre nodes sits in this row, so that those gigaohm nodes
    # share the lowest track and keep the shortest stubs. Their wiring capacitance lags the
    # output swing and moves the centre of the two output levels below vmid. The rest of each
    # bias cell hangs over the same channel, so none of its nets needs a spine. The row starts
    # 14 um in to bring each follower under its copy.
    sheet.row([ntap("copy1", tie=1),
               mos("pmos", "gate1", "gate1", "copy1", "copy1", 3.75, 1, 25, turn="sgd"),
               ntap("copy1", tie=-1),
               ntap("vout"), mos("pmos", "middle1", "settleb", "vout", "vout", 0.15, 0.13),
               ptap(), mos("nmos", "middle1", "settle", "vout", "vss", 0.15, 0.13),
               mos("nmos", "vdd", "middle1", "follow1", "vss", 0.3, 1),
               mos("pmos", "vg", "gate1", "middle1", "middle1", 0.15, 1),
               mos("pmos", "centre", "gate1", "middle1", "middle1", 0.15, 1, join=-1),
               ntap("middle1", tie=-1),
               mos("nmos", "centre", "settle", "vout", "vss", 0.15, 0.13),
               mos("pmos", "centre", "settleb", "vout", "vout", 0.15, 0.13), ntap("vout"),
               ntap("middle2", tie=1),
               mos("pmos", "centre", "gate2", "middle2", "middle2", 0.15, 1, join=1),
               mos("pmos", "vout", "gate2", "middle2", "middle2", 0.15, 1, turn="s"),
               mos("nmos", "vdd", "middle2", "follow2", "vss", 0.3, 1),
               mos("nmos", "middle2", "settle", "vout", "vss", 0.15, 0.13), ptap(),
               mos("pmos", "middle2", "settleb", "vout", "vout", 0.15, 0.13), ntap("vout"),
               ntap("copy2", tie=1),
               mos("pmos", "gate2", "gate2", "copy2", "copy2", 3.75, 1, 25),
               ntap("copy2", tie=-1),
               ptap(), mos("nmos", "vg", "settle", "vout", "vss", 0.5, 0.13),
               ntap("vout"), mos("pmos", "vg", "settleb", "vout", "vout", 0.5, 0.13), ntap("vout")],
              taps=False, start=14.0)
    sheet.row([ptap(), sink("f", 1, 0, turn="sgd"), ptap(), sink("g", 1, 0, turn="sgd"), ptap(),
               mos("nmos", "copy1", "copy1", "follow1", "vss", 0.3, 1),
               mos("pmos", "copy1", "ipr", "vdd", "vdd", 1, 5, 2), ntap("vdd", tie=-1),
               ntap("vdd", tie=1), mos("pmos", "copy2", "ipr", "vdd", "vdd", 1, 5, 2, turn="sgd"),
               mos("nmos", "copy2", "copy2", "follow2", "vss", 0.3, 1),
               ptap(), sink("g", 2, 0), ptap(), sink("f", 2, 0), ptap()],
              taps=False, hang=True)

    rows = sheet.build()
    divider(sheet.cell, rows)
    array_y = sheet.top + 4.0
    points = unit_array(sheet.cell, 3.0, array_y)

    # reference filter on a vss bottom plate
    big_y = array_y + 7 * PITCH + 4.0
    filter_cap = pcell("cmim", w=36.5e-6, l=36.5e-6)
    place(sheet.cell, filter_cap, 3.0, big_y)
    place(sheet.cell, filter_cap, 3.0 + 38.0, big_y)
    plate_right = 3.0 + 38.0 + 36.5 + 3.0
    # a strip of m5 joins the two bottom plates and carries the vss via; the plates are also
    # joined over their full height, since a slot between two plates wider than 10 um needs
    # 0.6 um (M5.f) and this one would be 0.3 um
    box(sheet.cell, "m5", 2.4, big_y - 0.6, plate_right, big_y + 11.2)
    bottom_plate = shapes(filter_cap, LAYERS["m5"])[0]
    box(sheet.cell, "m5", 3.0 + bottom_plate[2] - 0.1, big_y + bottom_plate[1],
        41.0 + bottom_plate[0] + 0.1, big_y + bottom_plate[3])
    filter_plate = shapes(filter_cap, LAYERS["tm1"])[0]
    box(sheet.cell, "tm1", 3.0 + filter_plate[2] - 0.1, big_y + filter_plate[1],
        41.0 + filter_plate[0] + 0.1, big_y + filter_plate[3])
    points["vfilter"] = cap_escape(sheet.cell, 3.0 + 18.25, big_y + filter_plate[3], 3.0, -1)
    points["vss_plate"] = (plate_right - 1.5, big_y - 0.3)
    square(sheet.cell, "via4", *points["vss_plate"], 0.19)
    square(sheet.cell, "m4", *points["vss_plate"], 0.4)

    sheet.right = max(sheet.right, plate_right + 1.0, 3.0 + 11 * PITCH + 1.0)
    straps = [(net, *points[name]) for name, net in (
        ("vin", "vin"), ("vg", "vg"), ("vout", "vout"), ("vfilter", "vfilter"),
        ("vss_plate", "vss"))]
    sheet.spines(rows, ["vin", "vg", "vout", "vref", "vfilter", "vmid", "settle", "ipr", "vdd", "vss"], straps)
    return sheet


if __name__ == "__main__":
    os.makedirs(OUT, exist_ok=True)
    amplifier = ota()
    amplifier.cell.write(os.path.join(OUT, "ota.gds"))
    around = network()
    around.cell.write(os.path.join(OUT, "bbamp_network.gds"))

    # side by side for the picture only; the joins between the two cells' spines are not drawn
    parent = layout.create_cell("bbamp")
    place(parent, amplifier.cell, 0, 0)
    place(parent, around.cell, amplifier.cell.bbox().right / 1000 - around.cell.bbox().left / 1000, 0)
    parent.write(os.path.join(OUT, "bbamp.gds"))
