"""Decision noise in LSB from a spectrum, on spectra of known answer."""
import numpy as np
import pytest

from baglin import sensenoise, slotnoise

T = 50e-9
FREQS = np.logspace(3, np.log10(4e9), 141)      # .noise at 20 points a decade


def test_white_noise_gives_the_plan_formula():
    # six slots of white noise S: sigma = sqrt(3 S T) / (9 dg3 d^3 T)
    s, dg3, d = 1.3e-20, 1.0e-3, 0.09
    sigma, sigma_q = sensenoise.decision_sigma_lsb(FREQS, np.full(FREQS.size, np.sqrt(s)), dg3, d)
    want = np.sqrt(3 * s * T) / (9 * dg3 * d ** 3 * T)
    assert sigma == pytest.approx(want, rel=3e-3)
    assert sigma_q == pytest.approx(np.sqrt(3 * s * T), rel=3e-3)
    assert abs(sigma / (2 * want) - 1) > 0.4                  # a factor 2 must fail


def test_step_and_g3_scale_the_signal():
    density = np.full(FREQS.size, 1e-10)
    base, _ = sensenoise.decision_sigma_lsb(FREQS, density, 1e-3, 0.09)
    assert sensenoise.decision_sigma_lsb(FREQS, density, 2e-3, 0.09)[0] == pytest.approx(base / 2)
    assert sensenoise.decision_sigma_lsb(FREQS, density, 1e-3, 0.18)[0] == pytest.approx(base / 8)


def test_chopper_rejects_flicker():
    # a 1/f corner at 1 MHz adds little to the white floor's variance (about 1.4 times), where a
    # plain sum of the six slots, with no chopper, takes nearly six times the floor's
    white = np.full(FREQS.size, 1e-10)
    flicker = 1e-10 * np.sqrt(1 + 1e6 / FREQS)
    sw, _ = sensenoise.decision_sigma_lsb(FREQS, white, 1e-3, 0.09)
    sf, _ = sensenoise.decision_sigma_lsb(FREQS, flicker, 1e-3, 0.09)
    assert 1 < (sf / sw) ** 2 < 1.6
    grid, fine = sensenoise.fine_density(FREQS, flicker)
    _, fine_white = sensenoise.fine_density(FREQS, white)
    plain = slotnoise.slot_variance(grid, fine, T, weights=(1,) * 6)
    plain_white = slotnoise.slot_variance(grid, fine_white, T, weights=(1,) * 6)
    assert plain / plain_white > 4


def test_bad_spectra_fail():
    good = np.full(FREQS.size, 1e-10)
    with pytest.raises(ValueError):
        sensenoise.decision_sigma_lsb(FREQS[:-10], good[:-10], 1e-3, 0.09)    # stops short
    with pytest.raises(ValueError):
        sensenoise.decision_sigma_lsb(FREQS, np.where(FREQS > 1e8, np.nan, good), 1e-3, 0.09)
    with pytest.raises(ValueError):
        sensenoise.decision_sigma_lsb(FREQS[::-1], good, 1e-3, 0.09)
    with pytest.raises(ValueError):
        sensenoise.decision_sigma_lsb(FREQS, good, -1e-3, 0.09)
    with pytest.raises(ValueError):
        sensenoise.decision_sigma_lsb(FREQS, good[:-1], 1e-3, 0.09)
