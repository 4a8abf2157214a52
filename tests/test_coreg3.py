"""Quasi-static g3 from the step levels of the core bench."""
import numpy as np
import pytest

from baglin import bench, coreg3


def staircase(g1, g3, g5, offset=0.0, step=5e-12):
    """The bench's step waveform and a drain current of known odd terms."""
    t = np.arange(0, len(coreg3.LEVELS) * coreg3.T_LEVEL + step / 2, step)
    level = np.zeros_like(t)
    for n, value in enumerate(coreg3.LEVELS):
        start = n * coreg3.T_LEVEL
        ramp = np.clip((t - start) / coreg3.T_EDGE, 0, 1)
        previous = coreg3.LEVELS[n - 1] if n else 0
        inside = (t > start) & (t <= start + coreg3.T_LEVEL)
        level[inside] = (previous + (value - previous) * ramp)[inside]
    v = level * coreg3.UNIT
    i = offset + g1 * v + g3 * v ** 3 + g5 * v ** 5 + 2e-3 * v ** 2
    return t, level, i


def test_known_cubic_is_recovered():
    t, level, i = staircase(20e-3, -8e-3, 0.05, offset=7e-3)
    levels, currents = coreg3.level_currents(t, level, i)
    assert list(levels / coreg3.UNIT) == coreg3.LEVELS
    from baglin import g3fit
    keep = levels != 0
    fit = g3fit.odd_fit(levels[keep], currents[keep])
    assert fit["g1"] == pytest.approx(20e-3, rel=1e-6)
    assert fit["g3"] == pytest.approx(-8e-3, rel=1e-4)
    assert fit["g5"] == pytest.approx(0.05, rel=1e-2)


def test_sign_of_g3_follows_the_current():
    for g3 in (-4e-3, 4e-3):
        t, level, i = staircase(20e-3, g3, 0.0)
        levels, currents = coreg3.level_currents(t, level, i)
        from baglin import g3fit
        keep = levels != 0
        assert np.sign(g3fit.odd_fit(levels[keep], currents[keep])["g3"]) == np.sign(g3)


def test_a_level_that_is_not_flat_fails():
    t, level, i = staircase(20e-3, -8e-3, 0.0)
    end = coreg3.T_LEVEL
    level[(t > end - coreg3.T_AVG / 3) & (t < end)] += 0.5
    with pytest.raises(ValueError, match="not flat"):
        coreg3.level_currents(t, level, i)


def test_too_few_samples_fail():
    t, level, i = staircase(20e-3, -8e-3, 0.0, step=coreg3.T_AVG / 2)
    with pytest.raises(ValueError, match="too few samples"):
        coreg3.level_currents(t, level, i)


def test_figures_need_every_name():
    log = "noise_rms = 1.5e-4\nsig = -2.0e-05\ngarbled = abc\n"
    assert bench.figures(log, ["sig"]) == {"sig": -2.0e-05}
    with pytest.raises(RuntimeError, match="garbled"):
        bench.figures(log, ["garbled"])
    with pytest.raises(RuntimeError, match="tp"):
        bench.figures(log, ["sig", "tp"])


def test_code_levels_are_binary_and_complementary():
    text = bench.code_sources(13, 1.2)
    levels = dict(line.split()[1::2] for line in text.splitlines())
    assert [float(levels[f"c{k}"]) for k in range(5)] == [1.2, 0.0, 1.2, 1.2, 0.0]
    assert [float(levels[f"c{k}b"]) for k in range(5)] == [0.0, 1.2, 0.0, 0.0, 1.2]
