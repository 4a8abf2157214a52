"""Slot-weighted noise integration on signals of known answer."""
import numpy as np
import pytest

from baglin.slotnoise import K_B, ktc_rms, slot_variance, window_gain

T = 50e-9
F = np.linspace(0.0, 4e9, 2_000_001)     # 2 kHz steps to 80/T


def test_white_noise_through_one_window():
    s = 1e-22                                 # A^2/Hz, one-sided
    var = slot_variance(F, np.full_like(F, np.sqrt(s)), T, weights=(1,))
    assert var == pytest.approx(s * T / 2, rel=2e-3)
    assert abs(var / (s * T) - 1) > 0.4                 # a factor 2 must fail


def test_white_noise_through_six_slots():
    # any signs: white noise adds slot by slot, six windows of T
    s = 4e-20
    var = slot_variance(F, np.full_like(F, np.sqrt(s)), T)
    assert var == pytest.approx(6 * s * T / 2, rel=2e-3)


def test_chopper_rejects_dc():
    assert window_gain(np.array([0.0]), T)[0] == pytest.approx(0.0, abs=1e-30)
    assert window_gain(np.array([0.0]), T, weights=(1, 1))[0] == pytest.approx((2 * T) ** 2)


def test_ktc():
    assert ktc_rms(1e-12, 27.0) == pytest.approx(np.sqrt(K_B * 300.15 / 1e-12))
    assert ktc_rms(1e-12) == pytest.approx(64.4e-6, rel=1e-2)
