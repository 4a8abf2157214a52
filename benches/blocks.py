"""BAGLIN block benches at the sign-off corners, into a table (doc/blocks.md).

Outside CI (`make blocks`). signoff runs only the benches that a row reads, so the block
benches that give the design review its figures (the canceller's phase lag, the sense's budget,
the step generator, the replicas against the core) run here, once at each of the
specification's corners through `signoff sim signoff/baglin.toml BENCH --corner C --samples 0`
(lna_core extracted, except where a bench says it takes the core's schematic; no mismatch).
A figure is read from the bench's own log as `name = value`; one that is missing is written
as missing and counted.
"""
import argparse
import concurrent.futures
import datetime
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from baglin import bench as baglin_bench  # noqa: E402

CONFIG = "signoff/baglin.toml"
CORNERS = {
    "tt": "tt, 1.2 V, 27 C",
    "ss_cold": "ss, 1.08 V, -20 C",
    "ss_hot": "ss, 1.08 V, 85 C",
    "ff_cold": "ff, 1.32 V, -20 C",
}
# bench: [(figure, what it is)]
FIGURES = {
    "lag": [("lag_deg", "M3a's gate against M1a's vgs at 2.44 GHz, code 16 (deg, core schematic)"),
            ("lag_max_deg", "the same, largest over codes 12, 16, 20 (deg)"),
            ("drive_ratio", "fraction of X that reaches M3a's gate, code 16")],
    "sense": [("rac_slots", "R.A.C of the integrator in slot lengths (from .ac)"),
              ("r_node_ohm", "what P and N have of their own (ohm)"),
              ("amp_gain", "integrator amplifier's DC gain"),
              ("charge_gain", "a decision's p - n against 9 g3 d^3 T / C, replica A's own g3"),
              ("charge_offset_lsb", "a decision's offset against that charge (LSB)"),
              ("zero_shift_lsb", "the decisions' zero against replica A's quasi-static zero (LSB)"),
              ("sig_mv_per_lsb", "p - n for one code at the comparator (mV)"),
              ("lsb_over_offset", "that against the comparator's 0.8 mV offset"),
              ("peak_swing_mv", "integrator's peak swing a side (mV)"),
              ("peak_swing_3sigma_mv", "peak swing at a 3 sigma g1 residue (mV)"),
              ("residual_3sigma_mv", "p - n left by that residue (mV)"),
              ("pn_cm_v", "P and N's common mode (V)"),
              ("core_op_v", "the core's op at the same corner (V)"),
              ("pn_gap_v", "the core's op less P and N's common mode (V)"),
              ("s_density_sense", "S, differential current noise at P - N, 10 MHz, drive noiseless (A/rtHz)"),
              ("dg3", "replica A's g3 a code near its zero (mA/V3)"),
              ("sigma_sense_lsb", "one decision's noise, drive noiseless (LSB)"),
              ("sigma_lsb", "the same with the bench's 1 kohm drive (LSB)"),
              ("zero_inside", "decisions change sign once across the replicas' zero (1 yes)"),
              ("cmp_errors", "comparator's sign against p - n, errors"),
              ("failed_measures", "measures not made")],
    "step_gen": [("d_b_mv", "B's step d, differential (mV)"),
                 ("balance_err_pct", "top against bottom tap (%)"),
                 ("half_err_pct", "half step against half of d (%)"),
                 ("ptat_err_pct", "d(85 C)/d(-20 C) against the absolute-temperature ratio (%)"),
                 ("settle_ns", "settling of a step (ns)"),
                 ("idd_pd_na", "current in pd (nA)")],
    "replica_g3": [("replica_zero_v", "replicas' quasi-static g3 zero, canceller gate (V)"),
                   ("core_zero_v", "core's quasi-static g3 zero, canceller gate (V)"),
                   ("zero_gap_mv", "replicas' zero above the core's (mV)"),
                   ("failed_measures", "measures not made")],
    "zerocode": [("zero_code", "the core's g3 zero in codes of canc_dac (extracted core)"),
                 ("sign_changes", "sign changes of g3 over the codes measured"),
                 ("g3_code16_ma_v3", "the core's g3 at the untrimmed code 16, before trim (mA/V3)"),
                 ("g3_code31_ma_v3", "the core's g3 at code 31 (mA/V3)"),
                 ("lsb_mv", "LSB of vcb (mV)")],
    "dac": [("lsb_mv", "LSB (mV)"), ("vcr_offset_lsb", "vcr below vcb (LSB)"),
            ("replica_gate_settle_ns", "a replica gate within a quarter LSB after a code step (ns)"),
            ("startup_ns", "start-up from the supply (ns)"), ("i_hold_ua", "current in hold (uA)")],
}


def run(bench, corner, out, config=CONFIG):
    """Run one bench at one corner; its exit code and the figures it logged, by name."""
    folder = out / f"{bench}_{corner}"
    cmd = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0",
           "--out", str(folder)]
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for log in sorted((folder / "spec" / bench / corner).glob("*.log")):
        figures.update(baglin_bench.all_figures(log.read_text(errors="replace")))
    return proc.returncode, figures


def run_all(benches, corners, out, workers, config=CONFIG):
    """Every bench at every corner, `workers` at a time: {(bench, corner): (code, figures)}."""
    jobs = [(bench, corner) for bench in benches for corner in corners]
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(zip(jobs, pool.map(lambda job: run(*job, out, config), jobs)))


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="doc/blocks.md")
    ap.add_argument("--jobs", type=int, default=2)
    args = ap.parse_args()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    work = ROOT / "build/blocks"
    results = run_all(FIGURES, CORNERS, work, args.jobs)
    missing = 0
    text = ["# Block benches at the sign-off corners", "",
            f"Generated by benches/blocks.py (`make blocks`) on {datetime.date.today().isoformat()} "
            f"at commit {commit}; outside CI, no mismatch. Each bench ran once through "
            "`signoff sim signoff/baglin.toml BENCH --corner C --samples 0`: lna_core from its "
            "extracted layout except in the lag bench, which takes the core's schematic to reach "
            "M3a's gate; every other block from its schematic.", "",
            "| corner | conditions |", "|---|---|",
            *[f"| {c} | {d} |" for c, d in CORNERS.items()]]
    for bench, figures in FIGURES.items():
        text += ["", f"## {bench}", "", "| figure | " + " | ".join(CORNERS) + " | what |",
                 "|---|" + "---|" * len(CORNERS) + "---|"]
        for name, what in figures:
            cells = []
            for corner in CORNERS:
                code, found = results[(bench, corner)]
                if code != 0 or name not in found:
                    cells.append("missing")
                    missing += 1
                else:
                    cells.append(f"{found[name]:.4g}")
            text.append(f"| {name} | " + " | ".join(cells) + f" | {what} |")
        print(f"{bench}: " + "; ".join(
            f"{c} rc {results[(bench, c)][0]}" for c in CORNERS), flush=True)
    text += ["", f"Figures missing (a bench that failed or did not print them): {missing}.", ""]
    (ROOT / args.out).write_text("\n".join(text))
    print(f"wrote {args.out}: {missing} figures missing")
    return 1 if missing else 0


if __name__ == "__main__":
    raise SystemExit(main())
