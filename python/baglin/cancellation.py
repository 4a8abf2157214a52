"""IM3 cancellation figures and the small searches of the IIP3 breakdown."""
import math

import numpy as np


def cancellation(off, on):
    """How far a canceller can take an IM3 phasor, from the phasors without and with it.

    off: the IM3 phasor with the canceller biased off; on: with it at one code. The canceller's
    own phasor is on - off. theta is its angle (degrees) from -off, the direction that cancels;
    scaled freely along its own direction it leaves |off| |sin theta| at best, so the IIP3 can
    rise by at most bound_db = -10 log10 |sin theta| (none when it points away, |theta| >= 90).
    """
    off, on = complex(off), complex(on)
    if not (abs(off) > 0 and np.isfinite(off) and np.isfinite(on)):
        raise ValueError(f"IM3 phasors must be finite and the canceller-off one non-zero: "
                         f"{off!r}, {on!r}")
    own = on - off
    if abs(own) == 0:
        raise ValueError("the canceller adds nothing: its phasor is zero")
    theta = math.degrees(np.angle(own / -off))
    residual = abs(math.sin(math.radians(theta)))
    bound = 0.0 if abs(theta) >= 90 else (math.inf if residual == 0
                                          else -10 * math.log10(residual))
    return dict(theta_deg=theta, strength=abs(own) / abs(off), bound_db=bound)


def peak(f, lo, hi, tol):
    """x in [lo, hi] where the single-peaked f is highest, by golden-section search."""
    if not (hi > lo and tol > 0):
        raise ValueError(f"need lo < hi and tol > 0, not {lo}, {hi}, {tol}")
    ratio = (math.sqrt(5) - 1) / 2
    a, b = lo, hi
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    fc, fd = f(c), f(d)
    while b - a > tol:
        if fc > fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = f(c)
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = f(d)
    return (a + b) / 2


def crossing(f, lo, hi, target, tol):
    """x in [lo, hi] where f crosses target, by bisection; f(lo) and f(hi) must straddle it."""
    below = f(lo) < target
    if below == (f(hi) < target):
        raise ValueError(f"f does not cross {target:g} between {lo:g} and {hi:g}")
    while hi - lo > tol:
        mid = (lo + hi) / 2
        if (f(mid) < target) == below:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def source_trap(ls, ltrap, f0):
    """A series trap from a source to vss, resonant at 2 f0, and the source coil beside it.

    At f0 the trap is a reactance of -3 w0 ltrap; the coil that keeps the source's reactance
    at w0 ls in parallel with it is 1 / (1/ls + 1/(3 ltrap)). Returns ctrap and that coil.
    """
    if not (ls > 0 and ltrap > 0 and f0 > 0):
        raise ValueError(f"ls, ltrap and f0 must be positive, not {ls}, {ltrap}, {f0}")
    omega = 2 * math.pi * f0
    return dict(ctrap=1 / ((2 * omega) ** 2 * ltrap), ls=1 / (1 / ls + 1 / (3 * ltrap)))
