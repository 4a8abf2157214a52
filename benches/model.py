"""BAGLIN model bench: the Verilog-A LNA against the transistors at the calibrated code."""
import math
import pathlib
import shutil
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "python"))
sys.path.insert(0, str(HERE))
import numpy as np  # noqa: E402

import iip3  # noqa: E402
from baglin import bench, calrun, coreg3, g3fit, modelfit, wrdata  # noqa: E402

VA = bench.ROOT / "model/baglin_lna.va"
OSDI = "baglin_lna.osdi"
F0 = 2.44e9
OMEGA = 2 * math.pi * F0
LEVEL = iip3.LEVELS[0]      # dBm a tone
MAIN_SWEEP = (-0.2, 0.2, 0.002)     # gate of side a about vbn, V; series fitted within 0.1
CANC_SWEEP = (0.0, 0.8, 0.002)     # vcb forced, V
CANC_HALF = 0.03                    # window of the canceller's local series, V
U_SPAN = 0.1                        # canceller drive passed unbent by the model, V
C_TOLERANCE, G_TOLERANCE = 10e-15, 0.1e-3   # least a fitted C or G may fall below zero
CODES = range(32)
HOOK_ON, HOOK_OFF = 1e-3, 1e12


def compile_model(folder):
    """openvaf in the run folder; the .osdi is written there."""
    if shutil.which("openvaf") is None:
        raise RuntimeError("openvaf is not on the path")
    target = pathlib.Path(folder) / OSDI
    target.unlink(missing_ok=True)
    proc = subprocess.run(["openvaf", str(VA), "-o", str(target)], capture_output=True,
                          text=True, timeout=300)
    if proc.returncode != 0 or not target.is_file():
        raise RuntimeError(f"openvaf failed: {proc.stdout[-400:]} {proc.stderr[-400:]}")
    print(f"compiled {VA.name} to {target}")


def dc_deck(vdd, code):
    """The IP in hold at one code: operating point, side a's gate swept, vcb swept."""
    lo, hi, step = MAIN_SWEEP
    clo, chi, cstep = CANC_SWEEP
    taps = [calrun.tap(c) for c in CODES]
    return f"""* BAGLIN model parameters: the lna in hold at code {code}
{bench.prelude()}{bench.hold(vdd, code)}
.param hookg={HOOK_OFF} hookc={HOOK_OFF}
rsp rfin_p 0 50
rsn rfin_n 0 50
rlp rfout_p 0 50
rln rfout_n 0 50
* gate of side a forced about vbn, side b held at vbn
vsw sw 0 0
egpf gpf 0 vol='v(xip.vbn)+v(sw)'
egnf gnf 0 vol='v(xip.vbn)'
rhkgp gpf xip.xlna.gp {{hookg}}
rhkgn gnf xip.xlna.gn {{hookg}}
* vcb forced
vcbf vcbf 0 0.45
rhkvcb vcbf xip.vcb {{hookc}}
.options method=gear reltol=1e-4
.control
op
{chr(10).join(f'echo "tap_{c} = $&v({t})"' for c, t in zip(CODES, taps))}
echo "vbn = $&v(xip.vbn)"
echo "vcas = $&v(xip.vcas)"
echo "vcb = $&v(xip.vcb)"
echo "vop = $&v(xip.xlna.op)"
echo "vx = $&v(xip.xlna.xcore.xa)"
echo "vgate3 = $&v(xip.xlna.xcore.g3a)"
echo "vsp = $&v(xip.xlna.sp)"
alterparam hookg = {HOOK_ON}
reset
dc vsw {lo} {hi} {step}
wrdata model_main.dat v(xip.xlna.gp) v(xip.xlna.sp) v(xip.xlna.xcore.xa) i(l.xip.xlna.xldp.l1)
alterparam hookg = {HOOK_OFF}
alterparam hookc = {HOOK_ON}
reset
dc vcbf {clo} {chi} {cstep}
wrdata model_canc.dat v(xip.xlna.xcore.g3a) i(l.xip.xlna.xldp.l1)
.endc
.end
"""


def ac_deck(op, devices):
    """The core alone at its operating point, small signal at f0, and the kit's passives."""
    lines = [f"* BAGLIN model parameters: the core alone at {F0:g} Hz",
             bench.prelude(), ".param ag=1 ao=0",
             f"vgp gp 0 dc {op['vbn']:.9g} ac {{ag}}", f"vgn gn 0 dc {op['vbn']:.9g}",
             "vsp sp 0 0", "vsn sn 0 0",
             f"vop op 0 dc {op['vop']:.9g} ac {{ao}}", f"von on 0 dc {op['vop']:.9g}",
             f"vcas vcas 0 {op['vcas']:.9g}", f"vcb vcb 0 {op['vcb']:.9g}",
             "xcore gp gn sp sn op on vcas vcb 0 lna_core",
             "* the kit's passives of the lna, each alone"]
    for key, (model, w, l) in devices.items():
        if model == "cap_cmim":
            lines += [f"v{key} n{key} 0 dc 0 ac 1", f"x{key} n{key} 0 cap_cmim w={w:.6g} l={l:.6g}"]
        else:
            lines += [f"v{key} n{key} 0 dc 0.1", f"x{key} n{key} 0 0 rhigh w={w:.6g} l={l:.6g}"]
    control = [".control", "op"]
    for key in (k for k, d in devices.items() if d[0] == "rhigh"):
        control += [f"let {key}_dc = i(v{key})", f'echo "{key}_dc = $&{key}_dc"']
    control += [f"ac lin 1 {F0} {F0}"]
    for key in (k for k, d in devices.items() if d[0] == "cap_cmim"):
        control += [f"let {key}_ac = imag(i(v{key}))", f'echo "{key}_ac = $&{key}_ac"']
    for name, expr in (("y11", "-i(vgp)"), ("y21", "-i(vop)"),
                       ("h", "v(xcore.xa)"), ("alpha", "v(xcore.g3b)/v(xcore.xa)")):
        control += [f"let {name}_re = real({expr})", f"let {name}_im = imag({expr})",
                    f'echo "{name}_re = $&{name}_re"', f'echo "{name}_im = $&{name}_im"']
    control += ["alterparam ag = 0", "alterparam ao = 1", "reset", f"ac lin 1 {F0} {F0}"]
    for name, expr in (("y22", "-i(vop)"), ("beta", "v(xcore.g3a)"), ("gamma", "v(xcore.xa)")):
        control += [f"let {name}_re = real({expr})", f"let {name}_im = imag({expr})",
                    f'echo "{name}_re = $&{name}_re"', f'echo "{name}_im = $&{name}_im"']
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def nonnegative(name, value, tolerance):
    """A fitted element that must not be negative: small negatives become 0 and are reported."""
    if not math.isfinite(value) or value < -tolerance:
        raise RuntimeError(f"{name} fitted at {value:.4g}, below -{tolerance:g}")
    if value < 0:
        print(f"note: {name} fitted at {value:.4g}, taken as 0")
    return max(value, 0.0)


def complex_figure(found, name):
    return complex(found[f"{name}_re"], found[f"{name}_im"])


def characterise(folder, vdd, code):
    """Model parameters at this corner from block simulations of the transistors.

    Returns the parameters at `code`, the canceller's series at every code (k1, k2, k3),
    and the bias levels that the model's bench applies.
    """
    folder = pathlib.Path(folder)
    for name in ("model_main.dat", "model_canc.dat"):
        (folder / name).unlink(missing_ok=True)
    log = bench.ngspice(dc_deck(vdd, code), folder, "model_dc")
    op = bench.figures(log, ["vbn", "vcas", "vcb", "vop", "vx", "vgate3", "vsp"]
                       + [f"tap_{c}" for c in CODES])
    if abs(op["vgate3"] - op["vcb"]) > 1e-3:
        raise RuntimeError(f"canceller gate {op['vgate3']:.4f} V is not at vcb {op['vcb']:.4f} V")

    # main pair and cascode from side a's gate sweep
    names = ["gp", "sp", "xa", "idrain"]
    main = wrdata.read(folder / "model_main.dat", names)
    side = modelfit.main_side(main["gp"] - main["sp"], main["idrain"], main["xa"])

    # canceller's series about each code's vcb
    canc = wrdata.read(folder / "model_canc.dat", ["gate", "idrain"])
    levels = [op[f"tap_{c}"] for c in CODES]
    series = modelfit.series_at(canc["gate"], canc["idrain"], levels, CANC_HALF)
    here = modelfit.taylor(canc["gate"], canc["idrain"], op["vcb"], CANC_HALF)

    # network at f0 from the core alone, and the kit's passives at this corner
    root = bench.ROOT / "spice"
    values, devices = modelfit.lna_passives((root / "lna.spice").read_text(),
                                            (root / "lna_core.spice").read_text(),
                                            (root / "coil.spice").read_text())
    log = bench.ngspice(ac_deck(op, devices), folder, "model_ac")
    keys = [f"{k}_dc" for k, d in devices.items() if d[0] == "rhigh"]
    keys += [f"{k}_ac" for k, d in devices.items() if d[0] == "cap_cmim"]
    parts = ["y11", "y21", "h", "alpha", "y22", "beta", "gamma"]
    found = bench.figures(log, keys + [f"{p}_{s}" for p in parts for s in ("re", "im")])
    for key, (model, _, _) in devices.items():
        if model == "rhigh":
            values[key] = 0.1 / -found[f"{key}_dc"]
        else:
            values[key] = -found[f"{key}_ac"] / OMEGA
    bad = [key for key in devices if not (values[key] > 0 and math.isfinite(values[key]))]
    if bad:
        raise RuntimeError(f"passives measured not positive: {', '.join(bad)}")

    cp, rb = values["cp"], values["rb"]
    gate = modelfit.gate_capacitance(complex_figure(found, "alpha"), cp, rb, OMEGA)
    y_cp = modelfit.gate_branch(cp, gate["cg"], rb, OMEGA)
    h, gamma = complex_figure(found, "h"), complex_figure(found, "gamma")
    y_x = -side["g1"] / h
    cgd3 = modelfit.gate_drain_capacitance(complex_figure(found, "beta"), cp, gate["cg"], rb,
                                           OMEGA, y_x - y_cp)
    pull = modelfit.cascode_coupling(gamma, y_x, OMEGA)
    xnode = modelfit.x_capacitance(h, side["g1"], side["c1"], y_cp, OMEGA)
    c1 = side["c1"] - pull["gds2"]
    load = modelfit.output_load(complex_figure(found, "y22"), complex_figure(found, "beta"),
                                cgd3, here["a1"], OMEGA, gamma, c1,
                                pull["gds2"] + 1j * OMEGA * pull["cdx"])
    y11 = complex_figure(found, "y11")
    params = dict(values, g1=side["g1"], g2=side["g2"], g3=side["g3"], cgs=y11.imag / OMEGA,
                  vgs2=op["vcas"] - side["vx0"], c1=c1, c2=side["c2"], c3=side["c3"],
                  cx=nonnegative("cx", xnode["cx"] - pull["cdx"], C_TOLERANCE),
                  gds2=pull["gds2"], cdx=nonnegative("cdx", pull["cdx"], C_TOLERANCE),
                  k1=here["a1"], k2=here["a2"], k3=here["a3"],
                  cgc=nonnegative("cgc", gate["cg"] - cgd3, C_TOLERANCE),
                  cgd3=nonnegative("cgd3", cgd3, C_TOLERANCE),
                  cop=nonnegative("cop", load["cop"], C_TOLERANCE),
                  gop=nonnegative("gop", load["gop"], G_TOLERANCE),
                  vspan=side["vspan"], wspan=side["wspan"], uspan=U_SPAN)
    print("model parameters at code %d: %s" % (code, " ".join(
        f"{k}={params[k]:.4g}" for k in modelfit.CARD_ORDER)))
    print(f"main side: rms {side['rms']:.3g} A, id0 {side['id0'] * 1e3:.3f} mA; "
          f"X loss {xnode['gx']:.4g} S, gate loss {gate['gg']:.4g} S; "
          f"core y21 {abs(complex_figure(found, 'y21')) * 1e3:.2f} mS")
    return dict(params=params, series=series, levels=levels, op=op, vdd=vdd)


def core_g3(params):
    """The model's quasi-static core g1 and g3, on coreg3's differential gate levels."""
    levels = np.array(coreg3.LEVELS, float) * coreg3.UNIT
    levels = levels[levels != 0]
    return g3fit.odd_fit(levels, modelfit.quasi_static_current(params, levels))


def bias_lines(op, vdd):
    """The supply and the hold operating point's bias voltages that feed the model."""
    return (f"vdd vdd 0 {vdd}\nvbn vbn 0 {op['vbn']:.9g}\nvcas vcas 0 {op['vcas']:.9g}\n"
            f"vcb vcb 0 {op['vcb']:.9g}\n")


def tone_deck(card, op, vdd, pin_dbm, f1=iip3.F1, f2=iip3.F2):
    """The model in iip3's two-tone: same sources, load, step and window; bias from op."""
    t_stop = iip3.T_SETTLE + iip3.WINDOW
    return f"""* BAGLIN model two-tone, {pin_dbm} dBm a tone
{card}
{bias_lines(op, vdd)}{iip3.two_tones(pin_dbm, f1, f2)}nlna rfin_p rfin_n rfout_p rfout_n vbn vcas vcb vdd 0 lnamodel
{iip3.TONE_OPTIONS}
.control
pre_osdi {OSDI}
tran {iip3.T_STEP} {t_stop} 0 {iip3.T_STEP}
linearize v(rfout_p) v(rfout_n)
let vout = v(rfout_p)-v(rfout_n)
wrdata model_tone.dat vout
.endc
.end
"""


def model_tone(folder, params, op, vdd, pin_dbm, name="model_tone"):
    """Two-tone of the model; twotone's result."""
    card = modelfit.model_card("lnamodel", params)
    return iip3.measure(folder, tone_deck(card, op, vdd, pin_dbm), "model_tone.dat", pin_dbm,
                        name)


def main():
    folder = bench.environment()
    vdd = bench.corner_vdd()
    compile_model(folder)
    code, _ = calrun.calibrate(folder, vdd)
    fit = characterise(folder, vdd, code)

    # the core's quasi-static g1 and g3 at the calibrated code: transistors against the model
    core = calrun.g3_again(folder, vdd, {code: fit["levels"][code]}, name="model_g3core")
    ours = core_g3(fit["params"])
    print(f"core at code {code}: g1 {core['g1'][0] * 1e3:.3f} mS and g3 {core['g3'][0] * 1e3:.3f} "
          f"mA/V3 on transistors; g1 {ours['g1'] * 1e3:.3f} mS and g3 {ours['g3'] * 1e3:.3f} "
          "mA/V3 in the model")
    model = model_tone(folder, fit["params"], fit["op"], vdd, LEVEL)
    transistor = iip3.run(folder, vdd, code, True, LEVEL, "tone_transistor")
    error = abs(model["iip3_dbm"] - transistor["iip3_dbm"])
    if not math.isfinite(error):
        raise RuntimeError("the IIP3 difference is not finite")
    print(f"cal_code = {code}")
    print(f"model_iip3_dbm = {model['iip3_dbm']:.4f}")
    print(f"transistor_iip3_dbm = {transistor['iip3_dbm']:.4f}")
    print(f"iip3_error_db = {error:.4f}")
    print(f"model_gain_db = {model['gain_db']:.4f}")
    print(f"transistor_gain_db = {transistor['gain_db']:.4f}")
    print(f"model_core_g3 = {ours['g3'] * 1e3:.4f}")
    print(f"transistor_core_g3 = {core['g3'][0] * 1e3:.4f}")


if __name__ == "__main__":
    main()
