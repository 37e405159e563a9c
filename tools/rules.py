import argparse
import sys
from pathlib import Path

import klayout.db as klayout
import numpy

# LAYERS
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

# RULES
# (name, layers, line wider than, run above, least space), all in um
LATCHUP_UM = 20.0
WIDE_RULES = [("M1.wide", ["Metal1"], 0.3, 1.0, 0.22)]
WIDE_RULES += [(f"M{level}.wide", [f"Metal{level}"], 0.39, 1.0, 0.24) for level in range(2, 6)]
WIDE_RULES += [(f"M{level}.wide10", [f"Metal{level}"], 10.0, 10.0, 0.6) for level in range(2, 6)]
WIDE_RULES += [("TM2.wide", ["TopMetal2"], 5.0, 50.0, 5.0)]
SAMPLE_UM = 0.1


class LayoutError(RuntimeError):
    pass


def read_top(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = klayout.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return klayout.Region()
    return klayout.Region(top.begin_shapes_rec(index)).merged()


def boxes(shapes, dbu):
    # Manhattan pieces as rows of (x0, y0, x1, y1) in um
    rows = []
    for polygon in shapes.decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        if polygon.area() != box.area():
            raise LayoutError("a non-Manhattan shape, which the latch-up check does not sample")
        rows.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return numpy.array(rows).reshape(-1, 4)


def latchup_um(layout, top):
    """Farthest distance from any part of N+ Activ outside NWell to a substrate tie (P+ Activ outside NWell)."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return float("inf")

    # sample every N+ piece on a grid that holds its corners, against every tie piece
    tie_boxes = boxes(ties, layout.dbu)
    worst = 0.0
    for x0, y0, x1, y1 in boxes(nplus, layout.dbu):
        xs = numpy.linspace(x0, x1, max(2, int(numpy.ceil((x1 - x0) / SAMPLE_UM)) + 1))
        ys = numpy.linspace(y0, y1, max(2, int(numpy.ceil((y1 - y0) / SAMPLE_UM)) + 1))
        px, py = (grid.reshape(-1, 1) for grid in numpy.meshgrid(xs, ys))
        dx = numpy.maximum(numpy.maximum(tie_boxes[:, 0] - px, px - tie_boxes[:, 2]), 0)
        dy = numpy.maximum(numpy.maximum(tie_boxes[:, 1] - py, py - tie_boxes[:, 3]), 0)
        nearest = numpy.sqrt(dx * dx + dy * dy).min(axis=1)
        worst = max(worst, float(nearest.max()))
    return worst


def wide_spaces(layout, top, layers, width_um, run_um, space_um):
    """Spaces under space_um beside lines wider than width_um over a run above run_um, in um."""
    dbu = layout.dbu
    metal = klayout.Region()
    for name in layers:
        metal += region(layout, top, METALS[name])
    metal.merge()

    half = round(width_um / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    # Unshielded, because the wide part lies inside the metal that it is checked against.
    pairs = wide.separation_check(metal, round(space_um / dbu), False, klayout.Region.Projection, None,
                                  round(run_um / dbu) + 1, None, False, klayout.Region.NoOppositeFilter,
                                  klayout.Region.NoRectFilter, False, klayout.Region.IgnoreProperties,
                                  klayout.Region.NeverIncludeZeroDistance)
    return sorted(pair.distance() * dbu for pair in pairs.each())


def check(path):
    layout, top = read_top(path)
    figures = {"lu_b_um": latchup_um(layout, top)}
    failures = []
    if figures["lu_b_um"] > LATCHUP_UM:
        failures.append(f"LU.b: N+ lies {figures['lu_b_um']:.2f} um from a substrate tie (at most {LATCHUP_UM:g})")

    for name, layers, width_um, run_um, space_um in WIDE_RULES:
        spaces = wide_spaces(layout, top, layers, width_um, run_um, space_um)
        figures[f"{name}_count"] = len(spaces)
        if spaces:
            figures[f"{name}_least_um"] = spaces[0]
            failures.append(f"{name}: {len(spaces)} spaces under {space_um:g} um, least {spaces[0]:.3f} um")
    return figures, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on drawn blocks")
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args(argv)

    failed = False
    for path in arguments.gds:
        try:
            figures, failures = check(path)
        except LayoutError as error:
            print(f"{path}: FAIL {error}")
            failed = True
            continue
        for name, value in figures.items():
            print(f"{Path(path).stem}.{name} = {value:.4g}")
        for failure in failures:
            print(f"{path}: FAIL {failure}")
        failed |= bool(failures)
        if not failures:
            print(f"{path}: PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
