# ------------------------------------------------------------------------------
# test_results.py   the results generator on a small run
# ------------------------------------------------------------------------------
import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUN = CASES / "results_run" / "spec" / "values.csv"


def _results():
    spec = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _docs(tmp_path):
    readme, sheet = tmp_path / "README.md", tmp_path / "datasheet.md"
    shutil.copy(ROOT / "README.md", readme)
    shutil.copy(ROOT / "doc" / "datasheet.md", sheet)
    return readme, sheet


def test_tables_from_a_run(tmp_path):
    r = _results()
    readme, sheet = _docs(tmp_path)
    r.main(str(RUN), "signoff sim (test run, commit 0000000)", readme=readme, datasheet=sheet)
    text = readme.read_text()
    assert "commit 0000000" in text
    assert "| bandwidth | `model.bw_mhz` | 1.5 to 4 MHz | 3.288 | 3.685 | none |" in text
    s = sheet.read_text()
    assert "| closed-loop bandwidth, lowest and highest lock point, MHz | 2.03, 3.29 | 2.16, 3.69 | none |" in s
    assert "model agreement: loop-gain error, %, and the fitted gain | 6.2, 1.06 | none | none |" in s
    # the gains' row: a figure missing among several reads 'none' in its place
    assert "| 10.61, none, none |" in s
    # run twice: the same text (the markers stay)
    r.main(str(RUN), "signoff sim (test run, commit 0000000)", readme=readme, datasheet=sheet)
    assert sheet.read_text() == s and readme.read_text() == text


@pytest.mark.parametrize("bad", ["results_values_garbled.csv", "results_values_no_columns.csv",
                                 "no_such_values.csv"])
def test_bad_values_fail(tmp_path, bad):
    r = _results()
    readme, sheet = _docs(tmp_path)
    with pytest.raises(SystemExit):
        r.main(str(CASES / bad), "x", readme=readme, datasheet=sheet)


def test_document_without_markers_fails(tmp_path):
    r = _results()
    readme, sheet = _docs(tmp_path)
    sheet.write_text("# a datasheet without its markers\n")
    with pytest.raises(SystemExit):
        r.main(str(RUN), "x", readme=readme, datasheet=sheet)


def test_sample_rows_read_their_worst_both_ways():
    r = _results()
    vals = {("q", "tt sample 1"): ("2.5", "schematic"), ("q", "tt sample 2"): ("5.3", "schematic"),
            ("q", "tt sample 3"): ("1.0", "schematic"), ("q", "slow"): ("9.9", "schematic")}
    assert r.sample_worst(vals, "q", "tt", {"max": 4}) == ("5.3", "schematic", 3)
    assert r.sample_worst(vals, "q", "tt", {"min": 2}) == ("1.0", "schematic", 3)
    rev = dict(reversed(list(vals.items())))
    assert r.sample_worst(rev, "q", "tt", {"max": 4}) == ("5.3", "schematic", 3)
    assert r.sample_worst(rev, "q", "tt", {"min": 2}) == ("1.0", "schematic", 3)
    assert r.sample_worst(vals, "q", "fast", {"max": 4}) is None       # no sample there
    with pytest.raises(r.ResultsError):
        r.sample_worst(vals, "q", "tt", {"min": 1, "max": 4})            # no worst to take
