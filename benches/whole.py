"""BAGLIN whole circuit: power-up, calibration, hold current, then a 2.44 GHz tone."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))
from baglin import bench, calrun, twotone, wrdata  # noqa: E402

PIN = -30.0              # dBm, available from the 100 ohm differential source
T_TONE = 3.6e-6          # the tone starts well after done
T_SETTLE = 10e-9
N_SAMPLE = 6000         # samples in the window
# The controller runs in Icarus, so the transient holds no current of its own; its current in
# hold comes from the OpenROAD flow's power report at the typical corner (flow/run.sh writes this
# file; the flow bench checks it against a fresh run) and is added to the transient's figure.
CTL_HOLD = pathlib.Path(__file__).resolve().parents[1] / "flow" / "hold_current.txt"


def controller_hold_ma():
    """The controller's supply current in hold, from the flow's committed power figure."""
    found = bench.all_figures(CTL_HOLD.read_text())
    if "ctl_hold_ua" not in found:
        raise RuntimeError(f"no ctl_hold_ua line in {CTL_HOLD}")
    return found["ctl_hold_ua"] * 1e-3


def main():
    folder = bench.environment()
    vdd = bench.corner_vdd()
    t_stop = T_TONE + T_SETTLE + calrun.TONE_WINDOW
    t_hold = (3.3e-6, 3.55e-6)
    control = "\n".join([
        ".control",
        f"tran 1n {t_stop} 0 {calrun.T_MAX}",
        f"meas tran t95 when v(vdd)={0.95 * vdd} rise=1",
        f"meas tran t_done when v(done)={0.5 * vdd} rise=1",
        *calrun.code_lines(vdd, t_hold[1]),
        f"meas tran idd avg i(vdd) from={t_hold[0]} to={t_hold[1]}",
        f"meas tran pre_v avg v(xip.pre) from={t_hold[0]} to={t_hold[1]}",
        f"meas tran pd_v avg v(xip.pd) from={t_hold[0]} to={t_hold[1]}",
        f"meas tran strobe_v max v(xip.strobe) from={t_hold[0]} to={t_hold[1]}",
        "let cal_time_us = (t_done - t95)*1e6",
        "let idd_hold_ma = -idd*1e3",
        'echo "cal_code = $&cal_code"',
        'echo "cal_time_us = $&cal_time_us"',
        'echo "idd_hold_ma = $&idd_hold_ma"',
        'echo "pd_hold = $&pd_v"',
        'echo "strobe_hold_max = $&strobe_v"',
        'echo "pins_off_rail = $&pins_off_rail"',
        "let vout = v(rfout_p)-v(rfout_n)",
        "wrdata tone.dat vout",
        ".endc", ".end"])
    # breakpoints every 8 ps from just before the tone keep the step fine there,
    # while the microseconds of calibration run at 0.5 ns
    pacer = f"vpace pace 0 pulse(0 1 {T_TONE - 5e-9} 2p 2p 2p 8p)\nrpace pace 0 1k\n"
    text = calrun.deck(folder, vdd, tone_dbm=PIN, t_tone=T_TONE) + pacer + control
    text = text.replace(".options method=gear reltol=1e-4",
                        f".options method=gear reltol=1e-4\n.save v(vdd) v(done) "
                        + " ".join(f"v(code{k})" for k in range(5))
                        + " v(rfout_p) v(rfout_n) i(vdd) v(xip.pre) v(xip.pd) v(xip.strobe)")
    log = bench.ngspice(text, folder, "whole")
    found = bench.figures(log, ["cal_code", "cal_time_us", "idd_hold_ma", "pd_hold",
                                "strobe_hold_max", "pins_off_rail"])
    if found["pd_hold"] < 0.9 * vdd or found["strobe_hold_max"] > 0.1 * vdd:
        raise RuntimeError("in hold, pd is not high or the comparator clock moved")
    calrun.check_rails(found)

    data = wrdata.read(folder / "tone.dat", ["vout"])
    t, v = data["scale"], data["vout"]
    grid = t_stop - calrun.TONE_WINDOW / N_SAMPLE * np.arange(N_SAMPLE, -1, -1)
    freqs, amp = twotone.spectrum(grid, np.interp(grid, t, v), calrun.TONE_WINDOW)
    k = int(round(calrun.F_TONE * calrun.TONE_WINDOW))
    pout = twotone.dbm(amp[k], 100.0)
    print(f"cal_code = {int(round(found['cal_code']))}")
    print(f"cal_time_us = {found['cal_time_us']:.4f}")
    ctl_ma = controller_hold_ma()
    print(f"idd_hold_analog_ma = {found['idd_hold_ma']:.4f}")
    print(f"ctl_hold_ma = {ctl_ma:.5f}")
    print(f"idd_hold_ma = {found['idd_hold_ma'] + ctl_ma:.4f}")
    print(f"gain_db = {pout - PIN:.4f}")


if __name__ == "__main__":
    main()
