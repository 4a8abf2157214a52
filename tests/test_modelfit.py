"""Tests of the model's parameter fits on signals of known answer."""
import cmath
import math

import numpy as np
import pytest

from baglin import modelfit

G1, G2, G3 = 21e-3, 0.032, -0.033       # A/V, A/V^2, A/V^3
W = 2 * math.pi * 2.44e9


def test_taylor_returns_known_polynomial():
    v = np.linspace(-0.1, 0.1, 101)
    i = 3.6e-3 + G1 * v + G2 * v ** 2 + G3 * v ** 3 + 0.02 * v ** 4 - 0.5 * v ** 5
    fit = modelfit.taylor(v, i)
    assert fit["a0"] == pytest.approx(3.6e-3, rel=1e-9)
    assert fit["a1"] == pytest.approx(G1, rel=1e-9)
    assert fit["a2"] == pytest.approx(G2, rel=1e-7)
    assert fit["a3"] == pytest.approx(G3, rel=1e-6)


def test_taylor_about_an_offset_point():
    # exponential: the n-th coefficient at v0 is I(v0) / (n! s^n)
    slope = 0.035
    v = np.linspace(0.3, 0.6, 301)
    i = 1e-6 * np.exp(v / slope)
    v0 = 0.45
    fit = modelfit.taylor(v, i, v0, half_width=0.02, order=7)
    i0 = 1e-6 * math.exp(v0 / slope)
    assert fit["a1"] == pytest.approx(i0 / slope, rel=1e-4)
    assert fit["a2"] == pytest.approx(i0 / (2 * slope ** 2), rel=1e-3)
    assert fit["a3"] == pytest.approx(i0 / (6 * slope ** 3), rel=1e-2)


def test_taylor_sign_of_g2_and_g3_not_swapped():
    v = np.linspace(-0.05, 0.05, 51)
    fit = modelfit.taylor(v, -G2 * v ** 2 + 2 * G3 * v ** 3)
    assert fit["a2"] == pytest.approx(-G2, rel=1e-6)
    assert fit["a3"] == pytest.approx(2 * G3, rel=1e-6)


def test_taylor_rejects_bad_input():
    v = np.linspace(-0.1, 0.1, 21)
    with pytest.raises(ValueError):
        modelfit.taylor(v, v[:-1])
    with pytest.raises(ValueError):
        modelfit.taylor(v, np.where(v > 0, np.nan, v))
    with pytest.raises(ValueError):
        modelfit.taylor(v, v, v0=0.5)                 # nothing on one side
    with pytest.raises(ValueError):
        modelfit.taylor(v, v, half_width=0.01)        # too few points


def test_series_at_each_level():
    v = np.linspace(0.0, 1.0, 501)
    i = 0.5 * v ** 3
    series = modelfit.series_at(v, i, [0.2, 0.6], 0.05)
    assert series["a1"] == pytest.approx([1.5 * 0.04, 1.5 * 0.36], rel=1e-6)
    assert series["a2"] == pytest.approx([1.5 * 0.2, 1.5 * 0.6], rel=1e-6)
    assert series["a3"] == pytest.approx([0.5, 0.5], rel=1e-6)


def test_main_side_transconductor_and_cascode():
    vgs = 0.75 + np.linspace(-0.1, 0.1, 101)
    dv = vgs - 0.75
    idrain = 3.6e-3 + G1 * dv + G2 * dv ** 2 + G3 * dv ** 3
    di = idrain - 3.6e-3
    vx = 0.52 - di / 0.036 - 4.0 * di ** 2       # X falls as the current rises
    side = modelfit.main_side(vgs, idrain, vx)
    assert side["g1"] == pytest.approx(G1, rel=1e-7)
    assert side["g2"] == pytest.approx(G2, rel=1e-6)
    assert side["g3"] == pytest.approx(G3, rel=1e-5)
    assert side["vx0"] == pytest.approx(0.52)
    assert side["c1"] == pytest.approx(0.036, rel=1e-4)
    assert side["c2"] == pytest.approx(-4.0 * 0.036 ** 3, rel=1e-3)   # series inverse
    assert side["id0"] == pytest.approx(3.6e-3, rel=1e-9)


def forward(cp, cg, cgd3, rb, cx, g1, c1, cop, gop, k1):
    """The model's own small-signal ratios for the inverse fits."""
    y_gate = 1j * W * cg + 1 / rb
    alpha = 1j * W * cp / (1j * W * cp + y_gate)
    y_cp = modelfit.gate_branch(cp, cg, rb, W)
    h = -g1 / (c1 + 1j * W * cx + y_cp)
    beta = 1j * W * cgd3 / (1j * W * (cp + cg) + 1 / rb)
    y22 = 1j * W * cop + gop + 1j * W * cgd3 * (1 - beta) + k1 * beta
    return alpha, h, beta, y22


def test_network_fits_invert_the_model():
    cp, cg, cgd3, rb, cx = 4.06e-12, 0.48e-12, 0.25e-12, 324e3, 0.23e-12
    g1, c1, cop, gop, k1 = 0.0217, 0.0357, 0.19e-12, 1e-4, 7.5e-4
    alpha, h, beta, y22 = forward(cp, cg, cgd3, rb, cx, g1, c1, cop, gop, k1)
    gate = modelfit.gate_capacitance(alpha, cp, rb, W)
    assert gate["cg"] == pytest.approx(cg, rel=1e-9)
    assert gate["gg"] == pytest.approx(0, abs=1e-12)
    assert modelfit.gate_drain_capacitance(beta, cp, cg, rb, W) == pytest.approx(cgd3, rel=1e-9)
    # the other side's X at 30 ohm instead of ground
    y_xb = 1 / 30.0
    y_series = 1j * W * cp * y_xb / (1j * W * cp + y_xb)
    beta_x = 1j * W * cgd3 / (1j * W * cg + 1 / rb + y_series)
    assert modelfit.gate_drain_capacitance(beta_x, cp, cg, rb, W, y_xb) == pytest.approx(
        cgd3, rel=1e-9)
    y_cp = modelfit.gate_branch(cp, cg, rb, W)
    assert modelfit.x_capacitance(h, g1, c1, y_cp, W)["cx"] == pytest.approx(cx, rel=1e-9)
    load = modelfit.output_load(y22, beta, cgd3, k1, W)
    assert load["cop"] == pytest.approx(cop, rel=1e-9)
    assert load["gop"] == pytest.approx(gop, rel=1e-9)


def test_gate_capacitance_from_a_lagging_divider():
    # 0.8 of X at the gate with no loss: Cg = Cp / 4
    gate = modelfit.gate_capacitance(cmath.rect(0.8, 0.0), 4e-12, 1e15, W)
    assert gate["cg"] == pytest.approx(1e-12, rel=1e-9)


def test_spice_numbers():
    assert modelfit.spice_number("20f") == pytest.approx(20e-15)
    assert modelfit.spice_number("11.5n") == pytest.approx(11.5e-9)
    assert modelfit.spice_number("10meg") == pytest.approx(1e7)
    assert modelfit.spice_number("52u") == pytest.approx(52e-6)
    with pytest.raises(ValueError):
        modelfit.spice_number("abc")


COIL = """.subckt coil a b l=5n
L1 a mid {l}
R1 mid b {6.2832*2.44e9*l/10}
.ends coil
"""


def test_coil_resistance_for_q_10():
    assert modelfit.coil_resistance(COIL, 4.2e-9) == pytest.approx(
        2 * math.pi * 2.44e9 * 4.2e-9 / 10, rel=1e-4)
    with pytest.raises(ValueError):
        modelfit.coil_resistance(COIL.replace("R1 mid b", "R2 mid b"), 1e-9)
    with pytest.raises(ValueError):
        modelfit.coil_resistance(COIL.replace("{6.2832", "{__import__('os')"), 1e-9)


LNA = """.subckt lna rfin_p rfin_n rfout_p rfout_n vbn vcas vcb vdd vss
XCinp rfin_p ap cap_cmim w=60u l=60u
XLgp ap gp coil l=11.5n
XRgp vbn gp vss rhigh w=0.5u l=8u
XCexp gp sp cap_cmim w=13u l=13u
XLsp sp vss coil l=0.65n
XLdp vdd op coil l=4.2n
XCop op rfout_p cap_cmim w=16u l=16u
Cwrip rfin_p vss 20f
Cwap ap vss 10f
Cwgp gp vss 20f
Cwsp sp vss 20f
Cwop op vss 30f
Cwrop rfout_p vss 20f
.ends lna
"""
CORE = """.subckt lna_core gp gn sp sn op on vcas vcb vss
XCpa xb g3a cap_cmim w=52u l=52u
XRba vcb g3a vss rhigh w=0.5u
+ l=100u
.ends lna_core
"""


def test_lna_passives_read_from_netlists():
    values, devices = modelfit.lna_passives(LNA, CORE, COIL)
    assert values["lg"] == pytest.approx(11.5e-9)
    assert values["rld"] == pytest.approx(2 * math.pi * 2.44e9 * 4.2e-9 / 10, rel=1e-4)
    assert values["cwo"] == pytest.approx(30e-15)
    assert devices["cp"] == ("cap_cmim", pytest.approx(52e-6), pytest.approx(52e-6))
    assert devices["rb"] == ("rhigh", pytest.approx(0.5e-6), pytest.approx(100e-6))
    with pytest.raises(ValueError):
        modelfit.lna_passives(LNA.replace("XLgp", "XLgx"), CORE, COIL)


def test_model_card_needs_every_parameter():
    params = {key: 1.0 for key in modelfit.CARD_ORDER}
    card = modelfit.model_card("m1", params)
    assert card.startswith(".model m1 baglin_lna ")
    assert card.count("=") == len(modelfit.CARD_ORDER)
    del params["g2"]
    with pytest.raises(ValueError):
        modelfit.model_card("m1", params)
    params["g2"] = float("nan")
    with pytest.raises(ValueError):
        modelfit.model_card("m1", params)


def test_model_card_writes_study_elements_only_when_given():
    params = {key: 1.0 for key in modelfit.CARD_ORDER}
    assert "cn=" not in modelfit.model_card("m1", params)
    params.update(cn=2e-13, cxb=2e-11)
    card = modelfit.model_card("m1", params)
    assert " cn=2e-13" in card and " cxb=2e-11" in card and "ctrap" not in card
    assert card.count("=") == len(modelfit.CARD_ORDER) + 2
    params["cn"] = float("inf")
    with pytest.raises(ValueError):
        modelfit.model_card("m1", params)


def bare_params(**changes):
    params = {key: 0.0 for key in modelfit.CARD_ORDER}
    params.update(g1=G1, g2=G2, g3=G3, c1=0.036, cp=4e-12, cgc=1e-12, rls=0.0)
    params.update(changes)
    return params


def test_quasi_static_main_pair_alone():
    # no canceller, no degeneration: i_a - i_b = g1 v + g3 v^3 / 4, even terms cancel
    v = np.array([0.02, 0.04, 0.06, 0.08, -0.02, -0.04, -0.06, -0.08])
    idiff = modelfit.quasi_static_current(bare_params(), v)
    assert idiff == pytest.approx(G1 * v + G3 * v ** 3 / 4, rel=1e-9)


def test_quasi_static_canceller_adds_positive_g3():
    # a linear cascode puts X at -i / c1; 0.8 of the other X reaches the canceller's gate
    v = np.array([0.01, -0.01])
    k3 = 0.1
    idiff = modelfit.quasi_static_current(bare_params(g2=0.0, g3=0.0, k3=k3, c1=0.034,
                                                      gds2=0.002), v)
    x = G1 * 0.005 / 0.036 * 0.8              # gate drive of side a for v = 0.01
    assert idiff[0] == pytest.approx(G1 * 0.01 + 2 * k3 * x ** 3, rel=1e-9)
    assert idiff[1] == pytest.approx(-idiff[0], rel=1e-12)


def test_quasi_static_neutralising_capacitor_loads_the_gate_as_cgc_does():
    # at DC the outputs are held, so Cn divides the gate drive exactly as Cgc would
    v = np.array([0.02, -0.05, 0.08])
    base = dict(g2=0.0, k2=0.004, k3=0.1, gds2=0.002, cgd3=0.2e-12)
    with_cn = modelfit.quasi_static_current(bare_params(cn=0.3e-12, **base), v)
    as_cgc = modelfit.quasi_static_current(bare_params(cgc=1.3e-12, **base), v)
    without = modelfit.quasi_static_current(bare_params(**base), v)
    assert with_cn == pytest.approx(as_cgc, rel=1e-12)
    assert not with_cn == pytest.approx(without, rel=1e-6)


def test_p1db_on_a_known_compression():
    pin = np.arange(-30.0, 1.0, 1.0)
    gain = 13.0 - 0.1 * np.maximum(pin + 20.0, 0.0)     # 1 dB down at -10 dBm
    assert modelfit.p1db(pin, gain) == pytest.approx(-10.0, abs=1e-9)
    assert modelfit.p1db(pin, np.full(pin.size, 13.0)) is None
    with pytest.raises(ValueError):
        modelfit.p1db(pin[::-1], gain[::-1])


def test_main_side_fits_within_its_half_width_and_spans_the_sweep():
    vgs = 0.75 + np.linspace(-0.2, 0.2, 201)
    dv = vgs - 0.75
    bend = np.where(np.abs(dv) > 0.1, 1e-3 * (np.abs(dv) - 0.1) ** 2, 0.0)   # outside the fit
    idrain = 3.6e-3 + G1 * dv + G2 * dv ** 2 + G3 * dv ** 3 + bend
    vx = 0.52 - (idrain - 3.6e-3) / 0.036
    side = modelfit.main_side(vgs, idrain, vx, half_width=0.1)
    assert side["g3"] == pytest.approx(G3, rel=1e-6)
    assert side["vspan"] == pytest.approx(0.2, rel=1e-6)
    assert side["wspan"] == pytest.approx(min(0.52 - vx.min(), vx.max() - 0.52), rel=1e-3)


def test_rising_span_stops_where_the_cubic_turns():
    # 1 + x - 3 x^2 falls to 0.1 at x = 0.739 and 1 - x - 3 x^2 at x = 0.406
    span = modelfit.rising_span(1.0, 0.5, -1.0, 2.0)
    assert span == pytest.approx((-1 + math.sqrt(11.8)) / 6, abs=0.006)
    assert span <= (-1 + math.sqrt(11.8)) / 6
    assert modelfit.rising_span(1.0, 0.0, 0.0, 0.3) == pytest.approx(0.3)
    with pytest.raises(ValueError):
        modelfit.rising_span(-1.0, 0.0, 0.0, 0.3)
