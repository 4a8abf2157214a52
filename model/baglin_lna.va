// BAGLIN LNA behavioural model
`include "disciplines.vams"
`include "constants.vams"

module baglin_lna(rfin_p, rfin_n, rfout_p, rfout_n, vbn, vcas, vcb, vdd, vss);
inout rfin_p, rfin_n, rfout_p, rfout_n, vbn, vcas, vcb, vdd, vss;
electrical rfin_p, rfin_n, rfout_p, rfout_n, vbn, vcas, vcb, vdd, vss;
electrical ap, an, lgp, lgn, gp, gn, sp, sn, lsp, lsn;
electrical xa, xb, g3a, g3b, op, on, ldp, ldn;
electrical tsp, tsn, xca, xcb, xm;

// Defaults are the fit at tt, code 15. The benches set every parameter from their own block
// runs at their corner.

// input coupling, gate coils and gate bias
parameter real cin = 5.41e-12 from (0:inf);
parameter real lg = 11.5e-9 from (0:inf);
parameter real rlg = 17.6 from (0:inf);
parameter real rg = 26.2e3 from (0:inf);
parameter real cex = 0.256e-12 from [0:inf);

// source degeneration and load tanks
parameter real ls = 0.65e-9 from (0:inf);
parameter real rls = 1.0 from (0:inf);
parameter real ld = 4.2e-9 from (0:inf);
parameter real rld = 6.44 from (0:inf);
parameter real cout = 0.387e-12 from (0:inf);

// estimated wire loads outside the core
parameter real cwrin = 20e-15 from [0:inf);
parameter real cwa = 10e-15 from [0:inf);
parameter real cwg = 20e-15 from [0:inf);
parameter real cws = 20e-15 from [0:inf);
parameter real cwo = 30e-15 from [0:inf);
parameter real cwrout = 20e-15 from [0:inf);

// main transconductor of each side, deviation from its bias current
parameter real g1 = 21.7e-3;
parameter real g2 = 0.032;
parameter real g3 = -0.033;
parameter real cgs = 0.096e-12 from [0:inf);

// cascode: current into X against vcas - X, deviation from vgs2
parameter real vgs2 = 0.682;
parameter real c1 = 34.0e-3;
parameter real c2 = 0.113;
parameter real c3 = 0.063;
parameter real cx = 0.211e-12 from [0:inf);
parameter real gds2 = 1.69e-3;
parameter real cdx = 0.021e-12 from [0:inf);

// canceller of each side, gate against vcb, driven from the other X through cp
parameter real k1 = 0.65e-3;
parameter real k2 = 8.9e-3;
parameter real k3 = 0.080;
parameter real cp = 4.06e-12 from (0:inf);
parameter real cgc = 0.300e-12 from [0:inf);
parameter real cgd3 = 0.176e-12 from [0:inf);
parameter real rb = 324e3 from (0:inf);

// core's own load on each output node
parameter real cop = 0.231e-12 from [0:inf);
parameter real gop = 0.12e-3 from [0:inf);

// design-study elements, left out at their defaults (ctrap = cxb = cn = 0): a series trap
// from each source to vss, a coil behind a DC block from xa to xb, and a capacitor from each
// canceller gate to the other side's output that neutralises Cgd3
parameter real ctrap = 0 from [0:inf);
parameter real ltrap = 1e-9 from (0:inf);
parameter real rtrap = 0 from [0:inf);
parameter real cxb = 0 from [0:inf);
parameter real lx = 1e-9 from (0:inf);
parameter real rlx = 0 from [0:inf);
parameter real cn = 0 from [0:inf);

// ranges over which the series were fitted
parameter real vspan = 0.1 from (0:inf);
parameter real wspan = 0.058 from (0:inf);
parameter real uspan = 0.1 from (0:inf);

real va, vb, wa, wb, ua, ub;

// Pass a drive unchanged within its fitted span and bend it flat beyond, so that a cubic
// that turns over outside the span cannot give a second DC solution.
analog function real held;
    input x, span;
    real x, span;
    real bend;
    begin
        bend = 0.2 * span;
        if (abs(x) <= span)
            held = x;
        else if (x > 0)
            held = span + bend * tanh((x - span) / bend);
        else
            held = -span - bend * tanh((-x - span) / bend);
    end
endfunction

analog begin
    // drive of each transconductor
    va = held(V(gp, sp) - V(vbn, vss), vspan);
    vb = held(V(gn, sn) - V(vbn, vss), vspan);
    wa = held(V(vcas, xa) - vgs2, wspan);
    wb = held(V(vcas, xb) - vgs2, wspan);
    ua = held(V(g3a, vcb), uspan);
    ub = held(V(g3b, vcb), uspan);

    // input network
    I(rfin_p, ap) <+ cin * ddt(V(rfin_p, ap));
    I(rfin_n, an) <+ cin * ddt(V(rfin_n, an));
    V(ap, lgp) <+ lg * ddt(I(ap, lgp));
    V(an, lgn) <+ lg * ddt(I(an, lgn));
    I(lgp, gp) <+ V(lgp, gp) / rlg;
    I(lgn, gn) <+ V(lgn, gn) / rlg;
    I(vbn, gp) <+ V(vbn, gp) / rg;
    I(vbn, gn) <+ V(vbn, gn) / rg;
    I(gp, sp) <+ (cgs + cex) * ddt(V(gp, sp));
    I(gn, sn) <+ (cgs + cex) * ddt(V(gn, sn));

    // source coils
    V(sp, lsp) <+ ls * ddt(I(sp, lsp));
    V(sn, lsn) <+ ls * ddt(I(sn, lsn));
    I(lsp, vss) <+ V(lsp, vss) / rls;
    I(lsn, vss) <+ V(lsn, vss) / rls;

    // source traps; their nodes are tied to vss through 1 ohm when left out
    if (ctrap > 0) begin
        I(sp, tsp) <+ ctrap * ddt(V(sp, tsp));
        I(sn, tsn) <+ ctrap * ddt(V(sn, tsn));
        V(tsp, vss) <+ ltrap * ddt(I(tsp, vss)) + rtrap * I(tsp, vss);
        V(tsn, vss) <+ ltrap * ddt(I(tsn, vss)) + rtrap * I(tsn, vss);
    end else begin
        I(tsp, vss) <+ V(tsp, vss);
        I(tsn, vss) <+ V(tsn, vss);
    end

    // coil across X, as two halves from xa and xb to its centre tap xm, each behind half of
    // the DC block; no DC reaches xm, so it is held at vss through 1 Mohm
    if (cxb > 0) begin
        I(xa, xca) <+ 2 * cxb * ddt(V(xa, xca));
        I(xb, xcb) <+ 2 * cxb * ddt(V(xb, xcb));
        V(xca, xm) <+ 0.5 * (lx * ddt(I(xca, xm)) + rlx * I(xca, xm));
        V(xcb, xm) <+ 0.5 * (lx * ddt(I(xcb, xm)) + rlx * I(xcb, xm));
        I(xm, vss) <+ V(xm, vss) / 1e6;
    end else begin
        I(xca, vss) <+ V(xca, vss);
        I(xcb, vss) <+ V(xcb, vss);
        I(xm, vss) <+ V(xm, vss);
    end

    // main pair: i = g1 v + g2 v^2 + g3 v^3 from X to the source
    I(xa, sp) <+ g1 * va + g2 * va * va + g3 * va * va * va;
    I(xb, sn) <+ g1 * vb + g2 * vb * vb + g3 * vb * vb * vb;

    // cascodes from the output to X
    I(op, xa) <+ c1 * wa + c2 * wa * wa + c3 * wa * wa * wa;
    I(on, xb) <+ c1 * wb + c2 * wb * wb + c3 * wb * wb * wb;
    I(op, xa) <+ gds2 * (V(op, vdd) + V(vcas, xa) - vgs2) + cdx * ddt(V(op, xa));
    I(on, xb) <+ gds2 * (V(on, vdd) + V(vcas, xb) - vgs2) + cdx * ddt(V(on, xb));
    I(xa, vss) <+ cx * ddt(V(xa, vss));
    I(xb, vss) <+ cx * ddt(V(xb, vss));

    // canceller: gate on cp from the other side's X, held at vcb by rb
    I(xb, g3a) <+ cp * ddt(V(xb, g3a));
    I(xa, g3b) <+ cp * ddt(V(xa, g3b));
    I(vcb, g3a) <+ V(vcb, g3a) / rb;
    I(vcb, g3b) <+ V(vcb, g3b) / rb;
    I(g3a, vss) <+ cgc * ddt(V(g3a, vss));
    I(g3b, vss) <+ cgc * ddt(V(g3b, vss));
    I(g3a, op) <+ cgd3 * ddt(V(g3a, op));
    I(g3b, on) <+ cgd3 * ddt(V(g3b, on));
    I(g3a, on) <+ cn * ddt(V(g3a, on));
    I(g3b, op) <+ cn * ddt(V(g3b, op));
    I(op, vss) <+ k1 * ua + k2 * ua * ua + k3 * ua * ua * ua;
    I(on, vss) <+ k1 * ub + k2 * ub * ub + k3 * ub * ub * ub;

    // output nodes: core load, tank coils, coupling to the load
    I(op, vss) <+ cop * ddt(V(op, vss)) + gop * V(op, vdd);
    I(on, vss) <+ cop * ddt(V(on, vss)) + gop * V(on, vdd);
    V(vdd, ldp) <+ ld * ddt(I(vdd, ldp));
    V(vdd, ldn) <+ ld * ddt(I(vdd, ldn));
    I(ldp, op) <+ V(ldp, op) / rld;
    I(ldn, on) <+ V(ldn, on) / rld;
    I(op, rfout_p) <+ cout * ddt(V(op, rfout_p));
    I(on, rfout_n) <+ cout * ddt(V(on, rfout_n));

    // wire loads
    I(rfin_p, vss) <+ cwrin * ddt(V(rfin_p, vss));
    I(rfin_n, vss) <+ cwrin * ddt(V(rfin_n, vss));
    I(ap, vss) <+ cwa * ddt(V(ap, vss));
    I(an, vss) <+ cwa * ddt(V(an, vss));
    I(gp, vss) <+ cwg * ddt(V(gp, vss));
    I(gn, vss) <+ cwg * ddt(V(gn, vss));
    I(sp, vss) <+ cws * ddt(V(sp, vss));
    I(sn, vss) <+ cws * ddt(V(sn, vss));
    I(op, vss) <+ cwo * ddt(V(op, vss));
    I(on, vss) <+ cwo * ddt(V(on, vss));
    I(rfout_p, vss) <+ cwrout * ddt(V(rfout_p, vss));
    I(rfout_n, vss) <+ cwrout * ddt(V(rfout_n, vss));
end
endmodule
