"""BAGLIN canceller phase lag at 2.44 GHz: M3a's gate against M1a's gate-source voltage.

The IP in hold (benches/hold.inc) at codes 12, 16 and 20, AC from the 100 ohm differential
source. The gate of M3a is inside the core, whose drawn netlist keeps only its ports' names,
so this bench simulates the core's schematic (spice/lna_core.spice, renamed lna_core_sch) in
the lna; every other block is the sign-off netlist. Schematic figures.
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))
from baglin import bench  # noqa: E402

CODES = (12, 16, 20)
F0 = 2.44e9


def core_schematic():
    """lna_core and lna from spice/, the core renamed so the drawn one is not used."""
    core = (bench.ROOT / "spice/lna_core.spice").read_text()
    lna = (bench.ROOT / "spice/lna.spice").read_text()
    for text, name in ((core, "lna_core"), (lna, "lna")):
        if text.count(f".subckt {name} ") != 1:
            raise RuntimeError(f"spice/{name}.spice has no single .subckt {name}")
    core = core.replace(".subckt lna_core ", ".subckt lna_core_sch ").replace(
        ".ends lna_core", ".ends lna_core_sch")
    lines = lna.splitlines()
    hits = [k for k, line in enumerate(lines) if line.split()[-1:] == ["lna_core"]
            and line.lower().startswith("x")]
    if len(hits) != 1:
        raise RuntimeError(f"lna instantiates lna_core {len(hits)} times, not once")
    lines[hits[0]] = lines[hits[0]].rsplit(" ", 1)[0] + " lna_core_sch"
    return core + "\n" + "\n".join(lines) + "\n"


def main():
    folder = bench.environment()
    vdd = bench.corner_vdd()
    hold = bench.hold(vdd, CODES[0])
    inc = f".include {bench.ROOT}/spice/lna.spice"
    if hold.count(inc) != 1:
        raise RuntimeError("benches/hold.inc no longer includes spice/lna.spice once")
    hold = hold.replace(inc, core_schematic())
    runs = []
    for code in CODES:
        bits = " ".join(f"{(code >> k) & 1}" for k in range(5))
        runs += [f"alterparam code = {code}", "reset",
                 f"ac lin 1 {F0} {F0}",
                 "let m1 = v(xip.xlna.gp)-v(xip.xlna.sp)",
                 "let lag = 180/pi*(cph(m1) - cph(v(xip.xlna.xcore.g3a)))",
                 "let ratio = mag(v(xip.xlna.xcore.g3a))/mag(v(xip.xlna.xcore.xb))",
                 f'echo "lag_deg_{code} = $&lag"',
                 f'echo "drive_ratio_{code} = $&ratio"',
                 f'echo "bits_{code} = {bits}"']
    deck = f"""* BAGLIN canceller phase lag at 2.44 GHz
{bench.prelude()}{hold}
{bench.AC_DRIVE}.control
{chr(10).join(runs)}
.endc
.end
"""
    log = bench.ngspice(deck, folder, "lag")
    names = [f"lag_deg_{c}" for c in CODES] + [f"drive_ratio_{c}" for c in CODES]
    found = bench.figures(log, names)
    for c in CODES:
        found[f"lag_deg_{c}"] = (found[f"lag_deg_{c}"] + 180) % 360 - 180
        print(f"code {c}: M3a gate lags M1a's vgs by {found[f'lag_deg_{c}']:.1f} deg, "
              f"at {found[f'drive_ratio_{c}']:.3f} of X")
    lag = [found[f"lag_deg_{c}"] for c in CODES]
    print(f"lag_deg = {lag[CODES.index(16)]:.2f}")
    print(f"lag_max_deg = {max(lag):.2f}")
    print(f"drive_ratio = {found['drive_ratio_16']:.4f}")


if __name__ == "__main__":
    main()
