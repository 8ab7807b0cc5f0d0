"""BERGA kit rule figures"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

# GDS layers of the kit's layer map
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

LU_B_MAX = 20.0

# Wide-line spacing rules: (layers, width above, run above, space), all in um
WIDE_RULES = [
    (["metal1"], 0.3, 1.0, 0.22),
    (["metal2", "metal3", "metal4", "metal5"], 0.39, 1.0, 0.24),
    (["metal1", "metal2", "metal3", "metal4", "metal5"], 10.0, 10.0, 0.6),
    (["topmetal2"], 5.0, 50.0, 5.0),
]

# Neighbours farther than the space plus this are not looked at, and a margin is at least this.
WINDOW = 2.0

SAMPLE_STEP = 0.1


class RuleError(ValueError):
    """A layout that can't be measured."""


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable GDS file ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells where one is expected")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def boxes(reg):
    """Corners of the boxes that make up a Manhattan region, in um, as an (n, 4) array."""
    result = []
    for polygon in reg.decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        result.append((box.left, box.bottom, box.right, box.top))
    return np.array(result, float).reshape(-1, 4)


def sample_points(rects, step):
    points = []
    for left, bottom, right, top in rects:
        xs = np.unique(np.append(np.arange(left, right, step), right))
        ys = np.unique(np.append(np.arange(bottom, top, step), top))
        grid_x, grid_y = np.meshgrid(xs, ys)
        points.append(np.column_stack([grid_x.ravel(), grid_y.ravel()]))
    return np.vstack(points)


def farthest_from(points, rects, chunk=4096):
    """The largest distance from any point to its nearest box."""
    worst = 0.0
    for start in range(0, len(points), chunk):
        x = points[start:start + chunk, 0:1]
        y = points[start:start + chunk, 1:2]
        dx = np.maximum(np.maximum(rects[:, 0] - x, x - rects[:, 2]), 0.0)
        dy = np.maximum(np.maximum(rects[:, 1] - y, y - rects[:, 3]), 0.0)
        nearest = np.hypot(dx, dy).min(axis=1)
        worst = max(worst, float(nearest.max()))
    return worst


def latchup_distance(layout, top, step=SAMPLE_STEP):
    """LU.b: the largest distance from N+ Activ in the PWell to a pSD tie, in um."""
    scale = layout.dbu
    activ = region(layout, top, ACTIV)
    if activ.is_empty():
        raise RuleError("the layout has no Activ")
    pwell = db.Region(top.bbox().enlarged(1, 1)) - region(layout, top, NWELL) - region(layout, top, PWELL_BLOCK)
    nplus = (activ - region(layout, top, PSD) - region(layout, top, NSD_BLOCK)) & pwell
    ties = activ & region(layout, top, PSD) & pwell
    if nplus.is_empty():
        raise RuleError("the layout has no N+ Activ outside an NWell")
    if ties.is_empty():
        return math.inf
    points = sample_points(boxes(nplus) * scale, step)
    return farthest_from(points, boxes(ties) * scale)


def wide_parts(metal, width, dbu):
    """Parts of a merged region that are wider than width."""
    half = int(round(width / 2 / dbu)) + 1
    return metal.sized(-half).sized(half) & metal


def spacing_margin(layout, top, layer, width, run, space):
    """Smallest space beside a line wider than width over a run above run, less the rule's space.

    Returns None where the layer has no such line, and WINDOW where no neighbour lies within reach.
    """
    dbu = layout.dbu
    metal = region(layout, top, layer)
    wide = wide_parts(metal, width, dbu)
    if wide.is_empty():
        return None
    reach = int(round((space + WINDOW) / dbu))
    distances = []

    # Measure each wide part against the other shapes near it, since a part and its own
    # shape overlap and give no separation
    for polygon in metal.each():
        own = db.Region(polygon)
        part = wide & own
        if part.is_empty():
            continue
        near = (metal - own) & db.Region(polygon.bbox().enlarged(reach, reach))
        pairs = part.separation_check(near, reach, False, db.Metrics.Projection, None, int(round(run / dbu)))
        distances.extend(pair.distance() * dbu for pair in pairs.each())
    if not distances:
        return WINDOW
    return min(distances) - space


def measure(path):
    layout, top = read_layout(path)
    figures = {"lu_b_um": latchup_distance(layout, top)}
    margins = []
    for names, width, run, space in WIDE_RULES:
        for name in names:
            margin = spacing_margin(layout, top, METALS[name], width, run, space)
            if margin is not None:
                figures[f"wide_margin_um.{name}.{space:g}"] = margin
                margins.append(margin)
    figures["wide_margin_um"] = min(margins) if margins else WINDOW
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="layout to measure")
    arguments = parser.parse_args(argv)
    print(f"rules: measuring {arguments.gds}")
    try:
        figures = measure(arguments.gds)
    except RuleError as error:
        print(f"Error: rules: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    # Judge both rules
    failed = []
    if not figures["lu_b_um"] <= LU_B_MAX:
        failed.append(f"LU.b: N+ Activ lies {figures['lu_b_um']:.4g} um from a tie, above {LU_B_MAX:g} um")
    if figures["wide_margin_um"] < 0:
        failed.append(f"wide-metal spacing: {-figures['wide_margin_um']:.4g} um short of the rule")
    for message in failed:
        print(f"Error: rules: {message}")
    print("rules: " + ("FAIL" if failed else "pass"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
