"""Sense noise of one decision, in LSB, from a .noise spectrum of the sense.

The spectrum is the differential current noise density at the integrator's virtual ground,
referred to a current from P to N ahead of the chopper, with the sense in its integrating
state. The six slots of a decision integrate it with the chopper's signs (slotnoise.SLOTS),
and one code moves the decision's charge by 9 dg3 d^3 T (dg3 replica A's g3 a code, d the
full step, T a slot). .noise sees one stationary state, so the figure is an estimate.
"""
import numpy as np

from . import slotnoise

F_TOP = 3.5e9            # the fine grid reaches 175 slot rates at 50 ns
GRID = 1_750_001         # 2 kHz steps to F_TOP


def fine_density(freqs, density):
    """The density on a fine linear grid, interpolated in log-log between the points given.

    Below the lowest frequency given the density is held at its first value; the grid stops
    at F_TOP, which the spectrum must reach.
    """
    freqs, density = np.asarray(freqs, float), np.asarray(density, float)
    if freqs.ndim != 1 or freqs.shape != density.shape or freqs.size < 2:
        raise ValueError(f"freqs and density must be equal 1-D arrays of 2 or more, "
                         f"not {freqs.shape}, {density.shape}")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(density))):
        raise ValueError("the spectrum holds a non-finite value")
    if np.any(np.diff(freqs) <= 0) or freqs[0] <= 0:
        raise ValueError("frequencies must be positive and strictly rising")
    if np.any(density <= 0):
        raise ValueError("the density must be positive")
    if freqs[-1] < F_TOP:
        raise ValueError(f"the spectrum stops at {freqs[-1]:.3g} Hz, below {F_TOP:.3g} Hz")
    grid = np.linspace(0.0, F_TOP, GRID)
    logf = np.log(np.maximum(grid, freqs[0]))
    return grid, np.exp(np.interp(logf, np.log(freqs), np.log(density)))


def charge_per_lsb(dg3, d, slot=slotnoise.T_SLOT):
    """Charge that one code adds to a decision: 9 dg3 d^3 T (C), dg3 in A/V3 a code."""
    for name, x in (("dg3", dg3), ("d", d), ("slot", slot)):
        if not (np.isfinite(x) and x > 0):
            raise ValueError(f"{name} must be a finite positive number, not {x!r}")
    return 9 * dg3 * d ** 3 * slot


def decision_sigma_lsb(freqs, density, dg3, d, slot=slotnoise.T_SLOT):
    """One sigma of a decision's noise in codes, and the charge sigma (C) it comes from."""
    grid, fine = fine_density(freqs, density)
    sigma_q = np.sqrt(slotnoise.slot_variance(grid, fine, slot))
    return float(sigma_q / charge_per_lsb(dg3, d, slot)), float(sigma_q)
