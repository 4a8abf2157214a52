"""The sense noise's header: mismatch sections become the nominal ones, nothing else moves."""
import pytest

from baglin import sensenoise

SAMPLE = """* tt sample 3
.lib /kit/models/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/models/cornerRES.lib res_typ_mismatch
.include /kit/models/sg13g2_bondpad.lib
.option seed=3
.temp 27
"""


def test_mismatch_sections_become_nominal():
    text = sensenoise.nominal_header(SAMPLE)
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt\n" in text
    assert ".lib /kit/models/cornerRES.lib res_typ\n" in text
    assert "mismatch" not in text
    assert "seed" not in text and "sample" not in text
    assert text.replace("mos_tt\n", "mos_tt_mismatch\n").replace(
        "res_typ\n", "res_typ_mismatch\n") == SAMPLE.replace(
        "* tt sample 3\n", "").replace(".option seed=3\n", "")


def test_samples_share_one_header():
    other = SAMPLE.replace("sample 3", "sample 7").replace("seed=3", "seed=7")
    assert sensenoise.nominal_header(other) == sensenoise.nominal_header(SAMPLE)
    nominal = SAMPLE.replace("_mismatch", "").replace("* tt sample 3\n", "* tt\n")
    assert sensenoise.nominal_header(nominal) == sensenoise.nominal_header(SAMPLE)


def test_other_mismatch_text_fails():
    with pytest.raises(RuntimeError):
        sensenoise.nominal_header(SAMPLE + ".param mismatch_on=1\n")
