#!/usr/bin/env python3
"""Substrate-tie distance and wide-metal spacing of a layout"""

import argparse
import math
import os
import re
import sys

import klayout.db as db

# Wide-line spacing: (layers, wider than, run above, space required), in um
WIDE_RULES = [
    (["Metal1"], 0.3, 1.0, 0.22),
    (["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    (["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    (["TopMetal2"], 5.0, 50.0, 5.0),
]

TIE_REACH = 20.0
NEEDED = ["Activ", "pSD", "NWell", "Cont", "Metal1", "Metal2", "Metal3", "Metal4",
          "Metal5", "TopMetal2"]


class Unreadable(Exception):
    pass


def kit_layers(path):
    """Read drawing layer numbers by name from the kit's KLayout layer properties."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise Unreadable(f"cannot read the kit's layer map {path}: {error.strerror}")
    layers = {}
    for name, layer, datatype in re.findall(
            r"<name>([A-Za-z0-9]+)\.drawing</name>\s*<source>(\d+)/(\d+)", text):
        layers[name] = (int(layer), int(datatype))
    missing = [name for name in NEEDED if name not in layers]
    if missing:
        raise Unreadable(f"the kit's layer map {path} lacks {', '.join(missing)}")
    return layers


def read_layout(path, cell_name):
    if not os.path.isfile(path):
        raise Unreadable(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(f"cannot read {path}: {error}")
    if cell_name:
        if not layout.has_cell(cell_name):
            raise Unreadable(f"{path} has no cell {cell_name}")
        return layout, layout.cell(cell_name)
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise Unreadable(f"{path} has {len(tops)} top cells; name one with --cell")
    return layout, layout.cell(tops[0])


def region(layout, top, layers, name):
    layer, datatype = layers[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    found = db.Region(top.begin_shapes_rec(index))
    found.merge()
    return found


def disk(radius, dbu, sides=256):
    """A polygon inside a circle, so that distances come out slightly long, never short."""
    points = [db.Point(round(radius / dbu * math.cos(2 * math.pi * k / sides)),
                       round(radius / dbu * math.sin(2 * math.pi * k / sides)))
              for k in range(sides)]
    return db.Polygon(points)


def farthest_from_ties(nplus, ties, dbu, span):
    """Largest distance from any point of the N+ area to a tie, by bisection on the radius."""
    low, high = 0.0, span
    if (nplus - ties).is_empty():
        return 0.0, None
    while high - low > dbu:
        radius = (low + high) / 2.0
        if (nplus - ties.minkowski_sum(disk(radius, dbu))).is_empty():
            high = radius
        else:
            low = radius
    left = nplus - ties.minkowski_sum(disk(low, dbu))
    return high, next(left.each()).bbox().center()


def check_ties(layout, top, layers):
    dbu = layout.dbu
    activ = region(layout, top, layers, "Activ")
    psd = region(layout, top, layers, "pSD")
    nwell = region(layout, top, layers, "NWell")
    cont = region(layout, top, layers, "Cont")
    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    if nplus.is_empty():
        print("LU.b: no N+ area outside a well")
        return 0.0, True
    if ties.is_empty():
        print("LU.b: N+ areas outside a well but no contacted substrate tie")
        return math.inf, False
    box = (nplus + ties).bbox()
    span = math.hypot(box.width(), box.height()) * dbu
    distance, where = farthest_from_ties(nplus, ties, dbu, span)
    holds = distance <= TIE_REACH
    place = "" if where is None else f", at ({where.x * dbu:.3f}, {where.y * dbu:.3f})"
    verdict = "holds" if holds else "broken"
    print(f"LU.b: farthest N+ point lies {distance:.3f} um from a substrate tie{place}; "
          f"limit {TIE_REACH:g} um, {verdict}")
    return distance, holds


def smallest_space(metal, width, run, search, dbu):
    """Smallest space beside parts wider than width, over parallel runs above run."""
    half = round(width / dbu / 2.0)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None, None
    pairs = metal.separation_check(wide, round(search / dbu), False, db.Region.Euclidian,
                                   None, round(run / dbu) + 1, None)
    best = None
    for pair in pairs.each():
        space = pair.distance() * dbu
        if best is None or space < best[0]:
            best = (space, pair.bbox().center())
    if best is None:
        return None, None
    return best


def check_spacing(layout, top, layers):
    dbu = layout.dbu
    margin = None
    spare = None
    holds = True
    for names, width, run, required in WIDE_RULES:
        search = max(2.0, 2.0 * required)
        for name in names:
            metal = region(layout, top, layers, name)
            space, where = smallest_space(metal, width, run, search, dbu)
            case = f"{name} wider than {width:g} um over a run above {run:g} um"
            if space is None:
                print(f"{case}: no neighbour within {search:g} um, {required:g} um required")
                spare = search - required if spare is None else min(spare, search - required)
                continue
            verdict = "holds" if space >= required - dbu / 2.0 else "broken"
            holds = holds and verdict == "holds"
            print(f"{case}: smallest space {space:.3f} um at ({where.x * dbu:.3f}, "
                  f"{where.y * dbu:.3f}), {required:g} um required, {verdict}")
            key = f"{name.lower()}_wider_{width:g}".replace(".", "p")
            print(f"{key}_space_um = {space:.3f}")
            margin = space - required if margin is None else min(margin, space - required)
    if margin is None:
        margin = spare
        print(f"No wide line has a neighbour within the search distance; the margin is at least {margin:.3f} um")
    return margin, holds


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    parser.add_argument("--layers", help="kit layer properties (default: the kit's sg13g2.lyp)")
    args = parser.parse_args()

    try:
        lyp = args.layers
        if lyp is None:
            if "PDK_ROOT" not in os.environ:
                raise Unreadable("PDK_ROOT is not set, so the kit's layer map cannot be found")
            lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                               "tech", "sg13g2.lyp")
        layers = kit_layers(lyp)
        layout, top = read_layout(args.gds, args.cell)
    except Unreadable as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    print(f"layout_rules: checking {top.name} in {args.gds}")
    distance, ties_hold = check_ties(layout, top, layers)
    if math.isfinite(distance):
        print(f"lu_b_max_um = {distance:.3f}")
    margin, spacing_holds = check_spacing(layout, top, layers)
    print(f"wide_space_margin_um = {margin:.3f}")
    broken = [name for name, held in (("LU.b", ties_hold), ("wide-metal spacing", spacing_holds))
              if not held]
    if broken:
        print(f"layout_rules: broken: {', '.join(broken)}")
        return 1
    print("layout_rules: both rules hold")
    return 0


if __name__ == "__main__":
    sys.exit(main())
