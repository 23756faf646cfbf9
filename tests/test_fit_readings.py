# ============================================================================
# test_fit_readings.py  settled oscillator fit readings and binary bits
# ============================================================================

import math
import sys
from pathlib import Path

import pytest

import loop_model

CASES = Path(__file__).resolve().parent / "cases" / "fit"
BENCHES = Path(__file__).resolve().parent.parent / "benches"

UNIT      = 0.012               # level step of bit 0, 1/GHz^2
BASE      = 1 / 8.6 ** 2
FINE      = -0.0001
PROP      = -0.00001


def level(code, units=0, prop=0, bits=None):
    bits = bits or [UNIT * (1 << bit) for bit in range(6)]
    return BASE + sum(bits[bit] for bit in range(6) if (code >> bit) & 1) + FINE * units + PROP * prop


def state_windows(frequency, trim, count=4, start=0.0, slope=0.0, tau=None):
    """Windows of one state, flat or with a drift (Hz/s) that decays with tau."""
    windows = []
    for index in range(count):
        at = start + index * loop_model.FIT_WINDOW
        moved = slope * at if tau is None else slope * tau * (1 - math.exp(-at / tau))
        windows.append((at, frequency + moved, trim))
    return windows


def record_for(bits=None):
    record = {}
    for name, code, units, prop, _ in loop_model.fit_states():
        frequency = 1e9 / math.sqrt(level(code, units, prop, bits))
        record[name] = state_windows(frequency, 0.65)
    return record


def freq_of(record):
    readings = loop_model.settled_readings(record)
    return {name: reading["frequency"] for name, reading in readings.items()}


# ---- Settling ---------------------------------------------------------------

def test_flat_record_is_read_at_its_last_window():
    record = record_for()
    readings = loop_model.settled_readings(record)
    assert readings["code7"]["frequency"] == record["code7"][-1][1]
    assert readings["code7"]["freq_slope"] == 0


def test_decaying_drift_is_refused():
    record = record_for()
    # 3 MHz/ns at the step, decaying with 10 ns: still about 2 MHz/ns after 4 windows
    record["code0"] = state_windows(8.6e9, 0.65, slope=3e15, tau=10e-9)
    with pytest.raises(ValueError, match="code0 had not settled"):
        loop_model.settled_readings(record)


def test_drift_at_the_limit_is_read_and_twice_it_refused():
    limit = loop_model.FIT_FREQ_SLOPE
    assert loop_model.settled(state_windows(8e9, 0.6, slope=0.9 * limit))
    assert not loop_model.settled(state_windows(8e9, 0.6, slope=2 * limit))
    assert not loop_model.settled(state_windows(8e9, 0.6, slope=-2 * limit))


def test_moving_trim_is_refused_with_a_still_frequency():
    windows = [(index * loop_model.FIT_WINDOW, 8e9, 0.6 + index * 2e-3) for index in range(4)]
    assert not loop_model.settled(windows)
    windows = [(index * loop_model.FIT_WINDOW, 8e9, 0.6 - index * 2e-3) for index in range(4)]
    assert not loop_model.settled(windows)
    windows = [(index * loop_model.FIT_WINDOW, 8e9, 0.6 + index * 0.2e-3) for index in range(4)]
    assert loop_model.settled(windows)


def test_unread_or_short_state_is_refused():
    record = record_for()
    record["prop0"] = record["prop0"][:2]
    with pytest.raises(ValueError, match="prop0 had not settled"):
        loop_model.settled_readings(record)
    record = record_for()
    record["code3"][-1] = (record["code3"][-1][0], math.nan, math.nan)
    with pytest.raises(ValueError, match="code3"):
        loop_model.settled_readings(record)


# ---- Binary bits ------------------------------------------------------------

def test_bits_within_two_percent_pass():
    bits = [UNIT * (1 << bit) * factor for bit, factor in enumerate((1.02, 0.98, 1.0, 1.01, 0.99, 1.0))]
    fit = loop_model.fit_from_frequencies(freq_of(record_for(bits)))
    shares = loop_model.check_binary(fit["coarse"])
    assert shares[0] == pytest.approx(1.02 / 1.0, rel=1e-6)
    assert shares[1] == pytest.approx(0.98, rel=1e-6)


@pytest.mark.parametrize("bit", [0, 5])
@pytest.mark.parametrize("factor", [0.9, 1.1])
def test_bit_off_by_ten_percent_fails(bit, factor):
    bits = [UNIT * (1 << index) for index in range(6)]
    bits[bit] *= factor
    fit = loop_model.fit_from_frequencies(freq_of(record_for(bits)))
    with pytest.raises(ValueError, match=f"bit{bit} {factor:.3f}"):
        loop_model.check_binary(fit["coarse"])


def test_shares_of_the_lost_bank():
    shares = loop_model.binary_shares([0.78, 2 * 0.935, 4, 8, 16 * 1.04, 32 * 1.05])
    assert shares[0] == pytest.approx(0.78 / 1.0, rel=1e-9)
    with pytest.raises(ValueError, match="bit0 0.780"):
        loop_model.check_binary([0.78, 2 * 0.935, 4, 8, 16 * 1.04, 32 * 1.05])


# ---- Record file ------------------------------------------------------------

def test_record_round_trip(tmp_path):
    record = record_for()
    loop_model.write_record(tmp_path / "fit_record.txt", record)
    again = loop_model.read_record(tmp_path / "fit_record.txt")
    assert freq_of(again) == pytest.approx(freq_of(record), rel=1e-9)


def test_missing_record_fails(tmp_path):
    with pytest.raises(ValueError, match="no fit record"):
        loop_model.read_record(tmp_path / "fit_record.txt")


def test_garbled_record_fails():
    with pytest.raises(ValueError, match="unreadable"):
        loop_model.read_record(CASES / "record_garbled.txt")


def test_record_without_a_state_fails():
    with pytest.raises(ValueError, match="missing: code63"):
        loop_model.read_record(CASES / "record_short.txt")


def test_settled_case_gives_binary_bits():
    fit = loop_model.fit_from_frequencies(freq_of(loop_model.read_record(CASES / "record_binary.txt")))
    assert max(abs(share - 1) for share in loop_model.check_binary(fit["coarse"])) < 0.02


# ---- Loop bench path --------------------------------------------------------

def test_loop_bench_fit_reaches_fit_oscillator(monkeypatch, tmp_path):
    sys.path.insert(0, str(BENCHES))
    import loop

    seen = {}

    def fake_run(run, deck, step, saved):
        seen["deck"], seen["saved"] = deck, list(saved)
        loop_model.write_record(tmp_path / "fit_record.txt", record_for())
        return {"cpu": 1.0, "simulated": 1e-7, "nodes": {name: {} for name in freq_of(record_for())}}

    monkeypatch.setattr(loop_model, "fit_run", fake_run)
    monkeypatch.setattr(loop_model, "fit_deck", lambda run, extra: "\n".join(extra))
    run = {"vdd": 1.2, "dir": tmp_path, "slow_nodes": ["vreg", "vk", "xosc.xcore.tx"]}
    fit = loop.oscillator_fit(run)
    assert "d_cosim" in seen["deck"]
    assert seen["saved"] == run["slow_nodes"]
    assert fit["step"] == loop_model.FIT_STEP
    assert max(abs(share - 1) for share in fit["shares"]) < 1e-6


def test_fit_raises_on_a_bank_off_binary(monkeypatch, tmp_path):
    bits = [UNIT * (1 << bit) for bit in range(6)]
    bits[0] *= 0.78

    def fake_run(run, deck, step, saved):
        loop_model.write_record(tmp_path / "fit_record.txt", record_for(bits))
        return {"cpu": 1.0, "simulated": 1e-7, "nodes": {}}

    monkeypatch.setattr(loop_model, "fit_run", fake_run)
    monkeypatch.setattr(loop_model, "fit_deck", lambda run, extra: "")
    with pytest.raises(loop_model.BenchError, match="not binary"):
        loop_model.fit_oscillator({"vdd": 1.2, "dir": tmp_path})


# ---- Reading one window ----------------------------------------------------

class ToneSession:
    """Answers the fit's meas lines as ngspice would for a tank at `frequency` whose
    record ends at the window's end: a span of N rises exists only where the window
    holds N rising crossings, or the meas prints failed."""

    def __init__(self, frequency, trim=0.61):
        self.frequency, self.trim, self.asked = frequency, trim, []

    def send(self, lines):
        answer = []
        for line in lines:
            if line.startswith("meas tran fitspan"):
                rises = int(line.split("rise=")[2].split()[0])
                self.asked.append(rises)
                held = int(self.frequency * loop_model.FIT_WINDOW)
                if rises > held:
                    answer.append(f" {line} failed!\n")
                else:
                    answer.append(f"fitspan = {(rises - 1) / self.frequency:.9e}\n")
            elif line.startswith("meas tran fittrim"):
                answer.append(f"fittrim = {self.trim:.6e}\n")
        return answer


@pytest.mark.parametrize("estimate", [6.5e9, 8.0e9, 13.0e9])
def test_window_reads_the_tank_whatever_the_estimate(estimate):
    # 13 GHz is what the start-up's ringing gave at slow; the tank runs at 6.5 GHz
    session = ToneSession(6.5e9)
    frequency, trim = loop_model.read_window(session, 0.0, loop_model.FIT_WINDOW, estimate)
    assert frequency == pytest.approx(6.5e9, rel=1e-6)
    assert trim == pytest.approx(0.61)


def test_window_above_the_estimate_reads_the_tank():
    # an estimate half the tank's frequency still reads the tank, not the estimate
    session = ToneSession(8.2e9)
    frequency, _ = loop_model.read_window(session, 0.0, loop_model.FIT_WINDOW, 4.1e9)
    assert frequency == pytest.approx(8.2e9, rel=1e-6)


def test_high_estimate_reads_over_the_most_rises_the_window_holds():
    session = ToneSession(6.5e9)
    loop_model.read_window(session, 0.0, loop_model.FIT_WINDOW, 13e9)
    assert session.asked == [13, 3, 6]


def test_dead_tank_reads_nan():
    frequency, trim = loop_model.read_window(ToneSession(1e9), 0.0, loop_model.FIT_WINDOW, 8e9)
    assert math.isnan(frequency) and math.isnan(trim)


def test_error_in_a_window_fails():
    class Broken(ToneSession):
        def send(self, lines):
            return ["Error: no such vector fitdiff\n"]
    with pytest.raises(loop_model.BenchError):
        loop_model.read_window(Broken(8e9), 0.0, loop_model.FIT_WINDOW, 8e9)
