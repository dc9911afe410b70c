import argparse
import math
import sys

import klayout.db as db

# SG13G2 LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

TIE_DISTANCE_UM = 20.0
TIE_RESOLUTION_UM = 0.01

# WIDE-LINE SPACING: layer, GDS layer, wider than, run above, space (um)
WIDE_LINES = [
    ("Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("Metal3", (30, 0), 10.0, 10.0, 0.6),
    ("Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("Metal4", (50, 0), 10.0, 10.0, 0.6),
    ("Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("Metal5", (67, 0), 10.0, 10.0, 0.6),
    ("TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]


class LayoutError(RuntimeError):
    pass


def load(path, cell_name=None):
    """The layout and its top cell; an unreadable file or a missing top cell is an error."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise LayoutError(f"cannot read {path}: {failure}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path} has no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def disc(radius, points=64):
    """A polygon inscribed in a circle, so a point it covers is truly within the radius."""
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * n / points)),
                 round(radius * math.sin(2 * math.pi * n / points)))
        for n in range(points)
    ])


def tie_distance(layout, cell):
    """LU.b: N+ areas with a part beyond 20 um of a substrate tie, and the largest distance in um."""
    dbu = layout.dbu
    wells = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    nplus = (activ - psd - shapes(layout, cell, NSD_BLOCK) - wells).merged()
    ties = ((activ & psd) - wells).merged()
    if nplus.is_empty():
        return 0, 0.0
    if ties.is_empty():
        return nplus.count(), math.inf

    def beyond(distance_um):
        return nplus - ties.minkowski_sum(disc(distance_um / dbu)).merged()

    violations = nplus.interacting(beyond(TIE_DISTANCE_UM)).count()

    # Bisect on the covering distance, from a bound that covers everything
    box = (nplus + ties).bbox()
    low, high = 0.0, math.hypot(box.width(), box.height()) * dbu + 1.0
    while high - low > TIE_RESOLUTION_UM:
        middle = 0.5 * (low + high)
        if beyond(middle).is_empty():
            high = middle
        else:
            low = middle
    return violations, high


def wide_line_spacing(layout, cell):
    """Spaces beside wide lines over a long run: violations, smallest space in um, failing rules."""
    dbu = layout.dbu
    violations = 0
    smallest = math.inf
    failing = []
    for name, layer, width, run, space in WIDE_LINES:
        metal = shapes(layout, cell, layer).merged()
        half = round(width / dbu) // 2
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # Shielding is off, because the wide part lies inside its own metal and would shield itself.
        # Spaces up to twice the rule are measured, so the figure also shows the margin of a pass.
        pairs = wide.separation_check(
            metal, round(2 * space / dbu), False, db.Metrics.Projection, None,
            round(run / dbu) + 1, None, False,
        )
        distances = [pair.distance() * dbu for pair in pairs.each()]
        if distances:
            smallest = min(smallest, min(distances))

        # Each close space is seen from both of its sides, so the markers are merged and counted
        close = pairs.with_distance(0, round(space / dbu), False)
        count = close.polygons(1).merged().count()
        if count:
            violations += count
            failing.append(f"{name} wider than {width:g} um: {count} space(s) under {space:g} um "
                           f"over a run above {run:g} um, smallest {min(distances):.3f} um")
    return violations, smallest, failing


def main():
    parser = argparse.ArgumentParser(prog="layout/rules.py")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check, if not the only top cell")
    options = parser.parse_args()
    try:
        layout, cell = load(options.gds, options.cell)
    except LayoutError as failure:
        print(f"rules: {failure}", file=sys.stderr)
        return 2

    tie_violations, distance = tie_distance(layout, cell)
    space_violations, space, failing = wide_line_spacing(layout, cell)
    print(f"lu_b_violations = {tie_violations}")
    print(f"lu_b_tie_distance_max_um = {distance:.3f}")
    print(f"wide_space_violations = {space_violations}")
    print(f"wide_space_min_um = {space:.3f}")
    for line in failing:
        print(f"rules: {line}", file=sys.stderr)
    if tie_violations:
        print(f"rules: {tie_violations} N+ area(s) reach beyond {TIE_DISTANCE_UM:g} um of a substrate tie",
              file=sys.stderr)
    return 1 if tie_violations or space_violations else 0


if __name__ == "__main__":
    sys.exit(main())
