"""The core's own DC g3, quasi-static, from input steps around vbn.

Cp is open at DC, so a .dc sweep would hold each canceller gate at vcb and
show the main pair alone. The steps here are faster than Rb*Cp (about 1 us)
and slower than the coils, and alternate in sign so that Rb's droop cancels.
"""
import numpy as np

from . import g3fit, wrdata

UNIT = 0.02              # differential volts a step unit
LEVELS = [0, 1, -1, 2, -2, 3, -3, 4, -4, 0]
# 8 ns levels averaged over their last 3 ns: the output tank (Q = 10, about 1.3 ns) rings
# down to a few % and the window spans 7 periods of 2.44 GHz; with 4 ns and 1.5 ns the g3
# step from code to code scattered by 0.2 mA/V3, with 8 and 3 ns it rises smoothly
T_LEVEL = 8e-9
T_EDGE = 1e-9
T_AVG = 3e-9             # averaged at the end of each level
CODES = range(32)


def pwl():
    """PWL points of the step levels (in units), and the time they end."""
    points, t = ["0 0"], 0.0
    for level in LEVELS:
        points.append(f"{t + T_EDGE:.4g} {level}")
        t += T_LEVEL
        points.append(f"{t:.4g} {level}")
    return " ".join(points), t


def level_currents(t, step, idiff):
    """Mean differential current at the end of each level."""
    levels, currents = [], []
    for n, level in enumerate(LEVELS):
        t_end = (n + 1) * T_LEVEL
        window = (t > t_end - T_AVG) & (t <= t_end)
        if np.count_nonzero(window) < 3:
            raise ValueError(f"too few samples in the window of level {n}")
        if np.max(np.abs(step[window] - level)) > 1e-6:
            raise ValueError(f"level {n} is not flat where it is averaged")
        levels.append(level * UNIT)
        currents.append(float(np.mean(idiff[window])))
    return np.array(levels), np.array(currents)


def g3_of(path):
    data = wrdata.read(path, ["st", "idiff"])
    levels, currents = level_currents(data["scale"], data["st"], data["idiff"])
    # drop the two zero levels, whose mean is the offset the odd part removes
    keep = levels != 0
    return g3fit.odd_fit(levels[keep], currents[keep])


def analyse(folder, codes=CODES, prefix="g3core"):
    codes = list(codes)
    fits = [g3_of(f"{folder}/{prefix}_{code}.dat") for code in codes]
    g3 = np.array([fit["g3"] for fit in fits])
    return dict(codes=codes, g3=g3, g1=np.array([fit["g1"] for fit in fits]),
                g5=np.array([fit["g5"] for fit in fits]))
