# LNA model

model/baglin_lna.va is a Verilog-A model of the lna block for OpenVAF. It has the lna's ports
(rfin_p rfin_n rfout_p rfout_n vbn vcas vcb vdd vss) and the same passive network, and it
replaces the core's transistors by three polynomial transconductors a side. Each carries only
the deviation from its bias current, so the model's operating point is the lna's without its DC
currents.

## Equations

Side a is shown. Side b is the same with a and b, p and n exchanged.

| element | branch | equation |
|---|---|---|
| main transconductor | X to source | i = g1 v + g2 v^2 + g3 v^3, v = V(gp, sp) - V(vbn) |
| cascode | output to X | i = c1 w + c2 w^2 + c3 w^3 + gds2 (V(op) - V(vdd) + w) + Cdx d/dt V(op, xa), w = V(vcas, xa) - vgs2 |
| canceller | output to vss | i = k1 u + k2 u^2 + k3 u^3, u = V(g3a) - V(vcb) |
| canceller gate | g3a | Cp from xb, Cgc to vss, Cgd3 to op, Rb to vcb |
| input | rfin_p to gp | Cin, then Lg with its series loss rlg; Rg from vbn; Cgs + Cex from gp to sp |
| degeneration | sp to vss | Ls with its series loss rls |
| X | xa | Cx to vss |
| output | op | Cop and gop (to vdd), Ld with rld from vdd, Cout to rfout_p |
| wire loads | | the lna's estimated wire capacitors at rfin, a, g, s, op and rfout |

Three elements are for design studies and are left out at their defaults. They carry no
transistor fit. benches/breakdown.py sets them to try changes of the drawn core.

| element | parameters | connection |
|---|---|---|
| source trap | ctrap (0 leaves it out), ltrap, rtrap | ctrap in series with ltrap and rtrap from sp to vss (and sn) |
| coil across X | cxb (0 leaves it out), lx, rlx | lx with its loss rlx behind a DC block cxb from xa to xb, built as two halves meeting at a centre tap |
| neutralising capacitor | cn | from g3a to on and from g3b to op, across from Cgd3 |

Because g2 acts through Ls, the second-order products at 2f0 and at f2 - f1 return to the gate and
make IM3 of their own, which a g1 and g3 transconductor cannot show near the canceller's null.

A series is valid only near the point it was fitted at. Each drive passes unchanged within a
span (vspan and wspan are the gate sweep's and X's whole ranges, cut where the series would stop
rising; uspan is 0.1 V) and bends flat beyond it. Without this, the cascode's cubic has a
second DC solution with a negative slope (doc/failures.md, Model). Compression beyond the spans
belongs to the model, not to the transistors.

## Parameters

The model bench and the records take every parameter from block simulations at their own corner
(benches/model.py, `characterise`). Nothing is fitted to a two-tone.

| parameters | block simulation | fit |
|---|---|---|
| g1, g2, g3 | the IP in hold at the code; gate of side a swept over vbn +- 0.2 V (.dc) | Taylor coefficients about vbn of the side's drain-coil current against its own vgs (degree 5 within +- 0.1 V) |
| c1, c2, c3, vgs2 | the same sweep | the same current against X's fall; c1 is the slope less gds2 |
| k1, k2, k3 a code | the IP in hold; vcb forced from 0 to 0.8 V (.dc), so the canceller's gate follows it | Taylor coefficients of the drain-coil current within +- 30 mV of each code's DAC level |
| Cgs | the core alone at its operating point, gate driven (.ac at 2.44 GHz) | Im(y11) / w |
| Cgc, Cgd3 | the same, gate driven and then output driven | the Cp divider v(g3b) / v(xa), then v(g3a) / v(op) with Cp in series with the other X |
| Cx, gds2, Cdx | the same | X's admittance -g1 / (v(xa) / v(gp)) and v(xa) / v(op) |
| Cop, gop | the same, output driven | y22 less the canceller's, Cgd3's and the cascode's parts |
| Cin, Cex, Cout, Cp, Rg, Rb | each kit device alone at the corner (.ac and .op) | geometries read from spice/lna.spice and spice/lna_core.spice |
| Lg, Ls, Ld and their loss | spice/lna.spice and spice/coil.spice | the coil's own Q = 10 expression |

python/baglin/modelfit.py holds the fits. tests/test_modelfit.py checks them on polynomials and
networks of known answer.

## Bench

`signoff sim signoff/baglin.toml model --corner tt --samples 0` runs benches/model.py. It compiles
the model with openvaf in the run folder, calibrates the IP on transistors, fits the model at the
calibrated code, and runs the same two-tone on both. The tones are 2.440 and 2.450 GHz at
-30 dBm each, with the same sources, 100 ohm load, 5 ps step, 100 ns window and FFT (iip3's
`run` and python/baglin/twotone.py). The model takes vbn, vcas and vcb from the hold operating
point at that code.

| figure | meaning |
|---|---|
| cal_code | the calibrated code |
| model_iip3_dbm, transistor_iip3_dbm | IIP3 at the calibrated code |
| iip3_error_db | their absolute difference (the specification's row model_iip3: at most 1.5 dB at tt) |
| model_gain_db, transistor_gain_db | gain of the two-tone |
| model_core_g3, transistor_core_g3 | the core's quasi-static g3 at the calibrated code (mA/V3), the model's from its equations and the transistors' from coreg3's stepped transient |

## Records

`make records` runs benches/records.py. It writes IIP3 and gain at every code at tt, ss_cold,
ss_hot and ff_cold, IM3 and output power against input power at tt, and the code of the
model's g3 zero from -20 to 85 C. The results go to doc/records.md and
build/records/records.json, which the datasheet reads.

## IIP3 breakdown

`make breakdown` runs benches/breakdown.py at tt, ss_cold, ss_hot and ff_cold. It fits the model
at each corner as the records do, then runs two-tones of the model alone. At tt it removes or
changes each nonlinear term and the X node's loading in turn, and at every corner it tries the
stretch row's three design changes. The results and their run go to doc/breakdown.md. Before
each design is used, the bench checks the compiled model against the same equations typed out as
a linear SPICE netlist (AC at 2.44 GHz) and checks that a balanced drive gives a balanced
response at every internal node (Design failures, Model).

## What the model leaves out

- Cgs, Cx and the output's capacitances are linear and fitted at 2.44 GHz alone.
- The main pair's drain modulation is taken at the DC impedance of X.
- The output swing's own nonlinearity is left out (M2 and M3 near triode, junction capacitances).
  On the transistors it moved the IIP3 by about 0.5 dB in the first review.
- The canceller's series comes from DC at its gate, so it carries no lag of its own beyond the
  Cp divider.
