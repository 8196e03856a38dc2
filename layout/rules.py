#!/usr/bin/env python3
"""Measure LU.b and the wide-metal space rules of IHP SG13G2 on a layout."""

import argparse
import math
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    print("rules.py: error: the klayout Python module is missing, run this script with $PYTHON_EXE", file=sys.stderr)
    sys.exit(2)

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# layer, line wider than, run above, space (um)
WIDE_RULES = [("Metal1", 0.3, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_RULES += [(f"Metal{number}", 0.39, 1.0, 0.24), (f"Metal{number}", 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TopMetal2", 5.0, 50.0, 5.0))

SEARCH = 1.0

TIE_REACH = 20.0

# The disk is inscribed in the circle, so a distance can read high by at most 1.5 nm at 20 um.
DISK_SIDES = 256


class MeasureError(Exception):
    pass


def load(path, cell_name):
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"{path}: not a readable layout ({str(error).splitlines()[0]})")

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise MeasureError(f"{path}: no cell named {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MeasureError(f"{path}: {len(tops)} top cells, name one with --cell")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def place(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def boxes(region):
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.bottom, box.left))


def point(box, dbu):
    center = box.center()
    return f"({center.x * dbu:.3f}, {center.y * dbu:.3f}) um"


# LU.b

def reach(pieces, distance):
    """Area within a distance (dbu) of convex pieces."""
    if distance <= 0:
        return pieces
    disk = db.Polygon([
        db.Point(round(distance * math.cos(2 * math.pi * k / DISK_SIDES)),
                 round(distance * math.sin(2 * math.pi * k / DISK_SIDES)))
        for k in range(DISK_SIDES)
    ])
    return db.Region([piece.minkowski_sum(disk, False) for piece in pieces.each()])


def farthest(nplus, ties):
    """Largest distance (dbu) from any point of nplus to ties, and a box where it is found."""
    low, high = 0, 1000
    last = nplus
    while True:
        rest = last - reach(ties.interacting(last.sized(high)), high)
        if rest.is_empty():
            break
        low, last = high, rest
        high *= 2

    # Only the parts left uncovered at the lower bound, and the ties that can reach them, take part.
    while high - low > 1:
        middle = (low + high) // 2
        rest = last - reach(ties.interacting(last.sized(high)), middle)
        if rest.is_empty():
            high = middle
        else:
            low, last = middle, rest
    return high, next(last.each()).bbox()


def check_latchup(layout, cell):
    dbu = layout.dbu
    outside = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    nplus = (activ - psd - shapes(layout, cell, NSD_BLOCK) - outside).merged()
    ties = ((activ & psd) - outside).merged()
    if nplus.is_empty():
        return None, "no N+ active outside an n-well, so there is nothing to measure", []

    limit = round(TIE_REACH / dbu)
    if ties.is_empty():
        violations = [f"N+ with no substrate tie, {place(box, dbu)}" for box in boxes(nplus)]
        return False, f"no substrate tie, limit {TIE_REACH:g} um", violations

    # The sum of a convex piece and the disk is quick, where the kit's tie rings with holes are not.
    pieces = ties.decompose_convex_to_region()
    pieces.merged_semantics = False
    distance, where = farthest(nplus, pieces)
    beyond = nplus - reach(pieces, limit)
    violations = [f"N+ beyond {TIE_REACH:g} um of a tie, {place(box, dbu)}" for box in boxes(beyond)]
    figure = (f"largest distance from N+ to a substrate tie {distance * dbu:.3f} um at {point(where, dbu)}, "
              f"limit {TIE_REACH:g} um")
    return not violations, figure, violations


# wide-metal space

def check_wide_space(layout, cell):
    dbu = layout.dbu
    metals = {name: shapes(layout, cell, layer) for name, layer in METALS.items()}
    if all(region.is_empty() for region in metals.values()):
        return None, "no metal on Metal1 to Metal5 or TopMetal2, so there is nothing to measure", []

    found_wide = False
    worst = None
    found = []
    for name, width, run, space in WIDE_RULES:
        metal = metals[name]
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        found_wide = True

        # Spaces up to 1 um above the limit are measured so that a passing layout still gives a figure.
        # Checking all metal against the wide part misses a wide neighbour, whose own edge shields the
        # pair, and a notch, so the wide part is checked against itself and against the rest of the metal.
        window = round((space + SEARCH) / dbu)
        options = {"metrics": db.Metrics.Projection, "min_projection": round(run / dbu) + 1}
        pairs = wide.space_check(window, **options) + (metal - wide).separation_check(wide, window, **options)
        seen = set()
        for pair in pairs.each():
            measured = pair.distance() * dbu
            margin = measured - space
            if worst is None or margin < worst[0]:
                worst = (margin, measured, name, width, run, space)
            box = pair.bbox()
            if pair.distance() < round(space / dbu) and str(box) not in seen:
                seen.add(str(box))
                found.append((name, box.bottom, box.left,
                              f"{name} space {measured:.3f} um beside a line wider than {width:g} um, "
                              f"limit {space:g} um, {place(box, dbu)}"))

    violations = [message for *_, message in sorted(found)]
    if not found_wide:
        return True, "no line wider than its threshold on Metal1 to Metal5 or TopMetal2", []
    if worst is None:
        return True, f"no metal within {SEARCH:g} um above the limit beside a wide line", []
    _, measured, name, width, run, space = worst
    figure = (f"smallest space {measured:.3f} um on {name} beside a line wider than {width:g} um "
              f"over a run above {run:g} um, limit {space:g} um")
    return not violations, figure, violations


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal space rules on a layout.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    arguments = parser.parse_args()

    try:
        layout, cell = load(arguments.gds, arguments.cell)
    except MeasureError as error:
        print(f"rules.py: error: {error}", file=sys.stderr)
        return 2

    status = 0
    for rule, check in (("LU.b", check_latchup), ("wide metal space", check_wide_space)):
        held, figure, violations = check(layout, cell)
        if held is None:
            print(f"{rule}: error, {figure}")
            status = 2
            continue
        verdict = "pass" if held else f"fail, {len(violations)} violation" + ("s" if len(violations) > 1 else "")
        print(f"{rule}: {figure}: {verdict}")
        for violation in violations:
            print(f"  {violation}")
        if not held and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
