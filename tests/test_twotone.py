"""Tests of the two-tone extraction on a cubic of known intercept."""
import numpy as np
import pytest

from baglin.twotone import dbm, iip3_from_levels, spectrum, two_tone

F1, F2, WINDOW, DT = 2.440e9, 2.445e9, 200e-9, 10e-12
A1, A_IIP3 = 4.0, 0.5                         # gain 12 dB, intercept 0.5 V peak
A3 = -4 / 3 * A1 / A_IIP3 ** 2                # A_IIP3 = sqrt(4/3 |a1/a3|)
R = 100.0


def tones(amp, dt=DT, length=300e-9):
    t = np.arange(round(length / dt) + 1) * dt
    return t, amp * (np.cos(2 * np.pi * F1 * t) + np.cos(2 * np.pi * F2 * t))


def cubic(x):
    return A1 * x + A3 * x ** 3


def test_dbm_of_one_volt_peak():
    assert dbm(1.0, 100.0) == pytest.approx(6.98970004, abs=1e-8)   # 5 mW


def test_spectrum_amplitude():
    t, x = tones(0.3)
    freqs, amp = spectrum(t, x + 0.1, WINDOW)
    k = round(F1 * WINDOW)
    assert freqs[k] == pytest.approx(F1)
    assert amp[k] == pytest.approx(0.3, rel=1e-9)
    assert amp[0] == pytest.approx(0.1, rel=1e-9)


def test_cubic_levels_exact():
    amp = A_IIP3 / 100
    t, x = tones(amp)
    r = two_tone(t, cubic(x), F1, F2, WINDOW, dbm(amp, R))
    assert r["pout_dbm"] == pytest.approx(dbm(A1 * amp + 9 / 4 * A3 * amp ** 3, R), abs=1e-9)
    assert r["im3_dbm"] == pytest.approx(dbm(3 / 4 * A3 * amp ** 3, R), abs=1e-6)
    assert r["im3_lower_dbm"] == pytest.approx(r["im3_upper_dbm"], abs=1e-6)
    assert r["gain_db"] == pytest.approx(20 * np.log10(A1), abs=0.005)


def test_cubic_iip3_closed_form():
    amp = A_IIP3 / 100
    t, x = tones(amp)
    r = two_tone(t, cubic(x), F1, F2, WINDOW, dbm(amp, R))
    assert r["iip3_dbm"] == pytest.approx(dbm(A_IIP3, R), abs=0.005)
    assert r["oip3_dbm"] == pytest.approx(r["iip3_dbm"] + r["gain_db"], abs=1e-12)


def test_lower_and_upper_not_swapped():
    amp = A_IIP3 / 100
    t, x = tones(amp)
    c = 3 / 4 * abs(A3) * amp ** 3
    y = cubic(x) + c * np.sin(2 * np.pi * (2 * F1 - F2) * t)   # lower IM3 up by 3 dB
    r = two_tone(t, y, F1, F2, WINDOW, dbm(amp, R))
    assert r["im3_lower_dbm"] - r["im3_upper_dbm"] == pytest.approx(10 * np.log10(2), abs=1e-6)
    assert r["im3_dbm"] == pytest.approx((r["im3_lower_dbm"] + r["im3_upper_dbm"]) / 2)


def test_iip3_from_levels_of_cubic():
    pin, pout, im3 = [], [], []
    for amp in A_IIP3 / np.array([300, 100, 30]):
        t, x = tones(amp)
        r = two_tone(t, cubic(x), F1, F2, WINDOW, dbm(amp, R))
        pin.append(dbm(amp, R)), pout.append(r["pout_dbm"]), im3.append(r["im3_dbm"])
    fit = iip3_from_levels(pin, pout, im3)
    assert fit["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert fit["pout_slope"] == pytest.approx(1.0, abs=0.01)
    assert fit["iip3_dbm"] == pytest.approx(dbm(A_IIP3, R), abs=0.02)


def test_iip3_from_levels_lines():
    pin = np.array([-40.0, -30.0, -20.0])
    fit = iip3_from_levels(pin, pin + 10, 3 * pin - 20)
    assert fit["iip3_dbm"] == pytest.approx(15.0)
    assert fit["oip3_dbm"] == pytest.approx(25.0)
    assert fit["gain_db"] == pytest.approx(10.0)
    assert fit["im3_slope"] == pytest.approx(3.0)


def test_iip3_from_levels_bad():
    with pytest.raises(ValueError, match="two or more"):
        iip3_from_levels([-30.0], [-20.0], [-80.0])
    with pytest.raises(ValueError, match="not finite"):
        iip3_from_levels([-30.0, -20.0], [-20.0, np.nan], [-80.0, -50.0])
    with pytest.raises(ValueError, match="equal"):
        iip3_from_levels([-30.0, -20.0], [-20.0], [-80.0, -50.0])


def test_linear_has_no_im3():
    t, x = tones(0.01)
    with pytest.raises(ValueError, match="spectral floor"):
        two_tone(t, A1 * x, F1, F2, WINDOW, -30.0)


def test_window_not_whole_periods():
    t, x = tones(0.005)
    with pytest.raises(ValueError, match="366.75 periods of f2"):
        two_tone(t, cubic(x), F1, F2, 150e-9, -30.0)
    with pytest.raises(ValueError, match="periods of f1"):
        two_tone(t, cubic(x), F1 + 1e6, F2 + 1e6, WINDOW, -30.0)


def test_window_longer_than_record():
    t, x = tones(0.005, length=150e-9)
    with pytest.raises(ValueError, match="longer than the record"):
        two_tone(t, cubic(x), F1, F2, WINDOW, -30.0)


def test_sampling_too_coarse():
    t, x = tones(0.005, dt=100e-12)
    with pytest.raises(ValueError, match="too coarse"):
        two_tone(t, cubic(x), F1, F2, WINDOW, -30.0)


def test_not_uniform():
    t, x = tones(0.005)
    t = t.copy()
    t[1000] += 0.2 * DT
    with pytest.raises(ValueError, match="not uniformly sampled"):
        two_tone(t, cubic(x), F1, F2, WINDOW, -30.0)


def test_nan_and_empty():
    t, x = tones(0.005)
    y = cubic(x)
    y[5] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        two_tone(t, y, F1, F2, WINDOW, -30.0)
    with pytest.raises(ValueError, match="1-D arrays"):
        two_tone([], [], F1, F2, WINDOW, -30.0)
    with pytest.raises(ValueError, match="pin_dbm"):
        two_tone(t, cubic(x), F1, F2, WINDOW, np.nan)


def test_tone_order():
    t, x = tones(0.005)
    with pytest.raises(ValueError, match="f1 < f2"):
        two_tone(t, cubic(x), F2, F1, WINDOW, -30.0)


def test_startup_transient_before_the_window_is_ignored():
    amp = A_IIP3 / 100
    t, x = tones(amp)
    clean = two_tone(t, cubic(x), F1, F2, WINDOW, dbm(amp, R))
    # a large ringing start-up and a settling offset, gone before the last 200 ns
    start = (t < 100e-9) * (0.5 * np.exp(-t / 10e-9) * np.cos(2 * np.pi * 2.43e9 * t) + 0.2)
    r = two_tone(t, cubic(x) + start, F1, F2, WINDOW, dbm(amp, R))
    assert r["iip3_dbm"] == pytest.approx(clean["iip3_dbm"], abs=1e-6)
    assert r["im3_dbm"] == pytest.approx(clean["im3_dbm"], abs=1e-6)


def test_startup_transient_in_the_window_moves_the_result():
    amp = A_IIP3 / 100
    t, x = tones(amp)
    clean = two_tone(t, cubic(x), F1, F2, WINDOW, dbm(amp, R))
    late = 1e-3 * np.exp(-(t - 150e-9) / 40e-9) * np.cos(2 * np.pi * (2 * F1 - F2) * t) * (t > 150e-9)
    r = two_tone(t, cubic(x) + late, F1, F2, WINDOW, dbm(amp, R))
    assert abs(r["im3_lower_dbm"] - clean["im3_lower_dbm"]) > 0.1


def test_one_missing_im3_product_fails():
    amp = A_IIP3 / 100
    t, x = tones(amp)
    lower = 3 / 4 * A3 * amp ** 3 * np.cos(2 * np.pi * (2 * F1 - F2) * t)
    with pytest.raises(ValueError, match="spectral floor"):
        two_tone(t, cubic(x) - lower, F1, F2, WINDOW, dbm(amp, R))
