# ----------------------------------------------------------------------------
# kit_rules.py  latch-up tie reach and wide-line spacing
# ----------------------------------------------------------------------------
import argparse
import math
import pathlib
import sys

import klayout.db as db


# ----------------------------------------------------------------------------
# Kit layers and rules
# ----------------------------------------------------------------------------
LAYERS = {
    "Activ":       (1, 0),
    "nSD.block":   (7, 21),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "DigiSub":     (60, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Metal3":      (30, 0),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal1":   (126, 0),
    "TopMetal2":   (134, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

TIE_REACH_UM = 20.0

# rule      layer        wider than  run above  space (um)
WIDE_RULES = [
    ("M1.e",   "Metal1",     0.30,   1.0,   0.22),
    ("M1.f",   "Metal1",    10.0,   10.0,   0.60),
    ("M2.e",   "Metal2",     0.39,   1.0,   0.24),
    ("M2.f",   "Metal2",    10.0,   10.0,   0.60),
    ("M3.e",   "Metal3",     0.39,   1.0,   0.24),
    ("M3.f",   "Metal3",    10.0,   10.0,   0.60),
    ("M4.e",   "Metal4",     0.39,   1.0,   0.24),
    ("M4.f",   "Metal4",    10.0,   10.0,   0.60),
    ("M5.e",   "Metal5",     0.39,   1.0,   0.24),
    ("M5.f",   "Metal5",    10.0,   10.0,   0.60),
    ("TM2.bR", "TopMetal2",  5.0,   50.0,   5.00),
]

PLACES_LISTED = 20
CIRCLE_SIDES = 128


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------
def load(path, cell_name=None):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"no such GDS file: {path}")
    with open(path, "rb") as stream:
        if stream.read(4) != b"\x00\x06\x00\x02":
            raise CheckError(f"not a GDS file (no HEADER record): {path}")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"no cell named {cell_name} in {path}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"no top cell in {path}")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"several top cells in {path} ({names}), choose one with --cell")
    return layout, tops[0]


def shapes(layout, cell, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
def n_plus_and_ties(layout, cell):
    activ = shapes(layout, cell, "Activ")
    psd = shapes(layout, cell, "pSD")

    # Same derivation as the kit deck (pwell, nact_fet, ptap)
    extent = db.Region(cell.bbox())
    digisub = shapes(layout, cell, "DigiSub")
    pwell = extent - shapes(layout, cell, "PWell.block") - shapes(layout, cell, "NWell") - (digisub - digisub.sized(-1))
    n_activ = activ - (psd + shapes(layout, cell, "nSD.block"))
    return n_activ & pwell, (activ & psd) & pwell


def disc(radius):
    step = 2.0 * math.pi / CIRCLE_SIDES
    points = [db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
              for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def far_from_ties(n_plus, ties, reach):
    # Grow the ties by a polygon inscribed in the reach circle, with vertices on the axes.
    # It is exact beside Manhattan edges and errs by under 10 nm toward flagging at corners.
    covered = ties.minkowski_sum(disc(reach)).merged()
    return (n_plus - covered).merged()


# ----------------------------------------------------------------------------
# Space beside wide lines
# ----------------------------------------------------------------------------
def wide_space(metal, width, run, space, excluded=None):
    wide = metal if excluded is None else metal - excluded
    wide = wide.sized(-(width // 2)).sized(width // 2)

    # Check edges against edges. The kit deck checks the metal against its own
    # wide part as a second layer, and that hides two wide lines facing each other.
    pairs = wide.edges().separation_check(metal.edges(), space, False, db.Edges.Projection, None, run + 1, None)
    return pairs.polygons().merged()


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def places(rule, layer, region, dbu):
    lines = []
    boxes = sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))
    for box in boxes[:PLACES_LISTED]:
        corners = " ".join(f"{value * dbu:9.3f}" for value in (box.left, box.bottom, box.right, box.top))
        lines.append(f"{rule:<7} {layer:<10} box {corners} um")
    if len(boxes) > PLACES_LISTED:
        lines.append(f"{rule:<7} {layer:<10} and {len(boxes) - PLACES_LISTED} more")
    return lines


def check(layout, cell):
    dbu = layout.dbu

    def to_dbu(um):
        return int(round(um / dbu))

    if shapes(layout, cell, "Activ").is_empty():
        raise CheckError(f"cell {cell.name} holds no Activ")
    metals = {name: shapes(layout, cell, name) for name in METALS}
    if all(region.is_empty() for region in metals.values()):
        raise CheckError(f"cell {cell.name} holds no metal")

    figures = {}
    where = []

    n_plus, ties = n_plus_and_ties(layout, cell)
    far = far_from_ties(n_plus, ties, to_dbu(TIE_REACH_UM))
    figures["n_plus_um2"] = f"{n_plus.area() * dbu * dbu:.3f}"
    figures["ptap_count"] = ties.count()
    figures["lu_b_violations"] = far.count()
    figures["lu_b_far_um2"] = f"{far.area() * dbu * dbu:.3f}"
    where += places("LU.b", "N+Activ", far, dbu)

    excluded = {"TopMetal2": shapes(layout, cell, "IND")}
    total = 0
    for rule, layer, width, run, space in WIDE_RULES:
        found = wide_space(metals[layer], to_dbu(width), to_dbu(run), to_dbu(space), excluded.get(layer))
        total += found.count()
        where += places(rule, layer, found, dbu)
    figures["wide_space_violations"] = total
    return figures, where


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-line spacing rules of IHP SG13G2 on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.cell)
        figures, where = check(layout, cell)
    except CheckError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2

    width = max(len(name) for name in figures)
    for name, value in figures.items():
        print(f"{name:<{width}} = {value}")
    for line in where:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
