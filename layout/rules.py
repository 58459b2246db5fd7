# Latch-up and wide-metal spacing check
import argparse
import sys

import gdstk

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}
REQUIRED = {"Activ": ACTIV, "Metal1": METALS["Metal1"]}

# (rule, layer, width above, run above, space)
SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
] + [
    (f"M{n}.{rule}", f"Metal{n}", width, run, space)
    for n in range(2, 6)
    for rule, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))
] + [
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

TIE_REACH = 20.0
EPSILON = 0.001


def merged(polygons):
    return gdstk.boolean(polygons, [], "or") if polygons else []


def overlaps(box, other):
    (ax0, ay0), (ax1, ay1) = box
    (bx0, by0), (bx1, by1) = other
    return ax0 <= bx1 and bx0 <= ax1 and ay0 <= by1 and by0 <= ay1


def latch_up(shapes):
    """Find N+ diffusion outside a well that lies more than 20 um from a substrate tie (LU.b)."""
    activ, psd, nwell = shapes[ACTIV], shapes.get(PSD, []), shapes.get(NWELL, [])
    outside = gdstk.boolean(activ, psd + nwell, "not")
    ties = gdstk.boolean(gdstk.boolean(activ, psd, "and"), nwell, "not")
    print(f"LU.b: {len(outside)} N+ areas outside a well, {len(ties)} substrate ties")
    if not outside:
        return []
    if not ties:
        return [("LU.b", polygon.bounding_box(), "no substrate tie in the cell") for polygon in outside]
    reach = gdstk.offset(ties, TIE_REACH, join="round", tolerance=0.005)
    far = gdstk.boolean(outside, reach, "not")
    return [("LU.b", polygon.bounding_box(), f"N+ more than {TIE_REACH:g} um from a substrate tie")
            for polygon in far if polygon.area() > EPSILON ** 2]


def wide_spacing(rule, name, polygons, width, run, space):
    """Find metal closer than space beside a line wider than width, over a facing run above run."""
    lines = merged(polygons)
    half = width / 2 + EPSILON / 2
    wide = gdstk.offset(gdstk.offset(lines, -half, join="miter"), half, join="miter")
    found = []
    for part in wide:
        halo = gdstk.offset(part, space - EPSILON, join="miter")
        reach = halo[0].bounding_box() if halo else part.bounding_box()
        neighbours = [line for line in lines
                      if overlaps(line.bounding_box(), reach) and not gdstk.boolean(line, part, "and")]
        if not neighbours:
            continue
        for piece in gdstk.boolean(halo, neighbours, "and"):
            (x0, y0), (x1, y1) = piece.bounding_box()
            length = max(x1 - x0, y1 - y0)
            if length > run + EPSILON:
                found.append((rule, piece.bounding_box(),
                              f"{name} closer than {space:g} um beside a line wider than {width:g} um, "
                              f"run {length:.2f} um"))
    return found


def load(path, cell_name):
    try:
        library = gdstk.read_gds(path)
    except (OSError, RuntimeError) as error:
        sys.exit(f"cannot read {path}: {error}")
    cells = {cell.name: cell for cell in library.cells}
    if cell_name:
        if cell_name not in cells:
            sys.exit(f"{path} has no cell {cell_name}")
        top = cells[cell_name]
    else:
        tops = library.top_level()
        if len(tops) != 1:
            sys.exit(f"{path} has {len(tops)} top cells, name one with --cell")
        top = tops[0]
    shapes = {}
    for polygon in top.get_polygons(include_paths=True):
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    return top.name, shapes


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args()

    name, shapes = load(args.gds, args.cell)
    print(f"checking {name} in {args.gds}")
    for layer, key in REQUIRED.items():
        if not shapes.get(key):
            sys.exit(f"FAIL: layer {layer} {key[0]}/{key[1]} is missing, so the rules cannot be judged")

    # Check latch-up, then each spacing rule
    violations = latch_up(shapes)
    for rule, layer, width, run, space in SPACING:
        polygons = shapes.get(METALS[layer], [])
        if not polygons:
            print(f"{rule}: {layer} not drawn")
            continue
        found = wide_spacing(rule, layer, polygons, width, run, space)
        print(f"{rule}: {len(polygons)} {layer} shapes, {len(found)} violations")
        violations += found

    for rule, ((x0, y0), (x1, y1)), text in violations:
        print(f"  {rule} at ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}): {text}")
    if violations:
        print(f"FAIL: {len(violations)} violations")
        return 1
    print("PASS: no violations")
    return 0


if __name__ == "__main__":
    sys.exit(main())
