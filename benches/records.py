"""BAGLIN records from the Verilog-A model: IIP3 and gain against code, IM3 against input
power, and the model's g3 zero against temperature.

Outside CI (`make records`). Each part runs through `signoff sim` so that the model takes its
parameters from block simulations at that corner (benches/model.py's characterise):
bench records at tt, ss_cold, ss_hot and ff_cold, and bench records_temp at tt process with
--at temp=... . `--collect` starts them and writes build/records/records.json and
doc/records.md.
"""
import argparse
import datetime
import json
import os
import pathlib
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(HERE))
import numpy as np  # noqa: E402

import iip3  # noqa: E402
import model  # noqa: E402
from baglin import bench, g3fit, modelfit, twotone, wrdata  # noqa: E402

CONFIG = "signoff/baglin.toml"
CORNERS = {"tt": "tt, 1.2 V, 27 C", "ss_cold": "ss, 1.08 V, -20 C",
           "ss_hot": "ss, 1.08 V, 85 C", "ff_cold": "ff, 1.32 V, -20 C"}
TEMPS = [-20, 0, 27, 55, 85]
CHAR_CODE = 16                          # the DAC's code while the blocks are characterised
PIN_TWO_TONE = list(np.arange(-40.0, -4.9, 2.5))
PIN_ONE_TONE = list(np.arange(-30.0, 5.1, 1.0))
PART = "records_part.json"


def params_at(fit, code):
    """The model's parameters and bias at one code: the canceller's series at its vcb."""
    params = dict(fit["params"], k1=fit["series"]["a1"][code], k2=fit["series"]["a2"][code],
                  k3=fit["series"]["a3"][code])
    op = dict(fit["op"], vcb=fit["levels"][code])
    return params, op


def zero_code(fit):
    """Code where the model's quasi-static core g3 rises through zero, and g3 at every code."""
    g3 = [model.core_g3(params_at(fit, code)[0])["g3"] for code in model.CODES]
    return g3fit.zero_code(list(model.CODES), g3), g3


def one_tone_deck(card, op, vdd, pin_dbm):
    """A single tone at f1 into the model, iip3's source, load, step and window."""
    text = model.tone_deck(card, op, vdd, pin_dbm)
    amp = twotone.source_amplitude(pin_dbm)
    for side in ("p", "n"):
        line = f"vs{side}2 s{side} s{side}1 sin(0 {amp if side == 'p' else -amp} {iip3.F2})"
        if text.count(line) != 1:
            raise RuntimeError(f"model's tone deck has no line '{line}'")
        text = text.replace(line, f"vs{side}2 s{side} s{side}1 0")
    return text.replace("wrdata model_tone.dat", "wrdata model_one.dat")


def one_tone_gain(folder, card, op, vdd, pin_dbm):
    """Transducer gain of one tone at f1 (dB)."""
    (folder / "model_one.dat").unlink(missing_ok=True)
    bench.ngspice(one_tone_deck(card, op, vdd, pin_dbm), folder, "model_one")
    data = wrdata.read(folder / "model_one.dat", ["vout"])
    freqs, amp = twotone.spectrum(data["scale"], data["vout"], iip3.WINDOW)
    k = int(round(iip3.F1 * iip3.WINDOW))
    if abs(freqs[k] - iip3.F1) > 1e-3 * iip3.F1:
        raise RuntimeError("f1 is not on an FFT bin")
    return float(twotone.dbm(amp[k], 100.0) - pin_dbm)


def corner_part():
    """At one corner: IIP3 and gain at every code; at tt also IM3 and P1dB against input."""
    folder = bench.environment()
    vdd = bench.corner_vdd()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    model.compile_model(folder)
    fit = model.characterise(folder, vdd, CHAR_CODE)
    zero, g3 = zero_code(fit)
    part = dict(corner=corner, temp_c=float(os.environ.get("SIGNOFF_TEMP", "nan")),
                zero_code=zero, core_g3=g3, code=[], iip3_dbm=[], gain_db=[],
                spans={k: fit["params"][k] for k in ("vspan", "wspan", "uspan")})
    for code in model.CODES:
        params, op = params_at(fit, code)
        result = model.model_tone(folder, params, op, vdd, model.LEVEL, f"model_code_{code}")
        part["code"].append(code)
        part["iip3_dbm"].append(result["iip3_dbm"])
        part["gain_db"].append(result["gain_db"])
    if corner == "tt":
        code = int(round(zero))
        params, op = params_at(fit, code)
        card = modelfit.model_card("lnamodel", params)
        sweep = dict(code=code, pin_dbm=[], pout_dbm=[], im3_dbm=[])
        for pin in PIN_TWO_TONE:
            result = model.model_tone(folder, params, op, vdd, float(pin), "model_pin")
            sweep["pin_dbm"].append(float(pin))
            sweep["pout_dbm"].append(result["pout_dbm"])
            sweep["im3_dbm"].append(result["im3_dbm"])
        gains = [one_tone_gain(folder, card, op, vdd, float(pin)) for pin in PIN_ONE_TONE]
        sweep["one_tone_pin_dbm"] = [float(p) for p in PIN_ONE_TONE]
        sweep["one_tone_gain_db"] = gains
        sweep["p1db_in_dbm"] = modelfit.p1db(PIN_ONE_TONE, gains)
        small = [k for k, p in enumerate(sweep["pin_dbm"]) if p <= -25.0]
        sweep["iip3_dbm"] = twotone.iip3_from_levels(
            [sweep["pin_dbm"][k] for k in small], [sweep["pout_dbm"][k] for k in small],
            [sweep["im3_dbm"][k] for k in small])["iip3_dbm"]
        part["im3_vs_pin"] = sweep
        print(f"p1db_in_dbm = {sweep['p1db_in_dbm']}")
    (folder / PART).write_text(json.dumps(part, indent=1))
    print(f"zero_code = {zero:.4f}")
    print(f"iip3_min_dbm = {min(part['iip3_dbm']):.4f}")
    print(f"gain_min_db = {min(part['gain_db']):.4f}")


def temp_part():
    """At one temperature: the code where the model's quasi-static g3 crosses zero."""
    folder = bench.environment()
    vdd = bench.corner_vdd()
    fit = model.characterise(folder, vdd, CHAR_CODE)
    zero, g3 = zero_code(fit)
    part = dict(corner=os.environ.get("SIGNOFF_CORNER", ""),
                temp_c=float(os.environ["SIGNOFF_TEMP"]), zero_code=zero, core_g3=g3)
    (folder / PART).write_text(json.dumps(part, indent=1))
    print(f"zero_code = {zero:.4f}")


def run(bench_name, corners, out, jobs, at=None, part=PART):
    """signoff sim of one bench; its exit code and the parts (JSON files named part) it wrote."""
    folder = out / bench_name
    cmd = ["signoff", "sim", CONFIG, bench_name, "--corner", ",".join(corners), "--samples", "0",
           "-j", str(jobs), "--out", str(folder)]
    if at:
        cmd += ["--at", at]
    print("running " + " ".join(cmd), flush=True)
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    (out / f"{bench_name}.log").write_text(proc.stdout + proc.stderr)
    print(proc.stdout[-2000:], flush=True)
    parts = [json.loads(p.read_text()) for p in sorted(folder.rglob(part))]
    return proc.returncode, parts


def collect(out, jobs):
    """Every part: the records bench at each corner, then records_temp over TEMPS at tt."""
    out.mkdir(parents=True, exist_ok=True)
    misses = []
    code, parts = run("records", list(CORNERS), out, jobs)
    corners = {p["corner"]: p for p in parts}
    if code != 0:
        misses.append(f"records: signoff sim exit {code} (build/records/records.log)")
    for corner in CORNERS:
        if corner not in corners:
            misses.append(f"records: no result at {corner}")
    corners = {c: corners[c] for c in CORNERS if c in corners}
    code, temps = run("records_temp", ["tt"], out, jobs,
                      "temp=" + ",".join(str(t) for t in TEMPS))
    if code != 0:
        misses.append(f"records_temp: signoff sim exit {code} (build/records/records_temp.log)")
    temps = sorted(temps, key=lambda p: p["temp_c"])
    found = [round(p["temp_c"]) for p in temps]
    misses += [f"records_temp: no result at {t} C" for t in TEMPS if t not in found]
    return corners, temps, misses


def run_stamp(target):
    """'make TARGET on commit ..., time', saying so when the tree had uncommitted changes."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return (f"make {target} on commit {commit}" + (" with uncommitted changes" if dirty else "")
            + f", {stamp}")


def write(corners, temps, misses, out, doc):
    run_text = run_stamp("records")
    sweep = corners.get("tt", {}).get("im3_vs_pin")
    records = {"source": "model", "run": run_text,
               "corners": {c: {k: p[k] for k in ("code", "iip3_dbm", "gain_db")}
                           for c, p in corners.items()},
               "im3_vs_pin": None if sweep is None else {
                   k: sweep[k] for k in ("code", "pin_dbm", "pout_dbm", "im3_dbm",
                                         "p1db_in_dbm", "iip3_dbm")},
               "code_vs_temp": {"temp_c": [p["temp_c"] for p in temps],
                                "code": [p["zero_code"] for p in temps]},
               "misses": misses}
    (out / "records.json").write_text(json.dumps(records, indent=1) + "\n")

    lines = ["# Records from the model", "",
             "Generated by `make records` (benches/records.py) from the Verilog-A model of the lna "
             "(model/baglin_lna.va), with its parameters taken from block simulations of the "
             "transistors at each corner (lna_core extracted, every other block its schematic). "
             f"Run: {run_text}. These figures come from the model, not from the transistors; "
             "the model bench compares the two at the calibrated code at tt.", ""]
    if corners:
        lines += ["## IIP3 and gain against code", "",
                  f"Two tones at {iip3.F1 / 1e9:.3f} and {iip3.F2 / 1e9:.3f} GHz, "
                  f"{model.LEVEL:g} dBm a tone, the canceller's bias at each code's DAC level. "
                  "The last column is the code where the model's quasi-static g3 crosses zero.",
                  "", "| corner | conditions | IIP3 (dBm) | best at code | gain (dB) | g3 zero |",
                  "|---|---|---|---|---|---|"]
        for c, p in corners.items():
            best = int(np.argmax(p["iip3_dbm"]))
            lines.append(f"| {c} | {CORNERS[c]} | {min(p['iip3_dbm']):.2f} to "
                         f"{max(p['iip3_dbm']):.2f} | {p['code'][best]} | "
                         f"{min(p['gain_db']):.2f} to {max(p['gain_db']):.2f} | "
                         f"{p['zero_code']:.2f} |")
        names = list(corners)
        lines += ["", "| code | " + " | ".join(f"{c} IIP3 (dBm) | {c} gain (dB)" for c in names)
                  + " |", "|---|" + "---|---|" * len(names)]
        for k, code in enumerate(model.CODES):
            cells = " | ".join(f"{corners[c]['iip3_dbm'][k]:.2f} | {corners[c]['gain_db'][k]:.2f}"
                               for c in names)
            lines.append(f"| {code} | {cells} |")
        lines.append("")
    if sweep is not None:
        p1 = sweep["p1db_in_dbm"]
        spans = corners["tt"].get("spans")
        bent = ("" if spans is None else
                " The model passes each drive unchanged within the span its series was fitted "
                f"over (main gate +-{spans['vspan'] * 1e3:.0f} mV, "
                f"X +-{spans['wspan'] * 1e3:.0f} mV, "
                f"canceller gate +-{spans['uspan'] * 1e3:.0f} mV) and bends it flat beyond, "
                "so IM3 and compression at the inputs where a drive reaches its span are the "
                "model's, not the transistors'.")
        lines += ["## IM3 and output power against input power (tt)", "",
                  f"At code {sweep['code']}, the nearest to the model's g3 zero. IIP3 from the "
                  f"levels at -25 dBm and below: {sweep['iip3_dbm']:.2f} dBm. "
                  "Input P1dB (one tone): "
                  + (f"{p1:.2f} dBm." if p1 is not None else
                     f"not reached up to {PIN_ONE_TONE[-1]:g} dBm.") + bent, "",
                  "| Pin a tone (dBm) | Pout a tone (dBm) | IM3 (dBm) |", "|---|---|---|"]
        lines += [f"| {a:.1f} | {b:.2f} | {c:.2f} |" for a, b, c in
                  zip(sweep["pin_dbm"], sweep["pout_dbm"], sweep["im3_dbm"])]
        lines.append("")
    if temps:
        lines += ["## Code of the model's g3 zero against temperature (tt process, 1.2 V)", "",
                  "| temperature (C) | zero code |", "|---|---|"]
        lines += [f"| {p['temp_c']:g} | {p['zero_code']:.2f} |" for p in temps]
        lines.append("")
    lines += ["## Misses", ""]
    lines += [f"- {m}" for m in misses] if misses else ["None in this run."]
    doc.write_text("\n".join(lines) + "\n")
    print(f"wrote {out / 'records.json'} and {doc}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("part", nargs="?", choices=["corner", "temp"],
                    help="one part, inside a signoff run")
    ap.add_argument("--collect", action="store_true", help="run every part and write the records")
    ap.add_argument("--out", default="build/records")
    ap.add_argument("--doc", default="doc/records.md")
    ap.add_argument("--jobs", type=int, default=2)
    args = ap.parse_args()
    if args.part == "corner":
        corner_part()
    elif args.part == "temp":
        temp_part()
    elif args.collect:
        out = ROOT / args.out
        corners, temps, misses = collect(out, args.jobs)
        write(corners, temps, misses, out, ROOT / args.doc)
        if misses:
            print("misses: " + "; ".join(misses))
            sys.exit(1)
    else:
        ap.error("give a part or --collect")


if __name__ == "__main__":
    main()
