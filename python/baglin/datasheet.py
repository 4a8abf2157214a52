"""BAGLIN datasheet from the sign-off reports, the model's records and the plots.

Run as PYTHONPATH=python python3 -m baglin.datasheet (make datasheet).
"""
import argparse
import csv
import datetime
import json
import math
import pathlib
import re
import statistics
import subprocess
import tomllib

from baglin import calrun
from baglin.bench import all_figures

ROOT = pathlib.Path(__file__).resolve().parents[2]
GENERATOR = "python/baglin/datasheet.py"
MISSING = "not in this run"
NOMINAL = "tt"

EXTRACTED = "extracted layout"
SCHEMATIC = "schematic"
MODEL = "model"
RTL = "RTL"
ROUTED = "routed controller"
# command benches with no cells: what they simulate
COMMAND_SOURCES = {"logic": RTL, "flow": ROUTED, "model": MODEL}

# the load's common mode, as every bench terminates it; the same words stand in the README
LOAD = ("AC-coupled into 50 ohm from each of rfout_p and rfout_n to vss (100 ohm differential), "
        "which terminates the outputs' common mode, as in every bench. With a floating "
        "differential load (100 ohm across rfout_p and rfout_n, no common-mode path to vss) the "
        "outputs' common mode is not stable at the canceller's low codes, and it oscillates at "
        "the slow cold corner (ss_cold) during calibration")
STABILITY = ("mu is the differential mode's, with each output terminated 50 ohm to vss; "
             "the common mode under a floating load is not covered (Operating conditions)")
PINS = [
    ("rfin_p, rfin_n", "in", "RF input, 100 ohm differential"),
    ("rfout_p, rfout_n", "out", f"RF output, {LOAD}"),
    ("iref", "in", "reference current, 20 uA into the pin (an NMOS diode to vss)"),
    ("clk", "in", "calibration clock, 20 MHz"),
    ("rst_n", "in", "reset, active low; must rise, with clk running, within {rst_margin} of the "
     "supply reaching 95 % (Calibration); its rise starts a calibration"),
    ("done", "out", "calibration finished, code held"),
    ("code[4:0]", "out", "canceller code found by the calibration"),
    ("vdd", "supply", "1.08 to 1.32 V"),
    ("vss", "supply", "ground"),
]

SEQUENCE = [
    ("reset synchroniser", "2", "pd = 1, pre = 1, code = 16 until the second clock edge after rst_n rises"),
    ("start count", "12", "pd = 0, pre = 1, code = 16: bias and vcr settle"),
    ("slot S1", "1", "step +d"),
    ("slots S2, S3", "2", "step -d/2"),
    ("slot S4", "1", "step -d, chopper reversed"),
    ("slots S5, S6", "2", "step +d/2, chopper reversed"),
    ("A", "1", "strobe: the comparator decides on 9 g3 d^3 T"),
    ("B", "1", "cmp read, next trial code, pre"),
    ("hold", "", "after bit 0: pd = 1, done = 1, code held until rst_n falls"),
]


class DatasheetError(RuntimeError):
    """An input exists but cannot be read as expected."""


# ---- inputs ----

def read_json(path):
    path = pathlib.Path(path)
    if not path.is_file():
        return None
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise DatasheetError(f"{path}: not JSON ({err})") from None


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: not a number: {text!r}") from None
    return value


def read_values(path):
    """spec/values.csv: {row: [(where, value, unit, netlist)]}; None if the file is missing."""
    path = pathlib.Path(path)
    if not path.is_file():
        return None
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        need = {"row", "where", "value", "unit", "netlist"}
        if reader.fieldnames is None or not need <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: header is not {sorted(need)}: {reader.fieldnames}")
        for n, line in enumerate(reader, 2):
            value = number(line["value"], f"{path}:{n}")
            if not math.isfinite(value):
                continue
            rows.setdefault(line["row"], []).append(
                (line["where"], value, line["unit"], line["netlist"]))
    return rows


def log_figures(text):
    """Every finite 'name = number' line of a run's log, by name (a later line wins)."""
    return {k: v for k, v in all_figures(text).items() if math.isfinite(v)}


def where_of(folder_name):
    """tt -> tt; ss_cold_sample_3 -> ss_cold sample 3."""
    match = re.fullmatch(r"(.+)_sample_(\d+)", folder_name)
    return f"{match.group(1)} sample {match.group(2)}" if match else folder_name


def run_figures(spec_folder, bench):
    """{where: figures} of each run of a bench, from its run folders' logs."""
    runs = {}
    base = pathlib.Path(spec_folder) / bench
    if not base.is_dir():
        return runs
    for folder in sorted(p for p in base.iterdir() if p.is_dir()):
        logs = [folder / name for name in ("command.log", "run.log") if (folder / name).is_file()]
        if logs:
            runs[where_of(folder.name)] = log_figures(logs[0].read_text(errors="replace"))
    return runs


def read_statuses(path):
    """spec/table.md: {row or its about text: status}; empty if the file is missing."""
    path = pathlib.Path(path)
    if not path.is_file():
        return {}
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2 or "Status" not in lines[0]:
        raise DatasheetError(f"{path}: not signoff's row table")
    header = [x.strip() for x in lines[0].strip("|").split("|")]
    out = {}
    for line in lines[2:]:
        cells = [x.strip() for x in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: ragged line {line!r}")
        out[cells[header.index("Row")]] = cells[header.index("Status")]
    return out


def run_cells(spec_folder, bench):
    """The cells.spice text of a bench's first run folder, or None."""
    base = pathlib.Path(spec_folder) / bench
    found = sorted(base.glob("*/cells.spice")) if base.is_dir() else []
    return found[0].read_text(errors="replace") if found else None


class Report:
    """One sign-off run: report.json, spec/values.csv and the run logs beside them."""

    def __init__(self, folder, label):
        self.folder = pathlib.Path(folder)
        self.label = label
        self.data = read_json(self.folder / "report.json")
        self.values = read_values(self.folder / "spec/values.csv") if self.data else None
        if self.data is not None:
            for key in ("verdict", "checks", "figures"):
                if key not in self.data:
                    raise DatasheetError(f"{self.folder / 'report.json'}: no '{key}'")
            if self.values is None:
                raise DatasheetError(f"{self.folder}: report.json without spec/values.csv")

    @property
    def present(self):
        return self.data is not None

    def runs(self, bench):
        return run_figures(self.folder / "spec", bench) if self.present else {}

    def cells(self, bench):
        return run_cells(self.folder / "spec", bench) if self.present else None

    def spec_item(self, row):
        """The spec check's item of a row, or None."""
        if not self.present:
            return None
        for item in self.data["checks"].get("spec", {}).get("items", []):
            if item.get("name") == row:
                return item
        return None

    def stretch_note(self, row):
        """(status, text) of a stretch row, from the spec check's notes."""
        if not self.present:
            return None
        for note in self.data["checks"].get("spec", {}).get("notes", []):
            match = re.match(rf"stretch row {re.escape(row)}, ([^:]+):?\s*(.*)$", note)
            if match:
                return match.group(1), match.group(2)
        return None

    def summary(self):
        if not self.present:
            return None
        seconds = sum(c.get("seconds", 0) for c in self.data["checks"].values())
        written = datetime.datetime.fromtimestamp(
            (self.folder / "report.json").stat().st_mtime, datetime.timezone.utc)
        return {"verdict": self.data["verdict"], "version": self.data.get("version", ""),
                "name": self.data.get("name", ""), "seconds": seconds,
                "written": written.strftime("%Y-%m-%d %H:%M UTC"),
                "not_run": self.data.get("not_run", [])}


class Typical:
    """Runs of single benches at tt (make main: build/main/BENCH/spec), not a sign-off."""

    def __init__(self, folder, label):
        self.folder = pathlib.Path(folder)
        self.label = label
        self.values, self.statuses, self.benches = {}, {}, []
        if not self.folder.is_dir():
            return
        for spec in sorted(self.folder.glob("*/spec")):
            values = read_values(spec / "values.csv")
            if values is None:
                continue
            self.benches.append(spec.parent.name)
            for row, items in values.items():
                self.values.setdefault(row, []).extend(items)
            self.statuses.update(read_statuses(spec / "table.md"))

    @property
    def present(self):
        return bool(self.benches)

    def runs(self, bench):
        return run_figures(self.folder / bench / "spec", bench)

    def cells(self, bench):
        return run_cells(self.folder / bench / "spec", bench)

    def status(self, row):
        for key in (row["name"], row.get("about")):
            if key in self.statuses:
                # "met on the schematic" says only that some blocks are schematics; the
                # source column names what was simulated
                words = self.statuses[key].split(" on the ")[0]
                return f"{words} at {NOMINAL} (typical run, not a sign-off)"
        return MISSING


# ---- figures ----

def fmt(value):
    """Four significant digits, no exponent."""
    if value is None:
        return MISSING
    if value == 0:
        return "0"
    text = f"{value:.4g}"
    if "e" in text:
        text = f"{value:.0f}" if abs(value) >= 1 else f"{value:.3e}"
    return text


def stats(values):
    """min, typ, max of [(where, value)]: min and max with their place, typ the tt value.

    typ is the nominal corner's value, or the median of its mismatch samples; None where
    the nominal corner has no value.
    """
    if not values:
        return None
    least = min(values, key=lambda item: item[1])
    most = max(values, key=lambda item: item[1])
    nominal = [v for w, v in values if w == NOMINAL]
    samples = [v for w, v in values if w.startswith(NOMINAL + " sample ")]
    if nominal:
        typ, typ_note = nominal[0], NOMINAL
    elif samples:
        typ, typ_note = statistics.median(samples), f"median of {len(samples)} {NOMINAL} samples"
    else:
        typ, typ_note = None, ""
    return {"min": least[1], "min_at": least[0], "max": most[1], "max_at": most[0],
            "typ": typ, "typ_note": typ_note, "count": len(values)}


def typ_only(value, note):
    """stats() of a lone typical value, from a run that gives no spread."""
    return {"min": None, "min_at": "", "max": None, "max_at": "", "typ": value,
            "typ_note": note, "count": 1}


def cells_source(text):
    """Extracted layout, schematic or None (no cells) from a run's cells.spice.

    signoff heads each cell there with a comment: "* lna_core, extracted by Magic" for
    an extracted one, "* bias_gen" for a schematic.
    """
    names = re.findall(r"^\* (\S+?)(,.*)?$", text, re.M)
    cells = [(name, rest) for name, rest in names if name != "The"]
    if any("extracted" in rest for _, rest in cells):
        return EXTRACTED
    return SCHEMATIC if cells else None


def source_of(bench, netlist, config, cells=None):
    """Model, schematic, extracted layout or RTL, for a row's bench.

    cells is the text of a run's cells.spice, which names what was simulated. Without
    it, netlist is what signoff wrote in values.csv (layout, schematic or configured;
    schematic also where only some cells are), and a configured command is judged by
    the cells it lists: any with a layout makes it extracted. The model bench simulates
    the model and, beside it, the transistors it is judged against.
    """
    if bench == "model":
        spec = {b["name"]: b for b in config.get("bench", [])}.get("model", {})
        inner = source_of("model_transistors", netlist, {**config, "bench": [
            {**spec, "name": "model_transistors"}]} if spec else config, cells)
        return f"{MODEL} against the {inner}" if inner else MODEL
    if cells is not None:
        found = cells_source(cells)
        if found is not None:
            return found
        return COMMAND_SOURCES.get(bench)
    if netlist == "layout":
        return EXTRACTED
    if netlist == "schematic":
        return SCHEMATIC
    if bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    benches = {b["name"]: b for b in config.get("bench", [])}
    spec = benches.get(bench)
    if spec is None:
        return None
    drawn = {c["name"] for c in config.get("cell", []) if c.get("layout")}
    if config.get("library", {}).get("layout"):
        drawn |= set(config["library"].get("cells", []))
    cells = spec.get("cell", [])
    cells = [cells] if isinstance(cells, str) else cells
    if "command" in spec and not cells:
        return None
    return EXTRACTED if drawn & set(cells) else SCHEMATIC


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def row_status(report, row):
    """Status words of a row from the report: met, missed, not measured; pending and stretch."""
    if not report.present:
        return MISSING
    if row.get("stretch"):
        note = report.stretch_note(row["name"])
        # signoff says "on the schematic" when some blocks are schematics; the source
        # column names what was simulated
        return f"stretch, {note[0].split(' on the ')[0]}" if note else "stretch, " + MISSING
    item = report.spec_item(row["name"])
    if item is None:
        return MISSING
    words = {"pass": "met", "fail": "missed"}.get(item.get("status"), item.get("status", ""))
    if item.get("status") in ("fail", "error") and not report.values.get(row["name"]):
        words = "not measured"
    if item.get("pending"):
        # the pending row's first clause; its best figure is the row's own min and max
        words += f" (pending: {item['pending'].split(':')[0]}; signoff/pending)"
    return words


def characteristic(report, config, row, typical=None):
    """One row of the electrical characteristics.

    The sign-off report gives min, typ and max over its corners; without it, a typical
    run gives typ alone.
    """
    bench, _, figure = row["figure"].partition(".")
    out = {"name": row["name"], "about": row.get("about", ""), "unit": row.get("unit", ""),
           "limit": limit_text(row), "bench": bench, "figure": figure,
           "run": report.label, "note": "", "status": row_status(report, row),
           "stats": None, "source": None}
    values = (report.values or {}).get(row["name"], [])
    if values:
        out["stats"] = stats([(w, v) for w, v, _, _ in values])
        out["source"] = source_of(bench, values[0][3], config, report.cells(bench))
        return out

    # no value in values.csv: the runs that finished, from their logs
    finished = {w: f[figure] for w, f in report.runs(bench).items() if figure in f}
    if finished:
        out["stats"] = stats(sorted(finished.items()))
        out["source"] = source_of(bench, "configured", config, report.cells(bench))
        item = report.spec_item(row["name"])
        out["status"] = out["status"].replace("not measured", "not measured in every run", 1)
        out["note"] = (f"{len(finished)} runs that finished, read from their logs"
                       + (f"; signoff: {item['text']}" if item and item.get("text") else ""))
        return out

    # typical runs alone: typ only
    nominal = [(w, v, n) for w, v, _, n in (typical.values.get(row["name"], []) if typical else [])
               if w == NOMINAL]
    if nominal:
        where, value, netlist = nominal[0]
        out["stats"] = typ_only(value, NOMINAL)
        out["source"] = source_of(bench, netlist, config, typical.cells(bench))
        out["run"] = typical.label
        out["status"] = typical.status(row)
        return out

    # a row with mismatch samples is not judged in a typical run: its figure from the log
    printed = typical.runs(bench).get(NOMINAL, {}).get(figure) if typical else None
    if printed is not None:
        out["stats"] = typ_only(printed, f"{NOMINAL} without mismatch")
        out["source"] = source_of(bench, "configured", config, typical.cells(bench))
        out["run"] = typical.label
        out["status"] = f"not judged at {NOMINAL} without mismatch (typical run, not a sign-off)"
    return out


def corner_figures(report, bench, names):
    """{name: [(where, value)]} of figures that a bench printed outside the rows."""
    out = {name: [] for name in names}
    if not report.present:
        return out
    for where, found in report.runs(bench).items():
        for name in names:
            if name in found:
                out[name].append((where, found[name]))
    return out


def by_corner(values, corners):
    """[(corner, stats)] over each corner's runs (nominal and samples)."""
    rows = []
    for corner in corners:
        mine = [(w, v) for w, v in values if w == corner or w.startswith(corner + " sample ")]
        rows.append((corner, stats(mine)))
    return rows


# ---- text ----

def cell(value):
    return str(value).replace("|", "/").replace("\n", " ")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(x) for x in row) + " |" for row in rows]
    return "\n".join(lines)


def release_lead_us():
    """From the supply reaching 95 % to the benches' first clock edge (calrun's release)."""
    t95 = 0.95 * calrun.T_RAMP
    return (math.ceil(round(t95 / calrun.T_CLK, 9)) * calrun.T_CLK - t95) * 1e6


def rst_margin_us(cal_time_us, limit_us):
    """How long after the supply reaches 95 % rst_n may rise and cal_time still be met.

    done comes a fixed count of clocks after the first clock edge that sees rst_n high; the
    benches release rst_n at 95 % supply, lead before that edge, so the count takes
    cal_time - lead. A release t later and just after an edge waits a whole clock:
    cal_time = t + T_CLK + cal_time - lead. Rounded down to 10 ns.
    """
    margin = limit_us - calrun.T_CLK * 1e6 - (cal_time_us - release_lead_us())
    return math.floor(round(margin * 100, 6)) / 100


def rst_text(cal, limit_us):
    """The rst_n margin, and the Calibration section's account of it."""
    if not cal or not cal["stats"] or cal["stats"]["max"] is None or limit_us is None:
        # a typical run alone gives no longest cal_time over the corners
        return f"a margin {MISSING}", f"The margin for rst_n's release: {MISSING}."
    longest = cal["stats"]["max"]
    margin = rst_margin_us(longest, limit_us)
    lead_ns = release_lead_us() * 1e3
    wait_ns = calrun.T_CLK * 1e9 - lead_ns
    return f"{margin:.2f} us", (
        f"The benches release rst_n as the supply reaches 95 %, {lead_ns:.0f} ns before a clock "
        "edge, and done comes a fixed count of clocks after the first edge that sees rst_n "
        "high, so a later release adds its delay to cal_time. The cal_time limit of "
        f"{limit_us:g} us less the longest cal_time above ({fmt(longest)} us, {cal['run']}) leaves "
        f"{limit_us - longest:.3f} us; a release just after an edge waits {wait_ns:.0f} ns longer "
        f"for its edge than the benches' release, which leaves {margin:.2f} us. rst_n must "
        f"therefore rise, with clk running, within {margin:.2f} us of the supply reaching 95 %.")


def readme_parts(readme):
    """The README's first paragraph and its block diagram."""
    text = pathlib.Path(readme).read_text()
    body = text.split("\n", 1)[1].lstrip("\n")
    paragraph = body.split("\n\n", 1)[0].strip()
    match = re.search(r"```\n(.*?)```", text, re.S)
    if not paragraph or not match:
        raise DatasheetError(f"{readme}: no first paragraph or block diagram")
    return paragraph, match.group(1).rstrip("\n")


def git_commit(root):
    """HEAD of the checkout, marked where files other than the datasheet's own differ from it."""
    proc = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True)
    if proc.returncode != 0:
        return None
    status = subprocess.run(["git", "status", "--porcelain", "--", ".", ":!doc/datasheet.md",
                             ":!doc/datasheet"], cwd=root, capture_output=True, text=True)
    dirty = status.returncode != 0 or status.stdout.strip()
    return proc.stdout.strip() + (" with uncommitted changes" if dirty else "")


def spread(s, unit=""):
    if s is None:
        return MISSING, MISSING, MISSING
    unit = f" {unit}" if unit else ""
    if s["min"] is None:
        typ = MISSING if s["typ"] is None else f"{fmt(s['typ'])}{unit}" + (
            f" ({s['typ_note']})" if s["typ_note"] and s["typ_note"] != NOMINAL else "")
        return MISSING, typ, MISSING
    typ = MISSING if s["typ"] is None else f"{fmt(s['typ'])}{unit}" + (
        f" ({s['typ_note']})" if s["typ_note"] and s["typ_note"] != NOMINAL else "")
    if s["count"] == 1 and s["min_at"] == NOMINAL:
        return f"{NOMINAL} only", typ, f"{NOMINAL} only"
    return (f"{fmt(s['min'])}{unit} ({s['min_at']})", typ, f"{fmt(s['max'])}{unit} ({s['max_at']})")


def in_words(s, unit):
    """min, typ and max in a sentence; a lone value with where it was measured."""
    low, typ, high = spread(s, unit)
    if s is not None and (s["min"] is None or s["count"] == 1):
        return f"{typ} at {NOMINAL} only"
    return f"min {low}, typ {typ}, max {high}"


def characteristics_table(rows):
    out = []
    for r in rows:
        low, typ, high = spread(r["stats"])
        if r["source"] in (RTL, ROUTED) and r["stats"]:
            low = high = "no analog corner"
        what = r["about"] or r["name"]
        out.append([f"{r['name']}: {what}", low, typ, high, r["unit"], r["limit"], r["status"],
                    r["source"] or MISSING, f"{r['run']}, {r['bench']}.{r['figure']}"
                    + (f"; {r['note']}" if r["note"] else "")])
    return table(["parameter", "min", "typ", "max", "unit", "limit", "status", "source", "run"], out)


def rel(path, root=ROOT):
    path = pathlib.Path(path)
    return path.relative_to(root) if path.is_relative_to(root) else path


def run_line(label, title, report, commit, root=ROOT):
    s = report.summary()
    if s is None:
        return f"- {label}, {title}: {MISSING} ({rel(report.folder, root)}/report.json is missing)."
    skipped = f", not run: {', '.join(s['not_run'])}" if s["not_run"] else ""
    return (f"- {label}, {title}: `{rel(report.folder, root)}/report.json`, "
            f"verdict SIGNOFF {s['verdict']} {s['name']}, signoff {s['version']}, "
            f"{s['seconds']:.0f} s of checks{skipped}; report written {s['written']}; "
            f"checkout at commit {commit or MISSING}.")


PLOTS = [("gain_s11", "Gain and S11 against frequency"),
         ("nf", "Noise figure against frequency"),
         ("im3_pout", "IM3 and output power against input power"),
         ("iip3_code", "IIP3 against code")]


def plot_section(root, title, entry):
    """A plot of doc/datasheet/plots.json, with its caption and the run that made it."""
    if entry is None or not (pathlib.Path(root) / "doc/datasheet" / entry["png"]).is_file():
        return f"### {title}\n\n{MISSING}.\n"
    run = entry.get("run", {})
    if run.get("source") == MODEL:
        made = f"model records, run {run.get('run') or MISSING}"
    else:
        made = f"`{run.get('command', MISSING)}` on commit {run.get('commit', MISSING)}"
    return (f"### {title}\n\n![{title}](datasheet/{entry['png']})\n\n"
            f"{entry['caption']} Made by benches/curves.py from {made}.\n")


def curves_line(plots):
    runs = sorted({f"`{p['run']['command']}` on commit {p['run'].get('commit', MISSING)}"
                   for p in plots.values() if p.get("run", {}).get("command")})
    if not runs:
        return f"- curves (benches/curves.py, doc/datasheet/plots.json): {MISSING}."
    return f"- curves (benches/curves.py, doc/datasheet/plots.json): {'; '.join(runs)}."


def render(inputs):
    """The datasheet's text from the inputs that build() gathers."""
    main, core, limits, config = inputs["main"], inputs["core"], inputs["limits"], inputs["config"]
    records, commit = inputs["records"], inputs["commit"]
    corners = [c["name"] for c in limits.get("corner", [])]
    typical = inputs["typical"]
    measured = main if main.present else typical
    spec_rows = [characteristic(main, config, r, typical) for r in limits.get("spec", [])]
    for r in spec_rows:
        if r["name"] == "stability":
            r["about"] = f"{r['about']}. {STABILITY}"
    cal = next((r for r in spec_rows if r["name"] == "cal_time"), None)
    cal_limit = next((r["max"] for r in limits.get("spec", []) if r["name"] == "cal_time"), None)
    margin, margin_account = rst_text(cal, cal_limit)
    pins = [(pin, way, what.replace("{rst_margin}", margin)) for pin, way, what in PINS]
    out = ["# BAGLIN datasheet\n",
           f"Generated by {GENERATOR} (`make datasheet`) from the runs listed under Runs; "
           f"regenerate it rather than editing it.\n",
           inputs["intro"] + "\n",
           "## Block diagram\n", "```\n" + inputs["diagram"] + "\n```\n",
           "## Pins\n", table(["pin", "direction", "function"], pins) + "\n"]

    # operating conditions
    rows = [[c["name"], c.get("process", ""), f"{c.get('vdd', 0):g}", f"{c.get('temp', 0):g}",
             c.get("res", "typ"), c.get("cap", "typ")] for c in limits.get("corner", [])]
    out += ["## Operating conditions\n",
            "The sign-off run measures each row at these corners (signoff/baglin.limits.toml) "
            "unless the row names fewer. The source is 100 ohm differential; the load is "
            f"{LOAD}. iref is 20 uA into the pin and the clock is 20 MHz.\n",
            table(["corner", "process", "vdd (V)", "temperature (C)", "resistors", "capacitors"],
                  rows) + "\n"]

    # electrical characteristics
    own_rows = [characteristic(main, config, r, typical) for r in config.get("spec", [])]
    core_rows = [characteristic(core, inputs["core_config"], r)
                 for r in inputs["core_config"].get("spec", [])]
    out += ["## Electrical characteristics\n",
            "Min and max are the least and greatest value over the corners (and mismatch samples "
            "where a row has them), each with where it was met; typ is the tt value. Source "
            f"\"{EXTRACTED}\" means lna_core from its extracted layout (capacitance only) with "
            f"every other block from its schematic; \"{SCHEMATIC}\" means schematics alone; "
            f"\"{RTL}\" the controller's SystemVerilog in Icarus. Run names refer to Runs below.\n",
            "### Specification rows\n", characteristics_table(spec_rows) + "\n",
            "### Block rows\n", characteristics_table(own_rows + core_rows) + "\n"]

    # IIP3 from each source
    iip3 = next((r for r in spec_rows if r["name"] == "iip3"), None)
    off = corner_figures(measured, "iip3", ["iip3_off_dbm"])["iip3_off_dbm"]
    lines = []
    if iip3 and iip3["stats"]:
        lines.append(f"- Two-tone at the calibrated code, {iip3['source']}: "
                     f"{in_words(iip3['stats'], 'dBm')} ({iip3['run']}, iip3.iip3_dbm).")
    else:
        lines.append(f"- Two-tone at the calibrated code, {EXTRACTED}: {MISSING}.")
    if off:
        source = source_of("iip3", "configured", config, measured.cells("iip3"))
        lines.append(f"- Two-tone with the canceller biased off, {source or MISSING}: "
                     f"{in_words(stats(off), 'dBm')} ({measured.label}, iip3.iip3_off_dbm).")
    else:
        lines.append(f"- Two-tone with the canceller biased off, {EXTRACTED}: {MISSING}.")
    sweep = inputs["plots"].get("im3_pout")
    if sweep and sweep["run"].get("source") != MODEL and "iip3_dbm" in sweep.get("figures", {}):
        lines.append(f"- Two-tone sweep at code {sweep['run'].get('code')} ({NOMINAL}), "
                     f"{EXTRACTED}: {fmt(sweep['figures']['iip3_dbm'])} dBm (curves run, "
                     f"commit {sweep['run'].get('commit', MISSING)}).")
    pair = measured.runs("model").get(NOMINAL, {})
    if "model_iip3_dbm" in pair and "transistor_iip3_dbm" in pair:
        lines.append(f"- Model bench at {NOMINAL}, calibrated code {fmt(pair.get('cal_code'))}: "
                     f"model {fmt(pair['model_iip3_dbm'])} dBm against "
                     f"{fmt(pair['transistor_iip3_dbm'])} dBm on the transistors "
                     f"({source_of('model', 'configured', config, measured.cells('model'))}; "
                     f"{measured.label}, model.model_iip3_dbm).")
    else:
        lines.append(f"- Model bench at {NOMINAL}: {MISSING}.")
    if records and (records.get("im3_vs_pin") or {}).get("iip3_dbm") is not None:
        lines.append(f"- Model sweep at {NOMINAL}, code "
                     f"{records['im3_vs_pin'].get('code', MISSING)} (the model's g3 zero): "
                     f"{fmt(records['im3_vs_pin']['iip3_dbm'])} dBm (model records, "
                     f"{records.get('run', '')}).")
    else:
        lines.append(f"- Model: {MISSING}.")
    out += ["## IIP3 by source\n", "\n".join(lines) + "\n"]

    # calibration
    cal_rows = by_corner([(w, v) for w, v, _, _ in (measured.values or {}).get("cal_time", [])],
                         corners)
    out += ["## Calibration\n",
            "After rst_n rises, the controller counts 12 clocks with the sense in pre, then "
            "decides one bit a decision, from code[4] down, in 8 clocks of the 20 MHz clock. "
            "Each decision integrates the replicas' half-step second difference over six slot "
            "clocks with whole-clock weights, so the linear residual cancels and 9 g3 d^3 T "
            "reaches the comparator. The search keeps a bit while the comparator says g3 is "
            "negative; after bit 0 the replicas, step generator and comparator power down and "
            "done rises.\n",
            table(["phase", "clocks", "what"], SEQUENCE) + "\n",
            "Calibration time from the supply reaching 95 % to the code held "
            f"(row cal_time, whole.cal_time_us, {cal['source'] if cal and cal['source'] else MISSING}, "
            f"{measured.label}):\n",
            table(["corner", "cal_time (us)"],
                  [[c, MISSING if s is None else fmt(s["min"])] for c, s in cal_rows]) + "\n",
            margin_account + "\n"]

    # residual g3 and comparator offset
    figs = corner_figures(measured, "calcode", ["g3_before", "g3_after", "comp_offset_mv", "cal_code"])
    source = source_of("calcode", "configured", config, measured.cells("calcode"))
    g3_rows = []
    for corner in corners:
        before = by_corner(figs["g3_before"], [corner])[0][1]
        after = by_corner(figs["g3_after"], [corner])[0][1]
        offset = by_corner(figs["comp_offset_mv"], [corner])[0][1]
        runs = len([w for w, _ in figs["g3_after"] if w == corner or w.startswith(corner + " ")])
        g3_rows.append([corner, runs or MISSING, range_text(before, runs), range_text(after, runs),
                        range_text(offset, runs)])
    out += ["## Residual g3 and comparator offset\n",
            "The core's quasi-static g3 at the untrimmed code 16 (before) and at the calibrated "
            "code (after), in mA/V^3, measured in each calibration run on the same instances "
            "and mismatch draw (calcode). Code 16 is measured only when it lies within two codes "
            "of the calibrated one. The comparator offset is untrimmed, measured by bisection on "
            f"the same instances. Source: {source or MISSING}; {measured.label}.\n",
            table(["corner", "runs", "g3 before (least to greatest)", "g3 after",
                   "comparator offset, untrimmed (mV)"], g3_rows) + "\n"]

    # plots
    plots = inputs["plots"]
    out.append("## Curves\n")
    for name, title in PLOTS:
        out.append(plot_section(inputs["root"], title, plots.get(name)))

    # layout
    area = core.data["figures"].get("lna_core.area_um2") if core.present else None
    wiring = core.data["figures"].get("lna_core.wiring_fF") if core.present else None
    checks = ", ".join(f"{name} {core.data['checks'][name]['status']}" for name in ("drc", "lvs", "pex")
                       if name in core.data["checks"]) if core.present else MISSING
    out += ["## Layout\n",
            "![lna_core layout](lna_core_layout.png)\n",
            f"lna_core, drawn by layout/lna_core.py: area "
            f"{MISSING if area is None else f'{area:.0f} um^2'}, extracted wiring "
            f"{MISSING if wiring is None else f'{wiring:.0f} fF'}; {checks} ({core.label}).\n"]

    # runs
    out += ["## Runs\n",
            run_line(main.label, "sign-off of the IP (signoff/baglin.toml)", main, commit, inputs["root"]),
            run_line(core.label, "sign-off of the drawn core (signoff/core.toml)", core, commit, inputs["root"]),
            typical_line(typical),
            "- model records (build/records/records.json): "
            + (f"run {records.get('run', '')}, source {records.get('source', '')}."
               if records else f"{MISSING}."),
            curves_line(inputs["plots"]),
            ""]
    return "\n".join(out)


def typical_line(typical):
    if not typical.present:
        return f"- T, typical runs (make main, build/main): {MISSING}."
    return (f"- T, typical runs of single benches (make main: `signoff sim` at {NOMINAL}, "
            f"build/main): {', '.join(typical.benches)}. They give typ alone and are no sign-off.")


def range_text(s, runs=None):
    """least to greatest, and how many runs gave it where fewer than all did."""
    if s is None:
        return MISSING
    text = fmt(s["min"]) if s["count"] == 1 else f"{fmt(s['min'])} to {fmt(s['max'])}"
    if runs and s["count"] < runs:
        text += f" ({s['count']} of {runs} runs)"
    return text


def build(root=ROOT, main="build/signoff/baglin", core="build/signoff/core",
          records="build/records/records.json", plots="doc/datasheet/plots.json",
          typical="build/main"):
    root = pathlib.Path(root)
    limits = tomllib.loads((root / "signoff/baglin.limits.toml").read_text())
    config = tomllib.loads((root / "signoff/baglin.toml").read_text())
    core_config = tomllib.loads((root / "signoff/core.toml").read_text())
    intro, diagram = readme_parts(root / "README.md")
    index = read_json(root / plots) or {"plots": {}}
    if not isinstance(index.get("plots"), dict):
        raise DatasheetError(f"{root / plots}: no 'plots' table")
    return {"main": Report(root / main, "S1"), "core": Report(root / core, "S2"),
            "typical": Typical(root / typical, "T"),
            "limits": limits, "config": config, "core_config": core_config,
            "records": read_json(root / records), "plots": index["plots"], "root": root,
            "intro": intro, "diagram": diagram, "commit": git_commit(root)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the BAGLIN datasheet.")
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--main", default="build/signoff/baglin")
    parser.add_argument("--core", default="build/signoff/core")
    parser.add_argument("--records", default="build/records/records.json")
    parser.add_argument("--plots", default="doc/datasheet/plots.json")
    parser.add_argument("--typical", default="build/main")
    parser.add_argument("--out", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    inputs = build(args.root, args.main, args.core, args.records, args.plots, args.typical)
    for report in (inputs["main"], inputs["core"]):
        print(f"datasheet: {report.folder}/report.json "
              + ("read" if report.present else f"missing: {MISSING}"))
    out = pathlib.Path(args.root) / args.out
    out.write_text(render(inputs))
    print(f"datasheet: wrote {out}")


if __name__ == "__main__":
    main()
