#!/usr/bin/env python3
"""Our own measurement of two IHP SG13G2 rules on a GDS file: LU.b and the wide-line spacing rules.

Layers, derivations and values follow the kit's KLayout deck under $PDK_ROOT/ihp-sg13g2/libs.tech/klayout.
"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# layers_def.drc
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

LU_B_UM = 20.0        # LU_b: any portion of N+Activ in PWell within 20 um of a pSD-PWell tie
CIRCLE_POINTS = 128   # the 20 um reach is a 128-gon inscribed in the circle (at most 6 nm short)

# Wide-line spacing: (rule, metal, line wider than, parallel run above, minimum space), in um.
WIDE_RULES = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),    # M1_e_w, M1_e_cr, M1_e
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),   # M1_f_w, M1_f_cr, M1_f
]
for _n in range(2, 6):
    WIDE_RULES += [
        (f"M{_n}.e", f"Metal{_n}", 0.39, 1.0, 0.24),   # Mn_e_w, Mn_e_cr, Mn_e
        (f"M{_n}.f", f"Metal{_n}", 10.0, 10.0, 0.60),  # Mn_f_w, Mn_f_cr, Mn_f
    ]
# TM2.bR (a recommended rule, run unless $no_recommended): TopMetal2 outside Ind. TopMetal1 has no such rule.
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))  # TM2_bR_w, TM2_bR_cr, TM2_bR

SHOWN = 3  # places printed for each rule


class CannotRun(Exception):
    pass


def load(path, cell_name=None):
    if not Path(path).is_file():
        raise CannotRun(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:  # klayout raises RuntimeError on a garbled stream
        raise CannotRun(f"cannot read {path}: {error}".splitlines()[0])
    if cell_name:
        if not layout.has_cell(cell_name):
            raise CannotRun(f"no cell {cell_name} in {path}")
        return layout, layout.cell(cell_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(c.name for c in tops[:5]) or "none"
        raise CannotRun(f"{path} has {len(tops)} top cells ({names}); name one with --cell")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def um(layout, box):
    c = box.center()
    return f"({c.x * layout.dbu:.3f}, {c.y * layout.dbu:.3f})"


def lu_b(layout, cell):
    """Parts of N+ Activ in PWell farther than 20 um from every substrate tie, as merged polygons."""
    activ = region(layout, cell, ACTIV)
    if activ.is_empty():
        raise CannotRun("no Activ (1/0), so no N+ area or tie to measure")
    psd = region(layout, cell, PSD)
    # ihp-sg13g2.drc: pwell = CHIP not pwell_block not nwell not digisub_gap, CHIP being the extent
    chip = db.Region(cell.bbox())
    digisub = region(layout, cell, DIGISUB)
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / layout.dbu)))  # the 1 nm rim of DigiSub
    pwell = chip - region(layout, cell, PWELL_BLOCK) - region(layout, cell, NWELL) - digisub_gap
    nactiv = activ - (psd + region(layout, cell, NSD_BLOCK))  # Activ not (pSD join nSD.block)
    nact_fet = nactiv & pwell                                  # N+ Activ in PWell (GatPoly not cut out)
    ptap = (activ & psd) & pwell                               # pactiv and pwell: the substrate ties
    # The deck sizes ptap by 0.5 um forty times in octagon mode (an octagon 20 um out in eight directions,
    # up to 21.6 um between them) and flags only the N+ shapes that touch none of it (not_interacting).
    # We measure the rule as written: every part of the N+ area must lie within 20 um (Euclidean) of a
    # tie, so a long N+ strip that only starts near a tie fails here and passes there.
    r = LU_B_UM / layout.dbu
    circle = db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(r * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    reach = ptap.merged().minkowski_sum(circle).merged() if not ptap.is_empty() else db.Region()
    far = (nact_fet - reach).merged()
    return [p.bbox() for p in far.each()]


def wide_space(layout, cell, metal, wider, run, space):
    """Edge pairs closer than `space` between the metal and the parts of it wider than `wider`,
    with a parallel run above `run`: the deck's metal.sep(opened, space, projection_limits(run + 1 nm, nil))."""
    shapes = region(layout, cell, METALS[metal])
    if metal == "TopMetal2":
        shapes -= region(layout, cell, IND)  # TM2.bR: topmetal2_drw.not(ind_drw) for the wide part
    half = round(wider / 2 / layout.dbu)
    opened = shapes.sized(-half).sized(half)  # parts wider than `wider` (exactly `wider` vanishes)
    if opened.is_empty():
        return []
    if metal == "TopMetal2":
        shapes = region(layout, cell, METALS[metal])  # the deck checks all of TopMetal2 against them
    pairs = shapes.separation_check(opened, round(space / layout.dbu), False, db.Region.Euclidian,
                                    None, round(run / layout.dbu) + 1, None)
    found = {}
    for pair in pairs.each():  # one gap can be found from either side: count it once
        box = pair.bbox()
        found[(box.left, box.bottom, box.right, box.top)] = box
    return list(found.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure where the file has more than one top cell")
    args = parser.parse_args(argv)
    try:
        layout, cell = load(args.gds, args.cell)
    except CannotRun as error:
        print(f"error: {error}")
        print("RULES ERROR: nothing measured")
        return 2

    lines, total, missing = [], 0, []

    def report(rule, boxes, what):
        places = " ".join(um(layout, b) for b in boxes[:SHOWN])
        more = " ..." if len(boxes) > SHOWN else ""
        lines.append(f"{rule:7s} {len(boxes):4d}  {what}" + (f"  at {places}{more}" if boxes else ""))

    try:
        boxes = lu_b(layout, cell)
        total += len(boxes)
        report("LU.b", boxes, "N+ parts in PWell beyond 20 um of a substrate tie")
    except CannotRun as error:
        missing.append("LU.b")
        lines.append(f"LU.b       -  cannot run: {error}")

    present = [m for m in METALS if not region(layout, cell, METALS[m]).is_empty()]
    if not present:
        missing.append("wide-line spacing")
        lines.append("M*.e/f     -  cannot run: no Metal1 to Metal5 or TopMetal2")
    else:
        for rule, metal, wider, run, space in WIDE_RULES:
            if metal not in present:
                lines.append(f"{rule:7s}    0  no {metal}")
                continue
            boxes = wide_space(layout, cell, metal, wider, run, space)
            total += len(boxes)
            report(rule, boxes, f"{metal} spaces below {space} um beside lines wider than {wider} um, "
                                f"run above {run} um")

    for line in lines:
        print(line)
    where = f"{args.gds} cell {cell.name}"
    if missing:
        print(f"RULES ERROR: {', '.join(missing)} could not run on {where}")
        return 2
    if total:
        print(f"RULES FAIL: {total} violations on {where}")
        return 1
    print(f"RULES PASS: 0 violations on {where}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
