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


def reg_case():
    return (CASES / "crossings_reg_ss_cold.txt").read_text()


def broken_case():
    return (CASES / "crossings_broken_ff_wcs.txt").read_text()


def one_corner(text, bench, name):
    """The lines of a four-corner case that one crossing's run would print."""
    return "".join(line + "\n" for line in text.splitlines()
                   if line.startswith(f"{bench} {name}:") or (line.startswith("row ") and f" at {name}" in line))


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
# parse_row
# ============================================================================

def test_parse_row_met_with_unit():
    row = crossings.parse_row("reg_dropout, met on the schematic: 165.109 mV (at least 150) at ss_cold")
    assert row == {"name": "reg_dropout", "status": "met", "value": "165.109", "unit": "mV",
                   "limit": "at least 150", "corner": "ss_cold"}


def test_parse_row_missed_without_unit_and_two_bounds():
    row = crossings.parse_row("osc_tail_zero_share, missed on the schematic: 0.20896 (at most 0.08) at tt")
    assert (row["status"], row["value"], row["unit"], row["limit"]) == ("missed", "0.20896", "", "at most 0.08")
    row = crossings.parse_row("prop_unit, met on the schematic: 0.36512 MHz (at least 0.2, at most 0.5) at ff_wcs")
    assert (row["limit"], row["corner"]) == ("at least 0.2, at most 0.5", "ff_wcs")


def test_parse_row_stretch_keeps_its_mark():
    row = crossings.parse_row("osc_fixed_swing_max, met on the schematic (stretch): 2.3917 V (at most 2.4) at tt")
    assert (row["status"], row["value"]) == ("met (stretch)", "2.3917")


def test_parse_row_without_value():
    line = broken_case().splitlines()[1][4:]
    row = crossings.parse_row(line)
    assert row["name"] == "broken_a" and row["value"] is None and row["limit"] is None
    assert row["status"].startswith("not measured: 1 of 1 runs gave no value")


@pytest.mark.parametrize("line", ["", "reg_dropout met 165 mV", "1x, met: 3 (at most 2) at tt",
                                  "reg_dropout, met on the schematic: 165.109 mV",
                                  "reg_dropout, missed on the schematic: (at least 150) at ss_cold"])
def test_parse_row_garbled_fails(line):
    with pytest.raises(ValueError):
        crossings.parse_row(line)


# ============================================================================
# read_bench
# ============================================================================

def test_read_bench_figures_and_rows():
    results, judged = crossings.read_bench("reg", ["ss_cold"], {"ss_cold": reg_case()})
    assert results["ss_cold"]["dropout_mv"] == "165.11"
    assert [row["name"] for row in judged["ss_cold"]] == ["vref_flat", "reg_dropout", "reg_pm_noload",
                                                        "reg_pm_fullload"]
    assert judged["ss_cold"][1]["value"] == "165.109"


def test_read_bench_row_of_another_corner_fails():
    text = reg_case().replace("(at least 150) at ss_cold", "(at least 150) at ff_wcs")
    with pytest.raises(ValueError, match="reg_dropout at another corner"):
        crossings.read_bench("reg", ["ss_cold"], {"ss_cold": text})


def test_read_bench_failed_run():
    results, judged = crossings.read_bench("broken", ["ff_wcs"], {"ff_wcs": broken_case()})
    assert results["ff_wcs"].startswith("the command of bench broken exited with 1")
    assert judged["ff_wcs"][0]["value"] is None


def test_read_bench_signoff_error_is_kept_as_failure():
    results, judged = crossings.read_bench("reg", ["ss_cold", "ff_wcs"], {"ff_wcs": reg_case()},
                                           {"ss_cold": "signoff sim exited 2, see x.log"})
    assert results["ss_cold"] == "signoff sim exited 2, see x.log"
    assert judged["ss_cold"] == []


@pytest.mark.parametrize("text", ["", "  \n", None])
def test_read_bench_empty_fails(text):
    with pytest.raises(ValueError, match="nothing"):
        crossings.read_bench("reg", ["ss_cold"], {"ss_cold": text})


@pytest.mark.parametrize("text", [reg_case(), "Traceback (most recent call last):\n  boom\n"])
def test_read_bench_log_without_its_line_fails_that_crossing(text):
    results, judged = crossings.read_bench("reg", ["ff_wcs"], {"ff_wcs": text})
    assert results["ff_wcs"].startswith("reg printed nothing at ff_wcs")
    assert judged["ff_wcs"] == []


# ============================================================================
# Report
# ============================================================================

def table_row(section, figure):
    return next(line for line in section.splitlines() if line.startswith(f"| {figure} |"))


def cells_of(line):
    return [cell.strip() for cell in line.strip("|").split("|")]


def bbpd_outcome():
    texts = {name: one_corner(case(), "bbpd", name) for name in NAMES}
    results, judged = crossings.read_bench("bbpd", NAMES, texts)
    return results, judged, 61.4, {}


def judged_rows():
    low = "reg_dropout, met on the schematic: 165.109 mV (at least 150) at ss_cold"
    high = "reg_dropout, missed on the schematic: 148.2 mV (at least 150) at ss_bcs"
    return {"ss_cold": [crossings.parse_row(low)], "ss_bcs": [crossings.parse_row(high)]}


@pytest.mark.parametrize("names", [NAMES, list(reversed(NAMES))])
def test_bench_section_puts_values_under_their_corner(names, tmp_path):
    section = crossings.bench_section(2, "bbpd", names, bbpd_outcome(), tmp_path)
    expected = {"ss_cold": "184.86", "ff_hot_low": "97.5", "ss_bcs": "failed", "ff_wcs": "99.12"}
    assert cells_of(table_row(section, "offset_ps"))[1:] == [expected[name] for name in names]
    assert "At ss_bcs the runs failed: ngspice: Error" in section
    assert "61 CPU seconds" in section
    assert section.startswith("## 2 Detector (bench `bbpd`)")


@pytest.mark.parametrize("names", [NAMES, list(reversed(NAMES))])
def test_row_table_puts_each_judgement_under_its_crossing(names):
    lines = crossings.row_table(names, judged_rows())
    cells = cells_of(next(line for line in lines if line.startswith("| reg_dropout |")))
    expected = {"ss_cold": "165.109 mV, met", "ss_bcs": "148.2 mV, missed", "ff_hot_low": "not judged",
                "ff_wcs": "not judged"}
    assert cells[1] == "at least 150 mV"
    assert cells[2:] == [expected[name] for name in names]


def test_open_cases_lists_misses_failures_and_notes(tmp_path):
    results = {name: {"dropout_mv": "1"} for name in NAMES}
    results["ff_wcs"] = "the command of bench reg exited with 1"
    (tmp_path / "crossings-reg-ss_bcs.md").write_text("note\n")
    cases = crossings.open_cases("reg", NAMES, results, judged_rows(), tmp_path)
    assert cases == [
        "- ss_bcs: reg_dropout missed with 148.2 mV against at least 150 (`notes/crossings-reg-ss_bcs.md`)",
        "- ff_wcs: the runs failed (the command of bench reg exited with 1) (no note yet)"]


def test_open_cases_failed_run_is_named_once(tmp_path):
    results, judged = crossings.read_bench("broken", ["ff_wcs"], {"ff_wcs": broken_case()})
    cases = crossings.open_cases("broken", ["ff_wcs"], results, judged, tmp_path)
    assert len(cases) == 1 and "broken_a" not in cases[0]
    assert cases[0].startswith("- ff_wcs: the runs failed (the command of bench broken exited with 1")


def test_stretch_miss_is_shown_but_not_open(tmp_path):
    text = reg_case().replace("met on the schematic: 165.109 mV", "missed on the schematic: 140.2 mV")
    results, judged = crossings.read_bench("reg", ["ss_cold"], {"ss_cold": text}, stretch={"reg_dropout"})
    section = crossings.bench_section(2, "reg", ["ss_cold"], (results, judged, 3.0, {}), tmp_path)
    assert "| reg_dropout (stretch) | at least 150 mV | 140.2 mV, missed |" in section
    assert crossings.open_cases("reg", ["ss_cold"], results, judged, tmp_path) == []
    assert crossings.crossing_state(results["ss_cold"], judged["ss_cold"]) == "met"
    results, judged = crossings.read_bench("reg", ["ss_cold"], {"ss_cold": text})
    assert crossings.crossing_state(results["ss_cold"], judged["ss_cold"]) == "missed reg_dropout"


def test_bench_section_all_met(tmp_path):
    results, judged = crossings.read_bench("reg", ["ss_cold"], {"ss_cold": reg_case()})
    section = crossings.bench_section(2, "reg", ["ss_cold"], (results, judged, 3.0, {"ss_cold": None}), tmp_path)
    assert "| reg_pm_noload | at least 45 deg | 56.1777 deg, met |" in section
    assert "met every row it carries" in section
    assert "ss_cold were read from the logs of an earlier run" in section
    assert "CPU time of ss_cold was not recorded." in section
    assert "The runs took" not in section
    assert "| Bias and regulator | reg | met | not recorded |" in crossings.summary_section(
        ["ss_cold"], {"reg": (results, judged, 0.0, {"ss_cold": None})})


def test_bench_section_partly_timed(tmp_path):
    results = {name: {"dropout_mv": "1"} for name in NAMES}
    outcome = (results, {}, 30.0, {"ss_cold": None, "ff_wcs": 20.0})
    section = crossings.bench_section(2, "reg", NAMES, outcome, tmp_path)
    assert "The runs took 30 CPU seconds" in section
    assert "The CPU time of ss_cold was not recorded and is not included." in section
    summary = crossings.summary_section(NAMES, {"reg": outcome})
    assert summary.rstrip().endswith("| 30 and untimed runs |")


def test_bench_section_without_result():
    section = crossings.bench_section(3, "startup", NAMES, "signoff sim exited 2")
    assert section.startswith("## 3 Start-up of the whole chain (bench `startup`)")
    assert "gave no result: signoff sim exited 2" in section


def test_report_lists_corners_commit_and_numbers_sections():
    corners = crossings.crossing_corners((ROOT / crossings.CONFIG).read_text())
    text = crossings.report(corners, {"bbpd": bbpd_outcome(), "startup": "no output"}, "abc1234",
                            ["benches/crossings.py"])
    assert text.splitlines()[0] == "# Range crossings"
    assert "Generated by benches/crossings.py (make crossings) on commit abc1234 with uncommitted " \
           "changes to benches/crossings.py" in text.splitlines()[2]
    assert "| ss_bcs | ss | 1.14 | 125 | bcs | 255 |" in text
    assert "| ff_wcs | ff | 1.26 | -40 | wcs | 245 |" in text
    assert text.index("## 1 Corners") < text.index("## 2 Summary") < text.index("## 3 Detector") \
        < text.index("## 4 Start-up")
    assert "| Detector | bbpd | ran | ran | failed | ran | 61 |" in text
    assert "| Start-up of the whole chain | startup | no result | no result | no result | no result | none |" in text


@pytest.mark.parametrize("names", [NAMES, list(reversed(NAMES))])
def test_summary_puts_each_state_under_its_crossing(names):
    results = {name: {"dropout_mv": "1"} for name in NAMES}
    results["ff_wcs"] = "the command of bench reg exited with 1"
    text = crossings.summary_section(names, {"reg": (results, judged_rows(), 7.2, {})})
    cells = cells_of(next(line for line in text.splitlines() if line.startswith("| Bias")))
    expected = {"ss_cold": "met", "ff_hot_low": "ran", "ss_bcs": "missed reg_dropout", "ff_wcs": "failed"}
    assert cells[2:] == [expected[name] for name in names] + ["7"]


# ============================================================================
# Configuration of the project
# ============================================================================

def test_config_entries_follow_includes():
    benches = crossings.config_entries(ROOT / crossings.CONFIG)
    assert {"reg", "div", "bbpd", "startup", "osc", "logic"} <= set(benches)
    assert "no_corners" in benches["logic"]
    specs = crossings.config_entries(ROOT / crossings.CONFIG, "spec")
    assert specs["osc_fixed_swing_max"]["stretch"] is True
    assert not specs["osc_swing_max"].get("stretch")


def test_config_entries_missing_include_fails(tmp_path):
    path = tmp_path / "a.toml"
    path.write_text('include = "nowhere/none.toml"\n')
    with pytest.raises(OSError):
        crossings.config_entries(path)


def test_config_entries_include_loop_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    (tmp_path / "a.toml").write_text('include = "b.toml"\n')
    (tmp_path / "b.toml").write_text('include = "a.toml"\n')
    with pytest.raises(ValueError, match="twice"):
        crossings.config_entries(tmp_path / "a.toml")


# ============================================================================
# Runs
# ============================================================================

class FakeProcess:
    """Stands in for signoff sim, printing one crossing's lines on its second poll."""
    running = 0
    most = 0

    def __init__(self, command, cwd, stdout, stderr, texts, codes):
        self.name = command[command.index("--corner") + 1]
        self.stdout, self.text, self.code, self.polls = stdout, texts[self.name], codes.get(self.name, 1), 0
        FakeProcess.running += 1
        FakeProcess.most = max(FakeProcess.most, FakeProcess.running)

    def poll(self):
        self.polls += 1
        if self.polls < 2:
            return None
        if self.polls == 2:
            self.stdout.write(self.text)
            FakeProcess.running -= 1
        return self.code


def fake_popen(monkeypatch, texts, codes=None):
    FakeProcess.running = FakeProcess.most = 0
    monkeypatch.setattr(crossings, "POLL_S", 0)
    monkeypatch.setattr(crossings.subprocess, "Popen",
                        lambda command, **kwargs: FakeProcess(command, texts=texts, codes=codes or {}, **kwargs))
    monkeypatch.setattr(crossings, "reap", lambda process: None if process.poll() is None else (process.code, 2.5))


@pytest.mark.parametrize("slots", [1, 2])
def test_run_bench_keeps_to_its_slots(monkeypatch, tmp_path, slots):
    texts = {name: one_corner(case(), "bbpd", name) for name in NAMES}
    fake_popen(monkeypatch, texts)
    found, failures, cpu_s, kept = crossings.run_bench("bbpd", NAMES, tmp_path, slots)
    assert FakeProcess.most == slots
    assert found == texts and failures == {} and kept == {}
    assert cpu_s == 10.0
    assert (tmp_path / "bbpd" / "ss_cold.rc").read_text() == "exit 1\ncpu_s 2.5\n"
    assert (tmp_path / "bbpd" / "ff_wcs.log").read_text() == texts["ff_wcs"]


@pytest.mark.parametrize("code", [2, -9])
def test_run_bench_signoff_error_fails_that_crossing(monkeypatch, tmp_path, code):
    texts = {name: one_corner(case(), "bbpd", name) for name in NAMES}
    fake_popen(monkeypatch, texts, {"ss_bcs": code})
    found, failures, _, _ = crossings.run_bench("bbpd", NAMES, tmp_path, 2)
    assert list(failures) == ["ss_bcs"] and failures["ss_bcs"].startswith(f"signoff sim exited {code}")
    assert "ss_bcs" not in found and found["ss_cold"] == texts["ss_cold"]


def test_run_bench_keep_reads_finished_logs_only(monkeypatch, tmp_path):
    texts = {name: one_corner(case(), "bbpd", name) for name in NAMES}
    folder = tmp_path / "bbpd"
    folder.mkdir()
    (folder / "ss_cold.log").write_text("bbpd ss_cold: offset_ps=1\n")
    (folder / "ss_cold.rc").write_text("exit 0\n")
    (folder / "ss_bcs.log").write_text("bbpd ss_bcs: offset_ps=2\n")
    (folder / "ss_bcs.rc").write_text("exit 1\ncpu_s 40.0\n")
    (folder / "ff_wcs.log").write_text("half a run\n")
    fake_popen(monkeypatch, texts)
    found, _, cpu_s, kept = crossings.run_bench("bbpd", NAMES, tmp_path, 2, keep=True)
    assert kept == {"ss_cold": None, "ss_bcs": 40.0}
    assert cpu_s == 45.0
    assert found["ss_cold"] == "bbpd ss_cold: offset_ps=1\n"
    assert found["ff_wcs"] == texts["ff_wcs"]


@pytest.mark.parametrize("status", ["", "exit\n", "exit one\n", "done 0\n", "exit 0\ncpu_s\n",
                                    "exit 0\ncpu_s many\n", "exit 0\ncpu 3\n", "exit 0\ncpu_s 3\nmore 1\n"])
def test_run_bench_keep_garbled_status_fails(tmp_path, status):
    folder = tmp_path / "bbpd"
    folder.mkdir()
    (folder / "ss_cold.log").write_text("bbpd ss_cold: offset_ps=1\n")
    (folder / "ss_cold.rc").write_text(status)
    with pytest.raises(ValueError, match="exit N|cpu_s X"):
        crossings.run_bench("bbpd", ["ss_cold"], tmp_path, 1, keep=True)


def test_reap_reads_exit_code_and_cpu_of_a_real_child():
    process = crossings.subprocess.Popen(["python3", "-c", "import sys\nfor _ in range(300000): pass\nsys.exit(3)"])
    while (finished := crossings.reap(process)) is None:
        crossings.time.sleep(0.01)
    code, cpu_s = finished
    assert code == 3 and process.returncode == 3
    assert 0 < cpu_s < 30


def test_main_writes_report_and_flags_failed_corner(monkeypatch, tmp_path):
    texts = {name: one_corner(case(), "bbpd", name) for name in NAMES}
    monkeypatch.setattr(crossings, "run_bench", lambda bench, names, out, slots, keep: (texts, {}, 12.0, {}))
    report = tmp_path / "crossings.md"
    assert crossings.main(["--out", str(tmp_path), "--report", str(report), "bbpd"]) == 1
    assert "| offset_ps | 184.86 | 97.5 | failed | 99.12 |" in report.read_text()


def test_main_all_corners_ran(monkeypatch, tmp_path):
    text = case().replace("bbpd ss_bcs: ngspice: Error", "bbpd ss_bcs: offset_ps=184.3, cpu_s=9\nx")
    texts = {name: one_corner(text, "bbpd", name) for name in NAMES}
    monkeypatch.setattr(crossings, "run_bench", lambda bench, names, out, slots, keep: (texts, {}, 12.0, {}))
    assert crossings.main(["--out", str(tmp_path), "bbpd"]) == 0
    assert "| offset_ps | 184.86 | 97.5 | 184.3 | 99.12 |" in (tmp_path / "crossings.md").read_text()


def test_main_osc_takes_two_cores_a_crossing(monkeypatch, tmp_path):
    slots = {}
    def run(bench, names, out, count, keep):
        slots[bench] = count
        raise RuntimeError("stopped")
    monkeypatch.setattr(crossings, "run_bench", run)
    monkeypatch.setattr(crossings, "CORES", 2)
    assert crossings.main(["--out", str(tmp_path), "osc", "div"]) == 1
    assert slots == {"osc": 1, "div": 2}
    monkeypatch.setattr(crossings, "CORES", 8)
    assert crossings.main(["--out", str(tmp_path), "osc", "div"]) == 1
    assert slots == {"osc": 4, "div": 8}
    assert "gave no result: stopped" in (tmp_path / "crossings.md").read_text()


def test_main_unknown_bench_fails(tmp_path):
    with pytest.raises(SystemExit):
        crossings.main(["--out", str(tmp_path), "nobench"])
