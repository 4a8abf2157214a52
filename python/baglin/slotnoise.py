"""Noise of a slot-weighted integration: variance from a noise density."""
import numpy as np

K_B = 1.380649e-23

# chopper signs of the six slots of one decision (S1-S3 +, S4-S6 -), each a 20 MHz clock
SLOTS = (1, 1, 1, -1, -1, -1)
T_SLOT = 50e-9


def window_gain(freqs, slot, weights=SLOTS):
    """|W(f)|^2 of the weighting w(t): weights[k] over [k T, (k+1) T], in s^2."""
    f = np.asarray(freqs, dtype=float)
    w = np.zeros_like(f, dtype=complex)
    for k, a in enumerate(weights):
        w += a * np.exp(-2j * np.pi * f * (k + 0.5) * slot)
    return np.abs(w * slot * np.sinc(f * slot)) ** 2


def slot_variance(freqs, density, slot, weights=SLOTS):
    """Variance of the integral of w(t) i(t) dt for a one-sided density (unit/sqrt(Hz)).

    A window of T (weights (1,)) passes white noise S (unit^2/Hz) as S T / 2.
    """
    f = np.asarray(freqs, dtype=float)
    s = np.asarray(density, dtype=float) ** 2
    return float(np.trapezoid(s * window_gain(f, slot, weights), f))


def ktc_rms(cap, temp_c=27.0):
    """rms voltage of kT/C sampled on a capacitor."""
    return float(np.sqrt(K_B * (temp_c + 273.15) / cap))
