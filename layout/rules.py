"""Two of the kit's layout rules, measured on a drawn cell as the kit's rule text states them.

signoff's drc runs the kit's KLayout deck, and it passed cells that broke both of these
(the cells of commit 493abf1). This check stands in for them (make rules):

- M1.f to M5.f: the space beside a metal line wider than 10 um, over a parallel run of more
  than 10 um, is at least 0.6 um. A slot or notch inside one polygon counts as a space.
- LU.b: every part of N+ active outside nwell lies within 20 um of a substrate tie, which is
  p+ active outside nwell with a contact on it.

Usage: rules.py GDS CELL [GDS CELL ...]. One line a rule and cell, with the centre of each
marker; exit 1 on any marker, 2 on an input that cannot be read or a cell with nothing drawn.
"""

import sys

import klayout.db as db

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0)}

WIDE = 10.0     # Mn.f: a line wider than this
RUN = 10.0      # Mn.f: over a parallel run longer than this
SPACE = 0.6     # Mn.f: needs this space
REACH = 20.0    # LU.b: furthest that N+ active may lie from a substrate tie


class Unreadable(Exception):
    pass


def dbu(value):
    return int(round(value * 1000))


def load(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(f"{path}: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise Unreadable(f"{path}: no cell {name}")
    if layout.dbu != 0.001:
        raise Unreadable(f"{path}: database unit {layout.dbu} um, not 0.001")
    return layout, cell


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def wide_space(metal):
    """Edge pairs of metal closer than SPACE over a run of more than RUN, one of whose edges
    bounds a part of the metal wider than WIDE."""
    wide = metal.sized(-dbu(WIDE / 2)).sized(dbu(WIDE / 2))
    pairs = metal.space_check(dbu(SPACE), False, db.Metrics.Projection, None, dbu(RUN) + 1, None)
    return [pair.bbox() for pair in pairs.each()
            if not wide.interacting(db.Region(pair.bbox().enlarged(1, 1))).is_empty()]


def far_from_tie(activ, psd, nwell, cont):
    """Parts of N+ active outside nwell further than REACH from every substrate tie."""
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    # mode 1 cuts the corners, so the reach is an octagon around each tie, close to a circle
    return [polygon.bbox() for polygon in (nplus - ties.sized(dbu(REACH), 1)).each()]


def markers(layout, cell):
    """{rule: [marker boxes]} for one cell."""
    activ = region(layout, cell, ACTIV)
    metals = {name: region(layout, cell, pair) for name, pair in METALS.items()}
    if activ.is_empty() and metals["M1"].is_empty():
        raise Unreadable(f"cell {cell.name} has no active and no metal1")
    found = {f"{name}.f": wide_space(metal) for name, metal in metals.items()}
    found["LU.b"] = far_from_tie(activ, region(layout, cell, PSD), region(layout, cell, NWELL),
                                 region(layout, cell, CONT))
    return found


def centre(box):
    return f"({box.center().x / 1000:.2f}, {box.center().y / 1000:.2f})"


def main(args):
    if not args or len(args) % 2:
        print("usage: rules.py GDS CELL [GDS CELL ...]", file=sys.stderr)
        return 2
    failed = False
    for path, name in zip(args[0::2], args[1::2]):
        try:
            found = markers(*load(path, name))
        except Unreadable as error:
            print(f"rules: {error}", file=sys.stderr)
            return 2
        for rule, boxes in found.items():
            places = " at " + ", ".join(centre(box) for box in sorted(boxes, key=lambda b: (b.left, b.bottom)))
            print(f"rules {name} {rule}: {len(boxes)} marker{'s' * (len(boxes) != 1)}{places if boxes else ''}")
            failed = failed or bool(boxes)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
