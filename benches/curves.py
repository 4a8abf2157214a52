"""BAGLIN datasheet curves at tt."""
import concurrent.futures
import json
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

CODE = 16                                # mid-range, the search's first trial code
SPAN_CODES = (0, CODE, 31)
AC_START, AC_STOP, AC_POINTS = 1.0e9, 4.0e9, 121
NF_START, NF_STOP, NF_POINTS = 1.5e9, 3.5e9, 41
LEVELS = (-40.0, -35.0, -30.0, -25.0, -20.0, -15.0, -10.0)   # dBm a tone
FIT_TOP = -25.0                          # IIP3 fitted on the levels at or below this
WORKERS = 2
F0 = 2.44e9

CONFIG = "signoff/baglin.toml"
RUN = ROOT / "build/curves/run"
CURVES = ROOT / "build/curves"
PLOTS = ROOT / "doc/datasheet"
RECORDS = ROOT / "build/records/records.json"
DATA = "curves_data.json"
GENERATOR = "benches/curves.py"


# ---- bench side: runs inside the signoff run folder ----

def ac_deck(vdd, code):
    from baglin import bench
    return f"""* BAGLIN curves: gain and S11 against frequency, code {code}
{bench.prelude()}{bench.hold(vdd, code)}
{bench.AC_DRIVE}.control
ac lin {AC_POINTS} {AC_START} {AC_STOP}
let zin = (v(rfin_p)-v(rfin_n))/(-i(vsp))
let s11_db = db((zin-100)/(zin+100))
let gain_db = db(2*(v(rfout_p)-v(rfout_n)))
wrdata ac_{code}.dat gain_db s11_db
.endc
.end
"""


def tone(folder, vdd, pin):
    """One two-tone run of benches/iip3.py in a folder of its own."""
    import iip3
    folder.mkdir(parents=True, exist_ok=True)
    return iip3.run(folder, vdd, CODE, True, pin, "tone")


def run_bench():
    import numpy as np
    from baglin import bench, noisefig, twotone, wrdata
    folder = bench.environment()
    vdd, temp = bench.corner_vdd(), float(os.environ["SIGNOFF_TEMP"])
    out = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd, "temp_c": temp,
           "code": CODE, "commit": commit()}

    # gain and S11 at three codes
    out["sparam"] = {}
    for code in SPAN_CODES:
        bench.ngspice(ac_deck(vdd, code), folder, f"ac_{code}")
        data = wrdata.read(folder / f"ac_{code}.dat", ["gain_db", "s11_db"])
        out["sparam"][str(code)] = {"freq_hz": data["scale"].tolist(),
                                    "gain_db": data["gain_db"].tolist(),
                                    "s11_db": data["s11_db"].tolist()}
    mid = out["sparam"][str(CODE)]
    freq = np.array(mid["freq_hz"])
    band = (freq >= 2.40e9 - 1) & (freq <= 2.48e9 + 1)
    print(f"gain_2p44_db = {np.interp(F0, freq, mid['gain_db']):.4f}")
    print(f"s11_band_max_db = {np.max(np.array(mid['s11_db'])[band]):.4f}")

    # NF
    import noise
    bench.ngspice(noise.noise_deck(vdd, CODE, sweep=f"lin {NF_POINTS} {NF_START} {NF_STOP}"),
                  folder, f"nf_{CODE}")
    data = wrdata.read(folder / "nf.dat", ["inoise"])
    nf = noisefig.nf_db(data["inoise"], 100.0, temp)
    out["noise"] = {"freq_hz": data["scale"].tolist(), "nf_db": nf.tolist()}
    print(f"nf_2p44_db = {np.interp(F0, data['scale'], nf):.4f}")

    # two-tone sweep, one folder a worker
    if os.environ.get("CURVES_TWO_TONE", "1") == "1":
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            jobs = {pin: pool.submit(tone, folder / f"tone_{k}", vdd, pin)
                    for k, pin in enumerate(LEVELS)}
        results, failed = {}, {}
        for pin, job in jobs.items():
            try:
                results[pin] = job.result()
            except (RuntimeError, ValueError) as err:
                # a level whose IM3 is lost in the floor or whose run fails is left out, and listed
                failed[pin] = str(err)
                print(f"tone {pin:+.0f} dBm failed: {err}", flush=True)
        pin = np.array(sorted(results))
        pout = np.array([results[p]["pout_dbm"] for p in pin])
        im3 = np.array([results[p]["im3_dbm"] for p in pin])
        low = pin <= FIT_TOP
        if np.count_nonzero(low) < 2:
            raise RuntimeError(f"fewer than two levels at or below {FIT_TOP} dBm: {failed}")
        fit = twotone.iip3_from_levels(pin[low], pout[low], im3[low])
        print(f"sweep_failed_levels = {len(failed)}")
        out["two_tone"] = {"pin_dbm": pin.tolist(), "pout_dbm": pout.tolist(),
                           "failed_levels": {f"{k:g}": v for k, v in failed.items()},
                           "im3_dbm": im3.tolist(), "iip3_dbm": float(fit["iip3_dbm"]),
                           "fit_levels_dbm": pin[low].tolist(),
                           "im3_slope": float(fit["im3_slope"]),
                           "gain_db": float(fit["gain_db"])}
        print(f"sweep_iip3_dbm = {fit['iip3_dbm']:.4f}")
        print(f"sweep_im3_slope = {fit['im3_slope']:.4f}")

    (folder / DATA).write_text(json.dumps(out))
    print(f"curves: wrote {folder / DATA}")


# ---- driver side: signoff sim, then build/curves/*.json and doc/datasheet/*.png ----
# Run from the project's root; --replot redraws from the last run without simulating.

def records():
    """The model's records, or None when that run has not been made."""
    if not RECORDS.is_file():
        return None
    return json.loads(RECORDS.read_text())


def simulate(two_tone, replot=False):
    """The bench's data, from a fresh signoff sim, or from the last one with replot."""
    path = RUN / "spec/curves/tt" / DATA
    if replot:
        if not path.is_file():
            raise RuntimeError(f"{path} is missing: run without --replot first")
        print(f"curves: replotting {path.relative_to(ROOT)}", flush=True)
        data = json.loads(path.read_text())
        return data, data.get("commit") or commit()
    path.unlink(missing_ok=True)
    env = dict(os.environ, CURVES_TWO_TONE="1" if two_tone else "0")
    command = ["signoff", "sim", CONFIG, "curves", "--corner", "tt", "--samples", "0",
               "--out", str(RUN.relative_to(ROOT))]
    print("curves: " + " ".join(command), flush=True)
    proc = subprocess.run(command, cwd=ROOT, env=env)
    if proc.returncode != 0 or not path.is_file():
        raise RuntimeError(f"signoff sim of curves failed (exit {proc.returncode}); "
                           f"see {RUN}/spec/curves/tt/command.log")
    data = json.loads(path.read_text())
    return data, data.get("commit") or commit()


def commit():
    """HEAD, and whether the sources differ from it (the plots themselves aside)."""
    from baglin.datasheet import git_commit
    head = git_commit(ROOT)
    if head is None:
        raise RuntimeError("git rev-parse HEAD failed")
    return head


def write_json(name, payload):
    CURVES.mkdir(parents=True, exist_ok=True)
    payload = {"generator": GENERATOR, **payload}
    (CURVES / f"{name}.json").write_text(json.dumps(payload, indent=1) + "\n")
    print(f"curves: wrote build/curves/{name}.json", flush=True)


def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.6, 3.6), dpi=90)
    return plt, fig, ax


def save(plt, fig, name, caption, run, figures=None):
    """The PNG, and its caption and run in doc/datasheet/plots.json."""
    PLOTS.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    path = PLOTS / f"{name}.png"
    fig.savefig(path, metadata={"Software": GENERATOR})
    plt.close(fig)
    size = path.stat().st_size
    if size > 100_000:
        raise RuntimeError(f"{path} is {size} bytes, over 100 kB")
    print(f"curves: wrote doc/datasheet/{name}.png ({size // 1024} kB)", flush=True)
    index = read_index()
    index["plots"][name] = {"png": f"{name}.png", "caption": caption, "run": run,
                            "figures": figures or {}}
    write_index(index)


def read_index():
    path = PLOTS / "plots.json"
    if path.is_file():
        return json.loads(path.read_text())
    return {"generator": GENERATOR, "plots": {}}


def write_index(index):
    index["generator"] = GENERATOR
    (PLOTS / "plots.json").write_text(json.dumps(index, indent=1, sort_keys=True) + "\n")


def plot_sparam(data, source, caption, run):
    plt, fig, ax = figure()
    right = ax.twinx()
    for code, curve in sorted(data.items(), key=lambda item: int(item[0])):
        f = [x / 1e9 for x in curve["freq_hz"]]
        style = "-" if int(code) == CODE else ":"
        ax.plot(f, curve["gain_db"], "C0" + style, label=f"gain, code {code}")
        right.plot(f, curve["s11_db"], "C3" + style, label=f"S11, code {code}")
    ax.axvspan(2.40, 2.48, color="0.9")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("power gain (dB)", color="C0")
    right.set_ylabel("S11 (dB)", color="C3")
    ax.set_title(f"Gain and S11, tt, {source}", fontsize=9)
    lines = ax.get_legend_handles_labels()
    more = right.get_legend_handles_labels()
    ax.legend(lines[0] + more[0], lines[1] + more[1], fontsize=7, loc="lower center", ncol=2)
    ax.grid(alpha=0.3)
    save(plt, fig, "gain_s11", caption, run)


def plot_noise(data, source, caption, run):
    plt, fig, ax = figure()
    ax.plot([x / 1e9 for x in data["freq_hz"]], data["nf_db"], "C0")
    ax.axvspan(2.40, 2.48, color="0.9")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("noise figure (dB)")
    ax.set_title(f"Noise figure, tt, code {CODE}, {source}", fontsize=9)
    ax.grid(alpha=0.3)
    save(plt, fig, "nf", caption, run)


def plot_two_tone(data, source, caption, run):
    import numpy as np
    plt, fig, ax = figure()
    pin = np.array(data["pin_dbm"])
    ax.plot(pin, data["pout_dbm"], "C0o-", label="output power a tone")
    ax.plot(pin, data["im3_dbm"], "C3s-", label="IM3 a product")
    iip3 = data["iip3_dbm"]
    if "gain_db" in data:
        gain = data["gain_db"]
        line = np.linspace(pin.min(), iip3, 20)
        ax.plot(line, line + gain, "C0:", lw=1)
        ax.plot(line, 3 * line + (gain - 2 * iip3), "C3:", lw=1)
        ax.plot([iip3], [iip3 + gain], "k+", ms=10)
    ax.set_xlabel("input power a tone (dBm)")
    ax.set_ylabel("output power (dBm)")
    ax.set_title(f"Two-tone, tt, IIP3 {iip3:.2f} dBm, {source}", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    save(plt, fig, "im3_pout", caption, run, {"iip3_dbm": iip3})


def plot_iip3_code(corners, caption, run):
    plt, fig, ax = figure()
    for k, (corner, curve) in enumerate(sorted(corners.items())):
        ax.plot(curve["code"], curve["iip3_dbm"], f"C{k}.-", label=corner)
    ax.set_xlabel("canceller code")
    ax.set_ylabel("IIP3 (dBm)")
    ax.set_title("IIP3 against code, model", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    save(plt, fig, "iip3_code", caption, run)


def drive(replot=False):
    model = records()
    two_tone_from_model = bool(model and model.get("im3_vs_pin"))
    sim, head = simulate(not two_tone_from_model, replot)
    if not two_tone_from_model and "two_tone" not in sim:
        raise RuntimeError("the curves run holds no two-tone sweep and there are no model records")
    source = "extracted core"
    run = {"commit": head, "command": f"signoff sim {CONFIG} curves --corner tt --samples 0",
           "folder": str((RUN / "spec/curves/tt").relative_to(ROOT)), "corner": "tt",
           "code": sim["code"], "source": "extracted layout"}
    model_run = {"source": "model", "run": (model or {}).get("run", "")}

    write_json("sparam", {"run": run, "curves": sim["sparam"]})
    plot_sparam(sim["sparam"], source,
                f"Power gain and S11 at tt, code {CODE} (solid) and codes 0 and 31 (dotted); "
                "extracted layout.", run)
    write_json("noise", {"run": run, **sim["noise"]})
    plot_noise(sim["noise"], source, f"Noise figure at tt, code {CODE}; extracted layout.", run)

    if two_tone_from_model:
        sweep = dict(model["im3_vs_pin"])
        write_json("two_tone", {"run": model_run, **sweep})
        plot_two_tone(sweep, f"code {sweep.get('code', '?')}, model",
                      f"Two-tone output power and IM3 at tt, code {sweep.get('code', '?')} "
                      f"(the model's g3 zero), tones at {iip3.F1 / 1e9:.3f} and {iip3.F2 / 1e9:.3f} GHz; IIP3 "
                      f"{sweep['iip3_dbm']:.2f} dBm fitted at or below -25 dBm a tone; model.",
                      model_run)
    else:
        sweep = sim["two_tone"]
        write_json("two_tone", {"run": {**run, "what": f"transistor two-tone sweep at code {CODE}"},
                                **sweep})
        plot_two_tone(sweep, f"code {CODE}, extracted core",
                      f"Two-tone output power and IM3 at tt, code {CODE}, tones at {iip3.F1 / 1e9:.3f} and "
                      f"{iip3.F2 / 1e9:.3f} GHz (benches/iip3.py's deck); IIP3 {sweep['iip3_dbm']:.2f} dBm "
                      f"fitted on {', '.join(f'{x:g}' for x in sweep['fit_levels_dbm'])} dBm a "
                      "tone; extracted layout (transistor sweep, no model records).", run)

    if model and model.get("corners"):
        corners = {c: v for c, v in model["corners"].items() if v.get("iip3_dbm")}
        write_json("iip3_code", {"run": model_run, "corners": corners})
        plot_iip3_code(corners, "Two-tone IIP3 against the canceller code at each corner; model.",
                       model_run)
    else:
        (CURVES / "iip3_code.json").unlink(missing_ok=True)
        (PLOTS / "iip3_code.png").unlink(missing_ok=True)
        index = read_index()
        if index["plots"].pop("iip3_code", None):
            write_index(index)
        print("curves: no model records (build/records/records.json): no IIP3 against code")


if __name__ == "__main__":
    if os.environ.get("SIGNOFF_DIR"):
        run_bench()
    else:
        drive(replot="--replot" in sys.argv[1:])
