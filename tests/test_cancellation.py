"""Tests of the IM3 cancellation figures, the searches and the source trap."""
import cmath
import math

import numpy as np
import pytest

from baglin import cancellation, twotone

F1, F2, WINDOW, DT = 2.440e9, 2.450e9, 100e-9, 5e-12


def test_cancellation_angle_strength_and_bound():
    off = 2e-4 * cmath.exp(1j * math.radians(-167.0))
    for angle in (30.0, -30.0):
        own = 0.8 * -off * cmath.exp(1j * math.radians(angle))
        figures = cancellation.cancellation(off, off + own)
        assert figures["theta_deg"] == pytest.approx(angle, abs=1e-9)
        assert figures["strength"] == pytest.approx(0.8, rel=1e-12)
        assert figures["bound_db"] == pytest.approx(-10 * math.log10(0.5), rel=1e-9)


def test_cancellation_bound_is_the_best_scale_along_the_angle():
    off = 1.0 + 0.5j
    own = -off * cmath.exp(1j * math.radians(14.0))
    figures = cancellation.cancellation(off, off + 0.3 * own)
    scales = np.linspace(0.0, 2.0, 20001)
    least = min(abs(off + s * own) for s in scales)
    assert figures["bound_db"] == pytest.approx(-10 * math.log10(least / abs(off)), abs=1e-4)
    assert figures["bound_db"] > 6.0                # 14 deg is inside 14.5 deg


def test_cancellation_pointing_away_adds_nothing_and_bad_input_fails():
    assert cancellation.cancellation(1.0, 1.5)["bound_db"] == 0.0
    assert cancellation.cancellation(1.0, 0.4)["bound_db"] == math.inf
    with pytest.raises(ValueError):
        cancellation.cancellation(0.0, 1.0)
    with pytest.raises(ValueError):
        cancellation.cancellation(1.0, 1.0)
    with pytest.raises(ValueError):
        cancellation.cancellation(1.0, complex(float("nan"), 0.0))


def test_peak_and_crossing():
    assert cancellation.peak(lambda x: -(x - 0.37) ** 2, 0.0, 1.0, 1e-6) == \
        pytest.approx(0.37, abs=1e-6)
    assert cancellation.peak(lambda x: -abs(x - 1.9), 0.5, 2.0, 1e-6) == \
        pytest.approx(1.9, abs=1e-6)
    assert cancellation.crossing(lambda x: x ** 3, -1.0, 2.0, 0.125, 1e-9) == \
        pytest.approx(0.5, abs=1e-8)
    assert cancellation.crossing(lambda x: 50.0 - 60.0 * x, 0.0, 1.0, 18.0, 1e-9) == \
        pytest.approx(32.0 / 60.0, abs=1e-8)
    with pytest.raises(ValueError):
        cancellation.crossing(lambda x: x, 1.0, 2.0, 0.0, 1e-9)


def test_source_trap_resonates_at_2f0_and_keeps_the_source_reactance():
    ls, ltrap, f0 = 0.65e-9, 2e-9, 2.44e9
    trap = cancellation.source_trap(ls, ltrap, f0)
    assert 1 / (2 * math.pi * math.sqrt(ltrap * trap["ctrap"])) == pytest.approx(2 * f0)
    w = 2 * math.pi * f0
    z_trap = 1j * (w * ltrap - 1 / (w * trap["ctrap"]))
    z = 1 / (1 / (1j * w * trap["ls"]) + 1 / z_trap)
    assert z == pytest.approx(1j * w * ls, rel=1e-12)
    with pytest.raises(ValueError):
        cancellation.source_trap(0.0, ltrap, f0)


def record(phase1, phase2, lower, upper, length=230e-9):
    t = np.arange(round(length / DT) + 1) * DT
    w1, w2 = 2 * np.pi * F1, 2 * np.pi * F2
    v = np.cos(w1 * t + phase1) + np.cos(w2 * t + phase2)
    v += abs(lower) * np.cos((2 * w1 - w2) * t + 2 * phase1 - phase2 + cmath.phase(lower))
    v += abs(upper) * np.cos((2 * w2 - w1) * t + 2 * phase2 - phase1 + cmath.phase(upper))
    return t, v


def test_im3_phasors_do_not_depend_on_the_tones_phases():
    lower, upper = 1e-3 * cmath.exp(0.7j), 2e-3 * cmath.exp(-2.1j)
    for phase1, phase2 in ((0.0, 0.0), (1.1, -0.4), (-2.5, 3.0)):
        found = twotone.im3_phasors(*record(phase1, phase2, lower, upper), F1, F2, WINDOW)
        assert found[0] == pytest.approx(lower, rel=1e-6)
        assert found[1] == pytest.approx(upper, rel=1e-6)


def test_im3_phasor_of_a_cubic_has_its_sign():
    t = np.arange(round(230e-9 / DT) + 1) * DT
    amp = 0.01
    x = amp * (np.cos(2 * np.pi * F1 * t + 0.3) + np.cos(2 * np.pi * F2 * t - 1.2))
    for a3 in (-4.0, 2.5):
        lower, upper = twotone.im3_phasors(t, 3.0 * x + a3 * x ** 3, F1, F2, WINDOW)
        assert lower == pytest.approx(0.75 * a3 * amp ** 3, rel=1e-6)
        assert upper == pytest.approx(0.75 * a3 * amp ** 3, rel=1e-6)


def test_im3_phasors_reject_a_garbled_record():
    t, v = record(0.0, 0.0, 1e-3, 1e-3)
    t[100] += DT / 2
    with pytest.raises(ValueError):
        twotone.im3_phasors(t, v, F1, F2, WINDOW)
    t, v = record(0.0, 0.0, 1e-3, 1e-3)
    with pytest.raises(ValueError):
        twotone.im3_phasors(t, v, F1, F1 * 2.5, WINDOW)
    with pytest.raises(ValueError):
        twotone.im3_phasors(t, np.zeros_like(v), F1, F2, WINDOW)
