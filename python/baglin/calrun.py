"""The whole circuit on transistors: power-up, calibration, hold, and what is read after it.

One deck holds the IP, its controller through d_cosim (Verilator), and bench hooks: resistors
whose value is a .param, 1 mohm when joined and 1 Tohm when open. The first run (hooks open) is
the power-up calibration. Later runs in the same ngspice process (alterparam, reset) keep every
instance and its mismatch draw: they open the controller's links, hold its pins as in hold, and
force the core's vcb or its gates, so what they measure belongs to the circuit that calibrated.
In those runs rst_n stays low, so the controller sits in reset.
"""
import importlib.util
import pathlib
import shutil

import numpy as np

from . import bench, coreg3, twotone, wrdata

LIBRARY = bench.ROOT / "build/rtl/baglin_cal_cosim.so"
COSIM = bench.ROOT / "benches/cosim/baglin_cal.inc"

T_RAMP = 0.5e-6          # supply ramp, 0 to vdd
T_CLK = 50e-9            # 20 MHz, rising edges at k T_CLK
T_CAL = 3.3e-6           # end of the calibration run; done rises at 3.15 us, 2.68 us after 95 % supply
T_MAX = 2e-9             # largest step of the calibration run: 2 ns took 10 % fewer points than 1 ns
# The calibration run at reltol 1e-3: half the points of 1e-4 at tt, with p - n at the five strobes
# within 0.9 mV (0.03 LSB at 35 mV an LSB) of 1e-4; trapezoidal steps at 1e-4 took 79 % of the points
CAL_RELTOL = 1e-3
# g3 runs at 100 ps: the core's g3 at its zero within 0.003 mA/V3 (0.003 LSB) of 50 ps; 200 ps
# moved it 0.034 mA/V3
G3_STEP = 100e-12
F_TONE = 2.44e9
TONE_WINDOW = 30 / 2.44e9  # 30 periods of 2.44 GHz
JOIN, OPEN = 1e-3, 1e12
START_CODE = 16          # the untrimmed code the search starts from
MAX_G3_RUNS = 12         # a walk from one end to the other and its bisection take 10
T_STB = 5e-9             # offset runs: the strobe rises here, cmp is read 9 ns later
OFFSET_SPAN, OFFSET_STEPS = 8e-3, 6   # bisection over +-8 mV: 0.25 mV at the end
BIT_CLOCKS = 8
# DC paths of the noise run: 1 gohm from vcr to each held canceller gate and across each of the
# integrator's inputs; 1 mohm for the trim's gate, where leakage through 1 gohm moved it 0.1 V
NOISE_KEEP, NOISE_HOLD = 1e9, 1e6
# canc_dac's taps, from its generator: code k's vcb is string node q(QUARTERS k + BASE)
_GEN = importlib.util.spec_from_file_location("gen_canc_dac", bench.ROOT / "spice/gen_canc_dac.py")
GEN_CANC_DAC = importlib.util.module_from_spec(_GEN)
_GEN.loader.exec_module(GEN_CANC_DAC)
BASE_QUARTER, QUARTERS_A_CODE = GEN_CANC_DAC.BASE, GEN_CANC_DAC.QUARTERS


PINS = ["code4", "code3", "code2", "code1", "code0", "pre", "step", "half", "phase", "chop",
        "strobe", "pd", "done"]
HIGH_IN_HOLD = ("pre", "pd")


def cosim(folder):
    """The controller's include, loading the library copied into the run folder.

    Every output leaves the controller on a node of its own (dpre_c and so on), so that the
    bench's hooks can hold the IP's pins after the calibration run.
    """
    if not LIBRARY.is_file():
        raise RuntimeError(f"{LIBRARY} is missing: run 'make rtl' first")
    shutil.copy(LIBRARY, pathlib.Path(folder) / LIBRARY.name)
    text = COSIM.read_text()
    outs = "+ [" + " ".join(f"d{pin}" for pin in PINS) + "]"
    if text.count(outs) != 1:
        raise RuntimeError(f"{COSIM} no longer holds '{outs}' once")
    return text.replace(outs, "+ [" + " ".join(f"d{pin}_c" for pin in PINS) + "]")


def pin_hooks():
    """Links from the controller to the IP's pins, and hooks that hold the pins after it.

    link joins the controller (the calibration run). hold ties every pin to its level in hold
    (pre and pd through holdhi to vdd, the others to vss). The later runs change them by alter:
    rnkpre and rnkpd pull pre and pd low (the sense's noise run), rhkstb pulses the strobe once
    (the comparator's offset runs).
    """
    lines = ["* hooks: each controller pin from the controller (link) or held (hold)"]
    for pin in PINS:
        lines.append(f"rlk{pin} d{pin}_c d{pin} {{link}}")
        if pin in HIGH_IN_HOLD:
            lines += [f"rhd{pin} vdd d{pin} {{holdhi}}", f"rnk{pin} d{pin} 0 {OPEN}"]
        else:
            lines.append(f"rhd{pin} d{pin} 0 {{hold}}")
    return lines


def deck(folder, vdd, tone_dbm=None, t_tone=None, title="BAGLIN whole circuit"):
    """Supply ramp, rst_n released at 95 % through 1 kohm, 20 MHz clock, hooks open.

    The clock rises at k x 50 ns; rst_n crosses half vdd about 476 ns, 24 ns from the
    nearest clock edge, so the release is no race. .param ramp = 1 runs the power-up;
    ramp = 0 starts every source at its final value (later runs).
    """
    t95 = 0.95 * T_RAMP
    lines = [f"* {title}", bench.prelude(["lna", "cal_sense", "baglin_analog"]),
             f".param vdd={vdd} ramp=1 link={JOIN} hold={OPEN} holdhi={OPEN} hook={OPEN} gs=0",
             "* supply ramp (ramp = 1) or the supply at once (ramp = 0)",
             f"vdd vdd 0 pwl(0 {{(1-ramp)*vdd}} {T_RAMP} {{vdd}})",
             "* rst_n: a 2 ns edge through 1 kohm into 50 fF of wire and input",
             f"vrst rsts 0 pwl(0 0 {t95} 0 {t95 + 2e-9} {{vdd*ramp}})",
             "rrst rsts rst_n 1k",
             "crst rst_n 0 50f",
             "* 20 MHz clock, 1 ns edges, 50 ohm source; stopped in the later runs (ramp = 0),",
             "* where the controller's waking in reset moved vcr and kicked vcas in the g3 runs",
             f"vclk clks 0 pulse(0 {{vdd*ramp}} 0 1n 1n {T_CLK / 2 - 1e-9} {T_CLK})",
             "rclk clks clk 50",
             "cclk clk 0 50f",
             "* reference current into iref, rising with the supply, 10 Mohm source",
             f"iref vdd iref pwl(0 {{(1-ramp)*20u}} {T_RAMP} 20u)",
             "rref vdd iref 10meg",
             "* 100 ohm differential source and load"]
    if tone_dbm is None:
        lines += ["vsp sp 0 0", "vsn sn 0 0"]
    else:
        amp = twotone.source_amplitude(tone_dbm)
        lines += [f"vsp sp 0 sin(0 {amp} {F_TONE} {t_tone})",
                  f"vsn sn 0 sin(0 {-amp} {F_TONE} {t_tone})"]
    lines += ["rsp sp rfin_p 50", "rsn sn rfin_n 50",
              "rlp rfout_p 0 50", "rln rfout_n 0 50",
              "* the IP: analog on transistors, controller through d_cosim",
              "xip rfin_p rfin_n rfout_p rfout_n iref done code4 code3 code2 code1 code0",
              "+ cmp dcode4 dcode3 dcode2 dcode1 dcode0 dpre dstep dhalf dphase dchop dstrobe",
              "+ dpd ddone vdd 0 baglin_analog",
              "cdone done 0 20f",
              *[f"ccode{k} code{k} 0 20f" for k in range(5)],
              cosim(folder),
              *pin_hooks(),
              "* hooks: the core's vcb forced to vcbf; its gates forced to vbn +- steps",
              "vvcbf vcbf 0 0.3", "rhkvcb vcbf xip.vcb {hook}",
              f"vst st 0 pwl({coreg3.pwl()[0]})",
              f"egpf gpf 0 vol='v(xip.vbn)+{{gs}}*v(st)*{coreg3.UNIT / 2}'",
              f"egnf gnf 0 vol='v(xip.vbn)-{{gs}}*v(st)*{coreg3.UNIT / 2}'",
              "rhkgp gpf xip.xlna.gp {hook}", "rhkgn gnf xip.xlna.gn {hook}",
              "* hooks: the comparator's inputs forced to vdd/2 +- vos/2, its strobe pulsed once",
              "vpf pf 0 {vdd/2}", "vnf nf 0 {vdd/2}",
              f"rhkp pf xip.p {OPEN}", f"rhkn nf xip.n {OPEN}",
              f"vstbf stbf 0 pulse(0 {{vdd}} {T_STB} 0.1n 0.1n 10n 1)",
              f"rhkstb stbf dstrobe {OPEN}",
              *SENSE_HOOKS,
              ".options method=gear reltol=1e-4"]
    return "\n".join(lines) + "\n"


SENSE = "xip.xsense"
HELD_GATES = [f"{SENSE}.{unit}.{gate}" for unit in ("xa", "xb1", "xb2") for gate in ("g3a", "g3b")]
KEEP_PATHS = [("rhkga", f"{SENSE}.ga", f"{SENSE}.ra_p"), ("rhkgb", f"{SENSE}.gb", f"{SENSE}.ra_n"),
              *[(f"rhkg3{k}", "xip.vcr", gate) for k, gate in enumerate(HELD_GATES)]]
SENSE_HOOKS = [
    "* hooks for the sense's noise run: vcr forced to vcrf, DC paths",
    "* for the nodes that integrate or hold (the trim's gate from vtg, the canceller gates from",
    "* vcr, the integrator's inputs), a servo that holds p - n at DC only (rsv at 1 meg: its",
    "* corner near 0.2 uHz, and gsv's gain 1 A/V), and the test current from P to N that the",
    "* noise is referred to; each is open (1 Tohm, gain 0) until the noise run alters it",
    "vvcrf vcrf 0 0.3", f"rhkvcr vcrf xip.vcr {OPEN}",
    "vvtg vtgh 0 0.5", f"rhktg vtgh {SENSE}.tgp {OPEN}",
    *[f"{name} {a} {b} {OPEN}" for name, a, b in KEEP_PATHS],
    f"esv1 sv1 0 xip.p xip.n 1", f"rsv sv1 sv2 {OPEN}", "csv sv2 0 1",
    f"gsv {SENSE}.ra_n {SENSE}.ra_p sv2 0 0",
    f"itest {SENSE}.ra_p {SENSE}.ra_n dc 0 ac 1"]


def code_lines(vdd, t_at):
    """meas lines for the five code pins at one time, the decoded cal_code, and a rail check.

    pins_off_rail counts code pins further than 10 % of vdd from either rail.
    """
    lines = [f"meas tran code{k}_v find v(code{k}) at={t_at}" for k in range(5)]
    lines.append("let cal_code = " + " + ".join(
        f"{1 << k}*(code{k}_v gt {0.5 * vdd})" for k in range(5)))
    lines.append("let pins_off_rail = " + " + ".join(
        f"((code{k}_v gt {0.1 * vdd}) and (code{k}_v lt {0.9 * vdd}))" for k in range(5)))
    return lines


def check_rails(found):
    """Fail when code_lines' pins_off_rail counts a code pin between the rails."""
    if found["pins_off_rail"] != 0:
        raise RuntimeError(f"{int(found['pins_off_rail'])} code pins sit between the rails")


def run1_lines(vdd):
    """The calibration run and what it reads: time, code, pins at the rails."""
    return [f"option reltol={CAL_RELTOL:g}", f"tran 1n {T_CAL} 0 {T_MAX}",
            f"meas tran t95 when v(vdd)={0.95 * vdd} rise=1",
            f"meas tran t_done when v(done)={0.5 * vdd} rise=1",
            *code_lines(vdd, T_CAL - 10e-9),
            "let cal_time_us = (t_done - t95)*1e6",
            'echo "cal_code = $&cal_code"',
            'echo "cal_time_us = $&cal_time_us"',
            'echo "pins_off_rail = $&pins_off_rail"']


def calibrate(folder, vdd, name="cal"):
    """Power up and calibrate on transistors; the code held and when done rose."""
    control = "\n".join([".control", *run1_lines(vdd), ".endc", ".end"])
    log = bench.ngspice(deck(folder, vdd, title="BAGLIN power-up calibration") + control,
                        folder, name)
    found = bench.figures(log, ["cal_code", "cal_time_us", "pins_off_rail"])
    check_rails(found)
    code = int(round(found["cal_code"]))
    print(f"calibrated code {code}, done {found['cal_time_us']:.3f} us after 95 % supply")
    return code, found["cal_time_us"]


def tap(code):
    """canc_dac's string node that code's vcb selects."""
    return f"xip.xdac.q{BASE_QUARTER + QUARTERS_A_CODE * code}"


# The later runs' circuit: sources at their final values, the clock stopped, the controller's
# pins held, vcb and the core's gates forced. Each later run starts from a reset and sets its own
# values by alter after it (a reset drops an alter made before it): an operating point started
# from the last run's state failed now and then ('transient solution failed' at ss_cold).
HOLD_AND_FORCE = ["alterparam ramp = 0", f"alterparam link = {OPEN}", f"alterparam hold = {JOIN}",
                  f"alterparam holdhi = {JOIN}", f"alterparam hook = {JOIN}", "alterparam gs = 1",
                  "option reltol=1e-5 abstol=1e-13"]


def g3_run(code, prefix="g3core"):
    """One code's g3 run: vcb forced to the vector vf, the gates stepped, the current written."""
    t_stop = coreg3.pwl()[1]
    return ["reset", "alter @vvcbf[dc] = $&vf",
            f"tran {G3_STEP:.3g} {t_stop:.4g} 0 {G3_STEP:.3g}",
            "let idiff = i(l.xip.xlna.xldp.l1)-i(l.xip.xlna.xldn.l1)",
            f"meas tran vcb_now find v(xip.vcb) at={t_stop / 2:.4g}",
            f'echo "vcb_forced_{code} = $&vcb_now"',
            f'echo "vcb_tap_{code} = $&vf"',
            f"wrdata {prefix}_{code}.dat v(st) idiff"]


def g3_again(folder, vdd, levels, name="g3again"):
    """The g3 runs alone, in a process of their own on the same deck: no calibration first.

    levels maps each code to the vcb level that calibrate_and_g3 forced. The deck's text is the
    one that calibrated, so with the same seed the kit draws the same circuit; the g3 written
    here (g3again_CODE.dat) then equals the calibration run's if that run's g3 is the circuit's.
    A short first run comes before them, so that each g3 run follows a reset, as there: the
    first analysis of a process has the controller alive in reset and the comparator's latch in
    its other state.
    """
    lines = [".control", "let vf = 0", "let vcb_now = 0", *HOLD_AND_FORCE, "tran 1n 5n 0 1n"]
    for code, level in levels.items():
        lines += [f"let vf = {level:.9g}", *g3_run(code, "g3again")]
    lines += [".endc", ".end"]
    bench.ngspice(deck(folder, vdd, title="BAGLIN calibration and the core's g3")
                  + "\n".join(lines) + "\n", folder, name)
    return coreg3.analyse(folder, list(levels), prefix="g3again")


def g3_weights():
    """Weights that give g3 from the odd parts at coreg3's levels +-1 .. +-4 units.

    The same least squares as g3fit.odd_fit (g1, g3 and g5 on the odd part), written as one
    row, so that the deck can steer its search by the sign of g3 between runs.
    """
    x = np.arange(1, 5) * coreg3.UNIT
    scale = x.max()
    basis = np.stack([(x / scale) ** p for p in (1, 3, 5)], axis=1)
    return np.linalg.pinv(basis)[1] / scale ** 3


def level_windows():
    """(from, to) of each of coreg3's levels, its last T_AVG."""
    return [((n + 1) * coreg3.T_LEVEL - coreg3.T_AVG, (n + 1) * coreg3.T_LEVEL)
            for n in range(len(coreg3.LEVELS))]


def g3_search_lines(max_runs=MAX_G3_RUNS):
    """Control lines that bracket the zero of the core's g3 over the codes.

    Starts at the calibrated code cc and walks toward the zero, the sign of g3 giving the side,
    in steps of 1, 2, 4 .. codes (clipped to 0 and 31), then bisects inside the bracket.
    lo is the highest code seen with g3 < 0, hi the lowest with g3 >= 0 (-1 and 32 while
    unknown). Stops when hi = lo + 1, or when the end code has the same sign (no zero:
    nozero = 1), or after max_runs runs (unbracketed = 1). Every run writes its level currents
    to g3core_CODE.dat and echoes g3_deck_CODE, the deck's own g3 in mA/V3.
    """
    weights = g3_weights()
    odd = []
    for k in range(1, 5):
        plus, minus = coreg3.LEVELS.index(k), coreg3.LEVELS.index(-k)
        odd.append(f"(lv[{plus}] - lv[{minus}])/2")
    g3_expr = " + ".join(f"({w:.10g})*{o}" for w, o in zip(weights, odd))
    t_stop = coreg3.pwl()[1]
    lines = ["let cc = cal_code", "let lo = -1", "let hi = 32", "let nruns = 0",
             "let nozero = 0", "let unbracketed = 0", "let searching = 1", "let gstep = 1",
             "while searching > 0",
             "  let vf = taps[cc]",
             "  reset", "  alter @vvcbf[dc] = $&vf",
             f"  tran {G3_STEP:.3g} {t_stop:.4g} 0 {G3_STEP:.3g}",
             "  let idiff = i(l.xip.xlna.xldp.l1)-i(l.xip.xlna.xldn.l1)",
             f"  meas tran vcb_now find v(xip.vcb) at={t_stop / 2:.4g}"]
    for n, (a, b) in enumerate(level_windows()):
        lines += [f"  meas tran lvm avg idiff from={a:.4g} to={b:.4g}", f"  let lv[{n}] = lvm"]
    lines += [f"  let gnow = {g3_expr}",
              "  let gnow_ma = gnow*1e3",
              '  echo "vcb_tap_$&cc = $&vf"',
              '  echo "vcb_forced_$&cc = $&vcb_now"',
              '  echo "g3_deck_$&cc = $&gnow_ma"',
              "  wrdata g3core_{$&cc}.dat v(st) idiff",
              "  let nruns = nruns + 1",
              "  if gnow < 0",
              "    if cc gt lo",
              "      let lo = cc",
              "    end",
              "  else",
              "    if cc lt hi",
              "      let hi = cc",
              "    end",
              "  end",
              "  let next = -1",
              "  if (lo ge 0) and (hi le 31)",
              "    if hi - lo gt 1",
              "      let next = floor((lo + hi)/2)",
              "    end",
              "  else",
              "    if hi gt 31",
              "      if lo eq 31",
              "        let nozero = 1",
              "      else",
              "        let next = lo + gstep",
              "      end",
              "    else",
              "      if hi eq 0",
              "        let nozero = 1",
              "      else",
              "        let next = hi - gstep",
              "      end",
              "    end",
              "    let next = (next gt 31)*31 + (next le 31)*next",
              "    let next = (next ge 0)*next",
              "    let gstep = 2*gstep",
              "  end",
              "  if (next lt 0) or (nozero gt 0)",
              "    let searching = 0",
              "  else",
              f"    if nruns ge {max_runs}",
              "      let unbracketed = 1",
              "      let searching = 0",
              "    else",
              "      let cc = next",
              "    end",
              "  end",
              "end",
              'echo "g3_runs = $&nruns"',
              'echo "zero_lo = $&lo"',
              'echo "zero_hi = $&hi"',
              'echo "no_zero = $&nozero"',
              'echo "unbracketed = $&unbracketed"']
    return lines


def held_lines(vdd):
    """meas lines of the calibration run for the noise run: the step (2d of A, d of B at full
    step, over the last bit's slots), the trim's gate in bit 0's slots, vcr in hold; and p - n
    at each strobe's rise (the decisions, bit 4 first)."""
    return [f"let t_bit0 = t_done - {BIT_CLOCKS * T_CLK:.4g}",
            f"let t_s6 = t_done - {1.2 * T_CLK:.4g}",
            "let step_av = v(xip.ap) - v(xip.an)", "let step_bv = v(xip.bp) - v(xip.bn)",
            "meas tran step_a max step_av from=$&t_bit0 to=$&t_done",
            "meas tran step_b max step_bv from=$&t_bit0 to=$&t_done",
            f"meas tran tg_held find v({SENSE}.tgp) at=$&t_s6",
            f"meas tran vcr_hold find v(xip.vcr) at={T_CAL - 10e-9}",
            "let d_a_mv = step_a*1e3/2", "let d_b_mv = step_b*1e3",
            "let vpn = v(xip.p) - v(xip.n)",
            *[line for k in range(1, 6) for line in (
                f"meas tran tstb{k} when v(xip.strobe)={0.5 * vdd} rise={k}",
                f"meas tran pn{k} find vpn at=$&tstb{k}",
                f"let pn{k}_mv = pn{k}*1e3", f'echo "decision{k}_mv = $&pn{k}_mv"')],
            'echo "d_a_mv = $&d_a_mv"', 'echo "d_b_mv = $&d_b_mv"',
            'echo "trim_gate_held = $&tg_held"', 'echo "vcr_hold = $&vcr_hold"']


def noise_lines():
    """Control lines for .noise of the sense in its integrating state on the same instances:
    the controller's links open, pd and pre low, steps and strobe low, vcr at the calibrated
    code's level, the trim's gate at its held level; the input-referred density written to
    sense_noise.dat."""
    noise_on = [("rhkvcb", OPEN), ("rhkgp", OPEN), ("rhkgn", OPEN), ("rhdpre", OPEN),
                ("rhdpd", OPEN), ("rnkpre", JOIN), ("rnkpd", JOIN), ("rhkvcr", JOIN),
                ("rhktg", NOISE_HOLD), ("rsv", 1e6),
                *[(name, NOISE_KEEP) for name, _, _ in KEEP_PATHS]]
    return ["reset", "alter @vvcrf[dc] = $&vcr_hold", "alter @vvtg[dc] = $&tg_held",
            "alter @gsv[gain] = 1", *[f"alter {name} = {value:g}" for name, value in noise_on],
            "save all", "noise v(xip.p,xip.n) itest dec 20 1k 4g",
            "setplot previous",
            "wrdata sense_noise.dat inoise_spectrum",
            "let npoints = length(inoise_spectrum)", 'echo "noise_points = $&npoints"']


def offset_lines(vdd):
    """Control lines for the comparator's offset on the same instances: p - n where cmp flips,
    by bisection with its inputs forced and its strobe pulsed once."""
    hooks = [f"alter rhkgp = {OPEN:g}", f"alter rhkgn = {OPEN:g}", f"alter rhdstrobe = {OPEN:g}",
             f"alter rhkstb = {JOIN:g}", f"alter rhkp = {JOIN:g}", f"alter rhkn = {JOIN:g}"]
    lines = ["option reltol=1e-4"]
    for _ in range(OFFSET_STEPS):
        lines += ["let om = (olo + ohi)/2", f"let vpo = {vdd / 2} + om/2", f"let vno = {vdd / 2} - om/2",
                  "reset", *hooks, "alter @vpf[dc] = $&vpo", "alter @vnf[dc] = $&vno",
                  f"tran 0.1n {T_STB + 10e-9:.4g} 0 0.1n",
                  f"meas tran cmpv find v(cmp) at={T_STB + 9e-9:.4g}",
                  f"if cmpv gt {0.5 * vdd}", "  let ohi = om", "  let nhigh = nhigh + 1",
                  "else", "  let olo = om", "end"]
    return lines + ["let comp_offset_mv = (olo + ohi)/2*1e3",
                    'echo "comp_offset_mv = $&comp_offset_mv"', 'echo "offset_high = $&nhigh"']


def calibrate_and_zero(folder, vdd, name="calg3", extra=()):
    """Calibration, then where the same circuit's own g3 crosses zero, and its comparator offset.

    Run 1 calibrates and reads every code's vcb from the DAC string in hold. Runs 2 open the
    controller's links, hold pd and pre high, force vcb to one code's level and step the core's
    gates around vbn (coreg3's levels): g3_search_lines brackets the zero. Then .noise of the
    sense in its integrating state (noise_lines). Runs 3 force the comparator's inputs
    and pulse its strobe: the offset by bisection. extra holds further control lines (run on the
    same instances before the offset runs). Returns the calibrated code, the calibration time,
    and the core's g3 at every code measured (fitted in Python from each run's currents).
    """
    # every vector used after a reset is made before the first analysis
    lines = [".control", "let taps = vector(32)", "let lv = vector(%d)" % len(coreg3.LEVELS),
             "let cal_code = 0", "let vf = 0", "let vcb_now = 0", "let lvm = 0", "let gnow = 0",
             "let gnow_ma = 0", "let cc = 0", "let lo = 0", "let hi = 0", "let next = 0",
             "let nruns = 0", "let nozero = 0", "let unbracketed = 0", "let searching = 0",
             "let gstep = 0",
             "let om = 0", "let cmpv = 0", "let nhigh = 0", "let tg_held = 0", "let vcr_hold = 0",
             "let step_a = 0", "let step_b = 0", "let t_bit0 = 0", "let t_s6 = 0",
             "let d_a_mv = 0", "let d_b_mv = 0",
             f"let olo = {-OFFSET_SPAN}", f"let ohi = {OFFSET_SPAN}",
             *run1_lines(vdd)]
    lines += [f"meas tran tap{c} find v({tap(c)}) at={T_CAL - 10e-9}" for c in range(32)]
    lines += [f"let taps[{c}] = tap{c}" for c in range(32)]
    lines += ['echo "taps read = 32"', *held_lines(vdd), *HOLD_AND_FORCE, *g3_search_lines()]
    lines += noise_lines() + list(extra)
    lines += offset_lines(vdd) + [".endc", ".end"]
    log = bench.ngspice(deck(folder, vdd, title="BAGLIN calibration and the core's g3 zero")
                        + "\n".join(lines) + "\n", folder, name)
    found = bench.figures(log, ["cal_code", "cal_time_us", "pins_off_rail", "g3_runs", "zero_lo",
                                "zero_hi", "no_zero", "unbracketed", "comp_offset_mv",
                                "offset_high", "d_a_mv", "d_b_mv", "noise_points"])
    check_rails(found)
    if found["offset_high"] in (0, OFFSET_STEPS):
        raise RuntimeError(f"comparator offset beyond +-{OFFSET_SPAN * 1e3:g} mV: "
                           "the bisection never changed direction")
    code = int(round(found["cal_code"]))
    figures = bench.all_figures(log)
    codes = sorted(int(key.rsplit("_", 1)[1]) for key in figures if key.startswith("g3_deck_"))
    for c in codes:
        if abs(figures[f"vcb_forced_{c}"] - figures[f"vcb_tap_{c}"]) > 1e-5:
            raise RuntimeError(f"vcb at code {c} is not where it was forced")
    core = coreg3.analyse(folder, codes)
    for c, g3 in zip(codes, core["g3"]):
        deck_g3 = figures[f"g3_deck_{c}"] * 1e-3
        if (deck_g3 < 0) != (g3 < 0) and abs(g3 - deck_g3) > 1e-3 * max(abs(g3), 1e-4):
            raise RuntimeError(f"code {c}: the deck's g3 ({deck_g3:.4g}) and the fit ({g3:.4g}) "
                               "disagree in sign")
    core["vcb"] = [figures[f"vcb_tap_{c}"] for c in codes]
    core["g3_deck"] = [figures[f"g3_deck_{c}"] * 1e-3 for c in codes]
    core["start"] = core["g3"][codes.index(START_CODE)] if START_CODE in codes else None
    core["comp_offset_mv"] = found["comp_offset_mv"]
    core["no_zero"] = bool(found["no_zero"])
    core["unbracketed"] = bool(found["unbracketed"])
    core["bracket"] = (int(found["zero_lo"]), int(found["zero_hi"]))
    core["d"] = found["d_b_mv"] * 1e-3
    core["d_a"] = found["d_a_mv"] * 1e-3
    noise = wrdata.read(pathlib.Path(folder) / "sense_noise.dat", ["inoise"])
    core["noise_freqs"], core["noise_density"] = noise["scale"], noise["inoise"]
    return code, found["cal_time_us"], core, log
