"""Parameters of the LNA's Verilog-A model from block simulations."""
import math
import re

import numpy as np

from .g3fit import paired_arrays

CARD_ORDER = ["cin", "lg", "rlg", "rg", "cex", "ls", "rls", "ld", "rld", "cout",
              "cwrin", "cwa", "cwg", "cws", "cwo", "cwrout",
              "g1", "g2", "g3", "cgs", "vgs2", "c1", "c2", "c3", "cx", "gds2", "cdx",
              "k1", "k2", "k3", "cp", "cgc", "cgd3", "rb", "cop", "gop",
              "vspan", "wspan", "uspan"]
STUDY_ORDER = ["ctrap", "ltrap", "rtrap", "cxb", "lx", "rlx", "cn"]     # written only when given

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.I)


def spice_number(text):
    """A SPICE number with its scale suffix (no trailing unit letters)."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SI.get((match.group(2) or "").lower(), 1.0)


def taylor(v, i, v0=0.0, half_width=None, order=5):
    """Coefficients a1, a2, a3 of i(v) = a0 + a1 (v - v0) + a2 (v - v0)^2 + ... near v0.

    A polynomial of `order` is fitted to the points within half_width of v0 (all points
    when None); the fit needs two points more than its order, on both sides of v0.
    """
    v, i = paired_arrays(v, i, "v and i")
    x = v - v0
    keep = np.ones(x.size, bool) if half_width is None else np.abs(x) <= half_width
    if np.count_nonzero(keep) < order + 2:
        raise ValueError(f"{np.count_nonzero(keep)} points near {v0:.4g}: "
                         f"too few for order {order}")
    x, y = x[keep], i[keep]
    if not (x.min() < 0 < x.max()):
        raise ValueError(f"points do not straddle {v0:.4g}")
    scale = np.max(np.abs(x))
    basis = np.stack([(x / scale) ** p for p in range(order + 1)], axis=1)
    coef, *_ = np.linalg.lstsq(basis, y, rcond=None)
    coef = coef / scale ** np.arange(order + 1)
    residual = y - basis @ (coef * scale ** np.arange(order + 1))
    return dict(a0=float(coef[0]), a1=float(coef[1]), a2=float(coef[2]), a3=float(coef[3]),
                rms=float(np.sqrt(np.mean(residual ** 2))))


def series_at(v, i, levels, half_width, order=5):
    """taylor() at each level: lists of a1, a2, a3."""
    fits = [taylor(v, i, level, half_width, order) for level in levels]
    return {key: [fit[key] for fit in fits] for key in ("a1", "a2", "a3")}


def rising_span(a1, a2, a3, span, floor=0.1):
    """The largest span up to `span` over which a1 + 2 a2 x + 3 a3 x^2 stays above floor a1."""
    x = np.linspace(0.0, span, 401)
    for sign in (1, -1):
        slope = a1 + 2 * a2 * sign * x + 3 * a3 * x * x
        low = np.flatnonzero(slope < floor * a1)
        if low.size:
            span = min(span, float(x[low[0] - 1]) if low[0] > 0 else 0.0)
    if not span > 0:
        raise ValueError("the series does not rise at its own centre")
    return span


def main_side(vgs, idrain, vx, half_width=0.1):
    """Main transconductor and cascode of one side from a DC sweep of its gate.

    vgs: gate-source voltage, idrain: the side's drain current, vx: its cascode source (X).
    Returns g1, g2, g3 of the drain current against vgs about the sweep's middle point, and
    c1, c2, c3 of the same current against w = -(vx - vx at that point), the cascode's drive
    (vcas is fixed), both fitted within half_width of the middle in vgs. vspan and wspan are
    the spans of the whole sweep, cut where a series would stop rising.
    """
    vgs, idrain = paired_arrays(vgs, idrain, "vgs and idrain")
    _, vx = paired_arrays(vgs, vx, "vgs and vx")
    mid = int(np.argmin(np.abs(vgs - np.median(vgs))))
    near = np.abs(vgs - vgs[mid]) <= half_width
    w = vx[mid] - vx
    main = taylor(vgs[near], idrain[near], vgs[mid])
    cascode = taylor(w[near], idrain[near], 0.0)
    if not (main["a1"] > 0 and cascode["a1"] > 0):
        raise ValueError(f"transconductances not positive: g1 {main['a1']:.4g}, "
                         f"c1 {cascode['a1']:.4g}")
    vspan = float(min(vgs[mid] - vgs.min(), vgs.max() - vgs[mid]))
    wspan = float(min(-w.min(), w.max()))
    return dict(g1=main["a1"], g2=main["a2"], g3=main["a3"], vgs0=float(vgs[mid]),
                id0=main["a0"], c1=cascode["a1"], c2=cascode["a2"], c3=cascode["a3"],
                vx0=float(vx[mid]), rms=max(main["rms"], cascode["rms"]),
                vspan=rising_span(main["a1"], main["a2"], main["a3"], vspan),
                wspan=rising_span(cascode["a1"], cascode["a2"], cascode["a3"], wspan))


def x_capacitance(h, g1, c1, y_cp, omega):
    """Cx from X's response h = vx / vgs with the output held (AC ground).

    KCL at X: -c1 vx - g1 vgs - (j w Cx + y_cp) vx = 0, so j w Cx = -g1 / h - c1 - y_cp.
    Returns Cx and the real part left over (a loss beside c1).
    """
    y = -g1 / complex(h) - c1 - complex(y_cp)
    return dict(cx=y.imag / omega, gx=y.real)


def cascode_coupling(gamma, y_x, omega):
    """The output's pull on X (gds2 and Cdx) from gamma = v_X / v_out with the gate held.

    y_x is X's whole admittance with the output held (-g1 / h); then
    gamma = (gds2 + j w Cdx) / y_x.
    """
    y = complex(gamma) * complex(y_x)
    return dict(gds2=y.real, cdx=y.imag / omega)


def gate_branch(cp, cg, rb, omega):
    """Admittance of the canceller's Cp in series with its gate (cg to ground, rb to vcb)."""
    y_gate = 1j * omega * cg + 1 / rb
    y_cp = 1j * omega * cp
    return y_cp * y_gate / (y_cp + y_gate)


def gate_capacitance(alpha, cp, rb, omega):
    """Canceller gate capacitance from the Cp divider alpha = v_gate / v_X.

    alpha = j w Cp / (j w Cp + j w Cg + 1/rb), so j w Cg = j w Cp (1/alpha - 1) - 1/rb.
    """
    y = 1j * omega * cp * (1 / complex(alpha) - 1) - 1 / rb
    return dict(cg=y.imag / omega, gg=y.real)


def gate_drain_capacitance(beta, cp, cg, rb, omega, y_xb=None):
    """Cgd3 from beta = v_gate / v_out with the gates of the main pair held.

    The gate sees Cg to ground, rb, and Cp in series with the other side's X (admittance
    y_xb without its own Cp branch; None takes X as ground), so
    beta (j w Cg + 1/rb + y_series) = j w Cgd3.
    """
    y_cp = 1j * omega * cp
    y_series = y_cp if y_xb is None else y_cp * complex(y_xb) / (y_cp + complex(y_xb))
    return (complex(beta) * (1j * omega * cg + 1 / rb + y_series)).imag / omega


def output_load(y22, beta, cgd3, k1, omega, gamma=0.0, c1=0.0, y_dx=0.0):
    """The core's own C and conductance on an output node from y22 with the gates held.

    y22 = j w Cop + gop + j w Cgd3 (1 - beta) + k1 beta - c1 gamma + y_dx (1 - gamma), where
    gamma = v_X / v_out, c1 the cascode's own transconductance and y_dx = gds2 + j w Cdx.
    """
    gamma, y_dx = complex(gamma), complex(y_dx)
    rest = (complex(y22) - 1j * omega * cgd3 * (1 - complex(beta)) - k1 * complex(beta)
            + c1 * gamma - y_dx * (1 - gamma))
    return dict(cop=rest.imag / omega, gop=rest.real)


def coil_resistance(coil_text, inductance):
    """Series R of the project's coil at inductance l, from its R1 line."""
    lines = [line.split() for line in coil_text.splitlines() if line.upper().startswith("R1 ")]
    if len(lines) != 1 or len(lines[0]) != 4:
        raise ValueError("coil has no single 'R1 a b {expr}' line")
    expr = lines[0][3].strip("{}'")
    if not re.fullmatch(r"[0-9.e+\-*/() l]+", expr):
        raise ValueError(f"coil's R1 expression is not plain arithmetic in l: {expr!r}")
    value = eval(expr.replace("l", repr(float(inductance))), {"__builtins__": {}})  # noqa: S307
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"coil's R1 at l = {inductance} is {value}")
    return float(value)


def instances(text, subckt):
    """Instance lines of one subcircuit: {name: (nodes, model, {param: value})}."""
    found, inside = {}, False
    joined = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("*") or not raw.strip():
            continue
        if raw.lstrip().startswith("+") and joined:
            joined[-1] += " " + raw.lstrip()[1:]
        else:
            joined.append(raw.strip())
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        params = {}
        positional = []
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = spice_number(value)
            else:
                positional.append(word)
        found[words[0]] = (positional[:-1], positional[-1], params)
    if not found:
        raise ValueError(f"no instances of subcircuit {subckt}")
    return found


def lna_passives(lna_text, core_text, coil_text):
    """Geometries and values of the lna's passives, read from the netlists.

    Returns {parameter: value} for the coils (L and their R), the wire capacitors, and
    {parameter: (model, w, l)} for the kit devices, whose values depend on the corner.
    """
    lna = instances(lna_text, "lna")
    core = instances(core_text, "lna_core")

    def pick(table, name, model):
        if name not in table:
            raise ValueError(f"no instance {name}")
        nodes, kind, params = table[name]
        if kind.lower() != model and not name.upper().startswith("C"):
            raise ValueError(f"{name} is a {kind}, not a {model}")
        return nodes, params

    values, devices = {}, {}
    for key, name in (("lg", "XLgp"), ("ls", "XLsp"), ("ld", "XLdp")):
        _, params = pick(lna, name, "coil")
        values[key] = params["l"]
        values["r" + key] = coil_resistance(coil_text, params["l"])
    for key, name in (("cin", "XCinp"), ("cex", "XCexp"), ("cout", "XCop")):
        _, params = pick(lna, name, "cap_cmim")
        devices[key] = ("cap_cmim", params["w"], params["l"])
    _, params = pick(lna, "XRgp", "rhigh")
    devices["rg"] = ("rhigh", params["w"], params["l"])
    _, params = pick(core, "XCpa", "cap_cmim")
    devices["cp"] = ("cap_cmim", params["w"], params["l"])
    _, params = pick(core, "XRba", "rhigh")
    devices["rb"] = ("rhigh", params["w"], params["l"])
    for key, name in (("cwrin", "Cwrip"), ("cwa", "Cwap"), ("cwg", "Cwgp"), ("cws", "Cwsp"),
                      ("cwo", "Cwop"), ("cwrout", "Cwrop")):
        nodes, kind, _ = lna[name]
        values[key] = spice_number(kind)
    return values, devices


def model_card(name, params, module="baglin_lna"):
    """A .model line for the OSDI module; every parameter must be given and finite.

    The design-study elements (STUDY_ORDER) are written only when params holds them.
    """
    missing = [key for key in CARD_ORDER if key not in params]
    if missing:
        raise ValueError(f"model parameters missing: {', '.join(missing)}")
    keys = CARD_ORDER + [key for key in STUDY_ORDER if key in params]
    bad = [key for key in keys if not math.isfinite(params[key])]
    if bad:
        raise ValueError(f"model parameters not finite: {', '.join(bad)}")
    body = " ".join(f"{key}={params[key]:.9g}" for key in keys)
    return f".model {name} {module} {body}"


def _cubic(x, a1, a2, a3):
    return a1 * x + a2 * x * x + a3 * x * x * x


def _solve_cubic(target, a1, a2, a3, what):
    """x with a1 x + a2 x^2 + a3 x^3 = target, by Newton from target / a1."""
    target = np.asarray(target, float)
    x = target / a1
    for _ in range(50):
        step = (_cubic(x, a1, a2, a3) - target) / (a1 + 2 * a2 * x + 3 * a3 * x * x)
        x = x - step
        if np.all(np.abs(step) <= 1e-12 * (1 + np.abs(x))):
            return x
    raise ValueError(f"{what} did not converge")


def quasi_static_current(params, v):
    """The model's differential output current for a differential gate step v, quasi-static.

    Coils are shorts (their series R kept), capacitors open except Cp, which divides the
    other side's X step onto the canceller's gate against Cgc, Cgd3 and Cn, as in the core's own
    quasi-static g3 measurement (gates at vbn +- v/2, output currents in the drain coils).
    """
    p = params
    v = np.asarray(v, float)

    def side(vs):
        i = p["g1"] * vs
        for _ in range(200):
            va = vs - p["rls"] * i
            new = _cubic(va, p["g1"], p["g2"], p["g3"])
            if np.all(np.abs(new - i) <= 1e-15 + 1e-12 * np.abs(i)):
                return new
            i = new
        raise ValueError("source degeneration did not converge")

    # the output stays at vdd, so gds2 adds to the cascode's own slope
    i_a, i_b = side(v / 2), side(-v / 2)
    slope = p["c1"] + p["gds2"]
    w_a = _solve_cubic(i_a, slope, p["c2"], p["c3"], "cascode of side a")
    w_b = _solve_cubic(i_b, slope, p["c2"], p["c3"], "cascode of side b")
    share = p["cp"] / (p["cp"] + p["cgc"] + p["cgd3"] + p.get("cn", 0.0))
    u_a, u_b = -share * w_b, -share * w_a
    out_a = i_a + _cubic(u_a, p["k1"], p["k2"], p["k3"])
    out_b = i_b + _cubic(u_b, p["k1"], p["k2"], p["k3"])
    return out_a - out_b


def p1db(pin, gain):
    """Input power where the gain has fallen 1 dB below its value at the lowest input.

    Linear between the two levels either side; None when the gain never falls 1 dB.
    """
    pin, gain = paired_arrays(pin, gain, "pin and gain")
    if pin.size < 2 or np.any(np.diff(pin) <= 0):
        raise ValueError("pin must be two or more levels, strictly rising")
    drop = gain[0] - gain
    above = np.flatnonzero(drop >= 1.0)
    if above.size == 0:
        return None
    k = above[0]
    return float(pin[k - 1] + (pin[k] - pin[k - 1]) * (1.0 - drop[k - 1]) / (drop[k] - drop[k - 1]))
