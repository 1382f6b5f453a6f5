"""Two IHP SG13G2 layout rules measured on GDS files by the project itself: LU.b and the wide-line spacing rules.

Run as: python3 -m bedsha.kit_rules [--cell NAME] FILE.gds [FILE.gds ...]
"""

import argparse
import functools
import math
import sys
from pathlib import Path

import klayout.db as db

# layer numbers of the kit's KLayout deck (drc/rule_decks/layers_def.drc)
ACTIV = (1, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)

LUB_LIMIT = 20.0
CIRCLE_POINTS = 128
WORST_RESOLUTION = 0.005

# rule, layer name, layer, a line is wide above this width, run above this length, least space (um)
WIDE_RULES = [
    ("M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.6),
    *[(f"M{n}.e", f"Metal{n}", (layer, 0), 0.39, 1.0, 0.24) for n, layer in ((2, 10), (3, 30), (4, 50), (5, 67))],
    *[(f"M{n}.f", f"Metal{n}", (layer, 0), 10.0, 10.0, 0.6) for n, layer in ((2, 10), (3, 30), (4, 50), (5, 67))],
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]


class CheckError(RuntimeError):
    """A rule can't be measured on this file."""


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} can't be read: {error}") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"{path} has no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path} has no top cell")
    if len(tops) > 1:
        raise CheckError(f"{path} has {len(tops)} top cells, so one must be named with --cell")
    return layout, tops[0]


def grown(shapes, distance, dbu):
    # every edge swept sideways and a circle on every vertex, which is much faster here than a Minkowski sum of
    # whole polygons. The circle's vertices lie on its radius, so every point it covers is within the distance.
    radius = distance / dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    pieces = db.Region()
    for edge in shapes.edges().each():
        across = db.Vector(round(-edge.dy() * radius / edge.length()), round(edge.dx() * radius / edge.length()))
        pieces.insert(db.Polygon([edge.p1 + across, edge.p2 + across, edge.p2 - across, edge.p1 - across]))
        pieces.insert(circle.moved(edge.p1.x, edge.p1.y))
    return (pieces + shapes).merged()


def farthest(nplus, ties, dbu, covered):
    """Largest distance (um) from any point of nplus to the nearest tie, to within WORST_RESOLUTION above.

    The search starts below LUB_LIMIT if everything is covered there, because large circles are slow to merge.
    """
    if ties.is_empty():
        return math.inf
    box = (nplus + ties).bbox()
    low, high = (0.0, LUB_LIMIT) if covered else (LUB_LIMIT, math.hypot(box.width(), box.height()) * dbu)
    while high - low > WORST_RESOLUTION:
        middle = (low + high) / 2
        if (nplus - grown(ties, middle, dbu)).is_empty():
            high = middle
        else:
            low = middle
    return high


def lu_b(layout, cell):
    """LU.b of the kit's deck (drc/rule_decks/feol/7_2_latchup.drc) and layout rules section 7.2.2.

    Derived layers follow section 4.2 of the layout rules. PWell is NOT(NWell OR PWell:block) OR PWell:drawing,
    nSD is NOT(pSD OR nSD:block) OR nSD:drawing, N+Activ is Activ AND nSD and a substrate tie is Activ AND pSD in PWell.
    The deck flags only an N+ area that lies wholly beyond reach of a tie. The rule's text says any portion, and
    that is what is measured here, so an N+ area only partly within 20 um fails.
    Returns the failing N+ areas, their parts out of reach and the worst distance in um.
    """
    dbu = layout.dbu
    drawn = functools.partial(region, layout, cell)
    activ = drawn(ACTIV)
    if activ.is_empty():
        raise CheckError("no Activ (1/0)")

    extent = db.Region(cell.bbox())
    pwell = (extent - drawn(NWELL) - drawn(PWELL_BLOCK) + drawn(PWELL)).merged()
    nsd = (extent - drawn(PSD) - drawn(NSD_BLOCK) + drawn(NSD)).merged()
    nplus = activ & nsd & pwell
    if nplus.is_empty():
        raise CheckError("no N+ Activ outside NWell")

    # the kit's deck takes any p+ Activ in PWell as a tie; an uncontacted one ties nothing, so it is left out here
    ties = (activ & drawn(PSD) & pwell).interacting(drawn(CONT))

    uncovered = nplus - grown(ties, LUB_LIMIT, dbu)
    return nplus.interacting(uncovered), uncovered, farthest(nplus, ties, dbu, uncovered.is_empty())


def wide_space(layout, cell):
    """M1.e and M1.f, Mn.e and Mn.f, TM2.bR of the kit's deck (drc/rule_decks/beol/5_16_metal1.drc, 5_17_metaln.drc
    and 5_25_topmetal2.drc), the space beside a wide line over a long parallel run.

    A line is wide where an opening by half the rule's width leaves something of it, so exactly at the width is not
    wide. The deck leaves TopMetal2 under IND out of the wide lines, and so does this.
    A violation is a space under the rule whose edge along the wide line faces the other shape over more than the run.
    Returns a list of (rule, layer name, space in um, centre point in um).
    """
    dbu = layout.dbu
    metals = {name: region(layout, cell, layer) for _, name, layer, *_ in WIDE_RULES}
    if all(shapes.is_empty() for shapes in metals.values()):
        raise CheckError("no Metal1 to Metal5 or TopMetal2")
    inductors = region(layout, cell, IND)

    violations = []
    for rule, name, _, width, run, space in WIDE_RULES:
        metal = metals[name]
        lines = metal - inductors if name == "TopMetal2" else metal
        half = round(width / dbu / 2)
        wide = lines.sized(-half).sized(half) & lines
        if wide.is_empty():
            continue

        wide_edges = wide.edges()
        least_run = round(run / dbu) + 1
        pairs = metal.space_check(round(space / dbu), False, db.Metrics.Euclidian, None, least_run, None)
        for pair in pairs.each():
            beside = max(sum(edge.length() for edge in (db.Edges([side]) & wide_edges).each())
                         for side in (pair.first, pair.second))
            if beside >= least_run:
                centre = pair.bbox().center()
                violations.append((rule, name, pair.distance() * dbu, (centre.x * dbu, centre.y * dbu)))
    return violations


def check(path, cell_name=None):
    """Prints the figures of one file; returns False if a rule fails or can't be measured."""
    try:
        layout, cell = load(path, cell_name)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return False
    prefix = cell_name or Path(path).stem
    dbu = layout.dbu
    passed = True

    try:
        failing, uncovered, worst = lu_b(layout, cell)
        print(f"{prefix}.lub_violations = {failing.count()}")
        print(f"{prefix}.lub_worst_um = {worst:.2f}")
        for part in uncovered.each():
            box = part.bbox()
            print(f"  {prefix}: LU.b N+ Activ farther than {LUB_LIMIT:g} um from a substrate tie within "
                  f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f})")
        passed &= failing.is_empty()
    except CheckError as error:
        print(f"error: {prefix}: LU.b can't be measured: {error}", file=sys.stderr)
        passed = False

    try:
        violations = wide_space(layout, cell)
        print(f"{prefix}.wide_space_violations = {len(violations)}")
        for rule, name, space, (x, y) in violations:
            print(f"  {prefix}: {rule} {name} space {space:.3f} um beside a wide line at ({x:.3f}, {y:.3f})")
        passed &= not violations
    except CheckError as error:
        print(f"error: {prefix}: wide-line spacing can't be measured: {error}", file=sys.stderr)
        passed = False
    return passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bedsha.kit_rules", description=__doc__.splitlines()[0])
    parser.add_argument("--cell", help="cell to measure, for a file with several top cells")
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    arguments = parser.parse_args(argv)
    results = [check(path, arguments.cell) for path in arguments.files]
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main())
