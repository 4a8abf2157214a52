"""Quasi-static g3 fit and the canceller's zero-g3 code."""
import numpy as np


def paired_arrays(x, y, what):
    """x and y as equal, non-empty, finite 1-D float arrays; ValueError naming what otherwise."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.ndim != 1 or x.shape != y.shape or x.size == 0:
        raise ValueError(f"{what} must be equal non-empty 1-D arrays, not {x.shape}, {y.shape}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{what} hold a non-finite value")
    return x, y


def odd_fit(v, i):
    """g1, g3, g5 of i_odd(v) = g1 v + g3 v^3 + g5 v^5.

    v holds levels in pairs +v, -v (a level 0 is ignored); the odd part
    (i(v) - i(-v)) / 2 removes the offset and every even term.
    """
    v, i = paired_arrays(v, i, "v and i")
    tol = 1e-6 * np.max(np.abs(v))
    pos, odd = [], []
    for k in np.flatnonzero(v > tol):
        mate = np.flatnonzero(np.abs(v + v[k]) <= tol)
        if mate.size != 1:
            raise ValueError(f"level {v[k]:.6g} has {mate.size} mates at -v, not one")
        pos.append(v[k])
        odd.append((i[k] - i[mate[0]]) / 2)
    if np.count_nonzero(v < -tol) != len(pos):
        raise ValueError("a negative level has no positive mate")
    if len(pos) < 3 or np.unique(pos).size != len(pos):
        raise ValueError(f"need 3 or more distinct pairs of levels, not {len(pos)}")
    x, scale = np.array(pos), max(pos)
    basis = np.stack([(x / scale) ** p for p in (1, 3, 5)], axis=1)
    coef, *_ = np.linalg.lstsq(basis, np.array(odd), rcond=None)
    g1, g3, g5 = coef / scale ** np.array([1, 3, 5])
    residual = np.array(odd) - basis @ coef
    rms = float(np.sqrt(np.mean(residual ** 2)))
    return dict(g1=float(g1), g3=float(g3), g5=float(g5), rms=rms)


def _codes(codes, g3):
    codes, g3 = paired_arrays(codes, g3, "codes and g3")
    if codes.size < 2 or np.any(np.diff(codes) <= 0):
        raise ValueError("codes must be two or more, strictly rising")
    return codes, g3


def zero_code(codes, g3):
    """Continuous code where g3 rises through zero (0 counts as positive)."""
    codes, g3 = _codes(codes, g3)
    neg = g3 < 0
    rising = np.flatnonzero(neg[:-1] & ~neg[1:])
    falling = np.flatnonzero(~neg[:-1] & neg[1:])
    if rising.size + falling.size != 1:
        raise ValueError(f"g3 changes sign {rising.size + falling.size} times, not once")
    if falling.size:
        raise ValueError(f"g3 falls through zero near code {codes[falling[0]]:g}")
    k = rising[0]
    return float(codes[k] + (codes[k + 1] - codes[k]) * -g3[k] / (g3[k + 1] - g3[k]))


def nearest_code(codes, g3):
    """Code of least |g3| (the lower code on a tie)."""
    codes, g3 = _codes(codes, g3)
    return float(codes[np.argmin(np.abs(g3))])


def monotonic(codes, g3):
    """Codes where g3 does not rise from the code before; empty if monotonic."""
    codes, g3 = _codes(codes, g3)
    return codes[1:][np.diff(g3) <= 0].tolist()
