"""The whole circuit on transistors: power-up, calibration, hold, and what is read after it.

One deck holds the IP, its controller through d_cosim, and bench hooks: resistors whose value
is a .param, 1 mohm when joined and 1 Tohm when open. The first run (hooks open) is the
power-up calibration. Later runs in the same ngspice process (alterparam, reset) keep every
instance and its mismatch draw: they open the controller's pd and pre links, hold both high as
in hold, and force the core's vcb or its gates, so what they measure belongs to the circuit
that calibrated. The controller does not survive a reset (d_cosim's outputs stay low), which
the hooks make harmless.
"""
import pathlib
import shutil

from . import bench, coreg3, twotone

VVP = bench.ROOT / "build/rtl/baglin_cal_cosim.vvp"
COSIM = bench.ROOT / "benches/cosim/baglin_cal.inc"

T_RAMP = 0.5e-6          # supply ramp, 0 to vdd
T_CLK = 50e-9            # 20 MHz, rising edges at k T_CLK
T_CAL = 3.6e-6           # end of the calibration run; done rises near 2.8 us
F_TONE = 2.44e9
TONE_WINDOW = 30 / 2.44e9  # 30 periods of 2.44 GHz
JOIN, OPEN = 1e-3, 1e12
CODE_SPAN = 2            # the core's g3 at the calibrated code and 2 codes either side
T_STB = 5e-9             # offset runs: the strobe rises here, cmp is read 9 ns later
OFFSET_SPAN, OFFSET_STEPS = 8e-3, 8   # bisection over +-8 mV: 0.06 mV at the end
BASE_QUARTER, QUARTERS_A_CODE = 4, 4   # canc_dac: code k's vcb is tap q(4k+4)


def cosim(folder):
    """The controller's include, reading the .vvp copied into the run folder.

    pre, strobe and pd leave the controller on nodes of their own (dpre_c, dstrobe_c,
    dpd_c), so that the bench's hooks can hold them after the calibration run.
    """
    if not VVP.is_file():
        raise RuntimeError(f"{VVP} is missing: run 'make rtl' first")
    shutil.copy(VVP, pathlib.Path(folder) / VVP.name)
    text = COSIM.read_text()
    old = ".include $ROOT/build/rtl/baglin_cal_cosim.param"
    outs = "+ [dcode4 dcode3 dcode2 dcode1 dcode0 dpre dstep dhalf dphase dchop dstrobe dpd ddone]"
    ours = outs.replace(" dpre ", " dpre_c ").replace(" dpd ", " dpd_c ").replace(
        " dstrobe ", " dstrobe_c ")
    for piece in (old, outs):
        if text.count(piece) != 1:
            raise RuntimeError(f"{COSIM} no longer holds '{piece}' once")
    text = text.replace(old, f'.param baglin_cal_vvp="{VVP.name}"')
    return text.replace(outs, ours)


def deck(folder, vdd, tone_dbm=None, t_tone=None, title="BAGLIN whole circuit"):
    """Supply ramp, rst_n released at 95 % through 1 kohm, 20 MHz clock, hooks open.

    The clock rises at k x 50 ns; rst_n crosses half vdd about 476 ns, 24 ns from the
    nearest clock edge, so the release is no race. .param ramp = 1 runs the power-up;
    ramp = 0 starts every source at its final value (later runs).
    """
    t95 = 0.95 * T_RAMP
    lines = [f"* {title}", bench.prelude(["lna", "cal_sense", "baglin_analog"]),
             f".param vdd={vdd} ramp=1 link={JOIN} hook={OPEN} vcbf=0.3 gs=0 chook={OPEN} vos=0",
             "* supply ramp (ramp = 1) or the supply at once (ramp = 0)",
             f"vdd vdd 0 pwl(0 {{(1-ramp)*vdd}} {T_RAMP} {{vdd}})",
             "* rst_n: a 2 ns edge through 1 kohm into 50 fF of wire and input",
             f"vrst rsts 0 pwl(0 0 {t95} 0 {t95 + 2e-9} {{vdd*ramp}})",
             "rrst rsts rst_n 1k",
             "crst rst_n 0 50f",
             "* 20 MHz clock, 1 ns edges, 50 ohm source",
             f"vclk clks 0 pulse(0 {{vdd}} 0 1n 1n {T_CLK / 2 - 1e-9} {T_CLK})",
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
              "* hooks: pd and pre from the controller (link), or held high (hook)",
              "rlkpd dpd_c dpd {link}", "rhkpd vdd dpd {hook}",
              "rlkpre dpre_c dpre {link}", "rhkpre vdd dpre {hook}",
              "* hooks: the core's vcb forced to vcbf; its gates forced to vbn +- steps",
              "vvcbf vcbf 0 {vcbf}", "rhkvcb vcbf xip.vcb {hook}",
              f"vst st 0 pwl({coreg3.pwl()[0]})",
              f"egpf gpf 0 vol='v(xip.vbn)+{{gs}}*v(st)*{coreg3.UNIT / 2}'",
              f"egnf gnf 0 vol='v(xip.vbn)-{{gs}}*v(st)*{coreg3.UNIT / 2}'",
              "rhkgp gpf xip.xlna.gp {hook}", "rhkgn gnf xip.xlna.gn {hook}",
              "* hooks: the comparator's inputs forced to vdd/2 +- vos/2 and its strobe pulsed",
              "rlkstb dstrobe_c dstrobe {link}",
              f"vstbf stbf 0 pulse(0 {{vdd}} {T_STB} 0.1n 0.1n 10n 40n)",
              "rhkstb stbf dstrobe {chook}",
              "vpf pf 0 {vdd/2+vos/2}", "vnf nf 0 {vdd/2-vos/2}",
              "rhkp pf xip.p {chook}", "rhkn nf xip.n {chook}",
              ".options method=gear reltol=1e-4"]
    return "\n".join(lines) + "\n"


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
    return [f"tran 1n {T_CAL} 0 1n",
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


HOLD_AND_FORCE = ["alterparam ramp = 0", f"alterparam link = {OPEN}", f"alterparam hook = {JOIN}",
                  "alterparam gs = 1", "option reltol=1e-5 abstol=1e-13"]


def g3_run(code, prefix="g3core"):
    """One code's g3 run: vcb forced to the vector vf, the gates stepped, the current written."""
    t_stop = coreg3.pwl()[1]
    return ["alterparam vcbf = $&vf",
            "reset",
            f"tran 50p {t_stop:.4g} 0 50p",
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


def calibrate_and_g3(folder, vdd, name="calg3"):
    """Calibration, then the same circuit's own g3 at the codes around the calibrated one.

    Run 1 calibrates and reads every code's vcb from the DAC string in hold. Runs 2 open the
    controller's links, hold pd and pre high, force vcb to one code's level and step the
    core's gates around vbn (coreg3's levels), at the codes within CODE_SPAN of the result.
    Runs 3 force the comparator's inputs and pulse its strobe: the offset by bisection.
    """
    # every vector used after a reset is made before the first analysis
    lines = [".control", "let taps = vector(32)", "let cal_code = 0", "let vf = 0",
             "let lo = 0", "let hi = 0", "let om = 0", "let cmpv = 0", "let nhigh = 0",
             f"let olo = {-OFFSET_SPAN}", f"let ohi = {OFFSET_SPAN}",
             *run1_lines(vdd)]
    lines += [f"meas tran tap{c} find v({tap(c)}) at={T_CAL - 10e-9}" for c in range(32)]
    lines += [f"let taps[{c}] = tap{c}" for c in range(32)]
    lines += ['echo "taps read = 32"', "let lo = cal_code - %d" % CODE_SPAN,
              "let hi = cal_code + %d" % CODE_SPAN,
              *HOLD_AND_FORCE]
    for c in range(32):
        lines += [f"if (lo le {c}) and (hi ge {c})", f"  let vf = taps[{c}]",
                  *["  " + line for line in g3_run(c)], "end"]
    # the comparator's offset on the same instances: p - n where cmp flips, by bisection
    lines += ["alterparam gs = 0", f"alterparam chook = {JOIN}", "option reltol=1e-4"]
    for _ in range(OFFSET_STEPS):
        lines += ["let om = (olo + ohi)/2", "alterparam vos = $&om", "reset",
                  f"tran 0.1n {T_STB + 10e-9:.4g} 0 0.1n",
                  f"meas tran cmpv find v(cmp) at={T_STB + 9e-9:.4g}",
                  f"if cmpv gt {0.5 * vdd}", "  let ohi = om", "  let nhigh = nhigh + 1",
                  "else", "  let olo = om", "end"]
    lines += ["let comp_offset_mv = (olo + ohi)/2*1e3",
              'echo "comp_offset_mv = $&comp_offset_mv"', 'echo "offset_high = $&nhigh"',
              ".endc", ".end"]
    log = bench.ngspice(deck(folder, vdd, title="BAGLIN calibration and the core's g3")
                        + "\n".join(lines) + "\n", folder, name)
    found = bench.figures(log, ["cal_code", "cal_time_us", "pins_off_rail"])
    check_rails(found)
    code = int(round(found["cal_code"]))
    codes = [c for c in range(32) if abs(c - code) <= CODE_SPAN]
    levels = bench.figures(log, [f"vcb_tap_{c}" for c in codes]
                           + [f"vcb_forced_{c}" for c in codes])
    for c in codes:
        if abs(levels[f"vcb_forced_{c}"] - levels[f"vcb_tap_{c}"]) > 1e-5:
            raise RuntimeError(f"vcb at code {c} is not where it was forced")
    core = coreg3.analyse(folder, codes)
    core["vcb"] = [levels[f"vcb_tap_{c}"] for c in codes]
    offset = bench.figures(log, ["comp_offset_mv", "offset_high"])
    if offset["offset_high"] in (0, OFFSET_STEPS):
        raise RuntimeError(f"comparator offset beyond +-{OFFSET_SPAN * 1e3:g} mV: "
                           "the bisection never changed direction")
    core["comp_offset_mv"] = offset["comp_offset_mv"]
    return code, found["cal_time_us"], core
