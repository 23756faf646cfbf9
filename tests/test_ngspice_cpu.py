# ============================================================================
# test_ngspice_cpu.py  tests of the ngspice CPU helper
# ============================================================================

import re
import subprocess
from pathlib import Path

import pytest

import ngspice_cpu

ROOT = Path(__file__).resolve().parent.parent


def stat(pid, name, parent, utime, stime, cutime=0, cstime=0):
    head = f"{pid} ({name}) S {parent} {pid} 7 0 -1 4194304 105 0 0 0"
    tail = "20 0 1 0 84293 3366912 419"
    return f"{head} {utime} {stime} {cutime} {cstime} {tail}\n"


def reader(table):
    return lambda pid: table[pid]


# ============================================================================
# stat_fields
# ============================================================================

def test_stat_fields_known_line():
    name, parent, ticks = ngspice_cpu.stat_fields(stat(40, "ngspice", 30, 250, 50, 10, 2))
    assert (name, parent, ticks) == ("ngspice", 30, 312)


def test_stat_fields_name_with_spaces_and_parentheses():
    name, parent, ticks = ngspice_cpu.stat_fields(stat(40, "a) (b", 30, 7, 3))
    assert (name, parent, ticks) == ("a) (b", 30, 10)


@pytest.mark.parametrize("text", [
    "",
    "40 ngspice S 30 40",
    "40 (ngspice) S 30 40 7 0",
    stat(40, "ngspice", 30, "x", 50),
])
def test_stat_fields_garbled_line_fails(text):
    with pytest.raises(ValueError):
        ngspice_cpu.stat_fields(text)


# ============================================================================
# ngspice_ticks
# ============================================================================

def test_ngspice_ticks_direct_parent():
    table = {40: stat(40, "ngspice", 30, 300, 20)}
    assert ngspice_cpu.ngspice_ticks(40, reader(table)) == 320


def test_ngspice_ticks_through_shell():
    table = {50: stat(50, "sh", 40, 1, 1), 40: stat(40, "ngspice", 30, 300, 20)}
    assert ngspice_cpu.ngspice_ticks(50, reader(table)) == 320


def test_ngspice_ticks_takes_nearest_ngspice():
    table = {50: stat(50, "ngspice", 40, 5, 5), 40: stat(40, "ngspice", 30, 300, 20)}
    assert ngspice_cpu.ngspice_ticks(50, reader(table)) == 10


def test_ngspice_ticks_without_ngspice_fails():
    table = {50: stat(50, "sh", 40, 1, 1), 40: stat(40, "bash", 1, 300, 20)}
    with pytest.raises(ValueError):
        ngspice_cpu.ngspice_ticks(50, reader(table))


# ============================================================================
# main
# ============================================================================

def test_main_prints_seconds(monkeypatch, capsys):
    table = {50: stat(50, "sh", 40, 1, 1), 40: stat(40, "ngspice", 30, 250, 50, 10, 2)}
    monkeypatch.setattr(ngspice_cpu.os, "getppid", lambda: 50)
    monkeypatch.setattr(ngspice_cpu.os, "sysconf", lambda name: 100)
    monkeypatch.setattr(ngspice_cpu, "read_stat", reader(table))
    assert ngspice_cpu.main() == 0
    assert capsys.readouterr().out == "cpu_s = 3.12\n"


def test_main_unreadable_stat_prints_error(monkeypatch, capsys):
    def missing(pid):
        raise FileNotFoundError(f"/proc/{pid}/stat")
    monkeypatch.setattr(ngspice_cpu.os, "getppid", lambda: 50)
    monkeypatch.setattr(ngspice_cpu, "read_stat", missing)
    assert ngspice_cpu.main() == 1
    assert capsys.readouterr().out.startswith("Error: ")


# ============================================================================
# Inside ngspice
# ============================================================================

def test_called_from_a_deck_prints_cpu_seconds():
    deck = ROOT / "tests" / "cases" / "ngspice_cpu.sp"
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True,
                            text=True, timeout=60)
    found = re.findall(r"^cpu_s = (\S+)$", result.stdout, re.M)
    assert len(found) == 1, result.stdout
    assert 0 <= float(found[0]) < 30
    assert "Error" not in result.stdout


def test_outside_ngspice_prints_error():
    result = subprocess.run(["python3", str(ROOT / "benches" / "ngspice_cpu.py")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout.startswith("Error: ")
    assert "cpu_s" not in result.stdout
