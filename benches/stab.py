"""Least Edwards-Sinsky mu of the stab bench's runs, over frequency and code."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))
from baglin import sparam, wrdata  # noqa: E402

CODES = range(32)
NAMES = ["v1", "i1", "v2", "i2"]
# above this the series input capacitor no longer makes port 1 lossless
F_AWAY = 0.5e9


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    worst = away = None
    for code in CODES:
        fwd = wrdata.read(folder / f"stab_fwd_{code}.dat", NAMES, complex=True)
        rev = wrdata.read(folder / f"stab_rev_{code}.dat", NAMES, complex=True)
        s = sparam.s_params(fwd, rev)
        value, freq = sparam.worst(sparam.mu(s), fwd["scale"])
        print(f"code {code}: mu min {value:.3f} at {freq / 1e9:.2f} GHz")
        if worst is None or value < worst[0]:
            worst = (value, freq, code)
        band = fwd["scale"].real >= F_AWAY
        if not band.any():
            raise RuntimeError(f"code {code}: no frequency at or above {F_AWAY / 1e9} GHz")
        value, freq = sparam.worst(sparam.mu(s)[band], fwd["scale"][band])
        if away is None or value < away[0]:
            away = (value, freq, code)
    print(f"mu_min = {worst[0]:.4f}")
    print(f"mu_min_freq_ghz = {worst[1] / 1e9:.3f}")
    print(f"mu_min_code = {worst[2]}")
    print(f"mu_min_above_0p5ghz = {away[0]:.4f}")
    print(f"mu_min_above_0p5ghz_freq_ghz = {away[1] / 1e9:.3f}")


if __name__ == "__main__":
    main()
