"""BAGLIN IIP3 contributors and the stretch row's attempts, on the Verilog-A model."""
import argparse
import json
import math
import os
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(HERE))
import iip3  # noqa: E402
import model  # noqa: E402
import records  # noqa: E402
from baglin import bench, cancellation, modelfit, twotone, wrdata  # noqa: E402

PART = "breakdown_part.json"
LAG_CODE = records.CHAR_CODE             # code of every AC figure (lag, gain for Ld)
LAG_3F0 = math.degrees(math.atan(1 / 3))    # the gate lag of a single X pole at 3 f0
BALANCE = 1e-6                           # largest common-mode share of a balanced AC response
LINEAR_DB, LINEAR_DEG = 0.01, 0.05       # model against its typed-out linear network
PAIRS = [("ap", "an"), ("gp", "gn"), ("sp", "sn"), ("xa", "xb"), ("g3a", "g3b"), ("op", "on")]

# Attempts, sized at tt (Design failures, iip3_gain attempts); Ld keeps the canceller-off
# gain of the fitted lna at tt.
SMALL = dict(scale=0.5, shift=0.025, ld=4.375e-9)        # M3 at half width, DAC 25 mV higher
TRAP_L = 2e-9                                            # a Q = 10 coil, as Lg, Ls and Ld
NEUTRAL = dict(cn=176e-15, lx=14e-9, cxb=20e-12, ld=3.80e-9)


def variant(fit, params=None, series=None, levels=None):
    """A copy of a fit with some parameters, canceller series or DAC levels replaced."""
    return dict(fit, params=dict(fit["params"], **(params or {})),
                series=series if series is not None else fit["series"],
                levels=levels if levels is not None else fit["levels"])


def code_params(design, code):
    """params_at one code, or with the canceller biased off (k1 = k2 = k3 = 0) for None."""
    params, op = records.params_at(design, records.CHAR_CODE if code is None else code)
    if code is None:
        params.update(k1=0.0, k2=0.0, k3=0.0)
    return params, op


def tone(folder, design, code, name):
    """model_tone at one code (None: canceller off) and its IM3 phasors."""
    params, op = code_params(design, code)
    result = model.model_tone(folder, params, op, design["vdd"], model.LEVEL, name)
    data = wrdata.read(pathlib.Path(folder) / "model_tone.dat", ["vout"])
    result["phasors"] = twotone.im3_phasors(data["scale"], data["vout"], iip3.F1, iip3.F2,
                                            iip3.WINDOW)
    return result


def ac_text(device, node, op, vdd):
    """An AC deck at f0 around `device`: the model's bias, source and load, a 1 V
    differential drive."""
    lines = ["* BAGLIN model, AC at f0", model.bias_lines(op, vdd) + bench.AC_DRIVE
             + ".options method=gear reltol=1e-4", device, ".control",
        "pre_osdi " + model.OSDI, f"ac lin 1 {model.F0} {model.F0}",
        "let gain = db(mag(v(rfout_p)-v(rfout_n)))",
        f"let lag = 180/pi*(cph(v({node('gp')})-v({node('sp')}))-cph(v({node('g3a')})))",
        'echo "gain = $&gain"', 'echo "lag = $&lag"']
    for a, b in PAIRS:
        lines += [f"let cm_{a} = mag(v({node(a)})+v({node(b)}))/mag(v({node(a)})-v({node(b)}))",
                  f'echo "cm_{a} = $&cm_{a}"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def wrapped(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


def ac(folder, params, op, vdd, name="breakdown_ac"):
    """Gain (dB, relative) and the canceller gate's lag on M1a's vgs at f0, on the model.

    Fails when the compiled model answers a balanced drive with an unbalanced response.
    """
    card = modelfit.model_card("lnamodel", params)
    device = f"{card}\nnlna rfin_p rfin_n rfout_p rfout_n vbn vcas vcb vdd 0 lnamodel"
    log = bench.ngspice(ac_text(device, lambda n: f"nlna#{n}", op, vdd), folder, name)
    found = bench.figures(log, ["gain", "lag"] + [f"cm_{a}" for a, _ in PAIRS])
    worst = max(found[f"cm_{a}"] for a, _ in PAIRS)
    if not worst < BALANCE:
        raise RuntimeError(f"the compiled model is unbalanced: common-mode share {worst:.3g} "
                           "under a balanced drive")
    return dict(gain=found["gain"], lag=wrapped(found["lag"]))


def linear_netlist(p):
    """The model's equations at their operating point, typed out as a linear SPICE netlist."""
    lines = []
    for q, x, y, o, other in (("p", "a", "b", "op", "on"), ("n", "b", "a", "on", "op")):
        a, lg, g, s, ls, ld = (f"l_{n}{q}" for n in ("a", "lg", "g", "s", "ls", "ld"))
        xx, xy, gate, out, out2 = f"l_x{x}", f"l_x{y}", f"l_g3{x}", f"l_{o}", f"l_{other}"
        lines += [f"cin{q} rfin_{q} {a} {p['cin']}", f"llg{q} {a} {lg} {p['lg']}",
                  f"rlg{q} {lg} {g} {p['rlg']}", f"rg{q} vbn {g} {p['rg']}",
                  f"cgs{q} {g} {s} {p['cgs'] + p['cex']}", f"lls{q} {s} {ls} {p['ls']}",
                  f"rls{q} {ls} 0 {p['rls']}", f"gm{q} {xx} {s} {g} {s} {p['g1']}",
                  f"gc{q} {out} {xx} vcas {xx} {p['c1'] + p['gds2']}",
                  f"gd{q} {out} {xx} {out} vdd {p['gds2']}", f"cdx{q} {out} {xx} {p['cdx']}",
                  f"cx{q} {xx} 0 {p['cx']}", f"cp{q} {xy} {gate} {p['cp']}",
                  f"rb{q} vcb {gate} {p['rb']}", f"cgc{q} {gate} 0 {p['cgc']}",
                  f"cgd{q} {gate} {out} {p['cgd3']}", f"gk{q} {out} 0 {gate} vcb {p['k1']}",
                  f"cop{q} {out} 0 {p['cop']}", f"lld{q} vdd {ld} {p['ld']}",
                  f"rld{q} {ld} {out} {p['rld']}", f"cout{q} {out} rfout_{q} {p['cout']}",
                  f"cwi{q} rfin_{q} 0 {p['cwrin']}", f"cwa{q} {a} 0 {p['cwa']}",
                  f"cwg{q} {g} 0 {p['cwg']}", f"cws{q} {s} 0 {p['cws']}",
                  f"cwo{q} {out} 0 {p['cwo']}", f"cwr{q} rfout_{q} 0 {p['cwrout']}"]
        if p["gop"] > 0:
            lines.append(f"rop{q} {out} vdd {1 / p['gop']}")
        if p.get("cn", 0) > 0:
            lines.append(f"cn{q} {gate} {out2} {p['cn']}")
        if p.get("ctrap", 0) > 0:
            lines += [f"ctr{q} {s} l_t{q} {p['ctrap']}", f"ltr{q} l_t{q} l_u{q} {p['ltrap']}",
                      f"rtr{q} l_u{q} 0 {max(p['rtrap'], 1e-6)}"]
    if p.get("cxb", 0) > 0:
        lines += [f"cxb l_xa l_xc {p['cxb']}", f"llx l_xc l_xd {p['lx']}",
                  f"rlx l_xd l_xb {max(p['rlx'], 1e-6)}"]
    return "\n".join(lines)


def linear_check(folder, params, op, vdd):
    """The compiled model against its own linear equations at f0: gain and lag must agree."""
    ours = ac(folder, params, op, vdd)
    log = bench.ngspice(ac_text(linear_netlist(params), lambda n: f"l_{n}", op, vdd), folder,
                        "breakdown_linear")
    found = bench.figures(log, ["gain", "lag"])
    if not (abs(found["gain"] - ours["gain"]) < LINEAR_DB
            and abs(wrapped(found["lag"] - ours["lag"])) < LINEAR_DEG):
        raise RuntimeError(f"the compiled model departs from its linear equations: gain "
                           f"{ours['gain']:.4f} against {found['gain']:.4f} dB, lag "
                           f"{ours['lag']:.3f} against {wrapped(found['lag']):.3f} deg")
    return ours


def off_gain(folder, design, ld=None):
    params, op = code_params(design, None)
    if ld is not None:
        params["ld"] = ld
    return ac(folder, params, op, design["vdd"])["gain"]


def retune(folder, design, target):
    """Ld that gives the canceller-off gain `target` at f0, on the same side of the tank's
    peak as the fitted Ld (below it); the peak's Ld when the target lies above the peak."""
    ld0 = design["params"]["ld"]
    top = cancellation.peak(lambda ld: off_gain(folder, design, ld), 0.5 * ld0, 2.0 * ld0,
                            1e-3 * ld0)
    if off_gain(folder, design, top) <= target:
        return top
    return cancellation.crossing(lambda ld: off_gain(folder, design, ld), 0.3 * ld0, top,
                                 target, 1e-4 * ld0)


def lag_of(folder, design):
    params, op = records.params_at(design, LAG_CODE)
    return ac(folder, params, op, design["vdd"])["lag"]


def scaled_caps(folder, fit, scale, target):
    """Cx, Cgc and Cgd3 times scale, Ld retuned to the canceller-off gain target."""
    design = variant(fit, {k: fit["params"][k] * scale for k in ("cx", "cgc", "cgd3")})
    return variant(design, {"ld": retune(folder, design, target)})


def caps_for_lag(folder, fit, lag, target):
    """The scale of Cx, Cgc and Cgd3 (Ld retuned) at which the canceller gate lags by `lag`."""
    scale = cancellation.crossing(lambda s: lag_of(folder, scaled_caps(folder, fit, s, target)),
                                  0.0, 1.0, lag, 1e-3)
    return scale, scaled_caps(folder, fit, scale, target)


def small_canceller(fit, canc, scale, shift, ld):
    """M3 at `scale` of its width (its series, Cgc and Cgd3 scaled) and the DAC `shift` higher."""
    levels = [level + shift for level in fit["levels"]]
    series = modelfit.series_at(canc["gate"], canc["idrain"], levels, model.CANC_HALF)
    series = {key: [value * scale for value in values] for key, values in series.items()}
    return variant(fit, dict(cgc=fit["params"]["cgc"] * scale, ld=ld,
                             cgd3=fit["params"]["cgd3"] * scale), series, levels)


def source_traps(fit):
    """Series traps at 2 f0 from each source to vss, Ls reduced to keep its reactance at f0."""
    trap = cancellation.source_trap(fit["params"]["ls"], TRAP_L, model.F0)
    coil = (ROOT / "spice/coil.spice").read_text()
    return variant(fit, dict(ctrap=trap["ctrap"], ltrap=TRAP_L, ls=trap["ls"],
                             rtrap=modelfit.coil_resistance(coil, TRAP_L),
                             rls=modelfit.coil_resistance(coil, trap["ls"])))


def neutralised(fit, cn, lx, cxb, ld):
    """Cgd3 neutralised by cross-coupled Cn, and a coil behind a DC block across X."""
    coil = (ROOT / "spice/coil.spice").read_text()
    return variant(fit, dict(cn=cn, lx=lx, cxb=cxb, ld=ld,
                             rlx=modelfit.coil_resistance(coil, lx)))


def zero_of(design):
    """The code of the model's quasi-static g3 zero, or None when g3 has no single rising zero."""
    try:
        return records.zero_code(design)[0]
    except ValueError as err:
        print(f"no g3 zero: {err}")
        return None


def sweep(folder, design, tag):
    """IIP3 with the canceller off and at every code, and how far the canceller can reach."""
    linear_check(folder, *records.params_at(design, LAG_CODE), design["vdd"])
    off = tone(folder, design, None, f"{tag}_off")
    codes = list(model.CODES)
    on = [tone(folder, design, code, f"{tag}_{code}") for code in codes]
    iip3s = [r["iip3_dbm"] for r in on]
    k = max(range(len(codes)), key=lambda n: iip3s[n])
    zero = zero_of(design)
    near = None if zero is None or round(zero) not in codes else codes.index(round(zero))
    reach = [cancellation.cancellation(a, b) for a, b in zip(off["phasors"], on[k]["phasors"])]
    return dict(tag=tag, off_iip3=off["iip3_dbm"], off_gain=off["gain_db"], codes=codes,
                iip3=iip3s, zero=zero, zero_code=None if near is None else codes[near],
                zero_iip3=None if near is None else iip3s[near],
                zero_improvement=None if near is None else iip3s[near] - off["iip3_dbm"],
                best_code=codes[k], best_iip3=iip3s[k], improvement=iip3s[k] - off["iip3_dbm"],
                theta=sum(r["theta_deg"] for r in reach) / 2,
                strength=sum(r["strength"] for r in reach) / 2,
                bound=sum(r["bound_db"] for r in reach) / 2,
                lag=lag_of(folder, design), ld=design["params"]["ld"])


def breakdown(folder, fit, target):
    """Each contributor removed or changed alone and in the combinations that tell them apart."""
    off_k2 = dict(fit["series"], a2=[0.0] * len(fit["series"]["a2"]))
    cubic = variant(fit, dict(g2=0.0, c2=0.0, c3=0.0), off_k2)
    scale_3f0, pole = caps_for_lag(folder, fit, LAG_3F0, target)
    scale_0, phase = caps_for_lag(folder, fit, 0.0, target)
    cubic_phase = scaled_caps(folder, cubic, scale_0, target)     # same linear network
    wide = variant(fit, dict(cgc=2 * fit["params"]["cgc"], cgd3=2 * fit["params"]["cgd3"]),
                   {k: [2 * v for v in values] for k, values in fit["series"].items()})
    wide = variant(wide, {"ld": retune(folder, wide, target)})
    cn = variant(fit, {"cn": fit["params"]["cgd3"]})
    cn = variant(cn, {"ld": retune(folder, cn, target)})
    cases = [("as fitted", fit),
             ("main pair g2 = 0", variant(fit, {"g2": 0.0})),
             ("cascode c2 = 0", variant(fit, {"c2": 0.0})),
             ("cascode c3 = 0", variant(fit, {"c3": 0.0})),
             ("cascode c2 = c3 = 0", variant(fit, {"c2": 0.0, "c3": 0.0})),
             ("canceller k2 = 0", variant(fit, series=off_k2)),
             (f"X pole at 3 f0 (Cx, Cgc, Cgd3 x {scale_3f0:.3f})", pole),
             (f"canceller in phase (Cx, Cgc, Cgd3 x {scale_0:.3f})", phase),
             ("Cgd3 neutralised (Cn = Cgd3)", cn),
             ("canceller twice as wide", wide),
             ("cubic terms only (g2 = c2 = c3 = k2 = 0)", cubic),
             ("cubic terms only, in phase", cubic_phase),
             ("cascode c2 = 0 and canceller k2 = 0", variant(fit, {"c2": 0.0}, off_k2))]
    return [dict(sweep(folder, design, f"case_{k}"), name=name)
            for k, (name, design) in enumerate(cases)]


def attempts(folder, fit, canc):
    designs = [("smaller canceller, X pole above 3 f0", small_canceller(fit, canc, **SMALL)),
               ("2 f0 traps at the sources", source_traps(fit)),
               ("Cgd3 neutralised, coil across X", neutralised(fit, **NEUTRAL))]
    return [dict(sweep(folder, design, f"attempt_{k + 1}"), name=name)
            for k, (name, design) in enumerate(designs)]


def corner_part():
    folder = bench.environment()
    vdd = bench.corner_vdd()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    model.compile_model(folder)
    fit = model.characterise(folder, vdd, records.CHAR_CODE)
    canc = wrdata.read(folder / "model_canc.dat", ["gate", "idrain"])
    target = off_gain(folder, fit)
    part = dict(corner=corner, fitted=dict(sweep(folder, fit, "fitted"), name="as fitted"),
                attempts=attempts(folder, fit, canc))
    if corner == "tt":
        part["cases"] = breakdown(folder, fit, target)
    (folder / PART).write_text(json.dumps(part, indent=1))
    print(f"fitted_improvement_db = {part['fitted']['improvement']:.4f}")
    for k, result in enumerate(part["attempts"], 1):
        print(f"attempt{k}_improvement_db = {result['improvement']:.4f}")
        if result["zero_improvement"] is not None:
            print(f"attempt{k}_zero_improvement_db = {result['zero_improvement']:.4f}")


def number(value, digits=2):
    return "none" if value is None else f"{value:.{digits}f}"


def rows(results):
    out = []
    for r in results:
        zero = "none" if r["zero"] is None else f"{r['zero']:.2f}"
        out.append(f"| {r['name']} | {r['lag']:.1f} | {r['off_iip3']:.2f} | {zero} | "
                   f"{number(r['zero_iip3'])} | {r['best_code']} | {r['best_iip3']:.2f} | "
                   f"{r['improvement']:.2f} | {number(r['zero_improvement'])} | "
                   f"{r['strength']:.2f} | {r['theta']:.1f} | {r['bound']:.2f} |")
    return out


HEADER = ["| case | gate lag (deg) | IIP3 off (dBm) | g3 zero | IIP3 there (dBm) | best code | "
          "best IIP3 (dBm) | improvement (dB) | at the zero (dB) | canceller IM3 / off IM3 | "
          "angle (deg) | bound (dB) |", "|---|" + "---|" * 11]


ATTEMPTS = [
    ("smaller canceller, X pole above 3 f0",
     f"M3 at {SMALL['scale']:g} of its width (k1, k2, k3, Cgc and Cgd3 scaled), its series taken "
     f"{SMALL['shift'] * 1e3:g} mV higher on the gate, Ld {SMALL['ld'] * 1e9:.3f} nH",
     "M3a/b at half width with Cp kept (a larger Cp ratio); canc_dac's string raised 25 mV so that "
     "the g3 zero stays mid-range"),
    ("2 f0 traps at the sources",
     f"ltrap {TRAP_L * 1e9:g} nH with its Q = 10 loss and ctrap for 2 f0 from each source to vss; "
     "Ls reduced to keep the source's reactance at f0",
     "a coil and a cap_cmim from each source to vss beside Ls, outside the drawn core, and Ls "
     "reduced"),
    ("Cgd3 neutralised, coil across X",
     f"Cn {NEUTRAL['cn'] * 1e15:g} fF from each canceller gate to the other output; a "
     f"{NEUTRAL['lx'] * 1e9:g} nH coil (Q = 10) behind {NEUTRAL['cxb'] * 1e12:g} pF from xa to xb; "
     f"Ld {NEUTRAL['ld'] * 1e9:.2f} nH",
     "two cap_cmim (or M3 dummies) cross-coupled from g3a to on and g3b to op; X brought out of "
     "the core to a differential coil with two DC-block cap_cmim"),
]


def write(parts, misses, doc):
    lines = ["# IIP3 contributors and the stretch row's attempts", "",
             "Generated by `make breakdown` (benches/breakdown.py), which runs `signoff sim "
             "signoff/baglin.toml breakdown --corner tt,ss_cold,ss_hot,ff_cold --samples 0`. "
             f"Run: {records.run_stamp('breakdown')}. Every figure here comes from the "
             "Verilog-A model of the lna (model/baglin_lna.va), with its parameters fitted "
             "from block simulations of the transistors at each corner (lna_core extracted, "
             "every other block its schematic); none is a transistor figure.", "",
             f"Two tones at {iip3.F1 / 1e9:.3f} and {iip3.F2 / 1e9:.3f} GHz, -30 dBm a tone, the "
             "canceller's bias at each "
             "code's DAC level. The improvement is the best code's IIP3 less the IIP3 with "
             "the canceller biased off (k1 = k2 = k3 = 0, its Cp, Cgc, Cgd3 and Rb kept); the "
             "next column takes the code nearest the model's quasi-static g3 zero instead, "
             "which is where the calibration aims. The gate lag is the canceller gate's phase "
             "behind M1a's gate-source voltage at 2.44 GHz (AC, code 16). The last three "
             "columns come from the IM3 phasors at the best code: the canceller's own IM3 (on "
             "less off) against the canceller-off IM3, its angle from the direction that "
             "cancels, and the most that any canceller strength along that angle could add "
             "to the IIP3, -10 log10 |sin angle|. The row's 6 dB needs an angle within "
             "14.5 deg. Where Ld is retuned, it keeps the canceller-off gain of the fitted lna "
             "at 2.44 GHz.", ""]
    tt = parts.get("tt")
    if tt and "cases" in tt:
        lines += ["## Contributors at tt", ""] + HEADER + rows(tt["cases"]) + [""]
    lines += ["## Attempts", "", "| attempt | in the model | in the drawn core and the lna |",
              "|---|---|---|"]
    lines += [f"| {k}. {name} | {model_text} | {core_text} |"
              for k, (name, model_text, core_text) in enumerate(ATTEMPTS, 1)]
    lines.append("")
    for corner, part in parts.items():
        lines += [f"### {corner} ({records.CORNERS.get(corner, '')})", ""] + HEADER
        lines += rows([part["fitted"]] + part["attempts"]) + [""]
    if parts:
        last = len(ATTEMPTS) - 1
        names = list(parts)
        lines += [f"## IIP3 against code, attempt {last + 1}", "",
                  "| code | " + " | ".join(f"{c} (dBm)" for c in names) + " |",
                  "|---|" + "---|" * len(names)]
        codes = parts[names[0]]["attempts"][last]["codes"]
        for n, code in enumerate(codes):
            cells = " | ".join(f"{parts[c]['attempts'][last]['iip3'][n]:.2f}" for c in names)
            lines.append(f"| {code} | {cells} |")
        lines.append("")
    lines += ["## Misses", ""] + ([f"- {m}" for m in misses] if misses else
                                  ["None in this run."])
    doc.write_text("\n".join(lines) + "\n")
    print(f"wrote {doc}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--collect", action="store_true",
                    help="run the bench at every corner and write the document")
    ap.add_argument("--out", default="build/breakdown")
    ap.add_argument("--doc", default="doc/breakdown.md")
    ap.add_argument("--jobs", type=int, default=2)
    args = ap.parse_args()
    if not args.collect:
        corner_part()
        return
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    code, found = records.run("breakdown", list(records.CORNERS), out, args.jobs, part=PART)
    parts = {p["corner"]: p for p in found}
    misses = [] if code == 0 else [f"signoff sim exit {code} ({args.out}/breakdown.log)"]
    misses += [f"no result at {c}" for c in records.CORNERS if c not in parts]
    write({c: parts[c] for c in records.CORNERS if c in parts}, misses, ROOT / args.doc)
    if misses:
        print("misses: " + "; ".join(misses))
        sys.exit(1)


if __name__ == "__main__":
    main()
