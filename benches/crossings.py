#!/usr/bin/env python3
# ============================================================================
# crossings.py  short benches at the range crossings
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CONFIG   = "benches/crossings.toml"
CORES    = len(os.sched_getaffinity(0))
OUT      = ROOT / "build" / "crossings"
POLL_S   = 5
REPORT_S = 60

# ngspice sessions that one run of a bench keeps busy at once
SESSIONS = {"osc": 2}

BLOCKS = {
    "reg":     "Bias and regulator",
    "div":     "Divider chain",
    "bbpd":    "Detector",
    "startup": "Start-up of the whole chain",
    "osc":     "Oscillator",
}

_PAIR  = re.compile(r"([A-Za-z_]\w*)=(\S.*)")
_SPLIT = re.compile(r",\s+(?=[A-Za-z_]\w*=)")
_ROW   = re.compile(r"([A-Za-z_]\w*), ([^:]+): (.*)")
_VALUE = re.compile(r"(\S+)(?: ([^(]*?))? \(([^)]*)\) at (\S+?)(?:;.*)?")


# ============================================================================
# Configuration
# ============================================================================

def crossing_corners(text):
    """The corners that the crossings configuration adds, in its order."""
    corners = tomllib.loads(text).get("corner", [])
    if not corners:
        raise ValueError("the crossings configuration defines no corner")
    for corner in corners:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise ValueError(f"a crossing corner has no {key}")
    return corners


def config_entries(path, kind="bench", seen=None):
    """Every [[kind]] entry of a configuration and the files it includes, by name."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        raise ValueError(f"{path} is included twice")
    seen.add(path)
    data = tomllib.loads(path.read_text())
    included = data.get("include", [])
    entries = {}
    for name in [included] if isinstance(included, str) else included:
        entries.update(config_entries(ROOT / name, kind, seen))
    for entry in data.get(kind, []):
        entries[entry["name"]] = entry
    return entries


def git_state():
    """Short commit of the work tree and its changed tracked files."""
    def git(*args):
        result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError(f"git {' '.join(args)} failed: {result.stderr.strip()}")
        return result.stdout

    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines()]
    return commit, changed


# ============================================================================
# Reading signoff sim
# ============================================================================

def parse_output(text, bench, corners):
    """Figures or failure text for each corner, and the row lines, from signoff sim.

    A corner line reads "BENCH CORNER: name=value, name=value", or "BENCH CORNER:
    message" when the runs failed. Every corner must have exactly one line.
    """
    results, rows = {}, []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("row "):
            rows.append(line[4:])
            continue
        head, colon, rest = line.partition(": ")
        words = head.split()
        if not colon or len(words) != 2 or words[0] != bench or words[1] not in corners:
            continue
        if words[1] in results:
            raise ValueError(f"{bench} at {words[1]} is reported twice")
        pairs = [_PAIR.fullmatch(piece) for piece in _SPLIT.split(rest.strip())]
        if all(pairs):
            results[words[1]] = {pair[1]: pair[2] for pair in pairs}
        else:
            results[words[1]] = rest.strip()
    missing = [corner for corner in corners if corner not in results]
    if missing:
        raise ValueError(f"{bench} printed nothing at {', '.join(missing)}")
    return results, rows


def parse_row(line):
    """Name, status, value, unit, limit and corner of one row line of signoff sim.

    A judged row reads "NAME, STATUS: VALUE UNIT (LIMIT) at CORNER". A row without
    a value keeps its whole text as the status, and value, unit, limit and corner
    are None.
    """
    found = _ROW.fullmatch(line.strip())
    if not found:
        raise ValueError(f"unreadable row line: {line!r}")
    name, status, rest = found.groups()
    status = status.replace(" on the schematic", "")
    value = _VALUE.fullmatch(rest)
    if not value and status.startswith(("met", "missed")):
        raise ValueError(f"row {name} is judged but its value is unreadable: {rest!r}")
    if not value or not status.startswith(("met", "missed", "measured")):
        return {"name": name, "status": f"{status}: {rest}", "value": None, "unit": None,
                "limit": None, "corner": None}
    return {"name": name, "status": status, "value": value[1], "unit": value[2] or "",
            "limit": value[3], "corner": value[4]}


# ============================================================================
# Report
# ============================================================================

def corner_section(corners):
    lines = ["## 1 Corners", "",
             "Each crossing is listed below. Passives not named are typical, and each crossing",
             "keeps the reference frequency of the locked corner with the same process.", "",
             "| corner | process | supply (V) | temperature (C) | passives | fref (MHz) |",
             "|---|---|---|---|---|---|"]
    for corner in corners:
        passives = corner.get("cap", "typical")
        fref = corner.get("params", {}).get("fref")
        fref = f"{fref / 1e6:g}" if fref else "not set"
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} "
                     f"| {passives} | {fref} |")
    return "\n".join(lines) + "\n"


def is_open(row):
    """A row that gave no value or missed its limit. Rows without a limit read "measured"."""
    return not row.get("stretch") and not row["status"].startswith(("met", "measured"))


def row_table(names, judged):
    """Rows against each crossing, from the row lines of one run a crossing."""
    order, limits, cells, stretched = [], {}, {}, set()
    for name in names:
        for row in judged.get(name, []):
            if row["name"] not in order:
                order.append(row["name"])
            if row["limit"] is not None:
                limits.setdefault(row["name"], f"{row['limit']} {row['unit']}".strip())
            if row.get("stretch"):
                stretched.add(row["name"])
            if row["value"] is None:
                cells[row["name"], name] = row["status"].split(":")[0] if not is_open(row) else "no value"
            else:
                cells[row["name"], name] = f"{row['value']} {row['unit']}".strip() + f", {row['status']}"
    lines = ["| row | limit | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for row in order:
        line = [cells.get((row, name), "not judged") for name in names]
        label = f"{row} (stretch)" if row in stretched else row
        lines.append(f"| {label} | {limits.get(row, 'none read')} | " + " | ".join(line) + " |")
    return lines


def open_cases(bench, names, results, judged, notes):
    """Every crossing where the runs failed or a row was not met, with its note."""
    cases = []
    for name in names:
        reasons = []
        failed = not isinstance(results.get(name), dict)
        if failed:
            reasons.append(f"the runs failed ({results.get(name, 'no output')})")
        for row in judged.get(name, []):
            # a failed run leaves every row without a value, which the failure already says
            if not is_open(row) or (failed and row["value"] is None):
                continue
            if row["value"] is None:
                reasons.append(f"{row['name']} gave no value")
            else:
                reasons.append(f"{row['name']} {row['status']} with {row['value']} {row['unit']}".rstrip()
                               + f" against {row['limit']}")
        if reasons:
            note = notes / f"crossings-{bench}-{name}.md"
            where = f" (`notes/{note.name}`)" if note.is_file() else " (no note yet)"
            cases.append(f"- {name}: " + ", ".join(reasons) + where)
    return cases


def bench_section(number, bench, names, outcome, notes=ROOT / "notes"):
    lines = [f"## {number} {BLOCKS.get(bench, bench)} (bench `{bench}`)", ""]
    if isinstance(outcome, str):
        return "\n".join(lines + [f"Bench `{bench}` gave no result: {outcome}", ""])
    results, judged, cpu_s, kept = outcome
    figures = []
    for value in results.values():
        if isinstance(value, dict):
            figures += [name for name in value if name not in figures]
    lines += [f"The figures that bench `{bench}` printed at each crossing are listed below.", "",
              "| figure | " + " | ".join(names) + " |",
              "|---|" + "---|" * len(names)]
    for figure in figures:
        cells = [results[name].get(figure, "not printed") if isinstance(results.get(name), dict) else "failed"
                 for name in names]
        lines.append(f"| {figure} | " + " | ".join(cells) + " |")
    lines.append("")
    for name in names:
        if not isinstance(results.get(name), dict):
            lines += [f"At {name} the runs failed: {results.get(name, 'no output')}", ""]
    if any(judged.get(name) for name in names):
        lines += ["The project's rows on this bench read as follows at each crossing.", ""]
        lines += row_table(names, judged) + [""]
    else:
        lines += ["No row of the project is judged from this bench without mismatch samples.", ""]
    cases = open_cases(bench, names, results, judged, notes)
    if cases:
        lines += ["The crossings below are open.", ""] + cases + [""]
    elif any(judged.get(name) for name in names):
        lines += ["The bench ran at every crossing and met every row it carries.", ""]
    else:
        lines += ["The bench ran at every crossing.", ""]
    untimed = [name for name in kept if kept[name] is None]
    spent = ""
    if len(untimed) < len(names):
        spent = f"The runs took {cpu_s:.0f} CPU seconds (signoff sim and its simulations). "
    if kept:
        spent += f"The crossings {', '.join(kept)} were read from the logs of an earlier run in the same folder."
    if untimed:
        spent += f" The CPU time of {', '.join(untimed)} was not recorded"
        spent += " and is not included." if len(untimed) < len(names) else "."
    lines += [spent, ""]
    return "\n".join(lines)


def crossing_state(result, rows):
    """One word or list for a bench at one crossing."""
    if not isinstance(result, dict):
        return "failed"
    open_rows = [row["name"] for row in rows if is_open(row)]
    if open_rows:
        return "missed " + ", ".join(open_rows)
    return "met" if any(row["status"].startswith("met") for row in rows) else "ran"


def summary_section(names, outcomes):
    lines = ["## 2 Summary", "",
             "The state of each bench at each crossing is given below. A bench that carries no row",
             "with a limit at the crossings reads \"ran\" where it printed its figures.", "",
             "| block | bench | " + " | ".join(names) + " | CPU (s) |",
             "|---|---|" + "---|" * len(names) + "---|"]
    for bench, outcome in outcomes.items():
        if isinstance(outcome, str):
            cells, cpu = ["no result"] * len(names), "none"
        else:
            results, judged, cpu_s, kept = outcome
            cells = [crossing_state(results.get(name), judged.get(name, [])) for name in names]
            untimed = sum(1 for name in kept if kept[name] is None)
            cpu = "not recorded" if untimed == len(names) else f"{cpu_s:.0f}" + (" and untimed runs" if untimed else "")
        lines.append(f"| {BLOCKS.get(bench, bench)} | {bench} | " + " | ".join(cells) + f" | {cpu} |")
    return "\n".join(lines) + "\n"


def report(corners, outcomes, commit="unknown", changed=(), notes=ROOT / "notes"):
    names = [corner["name"] for corner in corners]
    state = f"commit {commit}"
    if changed:
        state += f" with uncommitted changes to {', '.join(changed)}"
    parts = ["# Range crossings", "",
             f"<!-- Generated by benches/crossings.py (make crossings) on {state}. Do not edit. -->", "",
             "The short benches below ran once at each range crossing with `signoff sim` on",
             "`benches/crossings.toml`, one run a crossing and without mismatch samples. That",
             "configuration includes `signoff/pistil.toml`, so every bench and row is the one that",
             "CI runs.", "",
             corner_section(corners), summary_section(names, outcomes)]
    for number, (bench, outcome) in enumerate(outcomes.items(), start=3):
        parts.append(bench_section(number, bench, names, outcome, notes))
    return "\n".join(parts)


# ============================================================================
# Runs
# ============================================================================

def crossing_command(bench, name, out):
    return ["signoff", "sim", CONFIG, bench, "--corner", name, "--samples", "0", "-j", "1",
            "--out", str(out / bench / name)]


def finished_text(log, code):
    """The log of one crossing's run, or why it gave none."""
    # signoff sim exits 1 while a row is open, which is a result here
    if code not in (0, 1):
        return None, f"signoff sim exited {code}, see {log}"
    return log.read_text(errors="replace"), None


def read_status(path):
    """Exit code and CPU seconds (None when not recorded) from a crossing's status file."""
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or len(lines[0]) != 2 or lines[0][0] != "exit" or not lines[0][1].lstrip("-").isdigit():
        raise ValueError(f"{path} does not read 'exit N'")
    cpu_s = None
    if len(lines) > 1:
        try:
            if len(lines) != 2 or len(lines[1]) != 2 or lines[1][0] != "cpu_s":
                raise ValueError
            cpu_s = float(lines[1][1])
        except ValueError:
            raise ValueError(f"{path} has a second line other than 'cpu_s X'") from None
    return int(lines[0][1]), cpu_s


def reap(process):
    """Exit code and CPU seconds of a finished run, or None while it runs."""
    pid, status, usage = os.wait4(process.pid, os.WNOHANG)
    if pid == 0:
        return None
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run_bench(bench, names, out, slots=1, keep=False):
    """Runs one bench at every crossing, at most slots runs at once.

    Returns each crossing's signoff output, the crossings where signoff sim
    itself failed with the reason, the CPU seconds of the runs, and the
    crossings read from earlier logs with their recorded CPU seconds.
    """
    folder = out / bench
    folder.mkdir(parents=True, exist_ok=True)
    texts, errors, kept, cpu_s = {}, {}, {}, 0.0
    queue = []
    for name in names:
        log, status = folder / f"{name}.log", folder / f"{name}.rc"
        if keep and log.is_file() and status.is_file():
            code, kept[name] = read_status(status)
            texts[name], errors[name] = finished_text(log, code)
            cpu_s += kept[name] or 0.0
        else:
            status.unlink(missing_ok=True)
            queue.append(name)

    began = last = time.monotonic()
    running = {}
    while queue or running:
        while queue and len(running) < slots:
            name = queue.pop(0)
            handle = open(folder / f"{name}.log", "w")
            running[name] = (subprocess.Popen(crossing_command(bench, name, out), cwd=ROOT, stdout=handle,
                                              stderr=subprocess.STDOUT), handle)
        time.sleep(POLL_S if running else 0)
        for name, (process, handle) in list(running.items()):
            finished = reap(process)
            if finished is None:
                continue
            code, spent = finished
            handle.close()
            cpu_s += spent
            (folder / f"{name}.rc").write_text(f"exit {code}\ncpu_s {spent:.1f}\n")
            texts[name], errors[name] = finished_text(folder / f"{name}.log", code)
            del running[name]
        if running and time.monotonic() - last >= REPORT_S:
            last = time.monotonic()
            done = len(names) - len(queue) - len(running)
            print(f"crossings: {bench}, {done} of {len(names)} crossings done, running "
                  f"{', '.join(running)} at {last - began:.0f} s", file=sys.stderr, flush=True)
    failures = {name: errors[name] for name in names if errors[name] is not None}
    return {name: texts[name] for name in names if name not in failures}, failures, cpu_s, kept


def read_bench(bench, names, texts, failures=None, stretch=()):
    """Figures or failure text, and parsed row lines, for each crossing.

    A crossing whose log holds no line of the bench for it counts as failed. Rows
    named in stretch are marked, because they gate nothing.
    """
    failures = failures or {}
    results, judged = {}, {}
    for name in names:
        if name in failures:
            results[name], judged[name] = failures[name], []
            continue
        text = texts.get(name)
        if text is None or not text.strip():
            raise ValueError(f"{bench} at {name} printed nothing")
        try:
            found, rows = parse_output(text, bench, [name])
        except ValueError as error:
            results[name], judged[name] = f"{error}; the log ends with: {text.strip().splitlines()[-1]}", []
            continue
        results[name] = found[name]
        judged[name] = [parse_row(row) for row in rows]
        for row in judged[name]:
            row["stretch"] = row["name"] in stretch
        strays = [row["name"] for row in judged[name] if row["corner"] not in (None, name)]
        if strays:
            raise ValueError(f"{bench} at {name} judged {', '.join(strays)} at another corner")
    return results, judged


def main(argv=None):
    parser = argparse.ArgumentParser(description="run short benches at the range crossings")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--report", type=Path)
    parser.add_argument("--keep", action="store_true",
                        help="read a crossing from an earlier run's log in --out instead of running it")
    args = parser.parse_args(argv)
    out = args.out.resolve()
    report_path = args.report or out / "crossings.md"
    corners = crossing_corners((ROOT / CONFIG).read_text())
    names = [corner["name"] for corner in corners]
    known = config_entries(ROOT / CONFIG)
    stretch = {name for name, spec in config_entries(ROOT / CONFIG, "spec").items() if spec.get("stretch")}
    unknown = [bench for bench in args.benches if bench not in known]
    if unknown:
        parser.error(f"no such bench in {CONFIG}: {', '.join(unknown)}")
    commit, changed = git_state()
    out.mkdir(parents=True, exist_ok=True)

    outcomes = {}
    for index, bench in enumerate(args.benches):
        start = time.monotonic()
        slots = max(1, CORES // SESSIONS.get(bench, 1))
        print(f"crossings: {bench}, bench {index + 1} of {len(args.benches)}, {slots} at once",
              file=sys.stderr, flush=True)
        try:
            texts, failures, cpu_s, kept = run_bench(bench, names, out, slots, args.keep)
            results, judged = read_bench(bench, names, texts, failures, stretch)
        except (RuntimeError, ValueError, OSError) as error:
            print(f"crossings: {bench}: {error}", file=sys.stderr)
            outcomes[bench] = str(error)
            continue
        outcomes[bench] = (results, judged, cpu_s, kept)
        print(f"crossings: {bench} took {time.monotonic() - start:.0f} s and {cpu_s:.0f} CPU s",
              file=sys.stderr, flush=True)

    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(report(corners, outcomes, commit, changed))
    print(f"crossings: wrote {report_path}", file=sys.stderr)
    failed = [bench for bench, outcome in outcomes.items()
              if isinstance(outcome, str) or any(isinstance(value, str) for value in outcome[0].values())]
    if failed:
        print(f"crossings: runs failed in {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
