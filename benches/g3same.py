"""BAGLIN: the core's g3 read inside the calibration run against the same deck run afresh.

calcode reads the core's g3 in the process that calibrated, after alterparam and reset, on the
same instances. This bench shows, at one seed, that what it reads is that circuit's: it runs
calrun.calibrate_and_zero as calcode does, then the g3 runs alone in a second process of the same
deck text (so the kit draws the same circuit), with vcb forced to the same levels, and prints
the largest difference. Run with mismatch: `signoff sim signoff/baglin.toml g3same --corner tt
--samples 2` (outside CI).
"""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))
from baglin import bench, calrun  # noqa: E402


def main():
    folder = bench.environment()
    vdd = bench.corner_vdd()
    cal_code, _, core, _ = calrun.calibrate_and_zero(folder, vdd)
    levels = dict(zip(core["codes"], core["vcb"]))
    again = calrun.g3_again(folder, vdd, levels)
    diff = np.abs(np.array(again["g3"]) - np.array(core["g3"]))
    for c, a, b in zip(core["codes"], core["g3"], again["g3"]):
        print(f"code {c}: g3 in the calibration run {a * 1e3:+.5f}, run afresh {b * 1e3:+.5f} mA/V3")
    print(f"cal_code = {cal_code}")
    print(f"g3_in_run = {core['g3'][core['codes'].index(cal_code)] * 1e3:.5f}")
    print(f"g3_afresh = {again['g3'][again['codes'].index(cal_code)] * 1e3:.5f}")
    print(f"g3_max_diff = {diff.max() * 1e3:.6f}")
    print(f"g3_max_rel_diff = {(diff / np.abs(core['g3'])).max():.3e}")


if __name__ == "__main__":
    main()
