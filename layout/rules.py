#!/usr/bin/env python3
"""Two IHP SG13G2 layout rules measured on the flattened top cell of each block's GDS.

lub_max_um: largest distance from any point of N+ Activ outside NWell to the nearest substrate tie (LU.b, <= 20 um).
wide_space_min_um: smallest space beside a line wider than W over a parallel run above L, against its required space.

Usage: python3 layout/rules.py build/gds/BLOCK.gds ...
"""
import math
import sys
from pathlib import Path

import klayout.db as db

# GDS layer/datatype from the kit's sg13g2.lyp
ACTIV, PSD, NSD_BLOCK = (1, 0), (14, 0), (7, 21)
NWELL, PWELL_BLOCK = (31, 0), (46, 21)
LUB_LIMIT = 20.0
CIRCLE_POINTS = 256      # the tie is grown by a polygon inscribed in the circle: the figure errs high by < 0.01 %

# name, GDS layer, line wider than (um), parallel run above (um), required space (um)
WIDE_RULES = [("Metal1", (8, 0), 0.3, 1.0, 0.22)]
WIDE_RULES += [(f"Metal{n}", (gds, 0), 0.39, 1.0, 0.24) for n, gds in ((2, 10), (3, 30), (4, 50), (5, 67))]
WIDE_RULES += [(name, layer, 10.0, 10.0, 0.6) for name, layer, *_ in WIDE_RULES]
WIDE_RULES += [("TopMetal2", (134, 0), 5.0, 50.0, 5.0)]
SEARCH = 4               # spaces are looked for up to 4 times the required value


class RuleError(Exception):
    pass


def load(path):
    """Layout and its single top cell."""
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise RuleError(f"{path}: unreadable layout ({err})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    if tops[0].bbox().empty():
        raise RuleError(f"{path}: top cell {tops[0].name} has no shapes")
    return layout, tops[0]


def shapes(layout, top, layer):
    """Merged shapes of one layer, flattened from the top cell down."""
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()


def lub_max(layout, top):
    """Largest distance in dbu from N+ Activ outside a well to the nearest tie; None without N+, inf without tie."""
    activ, psd = shapes(layout, top, ACTIV), shapes(layout, top, PSD)
    well = shapes(layout, top, NWELL) + shapes(layout, top, PWELL_BLOCK)
    nplus = activ - psd - shapes(layout, top, NSD_BLOCK) - well
    ties = (activ & psd) - well
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return math.inf

    def covers(r):
        circle = db.Polygon([db.Point(round(r * math.cos(a)), round(r * math.sin(a)))
                             for a in (2 * math.pi * k / CIRCLE_POINTS for k in range(CIRCLE_POINTS))])
        return (nplus - ties.minkowski_sum(circle)).is_empty()

    box = (nplus + ties).bbox()
    lo, hi = 0, 2 * math.ceil(math.hypot(box.width(), box.height())) + 2
    if not covers(hi):
        raise RuleError("tie growth does not cover the N+ area")
    while hi - lo > 1:
        mid = (lo + hi) // 2
        lo, hi = (lo, mid) if covers(mid) else (mid, hi)
    return hi


def wide_space_min(metal, width, run, required, dbu):
    """Smallest space in dbu beside the parts of metal wider than width; None without such a part, inf without a space."""
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None
    # Shielding is off: KLayout treats the wide part's edges, which lie in both inputs, as shields and drops real spaces.
    pairs = metal.separation_check(wide, round(SEARCH * required / dbu), False, db.Metrics.Projection,
                                   None, round(run / dbu) + 1, None, False)
    return min((pair.distance() for pair in pairs.each()), default=math.inf)


def check(path):
    """Print the block's figures; True when both rules pass."""
    block = path.stem
    layout, top = load(path)
    dbu = layout.dbu
    failed = []
    lub = lub_max(layout, top)
    if lub is None:
        print(f"{block}: note: no N+ Activ outside NWell, LU.b does not apply")
    elif lub == math.inf:
        print(f"{block}: lub_max_um: no substrate tie for the N+ Activ outside NWell (limit {LUB_LIMIT:g})")
        failed.append("LU.b")
    else:
        print(f"{block}: lub_max_um = {lub * dbu:.3f} (limit {LUB_LIMIT:g})")
        if lub > round(LUB_LIMIT / dbu):
            failed.append("LU.b")
    for name, layer, width, run, required in WIDE_RULES:
        space = wide_space_min(shapes(layout, top, layer), width, run, required, dbu)
        case = f"width > {width:g}, run > {run:g}"
        if space is None:
            print(f"{block}: note: {name} has no line wider than {width:g} um")
        elif space == math.inf:
            print(f"{block}: note: {name} has no space below {SEARCH * required:g} um beside a line"
                  f" wider than {width:g} um over a run above {run:g} um")
        else:
            print(f"{block}: wide_space_min_um {name} = {space * dbu:.3f} (required {required:g}; {case})")
            if space < round(required / dbu):
                failed.append(f"{name} {case}")
    print(f"{block}: " + ("PASS" if not failed else "FAIL (" + "; ".join(failed) + ")"))
    return not failed


def main(argv):
    if not argv:
        print("usage: python3 layout/rules.py BLOCK.gds ...", file=sys.stderr)
        return 2
    ok = True
    for arg in argv:
        try:
            ok = check(Path(arg)) and ok
        except RuleError as err:
            print(f"{Path(arg).stem}: error: {err}", file=sys.stderr)
            print(f"{Path(arg).stem}: FAIL (not measured)")
            ok = False
    print("rules: PASS" if ok else "rules: FAIL")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
