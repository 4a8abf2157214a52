"""BAGLIN calibration bench: the calibrated code against the same circuit's own g3 zero.

One ngspice process: the power-up calibration of the whole IP (controller in d_cosim), then,
on the same instances and mismatch draw, the core's quasi-static g3 at the codes around the
calibrated one, with vcb forced to each code's level as read from the DAC string in that
same run, and the comparator's untrimmed offset, by bisection with its inputs forced
(python/baglin/calrun.py). code_error_lsb is the distance from the calibrated code to
the code where that g3 rises through zero, interpolated between codes, plus three sigma of
the sense noise in LSB, an estimate from .noise of the sense at this corner's nominal models,
shared by the corner's samples (python/baglin/sensenoise.py).
"""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))
from baglin import bench, calrun, g3fit, sensenoise  # noqa: E402

START_CODE = 16          # the untrimmed code the search starts from


def main():
    folder = bench.environment()
    vdd = bench.corner_vdd()

    cal_code, cal_time, core = calrun.calibrate_and_g3(folder, vdd)
    codes, g3 = np.array(core["codes"], float), core["g3"]
    for c, value, vcb in zip(core["codes"], g3, core["vcb"]):
        print(f"code {c}: vcb {vcb:.5f} V, core g3 {value * 1e3:+.4f} mA/V3")
    misses = g3fit.monotonic(codes, g3)
    inside = bool(np.any(g3 < 0) and np.any(g3 >= 0))
    if inside:
        zero = g3fit.zero_code(codes, g3)
        distance = abs(cal_code - zero)
    else:
        # the zero lies beyond the codes measured: the distance exceeds the span, which is
        # printed as a lower bound (and is already a miss)
        zero = float("nan")
        distance = float(calrun.CODE_SPAN)
        print(f"the core's g3 keeps one sign over codes {codes[0]:g} to {codes[-1]:g}: "
              f"code_error_lsb is a lower bound")

    noise = sensenoise.noise_lsb(folder, vdd)
    error = distance + 3 * noise["noise_lsb"]
    at = {c: v for c, v in zip(core["codes"], g3)}
    print(f"cal_code = {cal_code}")
    print(f"cal_time_us = {cal_time:.4f}")
    print(f"zero_code = {zero:.4f}")
    print(f"zero_in_window = {int(inside)}")
    print(f"distance_lsb = {distance:.4f}")
    print(f"noise_lsb = {noise['noise_lsb']:.4f}")
    print(f"sense_mv_per_lsb = {noise['mv_per_lsb']:.4f}")
    if START_CODE in at:
        print(f"g3_before = {at[START_CODE] * 1e3:.4f}")
    print(f"g3_after = {at[cal_code] * 1e3:.4f}")
    print(f"comp_offset_mv = {core['comp_offset_mv']:.4f}")
    print(f"comp_offset_lsb = {core['comp_offset_mv'] / noise['mv_per_lsb']:.4f}")
    print(f"monotonic_misses = {len(misses)}")
    print(f"code_error_lsb = {error:.4f}")


if __name__ == "__main__":
    main()
