import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import box, layout, pcell, pin, place, via12, via23
from envdet import PITCH, boundary, stack, strip, unit

OUT = os.environ.get("LAYOUT_DIR", "build/layout")

HEIGHT = 16.0
RAIL = (5.6, 6.0)


def inject():
    cell = layout.create_cell("inject")

    # rinj strips along the north edge, continuing ro's pitch across the abutment; a dummy below
    top = HEIGHT - 1.5
    units = [strip(cell, top - k * PITCH) for k in range(4)]
    spare = strip(cell, top - 4 * PITCH)

    # series joints, alternating ends
    for upper, lower, end in ((0, 1, 1), (1, 2, 0), (2, 3, 1)):
        a, b = units[upper][end], units[lower][end]
        box(cell, "m1", b[0], b[1], b[2], a[3])

    # dummy tied to vss at both ends
    west, east = spare
    box(cell, "m1", west[0], RAIL[0], east[2], RAIL[1])
    for pad in spare:
        box(cell, "m1", pad[0], RAIL[0], pad[2], pad[3])

    # tin at the first unit's west pad
    tin = units[0][0]
    x, y = (tin[0] + tin[2]) / 2, (tin[1] + tin[3]) / 2
    stack(cell, x, y, 1, 3)
    box(cell, "m3", x - 0.2, y - 0.6, x + 0.2, y + 0.6)
    pin(cell, "tin", x, y)

    # switch under the tap end, its drain reached over the dummy on metal2
    _, source_y, drain_y, gate_y = unit(cell, "nmos", 2, 0.5, 3.0, 4.0)
    tap = units[3][0]
    x, y = (tap[0] + tap[2]) / 2, (tap[1] + tap[3]) / 2
    stack(cell, x, y, 1, 2)
    box(cell, "m2", x - 0.13, drain_y - 0.125, x + 0.13, y)
    box(cell, "m2", x - 0.13, drain_y - 0.125, 3.2, drain_y + 0.125)

    place(cell, pcell("ptap1", w=1e-6, l=1e-6), 5.2, 2.0)
    box(cell, "m1", 5.28, 2.08, 6.12, RAIL[1])

    # ports
    via12(cell, 3.3, source_y)
    via23(cell, 3.3, source_y)
    box(cell, "m3", 3.1, source_y - 1.2, 3.5, source_y + 0.3)
    pin(cell, "venv", 3.3, source_y - 0.7)
    via12(cell, 3.9, gate_y)
    via23(cell, 3.9, gate_y)
    box(cell, "m3", 3.7, gate_y - 0.3, 4.1, gate_y + 0.9)
    pin(cell, "test_en", 3.9, gate_y + 0.4)
    stack(cell, 8.0, 5.8, 1, 3)
    box(cell, "m3", 7.8, 5.3, 8.2, 6.5)
    pin(cell, "vss", 8.0, 5.9)

    # vdd is a port of the schematic with nothing on it
    box(cell, "m3", 10.8, 5.3, 11.2, 6.5)
    pin(cell, "vdd", 11.0, 5.9)

    boundary(cell, HEIGHT)
    return cell


if __name__ == "__main__":
    os.makedirs(OUT, exist_ok=True)
    inject().write(os.path.join(OUT, "inject.gds"))
