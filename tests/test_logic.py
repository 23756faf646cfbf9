# ============================================================================
# test_logic.py  logic bench parsing and the oscillator table fit
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

import logic

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("osc_table", ROOT / "tb" / "osc_table.py")
osc_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(osc_table)


# ============================================================================
# Testbench output
# ============================================================================

def bench_output(verdicts, failures=None):
    lines = [f"case {name}: {verdict} (detail {index})"
             for index, (name, verdict) in enumerate(zip(logic.CASES, verdicts))]
    misses = sum(verdict == "miss" for verdict in verdicts)
    lines.append(f"failures = {misses if failures is None else failures}")
    return "\n".join(lines) + "\n"


def test_all_pass():
    found = logic.cases(bench_output(["pass"] * len(logic.CASES)))
    assert [name for name, _, _ in found] == logic.CASES
    assert all(passed for _, passed, _ in found)


def test_miss_is_listed_and_counted():
    verdicts = ["pass"] * len(logic.CASES)
    verdicts[3] = "miss"
    verdicts[8] = "miss"
    found = logic.cases(bench_output(verdicts))
    assert [name for name, passed, _ in found if not passed] == [logic.CASES[3], logic.CASES[8]]
    assert found[3][2] == "detail 3"


def test_printed_total_must_match_misses():
    verdicts = ["pass"] * len(logic.CASES)
    verdicts[0] = "miss"
    with pytest.raises(logic.BenchError, match="failures"):
        logic.cases(bench_output(verdicts, failures=0))


def test_missing_case_fails():
    text = bench_output(["pass"] * len(logic.CASES))
    text = "\n".join(line for line in text.splitlines() if logic.CASES[5] not in line)
    with pytest.raises(logic.BenchError, match="missing"):
        logic.cases(text)


def test_garbled_case_line_fails():
    text = bench_output(["pass"] * len(logic.CASES)).replace(": pass (detail 2)", ": ok (detail 2)")
    with pytest.raises(logic.BenchError, match="unparsed"):
        logic.cases(text)


def test_missing_total_fails():
    text = bench_output(["pass"] * len(logic.CASES)).replace("failures = 0\n", "")
    with pytest.raises(logic.BenchError):
        logic.cases(text)


def test_empty_output_fails():
    with pytest.raises(logic.BenchError):
        logic.cases("")


def test_reset_figure():
    assert logic.unknown_outputs("samples = 3005\nreset_unknown_outputs = 16\n") == 16
    assert logic.unknown_outputs("samples = 3005\nreset_unknown_outputs = 0\n") == 0


def test_reset_figure_garbled_or_short():
    with pytest.raises(logic.BenchError):
        logic.unknown_outputs("samples = 3005\nreset_unknown_outputs = x\n")
    with pytest.raises(logic.BenchError):
        logic.unknown_outputs("samples = 3005\n")
    with pytest.raises(logic.BenchError, match="few"):
        logic.unknown_outputs("samples = 10\nreset_unknown_outputs = 0\n")


# ============================================================================
# Oscillator table fit
# ============================================================================

BASE = 0.0134
BITS = [7.8e-5, 1.5e-4, 3.1e-4, 6.1e-4, 1.25e-3, 2.5e-3]
FINE = -9.6e-6
PROP = -1.2e-6


def frequencies(drift=0.0):
    """Hz of each state from known 1/f^2 terms (ns^2), with a steady drift per state."""
    freq = {}
    for index, (name, code, units, prop) in enumerate(osc_table.states()):
        inverse = BASE + FINE * units + PROP * prop
        inverse += sum(BITS[bit] for bit in range(6) if (code >> bit) & 1)
        freq[name] = 1e9 / inverse ** 0.5 + drift * index
    return freq


def test_fit_recovers_terms():
    table = osc_table.fit(frequencies())
    assert table["base"] == pytest.approx(BASE, rel=1e-9)
    assert table["bits"] == pytest.approx(BITS, rel=1e-6)
    assert table["fine"] == pytest.approx(FINE, rel=1e-6)
    assert table["prop"] == pytest.approx(PROP, rel=1e-6)


def test_fit_cancels_steady_drift_on_prop():
    # 1 MHz a state would read as a prop step of about 2.6 units without the neighbours
    table = osc_table.fit(frequencies(drift=1e6))
    assert table["prop"] == pytest.approx(PROP, rel=0.05)


def test_fit_rejects_swapped_fine_ends():
    freq = frequencies()
    freq["fine_low"], freq["fine_high"] = freq["fine_high"], freq["fine_low"]
    with pytest.raises(ValueError, match="polarity"):
        osc_table.fit(freq)


def test_fit_rejects_missing_or_bad_state():
    freq = frequencies()
    del freq["code15"]
    with pytest.raises(ValueError, match="code15"):
        osc_table.fit(freq)
    freq = frequencies()
    freq["prop3"] = float("nan")
    with pytest.raises(ValueError, match="prop3"):
        osc_table.fit(freq)
