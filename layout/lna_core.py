# lna_core layout
# python3 layout/lna_core.py, or klayout -zz -r layout/lna_core.py
# (KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout)
import os
import sys
import pya

if pya.Library.library_by_name("SG13_dev") is None:
    # plain python3: load the kit's PCell library as KLayout's autorun would
    KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
    sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)

OUT = os.environ.get("GDS", "build/gds/lna_core.gds")
G = 0.005

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("lna_core")

L = {n: ly.layer(a, b) for n, (a, b) in dict(
    act=(1, 0), poly=(5, 0), cont=(6, 0), m1=(8, 0), m1p=(8, 2), v1=(19, 0),
    m2=(10, 0), m2p=(10, 2), v2=(29, 0), m3=(30, 0), m3p=(30, 2), v3=(49, 0),
    m4=(50, 0), m4p=(50, 2), v4=(66, 0), m5=(67, 0), tv1=(125, 0), tm1=(126, 0),
).items()}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIAS = ["v1", "v2", "v3", "v4"]


def snap(v):
    return round(v / G) * G


def rect(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                         snap(max(x1, x2)), snap(max(y1, y2))))


def vias(layer, x1, y1, x2, y2, size=0.19, space=0.22):
    """Array of cuts centred in a box; at least one."""
    x1, x2 = min(x1, x2), max(x1, x2)
    y1, y2 = min(y1, y2), max(y1, y2)

    def count(space):
        pitch = size + space
        return (max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1),
                max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1))
    nx, ny = count(space)
    if size == 0.19 and nx > 3 and ny > 3:
        # arrays of more than 3 x 3 cuts keep 0.29 um (V1.b1, Vn.b1)
        space = 0.29
        nx, ny = count(space)
    pitch = size + space
    ox = snap((x1 + x2 - (nx * pitch - space)) / 2)
    oy = snap((y1 + y2 - (ny * pitch - space)) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = ox + i * pitch, oy + j * pitch
            rect(layer, x, y, x + size, y + size)


def stack(lo, hi, x1, y1, x2, y2):
    """Metal pads and via arrays from metal lo to metal hi over one box."""
    for k in range(METALS.index(lo), METALS.index(hi) + 1):
        rect(METALS[k], x1, y1, x2, y2)
    for k in range(METALS.index(lo), METALS.index(hi)):
        vias(VIAS[k], x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06)


def place(name, x, y, rot=0, **params):
    """One kit PCell, placed with its origin at (x, y)."""
    pc = ly.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
    if pc is None:
        raise SystemExit(f"no PCell {name}: run under klayout with KLAYOUT_PATH set")
    top.insert(pya.DCellInstArray(pc.cell_index(), pya.DCplxTrans(1, rot, False, pya.DVector(x, y))))
    return pc


def pin(layer, net, x1, y1, x2, y2):
    rect(layer + "p", x1, y1, x2, y2)
    top.shapes(L[layer + "p"]).insert(pya.DText(net, snap((x1 + x2) / 2), snap((y1 + y2) / 2)))


# ---- transistor rows -------------------------------------------------------
# Fingers run vertically. Each unit is one nmos PCell of ng fingers; a row is
# units in ABBA order (common centroid, equal neighbours for A and B) with a
# dummy unit at each end, gate, source and drain on vss.
# Every source/drain stripe gets a Metal2 strap over the part of the finger
# next to its exit (reach; the whole finger by default), so that drain and
# source straps of the cascodes and the canceller do not run side by side;
# beyond the active the straps of one unit merge into a plate that runs to its
# own Metal3 track, where Via2 joins them. A one-stripe plate is 0.6 um wide,
# narrow where it passes under the other output's track. Drains leave on one
# side, sources on the other; the gates on one
# side as poly bars contacted to Metal1 bands (near band for A, far band for
# B, whose fingers run on in poly under the near band). A row with src_m1
# (M3) takes its grounded sources and dummies up on Metal1 alone, into the
# tie strip: a source strap beside each drain strap would load the outputs.
PITCH_F = 0.51          # finger pitch at l = 0.13 um
GAP = 0.42              # unit to unit
BAND = {"near": (0.23, 0.85), "far": (1.08, 1.70)}
BAR = {"near": (0.15, 0.56), "far": (1.10, 1.48)}
CNT = {"near": 0.29, "far": 1.24}
PLATE_D = 0.30          # straps merge this far beyond the active


def unit_width(ng):
    return 0.30 + ng * PITCH_F


def row_x(n_units, ng):
    pitch = unit_width(ng) + GAP
    x0 = round(-(n_units * pitch - GAP) / 2 / 0.01) * 0.01
    return [x0 + i * pitch for i in range(n_units)]


def out(y_edge, side, d):
    """y at distance d beyond an active edge on side +1 (up) or -1 (down)."""
    return y_edge + side * d


def draw_row(r):
    ng, wf, y0 = r["ng"], r["wf"], r["y0"]
    y1 = y0 + wf
    edge = {+1: y1, -1: y0}
    w = unit_width(ng)
    pattern = "D" + r["pattern"] + "D"
    xs = row_x(len(pattern), ng)
    gside = r["gate_side"]
    dside = r["drain_side"]
    for x, kind in zip(xs, pattern):
        place("nmos", x, y0, w=f"{wf * ng:.2f}u", l="0.13u", ng=ng)
        stripes = [x + 0.15 + j * PITCH_F for j in range(ng + 1)]
        gates = [x + 0.34 + j * PITCH_F for j in range(ng)]
        m1_src = r.get("src_m1")
        reach = r.get("reach", wf - 0.03) if kind != "D" else wf
        for j, xc in enumerate(stripes):
            if m1_src and (kind == "D" or (j % 2 == 1) == (r["mid"] == "s")):
                # source (or dummy) stripe on Metal1 alone, straight into the tie strip
                rect("m1", xc - 0.08, y1, xc + 0.08, m1_src)
                continue
            # Via1 only under the strap, on the stripe's exit end; the stripe
            # widened there alone (0.01 around, 0.05 at the ends), since 0.05 um
            # less space between stripes adds 20 % to their side capacitance
            side = dside if (j % 2 == 1) == (r["mid"] == "d") else -dside
            lo, hi = (y1 - reach, y1) if side > 0 and kind != "D" else (y0, y0 + reach)
            lo, hi = max(y0, lo), min(y1, hi)
            rect("m1", xc - 0.105, lo, xc + 0.105, hi)
            vias("v1", xc - 0.095, lo + 0.08, xc + 0.095, hi - 0.08)
        if kind == "D" and m1_src:
            # dummy: gate bar tied to its own stripes by a Metal1 bar
            s = -gside
            rect("poly", gates[0] - 0.05, out(edge[s], s, 0.15), gates[-1] + 0.18, out(edge[s], s, 0.53))
            rect("cont", gates[0] + 0.03, out(edge[s], s, 0.26), gates[0] + 0.19, out(edge[s], s, 0.42))
            rect("m1", x + 0.045, out(edge[s], s, 0.20), x + w - 0.045, out(edge[s], s, 0.48))
            continue
        if kind == "D":
            # dummy: gate bar on the side away from the gate bands
            s = -gside
            rect("poly", gates[0] - 0.05, out(edge[s], s, 0.15), gates[-1] + 0.18, out(edge[s], s, 0.53))
            rect("cont", gates[0] + 0.03, out(edge[s], s, 0.26), gates[0] + 0.19, out(edge[s], s, 0.42))
            rect("m1", gates[0] - 0.05, out(edge[s], s, 0.20), gates[-1] + 0.20, out(edge[s], s, 0.48))
            vias("v1", gates[-1] - 0.06, out(edge[s], s, 0.245), gates[-1] + 0.14, out(edge[s], s, 0.435))
            # one plate over the whole dummy, run to its vss landing
            dy = r["dummy_to"]
            rect("m2", x + 0.01, out(edge[s], s, 0.50), x + w - 0.01, dy[1])
            if dy[0] == "m1":
                vias("v1", x + 0.07, dy[1], x + w - 0.07, dy[2])
                rect("m2", x + 0.01, dy[1], x + w - 0.01, dy[2])
            else:
                rect("m2", x + 0.01, dy[1], x + w - 0.01, dy[2])
                vias("v2", x + 0.07, dy[1] + 0.06, x + w - 0.07, dy[2] - 0.06)
            continue
        nets = r["nets"][kind]
        # gate bar, contacts and (far band) finger extensions
        band = r["gate_band"][kind]
        s = gside
        b0, b1 = BAR[band]
        if band == "far":
            for gx in gates:
                rect("poly", gx, out(edge[s], s, 0.10), gx + 0.13, out(edge[s], s, b0 + 0.05))
        rect("poly", gates[0] - 0.05, out(edge[s], s, b0), gates[-1] + 0.18, out(edge[s], s, b1))
        vias("cont", gates[0] - 0.05 + 0.07, out(edge[s], s, CNT[band]),
             gates[-1] + 0.18 - 0.07, out(edge[s], s, CNT[band] + 0.16), size=0.16, space=0.18)
        # straps and plates, drains to dside, sources to the other side
        for role, side in (("d", dside), ("s", -dside)):
            if role == "s" and m1_src:
                continue
            js = [j for j in range(ng + 1) if (j % 2 == 1) == (r["mid"] == role)]
            t0, t1 = r["tracks"][nets[role]]
            for j in js:
                xc = stripes[j]
                rect("m2", xc - 0.14, out(edge[side], side, -reach), xc + 0.14, out(edge[side], side, PLATE_D + 0.05))
            px0 = stripes[js[0]] - 0.14
            px1 = stripes[js[-1]] + 0.14
            if len(js) == 1:
                # one stripe: a 0.6 um plate, narrow where it passes under
                # the other output's track
                px0, px1 = stripes[js[0]] - 0.30, stripes[js[0]] + 0.30
            far = t1 if side > 0 else t0
            rect("m2", px0, out(edge[side], side, PLATE_D), px1, far)
            # Via2 in a window at the unit's centre, the same for every plate
            # of a unit pitch, so that the M1 and M2 arrays on a shared X
            # track coincide
            cx = x + w / 2
            vias("v2", max(px0, cx - 0.30) + 0.06, t0 + 0.06, min(px1, cx + 0.30) - 0.06, t1 - 0.06)
    return xs, w


def track(net, x1, x2, y1, y2):
    rect("m3", x1, y1, x2, y2)


def band_m1(r, band, x1, x2):
    s = r["gate_side"]
    e = r["y0"] + r["wf"] if s > 0 else r["y0"]
    d0, d1 = BAND[band]
    rect("m1", x1, out(e, s, d0), x2, out(e, s, d1))
    return sorted((out(e, s, d0), out(e, s, d1)))


# ---- floorplan (y up) ------------------------------------------------------
# M1 at the bottom, the cascodes M2 above it and the canceller M3 above them,
# so each X track lies between M1 and M2 and the output tracks between M2 and
# M3: the DC current crosses one track and the signal nodes stay short. M2
# and M3 differ in unit pitch, so each has its own pair of output tracks
# (op2 on2 below, op3 on3 above, their plates apart), joined on Metal4 at
# the ends: op on the left, on on the right, each crossing the other. Cp
# and Rb sit above M3, which needs their bottom plates; the X nodes climb to
# the Cp top plates outside the ring, xa on the left to Cpb, xb on the right
# to Cpa, mirror images of each other.
SP_W, OP_W, O3_W, X_W = 3.6, 3.0, 0.6, 1.5   # 3.6 and 3.9 mA at the pins; M3 < 0.3 mA
# output tracks 3 um apart: at 0.6 um each pair coupled op to on by 8 fF,
# which counts twice in the differential load
O_GAP = 3.0

# y of each band, from the bottom ptap strip up
Y_TAP0 = 0.0
Y_SN = (1.2, 1.2 + SP_W)
Y_SP = (Y_SN[1] + 0.6, Y_SN[1] + 0.6 + SP_W)
M1_Y0 = Y_SP[1] + 2.0
M1_WF = 4.0
Y_XA = (M1_Y0 + M1_WF + 1.1, M1_Y0 + M1_WF + 1.1 + X_W)
Y_XB = (Y_XA[1] + 1.0, Y_XA[1] + 1.0 + X_W)
M2_Y0 = Y_XB[1] + 0.6
M2_WF = 4.0
Y_TAP1 = M2_Y0 + M2_WF + 1.15
Y_OP2 = (Y_TAP1 + 1.2, Y_TAP1 + 1.2 + OP_W)
Y_ON2 = (Y_OP2[1] + O_GAP, Y_OP2[1] + O_GAP + OP_W)
Y_OP3 = (Y_ON2[1] + O_GAP, Y_ON2[1] + O_GAP + O3_W)
Y_ON3 = (Y_OP3[1] + O_GAP, Y_OP3[1] + O_GAP + O3_W)
M3_Y0 = Y_ON3[1] + 2.5
M3_WF = 5.0
Y_TAP2 = M3_Y0 + M3_WF + 1.0
TAP_H = 0.8

rows = [
    # main pair: 12 fingers of 4 um a side, units of 2 around the drain
    dict(name="M1", ng=2, wf=M1_WF, y0=M1_Y0, pattern="ABBA" * 3, mid="d",
         drain_side=+1, gate_side=-1, gate_band={"A": "near", "B": "far"},
         nets={"A": dict(g="gp", d="xa", s="sp"), "B": dict(g="gn", d="xb", s="sn")},
         tracks={"xa": Y_XA, "xb": Y_XB, "sp": Y_SP, "sn": Y_SN},
         dummy_to=("m1", Y_TAP0 + 0.2, Y_TAP0 + TAP_H - 0.2)),
    # cascodes: 28 fingers of 4 um a side, units of 2 around the drain, so
    # that one inner drain stripe serves two fingers (a quarter of the drain
    # junction of units around the source); interleaved too so that each X
    # track carries little current; straps on the half of each finger
    # next to its exit
    dict(name="M2", ng=2, wf=M2_WF, y0=M2_Y0, pattern="ABBA" * 7, mid="d", reach=2.0,
         drain_side=+1, gate_side=+1, gate_band={"A": "near", "B": "near"},
         nets={"A": dict(g="vcas", d="op", s="xa"), "B": dict(g="vcas", d="on", s="xb")},
         tracks={"xa": Y_XA, "xb": Y_XB, "op": Y_OP2, "on": Y_ON2},
         dummy_to=("m1", Y_TAP1 + 0.2, Y_TAP1 + TAP_H - 0.2)),
    # canceller: 80 fingers of 5 um a side, units of 4; sources on Metal1
    # straight up into the tie strip, so no source strap lies beside an
    # output strap; gates and drains below, drain straps on the lower 1.5 um
    dict(name="M3", ng=4, wf=M3_WF, y0=M3_Y0, pattern="ABBA" * 10, mid="d", reach=1.5,
         drain_side=-1, gate_side=-1, gate_band={"A": "near", "B": "far"},
         nets={"A": dict(g="g3a", d="op", s="vss"), "B": dict(g="g3b", d="on", s="vss")},
         tracks={"op": Y_OP3, "on": Y_ON3}, src_m1=Y_TAP2 + 0.4),
]

placed = {}
for r in rows:
    xs, w = draw_row(r)
    placed[r["name"]] = (xs, w, r)

XS3, W3, _ = placed["M3"]
X_RING = XS3[-1] + W3 + 3.2          # inner edge of the ring's sides
X_RISE = X_RING + TAP_H + 1.5        # X risers outside the ring
X_EDGE = X_RISE + X_W + 1.0          # pins

# ---- substrate ties --------------------------------------------------------
# a ring of ptap1 and a strip between M2 and M3: every N+ area lies within
# 13 um of a tie (LU.b: 20 um; layout/rules.py measures it)
TAP_Y1 = Y_TAP2 + TAP_H
for yt in (Y_TAP0, Y_TAP1, Y_TAP2):
    place("ptap1", -X_RING - TAP_H, yt, w=f"{2 * X_RING + 2 * TAP_H:.2f}u", l=f"{TAP_H:.2f}u")
    rect("m1", -X_RING - TAP_H + 0.2, yt + 0.2, X_RING + TAP_H - 0.2, yt + TAP_H - 0.2)
for sx in (-1, 1):
    xa = -X_RING - TAP_H if sx < 0 else X_RING
    for ya, yb in ((Y_TAP0 + TAP_H, Y_TAP1), (Y_TAP1 + TAP_H, Y_TAP2)):
        place("ptap1", xa, ya, w=f"{TAP_H:.2f}u", l=f"{yb - ya:.2f}u")
    rect("m1", xa + 0.05, Y_TAP0 + 0.1, xa + TAP_H - 0.05, TAP_Y1 - 0.1)
pin("m1", "vss", -X_RING - TAP_H + 0.2, Y_TAP0 + 0.2, -X_RING + 2.0, Y_TAP0 + TAP_H - 0.2)

# ---- tracks ----------------------------------------------------------------
xs1, w1, r1 = placed["M1"]
xs2, w2, r2 = placed["M2"]
xs3, w3, r3 = placed["M3"]


def span(name, kind):
    xs, w, r = placed[name]
    sel = [x for x, k in zip(xs, "D" + r["pattern"] + "D") if k == kind]
    return sel[0], sel[-1] + w


# sources of M1 to the pins at the left (sp) and right (sn)
track("sp", -X_EDGE, span("M1", "A")[1], *Y_SP)
pin("m3", "sp", -X_EDGE, Y_SP[0], -X_EDGE + 1.0, Y_SP[1])
track("sn", span("M1", "B")[0], X_EDGE, *Y_SN)
pin("m3", "sn", X_EDGE - 1.0, Y_SN[0], X_EDGE, Y_SN[1])
# outputs to the pins at the left (op) and right (on)
XJ = X_RING - 0.6 - 2.0             # outer edge of the Metal4 joins
track("op", -X_EDGE, span("M2", "A")[1], *Y_OP2)
track("op", -XJ - 2.0, span("M3", "A")[1], *Y_OP3)
stack("m3", "m4", -XJ - 2.0, Y_OP2[0], -XJ, Y_OP2[1])
stack("m3", "m4", -XJ - 2.0, Y_OP3[0], -XJ, Y_OP3[1])
rect("m4", -XJ - 2.0, Y_OP2[0], -XJ, Y_OP3[1])
pin("m3", "op", -X_EDGE, Y_OP2[0], -X_EDGE + 1.0, Y_OP2[1])
track("on", span("M2", "B")[0], X_EDGE, *Y_ON2)
track("on", span("M3", "B")[0], XJ + 2.0, *Y_ON3)
stack("m3", "m4", XJ, Y_ON2[0], XJ + 2.0, Y_ON2[1])
stack("m3", "m4", XJ, Y_ON3[0], XJ + 2.0, Y_ON3[1])
rect("m4", XJ, Y_ON2[0], XJ + 2.0, Y_ON3[1])
pin("m3", "on", X_EDGE - 1.0, Y_ON2[0], X_EDGE, Y_ON2[1])
# X nodes to their risers, mirror images
track("xa", -X_RISE - X_W, max(span("M1", "A")[1], span("M2", "A")[1]), *Y_XA)
track("xb", min(span("M1", "B")[0], span("M2", "B")[0]), X_RISE + X_W, *Y_XB)

# ---- gate bands ------------------------------------------------------------
# gp and gn leave on Metal2 past the dummies, over the ring, to the pins
gy = band_m1(r1, "near", -X_RING + 0.6, span("M1", "A")[1])
stack("m1", "m2", -X_RING + 0.6, gy[0], xs1[0] - 0.6, gy[1])
rect("m2", -X_EDGE, gy[0], xs1[0] - 0.6, gy[1])
pin("m2", "gp", -X_EDGE, gy[0], -X_EDGE + 1.0, gy[1])
gy = band_m1(r1, "far", span("M1", "B")[0], X_RING - 0.6)
stack("m1", "m2", xs1[-1] + w1 + 0.6, gy[0], X_RING - 0.6, gy[1])
rect("m2", xs1[-1] + w1 + 0.6, gy[0], X_EDGE, gy[1])
pin("m2", "gn", X_EDGE - 1.0, gy[0], X_EDGE, gy[1])
# vcas: one band over every cascode, out on the left
gy = band_m1(r2, "near", -X_RING + 0.6, xs2[-1])
stack("m1", "m2", -X_RING + 0.6, gy[0], xs2[0] - 0.6, gy[1])
rect("m2", -X_EDGE, gy[0], xs2[0] - 0.6, gy[1])
pin("m2", "vcas", -X_EDGE, gy[0], -X_EDGE + 1.0, gy[1])
# canceller gates: g3b to the left, g3a to the right, up to the Cp plates
G3_STACK = 2.0
ga = band_m1(r3, "near", span("M3", "A")[0], X_RING - 0.6)
gb = band_m1(r3, "far", -X_RING + 0.6, span("M3", "B")[1])
g3_lo = min(ga[0], gb[0])
g3_hi = max(ga[1], gb[1])
rect("m1", -X_RING + 0.6, g3_lo, -X_RING + 0.6 + G3_STACK, g3_hi)
stack("m1", "m5", -X_RING + 0.6, g3_lo, -X_RING + 0.6 + G3_STACK, g3_hi)
rect("m1", X_RING - 0.6 - G3_STACK, g3_lo, X_RING - 0.6, g3_hi)
stack("m1", "m5", X_RING - 0.6 - G3_STACK, g3_lo, X_RING - 0.6, g3_hi)

# ---- Cp and Rb -------------------------------------------------------------
# Cpb (xa to g3b) on the left and Cpa (xb to g3a) on the right, each over
# its own end of the rows; the four Rb segments between them, vcb in the
# middle so that both Rb see the same wiring.
CP = 52.0
Y_CP = TAP_Y1 + 2.5
X_CP_IN = 5.2                        # MIM edge from the centre line
for sx, top_net in ((-1, "xa"), (1, "xb")):
    x0 = -X_CP_IN - CP if sx < 0 else X_CP_IN
    place("cmim", x0, Y_CP, w=f"{CP:.0f}u", l=f"{CP:.0f}u")
    # bottom plate (Metal5) down to the g3 stack
    xs_ = -X_RING + 0.6 if sx < 0 else X_RING - 0.6 - G3_STACK
    rect("m5", xs_, g3_lo, xs_ + G3_STACK, Y_CP)
    rect("m5", min(xs_, x0 - 0.6), Y_CP - 0.6, max(xs_ + G3_STACK, x0 + CP + 0.6), Y_CP + 2.0)
    # X riser (Metal4) from the X track to a TopMetal1 bridge onto the top plate
    xr = -X_RISE - X_W if sx < 0 else X_RISE
    yx = Y_XA if sx < 0 else Y_XB
    stack("m3", "m4", xr, yx[0], xr + X_W, yx[1])
    y_br = Y_CP + CP / 2 - 1.5
    rect("m4", xr, yx[0], xr + X_W, y_br + 3.0)
    stack("m4", "m5", xr - 0.25, y_br, xr + X_W + 0.25, y_br + 3.0)
    vias("tv1", xr - 0.25 + 0.1, y_br + 0.1, xr + X_W + 0.25 - 0.1, y_br + 3.0 - 0.1, size=0.42, space=0.42)
    xin = x0 + 2.0 if sx < 0 else x0 + CP - 2.0
    rect("tm1", min(xr - 0.67, xin), y_br - 0.42, max(xr + X_W + 0.67, xin), y_br + 3.42)

# Rb: 2 x 50 um of rhigh a side in series, g3 and vcb ends at the top
RB_L = 50.0
Y_RB = Y_CP + 0.8
RB_X = [-3.25, -1.25, 0.75, 2.75]   # segment left edges (0.5 um wide)
for xr in RB_X:
    place("rhigh", xr, Y_RB, w="0.5u", l=f"{RB_L:.0f}u")
yb_lo, yb_hi = Y_RB - 0.41, Y_RB - 0.15        # bottom heads
yt_lo, yt_hi = Y_RB + RB_L + 0.15, Y_RB + RB_L + 0.41
rect("m1", RB_X[0] + 0.02, yb_lo, RB_X[1] + 0.48, yb_hi)       # Rbb fold
rect("m1", RB_X[2] + 0.02, yb_lo, RB_X[3] + 0.48, yb_hi)       # Rba fold
rect("m1", RB_X[1] + 0.02, yt_lo, RB_X[2] + 0.48, yt_hi)       # vcb
rect("m1", -0.6, yt_lo, 0.6, yt_hi + 1.0)
pin("m1", "vcb", -0.6, yt_hi + 0.2, 0.6, yt_hi + 1.0)
for k, sx in ((0, -1), (3, 1)):
    # g3 head up to a stack, Metal5 over to the Cp bottom plate
    x0 = RB_X[k] + 0.02
    rect("m1", x0, yt_lo, x0 + 0.46, yt_hi + 1.0)
    stack("m1", "m5", x0 - 0.17, yt_hi + 0.3, x0 + 0.63, yt_hi + 1.3)
    xc = -X_CP_IN - 1.0 if sx < 0 else X_CP_IN + 1.0
    rect("m5", min(xc, x0 - 0.17), yt_hi + 0.3, max(xc, x0 + 0.63), yt_hi + 1.3)

# ---- write -----------------------------------------------------------------
top.flatten(-1, True)
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
bb = top.dbbox()
print(f"lna_core: {bb.width():.1f} x {bb.height():.1f} um, written to {OUT}")
