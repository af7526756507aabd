#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
TOPMETAL2 = (134, 0)

LU_B_DISTANCE = 20.0
CIRCLE_POINTS = 256

# rule, layer name, layer, width above, run above, space
SPACING = [
    ("M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.6),
]
for number, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))):
    SPACING.append((f"M{number}.e", f"Metal{number}", layer, 0.39, 1.0, 0.24))
    SPACING.append((f"M{number}.f", f"Metal{number}", layer, 10.0, 10.0, 0.6))
SPACING.append(("TM2.bR", "TopMetal2", TOPMETAL2, 5.0, 50.0, 5.0))


def stop(message):
    print(f"rules: error: {message}", file=sys.stderr)
    sys.exit(2)


def load(path, top_name):
    if not path.is_file():
        stop(f"{path}: no such file")
    with open(path, "rb") as handle:
        if handle.read(4) != b"\x00\x06\x00\x02":
            stop(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        reason = str(error).strip().splitlines()[0] if str(error).strip() else type(error).__name__
        stop(f"{path}: KLayout cannot read it ({reason})")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            stop(f"{path}: no cell named {top_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            stop(f"{path}: no top cell")
        if len(tops) > 1:
            names = sorted(cell.name for cell in tops)
            shown = ", ".join(names[:5]) + (", ..." if len(names) > 5 else "")
            stop(f"{path}: {len(names)} top cells ({shown}), name one with --top")
        top = tops[0]
    if top.bbox().empty():
        stop(f"{path}: top cell {top.name} is empty")
    return layout, top


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def where(box, dbu):
    centre = box.center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"


def latchup(layout, top):
    dbu = layout.dbu
    activ = shapes(layout, top, ACTIV)
    psd = shapes(layout, top, PSD)

    # derived as in the kit's deck, which also cuts the substrate along DigiSub edges
    digisub = shapes(layout, top, DIGISUB)
    pwell = db.Region(top.bbox()) - shapes(layout, top, NWELL) - shapes(layout, top, PWELL_BLOCK)
    pwell -= digisub - digisub.sized(-1)
    nplus = (activ - psd - shapes(layout, top, NSD_BLOCK)) & pwell
    ptap = activ & psd & pwell

    # the circle's corners lie on the radius, so the reach never exceeds 20 um
    radius = LU_B_DISTANCE / dbu
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * step / CIRCLE_POINTS)))
        for step in range(CIRCLE_POINTS)
    ])
    reach = ptap.minkowski_sum(circle)

    found = []
    tie_edges = list(ptap.edges().each())
    for piece in (nplus - reach).each():
        box = piece.bbox()
        size = f"{box.width() * dbu:.3f} x {box.height() * dbu:.3f} um"
        if tie_edges:
            farthest = max(min(edge.euclidian_distance(point) for edge in tie_edges)
                           for point in piece.each_point_hull())
            measure = f"farthest corner {farthest * dbu:.3f} um from a ptap"
        else:
            measure = "no ptap in the layout"
        found.append(f"Activ N+ at {where(box, dbu)}: {size} beyond {LU_B_DISTANCE:g} um, {measure}")
    return found


def spacing(layout, top, rule):
    name, label, layer, width, run, space = rule
    dbu = layout.dbu
    metal = shapes(layout, top, layer)

    # opening by half the width keeps the parts wider than width, and TM2.bR skips IND
    half = round(width / 2 / dbu)
    wide = metal
    if layer == TOPMETAL2:
        wide = metal - shapes(layout, top, IND)
    wide = wide.sized(-half).sized(half)

    # one more database unit makes the run limit strict. Shielding stays off because the
    # wide parts' own edges would otherwise hide the gap between two wide lines.
    pairs = metal.separation_check(wide, round(space / dbu), metrics=db.Metrics.Projection,
                                   min_projection=round(run / dbu) + 1, shielded=False)

    # two wide lines report their gap twice, once from each side
    found = []
    seen = set()
    for pair in pairs.each():
        key = frozenset((pair.first, pair.second))
        if key in seen:
            continue
        seen.add(key)
        length = min(pair.first.length(), pair.second.length()) * dbu
        found.append(f"{label} at {where(pair.bbox(), dbu)}: space {pair.distance() * dbu:.3f} um"
                     f" over {length:.3f} um")
    return found


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on an IHP SG13G2 GDS")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--top", help="top cell (default: the single top cell)")
    args = parser.parse_args()
    layout, top = load(args.gds, args.top)

    results = [("LU.b", latchup(layout, top))]
    results += [(rule[0], spacing(layout, top, rule)) for rule in SPACING]

    for name, found in results:
        print(f"{name} = {len(found)}")
        for line in found:
            print(f"  {name}  {line}")
    passed = not any(found for _, found in results)
    print("rules: PASS" if passed else "rules: FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
