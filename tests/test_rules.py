# Tests of layout/rules.py on small layouts of known answer
import importlib.util
import pathlib

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("rules", ROOT / "layout" / "rules.py")
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

LMAP = rules.layer_map()


def gds(tmp_path, shapes, name="t.gds"):
    """Write boxes (layer name, x1, y1, x2, y2 in um) into one top cell."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("top")
    for lname, *box in shapes:
        top.shapes(ly.layer(*LMAP[lname])).insert(db.DBox(*box))
    path = tmp_path / name
    ly.write(str(path))
    return str(path)


def tie(x, y):
    return [("Activ.drawing", x, y, x + 1, y + 1), ("pSD.drawing", x - 0.1, y - 0.1, x + 1.1, y + 1.1)]


def test_layer_map_names_kit_layers():
    assert LMAP["Activ.drawing"] == (1, 0)
    assert LMAP["Metal1.drawing"] == (8, 0)
    assert LMAP["Metal2.drawing"] == (10, 0)
    assert LMAP["TopMetal2.drawing"] == (134, 0)


def test_lu_clean_and_distance(tmp_path):
    # N+ from x = 0 to 15, tie at x = 16..17: worst point 16 um away
    path = gds(tmp_path, [("Activ.drawing", 0, 0, 15, 1)] + tie(16, 0))
    assert rules.main([path]) == 0
    ly, top = rules.load(path)
    area, worst, n = rules.check_lu(ly, top, LMAP)
    assert area == 0 and n == 0
    assert worst == pytest.approx(16.0, abs=0.1)


def test_lu_violation_caught(tmp_path):
    # N+ 30 um long, tie 1 um past its right end: the left 11 um lie beyond 20 um
    path = gds(tmp_path, [("Activ.drawing", 0, 0, 30, 1)] + tie(31, 0))
    ly, top = rules.load(path)
    area, worst, n = rules.check_lu(ly, top, LMAP)
    assert area == pytest.approx(11.0, abs=0.2)
    assert worst == pytest.approx(31.0, abs=0.1)
    assert rules.main([path]) == 1


def test_lu_nwell_is_not_nplus(tmp_path):
    # the same long active inside an n-well is no N+ in the substrate
    path = gds(tmp_path, [("Activ.drawing", 0, 0, 30, 1), ("NWell.drawing", -1, -1, 31, 2)] + tie(40, 0))
    assert rules.main([path]) == 0


@pytest.mark.parametrize("layer,w,space,fails", [
    ("Metal1", 0.4, 0.20, True),     # wide (> 0.3), 0.20 < 0.22
    ("Metal1", 0.4, 0.22, False),
    ("Metal1", 0.3, 0.20, False),    # 0.3 is not wider than 0.3 (M1.b 0.18 holds)
    ("Metal2", 0.5, 0.23, True),     # wide (> 0.39), 0.23 < 0.24
    ("Metal2", 0.39, 0.23, False),
    ("Metal4", 0.5, 0.24, False),
])
def test_wide_line_first_threshold(tmp_path, layer, w, space, fails):
    # a wide line and a narrow one beside it over a 5 um run
    path = gds(tmp_path, [(f"{layer}.drawing", 0, 0, 5, w),
                          (f"{layer}.drawing", 0, w + space, 5, w + space + 0.2)])
    ly, top = rules.load(path)
    rule = [r for r in rules.WIDE if r[0] == layer and r[3] < 1][0]
    n, _ = rules.check_wide(ly, top, LMAP, *rule[0:1], *rule[2:])
    assert (n > 0) == fails


def test_wide_line_short_run_passes(tmp_path):
    # 0.20 um beside a wide Metal1 line, but over a run of only 1 um
    path = gds(tmp_path, [("Metal1.drawing", 0, 0, 5, 0.4), ("Metal1.drawing", 2, 0.6, 3, 0.8)])
    ly, top = rules.load(path)
    n, _ = rules.check_wide(ly, top, LMAP, "Metal1", 0.22, 0.3, 1.0)
    assert n == 0


@pytest.mark.parametrize("w,run,fails", [
    (10.5, 12, True),    # width and run past 10 um: 0.5 < 0.6
    (9.5, 12, False),    # width under 10 um: 0.24 holds
    (10.5, 9, False),    # run under 10 um
])
def test_wide_line_second_threshold(tmp_path, w, run, fails):
    path = gds(tmp_path, [("Metal3.drawing", 0, 0, run, w),
                          ("Metal3.drawing", 0, w + 0.5, run, w + 1.0)])
    assert (rules.main([path]) == 1) == fails


def test_topmetal2(tmp_path):
    path = gds(tmp_path, [("TopMetal2.drawing", 0, 0, 60, 6), ("TopMetal2.drawing", 0, 10, 60, 12)])
    assert rules.main([path]) == 1
    path = gds(tmp_path, [("TopMetal2.drawing", 0, 0, 60, 6), ("TopMetal2.drawing", 0, 11, 60, 13)], "b.gds")
    assert rules.main([path]) == 0


def test_missing_file_fails(tmp_path):
    assert rules.main([str(tmp_path / "none.gds")]) == 2


def test_garbled_file_fails(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a layout at all")
    assert rules.main([str(bad)]) == 2
