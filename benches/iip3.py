"""BAGLIN two-tone bench: IIP3 at 2.440 and 2.450 GHz, calibrated code and canceller off."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))
from baglin import bench, calrun, twotone, wrdata  # noqa: E402

F1, F2 = 2.440e9, 2.450e9   # 10 MHz apart: the same IM3 as 5 MHz (ff_cold), half the window
WINDOW = 100e-9          # one period of f2 - f1
T_SETTLE = 30e-9
T_STEP = 5e-12           # 10 ps moved IM3 by 3 dB at ff_cold; 5 ps agrees with 2.5 ps
LEVELS = (-30.0, -25.0)  # dBm a tone, from the 100 ohm differential source


def tone_deck(vdd, code, canceller, pin_dbm):
    """Two tones into the IP in hold; canceller False ties vcb to vss."""
    amp = (8 * 100 * 1e-3 * 10 ** (pin_dbm / 10)) ** 0.5 / 2   # a side, per tone
    t_stop = T_SETTLE + WINDOW
    return f"""* BAGLIN two-tone, code {code}, canceller {'on' if canceller else 'off'}, {pin_dbm} dBm a tone
{bench.prelude()}{bench.hold(vdd, code, canceller)}
vsp1 sp1 0 sin(0 {amp} {F1})
vsp2 sp sp1 sin(0 {amp} {F2})
vsn1 sn1 0 sin(0 {-amp} {F1})
vsn2 sn sn1 sin(0 {-amp} {F2})
rsp sp rfin_p 50
rsn sn rfin_n 50
rlp rfout_p 0 50
rln rfout_n 0 50
.save v(rfout_p) v(rfout_n)
.options method=gear reltol=1e-4
.control
tran {T_STEP} {t_stop} 0 {T_STEP}
linearize v(rfout_p) v(rfout_n)
let vout = v(rfout_p)-v(rfout_n)
wrdata tone.dat vout
.endc
.end
"""


def run(folder, vdd, code, canceller, pin, name):
    (pathlib.Path(folder) / "tone.dat").unlink(missing_ok=True)
    bench.ngspice(tone_deck(vdd, code, canceller, pin), folder, name)
    data = wrdata.read(folder / "tone.dat", ["vout"])
    result = twotone.two_tone(data["scale"], data["vout"], F1, F2, WINDOW, pin)
    print(f"{name}: gain {result['gain_db']:.2f} dB, IM3 {result['im3_dbm']:.2f} dBm, "
          f"IIP3 {result['iip3_dbm']:.2f} dBm")
    return result


def main():
    folder = bench.environment()
    vdd = bench.corner_vdd()
    code, _ = calrun.calibrate(folder, vdd)
    cal = [run(folder, vdd, code, True, pin, f"tone_cal_{k}") for k, pin in enumerate(LEVELS)]
    off = run(folder, vdd, code, False, LEVELS[0], "tone_off")
    slope = twotone.iip3_from_levels(list(LEVELS), [r["pout_dbm"] for r in cal],
                                     [r["im3_dbm"] for r in cal])["im3_slope"]
    print(f"cal_code = {code}")
    print(f"iip3_dbm = {cal[0]['iip3_dbm']:.4f}")
    print(f"iip3_off_dbm = {off['iip3_dbm']:.4f}")
    print(f"improvement_db = {cal[0]['iip3_dbm'] - off['iip3_dbm']:.4f}")
    print(f"im3_slope = {slope:.4f}")
    print(f"tone_gain_db = {cal[0]['gain_db']:.4f}")


if __name__ == "__main__":
    main()
