"""Two-tone IM3 and IIP3 from a transient output voltage."""
import numpy as np


def source_amplitude(pin_dbm):
    """Peak voltage a side of one tone whose available power from the 100 ohm differential
    source (50 ohm a side, 2 amp peak differential) is pin_dbm: (2 amp)^2 / (8 * 100 ohm)."""
    return (8 * 100 * 1e-3 * 10 ** (pin_dbm / 10)) ** 0.5 / 2


def dbm(amplitude, r_load):
    """Power of a sine of peak amplitude into r_load, in dBm."""
    return 10 * np.log10(np.abs(amplitude) ** 2 / (2 * r_load) / 1e-3)


def _positive(**values):
    for name, x in values.items():
        if not (np.ndim(x) == 0 and np.isfinite(x) and x > 0):
            raise ValueError(f"{name} must be a finite positive number, not {x!r}")


def _whole(x, what):
    if abs(x - round(x)) > 1e-6 * max(1.0, abs(x)):
        raise ValueError(f"window holds {x:.6g} {what}, not a whole number")
    return int(round(x))


def spectrum(t, v, window):
    """Peak amplitude of each FFT bin of the last `window` seconds of v(t)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 4:
        raise ValueError(f"t and v must be equal 1-D arrays of 4 or more, not {t.shape}, {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("t or v is not finite")
    _positive(window=window)
    dt = (t[-1] - t[0]) / (t.size - 1)
    grid = t[0] + dt * np.arange(t.size)
    if not dt > 0 or np.max(np.abs(t - grid)) > 1e-2 * dt:
        raise ValueError("t is not uniformly sampled (resample it, e.g. linearize)")
    n = _whole(window / dt, "samples")
    if n > t.size - 1:
        raise ValueError(f"window of {n} samples is longer than the record")
    amp = 2 * np.abs(np.fft.rfft(v[-n:])) / n
    amp[0] /= 2                               # DC is not a sine
    if n % 2 == 0:
        amp[-1] /= 2                          # nor is Nyquist
    return np.arange(amp.size) / (n * dt), amp


def two_tone(t, v, f1, f2, window, pin_dbm, r_load=100.0, min_snr_db=20.0):
    """IM3 and IIP3 of a differential output v(t) driven by tones f1 < f2.

    pin_dbm is the input power of each tone. Levels are of peak amplitudes
    into r_load; pout and im3 are the means in dB of the two tones and of
    the two IM3 products (2f1 - f2, 2f2 - f1).
    """
    _positive(f1=f1, f2=f2, window=window, r_load=r_load)
    if not (f2 > f1 and 2 * f1 > f2):
        raise ValueError(f"tones need f1 < f2 < 2 f1, not {f1}, {f2}")
    if not np.isfinite(pin_dbm):
        raise ValueError(f"pin_dbm is not finite: {pin_dbm!r}")
    k1 = _whole(f1 * window, "periods of f1")
    k2 = _whole(f2 * window, "periods of f2")
    _whole((f2 - f1) * window, "periods of f2 - f1")
    freqs, amp = spectrum(t, v, window)
    if freqs[-1] <= 3 * f2:                   # third order unaliased
        raise ValueError(f"sampling too coarse: Nyquist {freqs[-1]:.4g} Hz is not above 3 f2")
    lower, upper = 2 * k1 - k2, 2 * k2 - k1
    products = np.array([k1, k2, lower, upper, 2 * k1, 2 * k2, k1 + k2, 3 * k1, 3 * k2])
    floor = max(np.median(np.delete(amp[1:], products - 1)),
                1e-10 * max(amp[k1], amp[k2]))    # -200 dBc: below double precision
    least = min(amp[lower], amp[upper])
    if not least > floor * 10 ** (min_snr_db / 20):
        raise ValueError(f"IM3 ({dbm(least, r_load):.1f} dBm) is not {min_snr_db} dB "
                         f"above the spectral floor ({dbm(floor, r_load):.1f} dBm)")
    p1, p2 = dbm(amp[k1], r_load), dbm(amp[k2], r_load)
    im3_lower, im3_upper = dbm(amp[lower], r_load), dbm(amp[upper], r_load)
    pout, im3 = (p1 + p2) / 2, (im3_lower + im3_upper) / 2
    iip3 = pin_dbm + (pout - im3) / 2
    return dict(pout_dbm=pout, im3_dbm=im3, gain_db=pout - pin_dbm, iip3_dbm=iip3,
                oip3_dbm=iip3 + pout - pin_dbm, p1_dbm=p1, p2_dbm=p2,
                im3_lower_dbm=im3_lower, im3_upper_dbm=im3_upper,
                floor_dbm=dbm(floor, r_load))


def im3_phasors(t, v, f1, f2, window):
    """Complex IM3 products of v(t), each referred to the phases of the tones that make it.

    The product at 2 f1 - f2 is divided by the unit phasor of the tones' 2 phi1 - phi2 (and the
    one at 2 f2 - f1 by that of 2 phi2 - phi1), so that the result does not depend on where the
    window starts, and two runs with the same tones can be added and compared.
    Returns (lower, upper) as complex peak amplitudes.
    """
    _positive(f1=f1, f2=f2, window=window)
    if not (f2 > f1 and 2 * f1 > f2):
        raise ValueError(f"tones need f1 < f2 < 2 f1, not {f1}, {f2}")
    spectrum(t, v, window)                    # checks the record and its sampling
    k1 = _whole(f1 * window, "periods of f1")
    k2 = _whole(f2 * window, "periods of f2")
    t, v = np.asarray(t, float), np.asarray(v, float)
    n = _whole(window / ((t[-1] - t[0]) / (t.size - 1)), "samples")
    bins = 2 * np.fft.rfft(v[-n:]) / n
    if 3 * k2 >= bins.size:
        raise ValueError("sampling too coarse for the IM3 products")
    tone1, tone2 = bins[k1], bins[k2]
    if not (abs(tone1) > 0 and abs(tone2) > 0):
        raise ValueError("a tone is missing from the record")
    unit1, unit2 = tone1 / abs(tone1), tone2 / abs(tone2)
    lower = bins[2 * k1 - k2] / (unit1 ** 2 * np.conj(unit2))
    upper = bins[2 * k2 - k1] / (unit2 ** 2 * np.conj(unit1))
    return complex(lower), complex(upper)


def iip3_from_levels(pin, pout, im3):
    """IIP3 from two or more input levels: slope-1 and slope-3 lines.

    Returns the intercept of the fitted lines (iip3_dbm, oip3_dbm), the
    gain and the slopes of free fits (pout_slope near 1, im3_slope near 3).
    """
    pin, pout, im3 = (np.asarray(x, float) for x in (pin, pout, im3))
    if pin.ndim != 1 or pin.shape != pout.shape or pin.shape != im3.shape:
        raise ValueError(f"pin, pout, im3 must be equal 1-D arrays, not {pin.shape}, "
                         f"{pout.shape}, {im3.shape}")
    if not all(np.all(np.isfinite(x)) for x in (pin, pout, im3)):
        raise ValueError("a level is not finite")
    if np.unique(pin).size < 2:
        raise ValueError("two or more distinct input levels are needed")
    gain = np.mean(pout - pin)                # pout = pin + gain
    c3 = np.mean(im3 - 3 * pin)               # im3 = 3 pin + c3
    iip3 = (gain - c3) / 2
    return dict(iip3_dbm=iip3, oip3_dbm=iip3 + gain, gain_db=gain,
                pout_slope=np.polyfit(pin, pout, 1)[0],
                im3_slope=np.polyfit(pin, im3, 1)[0])
