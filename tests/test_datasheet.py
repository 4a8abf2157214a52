"""Tests of the datasheet generator on a made-up sign-off report (tests/cases/datasheet)."""
import pathlib

import pytest

from baglin import datasheet
from baglin.datasheet import (EXTRACTED, MISSING, MODEL, RTL, SCHEMATIC, DatasheetError, Report,
                              Typical, characteristic, source_of, stats)

CASES = pathlib.Path(__file__).resolve().parent / "cases/datasheet"
CONFIG = {
    "cell": [{"name": "lna_core", "layout": "build/gds/lna_core.gds"}],
    "bench": [{"name": "sparam", "deck": "benches/sparam.sp"},
              {"name": "iip3", "command": "python3 benches/iip3.py", "cell": ["coil", "lna_core"]},
              {"name": "sensecmd", "command": "python3 x.py", "cell": ["strongarm"]},
              {"name": "logic", "command": "bash benches/logic.sh"}],
}
ROWS = {
    "gain": {"name": "gain", "figure": "sparam.gain_db", "min": 11, "unit": "dB"},
    "nf": {"name": "nf", "figure": "noise.nf_db", "max": 4.5, "unit": "dB"},
    "iip3": {"name": "iip3", "figure": "iip3.iip3_dbm", "min": -6, "unit": "dBm"},
    "code_error": {"name": "code_error", "figure": "calcode.code_error_lsb", "max": 1,
                   "samples": 10},
    "model_iip3": {"name": "model_iip3", "figure": "model.iip3_error_db", "max": 1.5},
    "iip3_gain": {"name": "iip3_gain", "figure": "iip3.improvement_db", "min": 6,
                  "stretch": True},
    "logic_bench": {"name": "logic_bench", "figure": "logic.failures", "max": 0},
}


@pytest.fixture
def report():
    return Report(CASES / "baglin", "S1")


def test_stats_picks_least_greatest_and_tt_in_either_order():
    values = [("ss_hot", 12.14), ("tt", 13.67), ("ff_cold", 14.2), ("ss_cold", 12.9)]
    for order in (values, values[::-1]):
        s = stats(order)
        assert (s["min"], s["min_at"]) == (12.14, "ss_hot")
        assert (s["max"], s["max_at"]) == (14.2, "ff_cold")
        assert s["typ"] == 13.67 and s["count"] == 4


def test_stats_of_samples_takes_the_tt_median():
    s = stats([("tt sample 1", 4.5), ("tt sample 2", 6.25), ("tt sample 3", 5.0),
               ("ss_hot sample 1", 19.95)])
    assert s["typ"] == 5.0 and "median of 3" in s["typ_note"]
    assert (s["max"], s["max_at"]) == (19.95, "ss_hot sample 1")


def test_stats_without_tt_has_no_typ():
    s = stats([("ss_hot", 1.0), ("ff_cold", 2.0)])
    assert s["typ"] is None
    assert datasheet.spread(s)[1] == MISSING


def test_a_row_at_tt_alone_has_no_spread():
    assert datasheet.spread(stats([("tt", 8.19)]), "mA") == ("tt only", "8.19 mA", "tt only")


def test_stats_of_nothing_is_none():
    assert stats([]) is None
    assert datasheet.spread(None) == (MISSING, MISSING, MISSING)


def test_source_from_the_cells_that_a_run_simulated():
    extracted = "* The cells of bench sparam\n* lna_core, extracted by Magic\n* bias_gen\n"
    assert source_of("sparam", "schematic", CONFIG, extracted) == EXTRACTED
    assert source_of("sensestab", "schematic", CONFIG, "* The cells of bench x\n* bias_gen\n") \
        == SCHEMATIC
    assert source_of("logic", "configured", CONFIG, "* The cells of bench logic\n") == RTL


def test_source_naming_from_the_configuration():
    assert source_of("sparam", "layout", CONFIG) == EXTRACTED
    assert source_of("sensestab", "schematic", CONFIG) == SCHEMATIC
    assert source_of("iip3", "configured", CONFIG) == EXTRACTED
    assert source_of("sensecmd", "configured", CONFIG) == SCHEMATIC
    assert source_of("logic", "configured", CONFIG) == RTL
    assert source_of("model", "configured", CONFIG) == MODEL
    assert source_of("flow", "configured", CONFIG) == datasheet.ROUTED
    with_model = {**CONFIG, "bench": CONFIG["bench"] + [
        {"name": "model", "command": "python3 benches/model.py", "cell": ["lna_core"]}]}
    assert source_of("model", "configured", with_model) == f"{MODEL} against the {EXTRACTED}"
    assert source_of("unknown", "configured", CONFIG) is None


def test_row_from_the_report(report):
    row = characteristic(report, CONFIG, ROWS["gain"])
    assert row["stats"]["min"] == 12.14 and row["stats"]["min_at"] == "ss_hot"
    assert row["stats"]["typ"] == 13.67
    assert row["stats"]["max"] == 14.2 and row["stats"]["max_at"] == "ff_cold"
    assert row["source"] == EXTRACTED and row["status"] == "met" and row["run"] == "S1"
    sense = characteristic(report, CONFIG, {"name": "sense_dm_stability",
                                            "figure": "sensestab.pm_dm_deg", "min": 60})
    assert sense["source"] == SCHEMATIC and sense["stats"]["min_at"] == "ff_cold"


def test_command_row_is_extracted_and_logic_is_rtl(report):
    assert characteristic(report, CONFIG, ROWS["iip3"])["source"] == EXTRACTED
    logic = characteristic(report, CONFIG, ROWS["logic_bench"])
    assert logic["source"] == RTL and logic["stats"]["typ"] == 0
    line = datasheet.characteristics_table([logic]).splitlines()[-1]
    assert line.count("no analog corner") == 2


def test_row_without_values_reads_the_runs_that_finished(report):
    row = characteristic(report, CONFIG, ROWS["code_error"])
    assert row["stats"]["count"] == 3
    assert row["stats"]["max"] == 19.95 and row["stats"]["max_at"] == "ss_hot sample 1"
    assert row["stats"]["typ"] == pytest.approx((4.5 + 6.25) / 2)
    assert "3 runs that finished" in row["note"] and "timed out" in row["note"]
    assert row["status"] == ("not measured in every run (pending: out of reach after three "
                             "attempts; signoff/pending)")


def test_not_in_this_run(report):
    for name in ("nf", "model_iip3"):
        row = characteristic(report, CONFIG, ROWS[name])
        assert row["stats"] is None and row["source"] is None
    assert characteristic(report, CONFIG, ROWS["nf"])["status"] == MISSING
    assert characteristic(report, CONFIG, ROWS["model_iip3"])["status"].startswith("not measured")
    gone = Report(CASES / "no_such_run", "S1")
    assert not gone.present
    row = characteristic(gone, CONFIG, ROWS["gain"])
    assert row["stats"] is None and row["status"] == MISSING


def test_stretch_status_from_the_notes(report):
    row = characteristic(report, CONFIG, ROWS["iip3_gain"])
    assert row["status"] == "stretch, missed"
    assert row["stats"]["min"] == -0.56 and row["stats"]["typ"] == 0.05


def test_typical_run_gives_typ_alone():
    typical = Typical(CASES / "main", "T")
    gone = Report(CASES / "no_such_run", "S1")
    row = characteristic(gone, CONFIG, {**ROWS["gain"], "about": "power gain at 2.44 GHz, "
                                        "100 ohm differential source and load; extracted core "
                                        "with the external coils"}, typical)
    assert row["stats"]["typ"] == 13.5 and row["stats"]["min"] is None
    assert row["run"] == "T" and row["source"] == EXTRACTED
    assert row["status"].startswith("met at tt")
    assert datasheet.spread(row["stats"], "dB") == (MISSING, "13.5 dB", MISSING)


def test_typical_run_of_a_sampled_row_reads_its_log():
    typical = Typical(CASES / "main", "T")
    row = characteristic(Report(CASES / "no_such_run", "S1"), CONFIG, ROWS["code_error"], typical)
    assert row["stats"]["typ"] == 4.8653 and row["source"] == EXTRACTED
    assert row["status"].startswith("not judged")
    assert datasheet.spread(row["stats"]) == (MISSING, "4.865 (tt without mismatch)", MISSING)


def test_garbled_inputs_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "report.json").write_text("{not json")
    with pytest.raises(DatasheetError):
        Report(tmp_path, "S1")
    (tmp_path / "report.json").write_text('{"verdict": "PASS", "checks": {}, "figures": {}}')
    (tmp_path / "spec/values.csv").write_text("row,where,value,unit,netlist\ngain,tt,abc,dB,layout\n")
    with pytest.raises(DatasheetError):
        Report(tmp_path, "S1")
    (tmp_path / "spec/values.csv").write_text("row,value\ngain,1\n")
    with pytest.raises(DatasheetError):
        Report(tmp_path, "S1")


def test_whole_datasheet_copies_figures_and_marks_the_rest():
    inputs = datasheet.build(main=CASES / "baglin", core=CASES / "no_such_run",
                             records=CASES / "no_records.json", plots=CASES / "no_plots.json",
                             typical=CASES / "no_main")
    text = datasheet.render(inputs)
    gain = next(line for line in text.splitlines() if line.startswith("| gain:"))
    assert "12.14 (ss_hot)" in gain and "| 13.67 |" in gain and "14.2 (ff_cold)" in gain
    assert EXTRACTED in gain and "| met |" in gain
    nf = next(line for line in text.splitlines() if line.startswith("| nf:"))
    assert nf.count(MISSING) >= 4
    assert "min -3.1 dBm (ss_cold), typ -1.75 dBm" in text     # canceller off, from the logs
    assert "- Model: not in this run." in text
    assert "0.3 to 0.78" not in text                              # offsets are per corner
    tt = next(line for line in text.splitlines() if line.startswith("| tt | 2 |"))
    assert "-0.53 to 0.3" in tt and "1.25 (1 of 2 runs)" in tt
    assert "S2, sign-off of the drawn core (signoff/core.toml): not in this run" in text
    assert "within a margin not in this run of the supply" in text    # no cal_time in the case


def test_rst_margin_is_the_limit_less_the_longest_cal_time_and_a_clock_phase():
    # the benches' supply reaches 95 % at 475 ns and the clock's next edge is at 500 ns:
    # 3.2 - 0.05 - (2.676 - 0.025) = 0.499 us, rounded down to 0.49
    assert datasheet.rst_margin_us(2.676, 3.2) == 0.49
    assert datasheet.rst_margin_us(2.65, 3.2) == 0.52
    cal = {"stats": stats([("tt", 2.6), ("ss_cold", 2.676)]), "run": "S1"}
    margin, account = datasheet.rst_text(cal, 3.2)
    assert margin == "0.49 us" and "(2.676 us, S1)" in account and "25 ns" in account


def test_rst_margin_needs_every_corner():
    assert datasheet.rst_text(None, 3.2)[0] == f"a margin {MISSING}"
    tt_alone = {"stats": datasheet.typ_only(2.676, "tt"), "run": "T"}
    assert MISSING in datasheet.rst_text(tt_alone, 3.2)[1]
