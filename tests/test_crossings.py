# ============================================================================
# test_crossings.py  tests of the range-crossing runner
# ============================================================================

from pathlib import Path

import pytest

import crossings

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NAMES = ["ss_cold", "ff_hot_low", "ss_bcs", "ff_wcs"]


def case():
    return (CASES / "crossings_bbpd.txt").read_text()


# ============================================================================
# crossing_corners
# ============================================================================

def test_crossing_corners_of_the_project():
    corners = crossings.crossing_corners((ROOT / crossings.CONFIG).read_text())
    found = {corner["name"]: corner for corner in corners}
    assert list(found) == NAMES
    assert (found["ss_cold"]["process"], found["ss_cold"]["vdd"], found["ss_cold"]["temp"]) == ("ss", 1.14, -40)
    assert (found["ff_hot_low"]["process"], found["ff_hot_low"]["vdd"], found["ff_hot_low"]["temp"]) == ("ff", 1.14, 125)
    assert (found["ss_bcs"]["process"], found["ss_bcs"]["cap"], found["ss_bcs"]["res"]) == ("ss", "bcs", "bcs")
    assert (found["ff_wcs"]["process"], found["ff_wcs"]["cap"], found["ff_wcs"]["res"]) == ("ff", "wcs", "wcs")


def test_crossing_corners_keep_their_order():
    text = ('[[corner]]\nname = "b"\nprocess = "ff"\nvdd = 1.2\ntemp = 0\n'
            '[[corner]]\nname = "a"\nprocess = "ss"\nvdd = 1.1\ntemp = 9\n')
    assert [corner["name"] for corner in crossings.crossing_corners(text)] == ["b", "a"]


@pytest.mark.parametrize("text", [
    'include = "signoff/pistil.toml"\n',
    '[[corner]]\nname = "a"\nprocess = "ss"\nvdd = 1.1\n',
    '[[corner]\nname = "a"\n',
])
def test_crossing_corners_incomplete_fails(text):
    with pytest.raises(ValueError):
        crossings.crossing_corners(text)


# ============================================================================
# parse_output
# ============================================================================

def test_parse_output_figures_failures_and_rows():
    results, rows = crossings.parse_output(case(), "bbpd", NAMES)
    assert results["ss_cold"]["offset_ps"] == "184.86"
    assert results["ff_hot_low"]["offset_ps"] == "97.5"
    assert results["ff_wcs"]["decision_ps"] == "322.9"
    assert list(results["ss_cold"]) == ["offset_ps", "offset_ref_ps", "resolution_ps", "decision_ps", "cpu_s"]
    assert results["ss_bcs"].startswith("ngspice: Error: the detector decides UP")
    assert rows == ["osc_f_low, measured on the schematic: 7.1 GHz at ss_cold"]


def test_parse_output_ranges_and_other_benches():
    text = ("loop ss_cold: offset_ps=1\n"
            "bbpd ss_cold: refck_edge=2.8739e-10..2.8785e-10, offset_ps=184.86\n")
    results, _ = crossings.parse_output(text, "bbpd", ["ss_cold"])
    assert results["ss_cold"] == {"refck_edge": "2.8739e-10..2.8785e-10", "offset_ps": "184.86"}


def test_parse_output_garbled_figure_is_kept_as_text():
    results, _ = crossings.parse_output("bbpd ss_cold: offset_ps=, cpu_s=3\n", "bbpd", ["ss_cold"])
    assert results["ss_cold"] == "offset_ps=, cpu_s=3"


def test_parse_output_missing_corner_fails():
    text = case().replace("bbpd ff_wcs:", "bbpd other:")
    with pytest.raises(ValueError, match="ff_wcs"):
        crossings.parse_output(text, "bbpd", NAMES)


def test_parse_output_empty_fails():
    with pytest.raises(ValueError):
        crossings.parse_output("", "bbpd", NAMES)


def test_parse_output_repeated_corner_fails():
    text = case() + "bbpd ss_cold: offset_ps=1\n"
    with pytest.raises(ValueError, match="twice"):
        crossings.parse_output(text, "bbpd", NAMES)


# ============================================================================
# Report
# ============================================================================

def table_row(section, figure):
    return next(line for line in section.splitlines() if line.startswith(f"| {figure} |"))


@pytest.mark.parametrize("names", [NAMES, list(reversed(NAMES))])
def test_bench_section_puts_values_under_their_corner(names):
    results, rows = crossings.parse_output(case(), "bbpd", NAMES)
    section = crossings.bench_section(2, "bbpd", names, (results, rows, 61.4))
    cells = [cell.strip() for cell in table_row(section, "offset_ps").strip("|").split("|")][1:]
    expected = {"ss_cold": "184.86", "ff_hot_low": "97.5", "ss_bcs": "failed", "ff_wcs": "99.12"}
    assert cells == [expected[name] for name in names]
    assert "At ss_bcs the runs failed: ngspice: Error" in section
    assert "- osc_f_low, measured" in section
    assert "61 CPU seconds" in section


def test_bench_section_without_result():
    section = crossings.bench_section(3, "startup", NAMES, "signoff sim exited 2")
    assert section.startswith("## 3 startup")
    assert "gave no result: signoff sim exited 2" in section


def test_report_lists_corners_and_numbers_sections():
    corners = crossings.crossing_corners((ROOT / crossings.CONFIG).read_text())
    results, rows = crossings.parse_output(case(), "bbpd", NAMES)
    text = crossings.report(corners, {"bbpd": (results, rows, 10.0), "startup": "no output"})
    assert "| ss_bcs | ss | 1.14 | 125 | bcs | 255 |" in text
    assert "| ff_wcs | ff | 1.26 | -40 | wcs | 245 |" in text
    assert text.index("## 1 Corners") < text.index("## 2 bbpd") < text.index("## 3 startup")


# ============================================================================
# Runs
# ============================================================================

class Finished:
    def __init__(self, returncode, stdout):
        self.returncode, self.stdout, self.stderr = returncode, stdout, ""


@pytest.mark.parametrize("code", [2, -9])
def test_run_bench_signoff_error_fails(monkeypatch, tmp_path, code):
    monkeypatch.setattr(crossings.subprocess, "run", lambda *args, **kwargs: Finished(code, ""))
    with pytest.raises(RuntimeError, match=str(code)):
        crossings.run_bench("bbpd", NAMES, tmp_path)


def test_run_bench_open_row_is_a_result(monkeypatch, tmp_path):
    monkeypatch.setattr(crossings.subprocess, "run", lambda *args, **kwargs: Finished(1, case()))
    text, _ = crossings.run_bench("bbpd", NAMES, tmp_path)
    assert text == case()
    assert (tmp_path / "bbpd.log").read_text() == case()


def test_main_writes_report_and_flags_failed_corner(monkeypatch, tmp_path):
    monkeypatch.setattr(crossings, "run_bench", lambda bench, names, out: (case(), 12.0))
    report = tmp_path / "crossings.md"
    assert crossings.main(["--out", str(tmp_path), "--report", str(report), "bbpd"]) == 1
    assert "| offset_ps | 184.86 | 97.5 | failed | 99.12 |" in report.read_text()


def test_main_all_corners_ran(monkeypatch, tmp_path):
    text = case().replace("bbpd ss_bcs: ngspice: Error", "bbpd ss_bcs: offset_ps=184.3, cpu_s=9\nx")
    monkeypatch.setattr(crossings, "run_bench", lambda bench, names, out: (text, 12.0))
    assert crossings.main(["--out", str(tmp_path), "bbpd"]) == 0
    assert "| offset_ps | 184.86 | 97.5 | 184.3 | 99.12 |" in (tmp_path / "crossings.md").read_text()
