"""BAGLIN calibration bench: the calibrated code against the same circuit's own g3 zero.

One ngspice process: the power-up calibration of the whole IP (controller in d_cosim), then,
on the same instances and mismatch draw, the core's quasi-static g3 at codes chosen to bracket
its zero (python/baglin/calrun.py, g3_search_lines), with vcb forced to each code's level as
read from the DAC string in that same run, the sense's noise from .noise in its integrating
state, and the comparator's untrimmed offset by bisection with its inputs forced.
code_error_lsb is the distance from the calibrated code to the code where that g3 rises through
zero, interpolated between the bracketing codes, plus three sigma of the sense noise in LSB.
"""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))
from baglin import bench, calrun, g3fit, sensenoise  # noqa: E402


def main():
    folder = bench.environment()
    vdd = bench.corner_vdd()

    cal_code, cal_time, core, _ = calrun.calibrate_and_zero(folder, vdd)
    codes, g3 = np.array(core["codes"], float), np.array(core["g3"])
    for c, value, vcb in zip(core["codes"], g3, core["vcb"]):
        print(f"code {c}: vcb {vcb:.5f} V, core g3 {value * 1e3:+.4f} mA/V3")
    lo, hi = core["bracket"]
    if core["no_zero"]:
        side = "negative" if hi > 31 else "positive"
        raise RuntimeError(f"the core's g3 is {side} at code {lo if hi > 31 else hi}, the end "
                           "of the range on the zero's side: it keeps one sign over codes 0 to 31")
    if core["unbracketed"] or hi != lo + 1:
        raise RuntimeError(f"the search stopped with the zero between codes {lo} and {hi}")
    zero = g3fit.zero_code(codes, g3)
    if not lo <= zero <= hi:
        raise RuntimeError(f"the fitted zero {zero:.3f} lies outside the deck's bracket {lo}..{hi}")
    distance = abs(cal_code - zero)
    dg3 = (g3[list(core["codes"]).index(hi)] - g3[list(core["codes"]).index(lo)])

    noise_lsb, sigma_q = sensenoise.decision_sigma_lsb(core["noise_freqs"], core["noise_density"],
                                                       dg3, core["d"])
    error = distance + 3 * noise_lsb

    print(f"cal_code = {cal_code}")
    print(f"cal_time_us = {cal_time:.4f}")
    print(f"zero_code = {zero:.4f}")
    print(f"g3_runs = {len(core['codes'])}")
    print(f"distance_lsb = {distance:.4f}")
    print(f"dg3_ma_per_code = {dg3 * 1e3:.4f}")
    if core["start"] is not None:
        print(f"g3_before = {core['start'] * 1e3:.4f}")
    else:
        print(f"g3 at the untrimmed code {calrun.START_CODE}: not measured (the search did not "
              "reach it; make blocks gives it at each corner)")
    print(f"g3_after = {g3[list(core['codes']).index(cal_code)] * 1e3:.4f}")
    print(f"comp_offset_mv = {core['comp_offset_mv']:.4f}")
    print(f"monotonic_misses = {len(g3fit.monotonic(codes, g3))}")
    print(f"d_mv = {core['d'] * 1e3:.3f}")
    print(f"d_a_mv = {core['d_a'] * 1e3:.3f}")
    print(f"noise_sigma_fc = {sigma_q * 1e15:.4f}")
    print(f"noise_lsb = {noise_lsb:.4f}")
    print(f"code_error_lsb = {error:.4f}")


if __name__ == "__main__":
    main()
