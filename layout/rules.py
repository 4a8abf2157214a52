# Latch-up tie distance and wide-line spacing, measured on a GDS
"""Two of the kit's rules as the specification states them.

LU.b: every part of an N+ area outside a well lies within 20 um of a
substrate tie. Wide lines: the space beside a wide line is 0.22 um on Metal1
(wider than 0.3 um) and 0.24 um on Metal2 to 5 (wider than 0.39 um) over a run
above 1 um, 0.6 um where width and run pass 10 um, and 5 um on TopMetal2
(wider than 5 um, run above 50 um).

    python3 layout/rules.py build/gds/lna_core.gds [--cell lna_core]

Prints its figures and exits 1 on a violation, 2 when it can't judge.
"""
import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ET

import klayout.db as db

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
LYP = os.path.join(PDK, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

LU_B = 20.0
# (layer, rule, space, wider than, run above)
WIDE = [("Metal1", "M1.e", 0.22, 0.3, 1.0), ("Metal1", "M1.f", 0.6, 10.0, 10.0)]
for _m in ("Metal2", "Metal3", "Metal4", "Metal5"):
    _n = _m[-1]
    WIDE += [(_m, f"M{_n}.e", 0.24, 0.39, 1.0), (_m, f"M{_n}.f", 0.6, 10.0, 10.0)]
WIDE.append(("TopMetal2", "TM2.bR", 5.0, 5.0, 50.0))


class Unjudged(Exception):
    pass


def layer_map(lyp=LYP):
    """Name.purpose -> (layer, datatype) from the kit's layer properties."""
    try:
        root = ET.parse(lyp).getroot()
    except (OSError, ET.ParseError) as e:
        raise Unjudged(f"layer map {lyp}: {e}")
    out = {}
    for p in root.iter("properties"):
        name, src = p.findtext("name"), p.findtext("source")
        m = re.match(r"\s*(\d+)/(\d+)", src or "")
        if name and m:
            out[name] = (int(m.group(1)), int(m.group(2)))
    return out


def load(path, cell=None):
    if not os.path.isfile(path):
        raise Unjudged(f"no layout {path}")
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as e:
        raise Unjudged(f"can't read {path}: {e}")
    if cell:
        top = ly.cell(cell)
        if top is None:
            raise Unjudged(f"no cell {cell} in {path}")
    else:
        tops = ly.top_cells()
        if len(tops) != 1:
            raise Unjudged(f"{path} has {len(tops)} top cells; name one with --cell")
        top = tops[0]
    return ly, top


def region(ly, top, lmap, name):
    if name not in lmap:
        raise Unjudged(f"layer {name} is not in the kit's layer map")
    li = ly.find_layer(*lmap[name])
    if li is None:
        return db.Region()
    r = db.Region(top.begin_shapes_rec(li))
    r.merge()
    return r


def grow(r, d, dbu):
    """r grown by d um in every direction, inside the true circle (conservative)."""
    n = 64
    rad = int(d / dbu)
    disc = db.Polygon([db.Point(round(rad * math.cos(2 * math.pi * k / n)),
                                round(rad * math.sin(2 * math.pi * k / n))) for k in range(n)])
    out = db.Region()
    for p in r.each():
        out.insert(p.minkowski_sum(disc, False))
    out.merge()
    return out


def check_lu(ly, top, lmap):
    """Area of N+ outside any well farther than LU_B from a tie, and the worst distance."""
    act = region(ly, top, lmap, "Activ.drawing")
    psd = region(ly, top, lmap, "pSD.drawing")
    nsdb = region(ly, top, lmap, "nSD.block")
    nwell = region(ly, top, lmap, "NWell.drawing")
    pwb = region(ly, top, lmap, "PWell.block")
    nplus = act - psd - nsdb - nwell
    ties = (act & psd) - nwell - pwb
    dbu = ly.dbu
    if nplus.is_empty():
        return 0.0, 0.0, 0
    if ties.is_empty():
        return nplus.area() * dbu * dbu, math.inf, nplus.count()
    far = nplus - grow(ties, LU_B, dbu)
    # worst distance by bisection, to 0.05 um
    lo, hi = 0.0, LU_B
    if not far.is_empty():
        lo, hi = LU_B, LU_B
        while not (nplus - grow(ties, hi, dbu)).is_empty() and hi < 1000:
            lo, hi = hi, hi * 2
    while hi - lo > 0.05:
        mid = (lo + hi) / 2
        if (nplus - grow(ties, mid, dbu)).is_empty():
            hi = mid
        else:
            lo = mid
    return far.area() * dbu * dbu, hi, far.count()


def check_wide(ly, top, lmap, layer, space, width, run):
    """Edge pairs closer than space beside parts of layer wider than width, over a run above run."""
    m = region(ly, top, lmap, f"{layer}.drawing")
    dbu = ly.dbu
    half = int(round(width / 2 / dbu))
    wide = m.sized(-half).sized(half)
    if wide.is_empty():
        return 0, None
    pairs = m.separation_check(wide, int(round(space / dbu)), False, db.Region.Euclidian,
                               None, int(round(run / dbu)) + 1, None)
    worst = None
    for ep in pairs.each():
        d = ep.distance() * dbu
        worst = d if worst is None else min(worst, d)
    return pairs.count(), worst


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--cell")
    ap.add_argument("--lyp", default=LYP)
    a = ap.parse_args(argv)
    try:
        lmap = layer_map(a.lyp)
        ly, top = load(a.gds, a.cell)
        bad = 0
        area, worst, n = check_lu(ly, top, lmap)
        ok = area == 0
        bad += not ok
        print(f"LU.b: worst N+ to tie {worst:.2f} um (max {LU_B:g}); "
              f"{area:.3f} um2 in {n} pieces beyond: {'ok' if ok else 'VIOLATION'}")
        for layer, rule, space, width, run in WIDE:
            n, w = check_wide(ly, top, lmap, layer, space, width, run)
            bad += n > 0
            print(f"{rule}: {layer} wider than {width:g} um, run above {run:g} um, space {space:g} um: "
                  + ("ok" if n == 0 else f"{n} VIOLATION(S), closest {w:.3f} um"))
    except Unjudged as e:
        print(f"rules: can't judge: {e}", file=sys.stderr)
        return 2
    print(f"rules: {bad} rule(s) violated" if bad else "rules: clean")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
