"""BAGLIN noise bench: NF at 2.44 GHz at the calibrated code and with the canceller off."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))
from baglin import bench, calrun, noisefig, wrdata  # noqa: E402

F0 = 2.44e9


def noise_deck(vdd, code, canceller=True, sweep=f"lin 3 {F0 - 1e6} {F0 + 1e6}"):
    """.noise over sweep (at F0 by default) of the IP in hold; the load is noiseless, as a
    two-port's NF asks."""
    return f"""* BAGLIN NF, code {code}, canceller {'on' if canceller else 'off'}
{bench.prelude()}{bench.hold(vdd, code, canceller)}
* floating 100 ohm differential source; noiseless DC returns and load
vs sp sn dc 0 ac 1
rgp sp 0 1g noisy=0
rgn sn 0 1g noisy=0
rsp sp rfin_p 50
rsn sn rfin_n 50
rlp rfout_p 0 50 noisy=0
rln rfout_n 0 50 noisy=0
.control
noise v(rfout_p,rfout_n) vs {sweep}
setplot noise1
wrdata nf.dat inoise_spectrum
.endc
.end
"""


def poly_check(folder, temp):
    """onoise^2 / 4kTR of a lone rhigh resistor: the kit's poly resistors must make noise."""
    deck = f"""* poly resistor noise check
{bench.prelude()}ib 0 b dc 1u ac 1
xr b 0 0 rhigh w=0.5u l=8u
.control
op
let r = v(b)/1u
echo "r_ohm = $&r"
noise v(b) ib lin 3 1e6 2e6
setplot noise1
wrdata poly.dat onoise_spectrum
.endc
.end
"""
    log = bench.ngspice(deck, folder, "poly")
    r = bench.figures(log, ["r_ohm"])["r_ohm"]
    onoise = wrdata.read(folder / "poly.dat", ["onoise"])["onoise"][1]
    return onoise ** 2 / (4 * noisefig.K_B * (temp + noisefig.C_TO_K) * r)


def nf_at(folder, vdd, temp, code, canceller, name):
    (pathlib.Path(folder) / "nf.dat").unlink(missing_ok=True)
    bench.ngspice(noise_deck(vdd, code, canceller), folder, name)
    data = wrdata.read(folder / "nf.dat", ["inoise"])
    nf = float(noisefig.nf_db(data["inoise"][1], 100.0, temp))
    print(f"{name}: NF {nf:.3f} dB at code {code}")
    return nf


def main():
    folder = bench.environment()
    vdd, temp = bench.corner_vdd(), float(os.environ["SIGNOFF_TEMP"])
    ratio = poly_check(folder, temp)
    print(f"poly_noise_ratio = {ratio:.4f}")
    if not 0.8 < ratio < 1.25:
        raise RuntimeError(f"rhigh makes {ratio:.3f} of its thermal noise: NF would be wrong")
    code, _ = calrun.calibrate(folder, vdd)
    nf = nf_at(folder, vdd, temp, code, True, "nf_cal")
    nf_off = nf_at(folder, vdd, temp, code, False, "nf_off")
    print(f"cal_code = {code}")
    print(f"nf_db = {nf:.4f}")
    print(f"nf_off_db = {nf_off:.4f}")
    print(f"nf_cost_db = {nf - nf_off:.4f}")


if __name__ == "__main__":
    main()
