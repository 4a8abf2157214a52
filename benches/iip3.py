"""BAGLIN two-tone bench: IIP3 at 2.440 and 2.445 GHz, calibrated code and canceller off."""
import concurrent.futures
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))
from baglin import bench, calrun, twotone, wrdata  # noqa: E402

F1, F2 = 2.440e9, 2.445e9
WINDOW = 200e-9          # one period of f2 - f1
T_SETTLE = 30e-9
# Trapezoidal steps of 10 ps: gear's damping at 10 ps took 0.08 dB of gain and moved IIP3 by
# 0.2 dB at tt (3 dB at ff_cold); trap at 10 ps is within 0.05 dB of trap and of gear at 5 ps,
# and trap at 20 ps puts IM3 9 dB high
T_STEP = 10e-12
TONE_OPTIONS = ".options method=trap reltol=1e-4"
LEVELS = (-30.0, -25.0)  # dBm a tone, from the 100 ohm differential source


def two_tones(pin_dbm, f1=F1, f2=F2):
    """The two-tone source (50 ohm a side) into rfin_p/rfin_n and the 50 ohm loads a side."""
    amp = twotone.source_amplitude(pin_dbm)
    return f"""vsp1 sp1 0 sin(0 {amp} {f1})
vsp2 sp sp1 sin(0 {amp} {f2})
vsn1 sn1 0 sin(0 {-amp} {f1})
vsn2 sn sn1 sin(0 {-amp} {f2})
rsp sp rfin_p 50
rsn sn rfin_n 50
rlp rfout_p 0 50
rln rfout_n 0 50
"""


def tone_deck(vdd, code, canceller, pin_dbm, dat="tone.dat"):
    """Two tones into the IP in hold, the output written to dat; canceller False ties vcb to vss."""
    t_stop = T_SETTLE + WINDOW
    return f"""* BAGLIN two-tone, code {code}, canceller {'on' if canceller else 'off'}, {pin_dbm} dBm a tone
{bench.prelude()}{bench.hold(vdd, code, canceller)}
{two_tones(pin_dbm)}.save v(rfout_p) v(rfout_n)
{TONE_OPTIONS}
.control
tran {T_STEP} {t_stop} 0 {T_STEP}
linearize v(rfout_p) v(rfout_n)
let vout = v(rfout_p)-v(rfout_n)
wrdata {dat} vout
.endc
.end
"""


def measure(folder, deck, dat, pin, name):
    """Run a two-tone deck that writes vout to dat; twotone's result at pin dBm a tone."""
    folder = pathlib.Path(folder)
    (folder / dat).unlink(missing_ok=True)
    bench.ngspice(deck, folder, name)
    data = wrdata.read(folder / dat, ["vout"])
    result = twotone.two_tone(data["scale"], data["vout"], F1, F2, WINDOW, pin)
    print(f"{name}: gain {result['gain_db']:.2f} dB, IM3 {result['im3_dbm']:.2f} dBm, "
          f"IIP3 {result['iip3_dbm']:.2f} dBm")
    return result


def run(folder, vdd, code, canceller, pin, name):
    return measure(folder, tone_deck(vdd, code, canceller, pin, f"{name}.dat"), f"{name}.dat", pin,
                   name)


def main():
    folder = bench.environment()
    vdd = bench.corner_vdd()
    code, _ = calrun.calibrate(folder, vdd)
    # the three two-tones are independent decks: one ngspice process (one thread) each
    cases = [(code, True, LEVELS[0], "tone_cal_0"), (code, True, LEVELS[1], "tone_cal_1"),
             (code, False, LEVELS[0], "tone_off")]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(cases)) as pool:
        cal0, cal1, off = pool.map(lambda case: run(folder, vdd, *case), cases)
    cal = [cal0, cal1]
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
