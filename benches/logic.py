#!/usr/bin/env python3
# ============================================================================
# logic.py  logic testbench and reset test
# ============================================================================

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

RTL = ["loop_filter.sv", "sdm1.sv", "band_search.sv", "lock_detect.sv",
       "sequencer.sv", "regs.sv", "pistil_logic.sv"]

# Every case the testbench must report, in its order
CASES = [
    "reg_ignored_writes", "reg_saturation", "reg_control", "ki_slow", "gear_step_down",
    "band_low_ref", "band_high_ref", "fraction_hold", "ref_jump",
    "wide_step", "relock", "no_div64", "search_too_slow", "search_too_fast",
]

CASE_LINE = re.compile(r"^case (\w+): (pass|miss) \((.*)\)$")


class BenchError(Exception):
    pass


# ============================================================================
# Output parsing
# ============================================================================

def figure(text, name):
    """The single value printed as 'name = number'."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = ...' line, found {len(values)}")
    try:
        return float(values[0])
    except ValueError:
        raise BenchError(f"{name}: not a number ({values[0]!r})") from None


def cases(text, expected=CASES):
    """Case verdicts, checked against the expected list and the printed total."""
    found = []
    for line in text.splitlines():
        if line.startswith("case "):
            match = CASE_LINE.match(line)
            if not match:
                raise BenchError(f"unparsed case line: {line!r}")
            found.append((match.group(1), match.group(2) == "pass", match.group(3)))

    names = [name for name, _, _ in found]
    if names != list(expected):
        missing = [name for name in expected if name not in names]
        extra = [name for name in names if name not in expected]
        raise BenchError(f"case list differs: missing {missing}, unexpected {extra}, order {names}")

    misses = sum(not passed for _, passed, _ in found)
    printed = figure(text, "failures")
    if printed != misses:
        raise BenchError(f"the testbench printed failures = {printed:g} but listed {misses} misses")
    return found


def unknown_outputs(text):
    if figure(text, "samples") < 1000:
        raise BenchError("the reset test sampled too few cycles")
    return figure(text, "reset_unknown_outputs")


# ============================================================================
# Runs
# ============================================================================

def run(command, folder, log_name):
    log = folder / log_name
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise BenchError(f"{command[0]} exited with {result.returncode} (see {log})\n{tail}")
    return text


def testbench(folder):
    sources = [str(ROOT / "rtl" / name) for name in RTL]
    sources += [str(ROOT / "tb" / "loop_model.sv"), str(ROOT / "tb" / "logic_tb.sv")]
    run(["verilator", "--binary", "--timing", "--timescale", "1ps/1fs",
         "-Wno-fatal", "-Wno-WIDTH", "-Wno-ZERODLY", "-Wno-TIMESCALEMOD",
         "--top-module", "logic_tb", "-I" + str(ROOT / "tb"),
         "-Mdir", "logic_obj", "-o", "logic_tb", *sources], folder, "verilator.log")
    return run([str(folder / "logic_obj" / "logic_tb")], folder, "logic_tb.log")


def reset_test(folder):
    sources = [str(ROOT / "rtl" / name) for name in RTL] + [str(ROOT / "tb" / "reset_tb.sv")]
    run(["iverilog", "-g2012", "-o", "reset_tb", *sources], folder, "iverilog.log")
    return run(["vvp", "-n", "reset_tb"], folder, "reset_tb.log")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "run")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("verilator", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool: {tool}")

    bench_text = testbench(folder)
    verdicts = cases(bench_text)
    reset_text = reset_test(folder)
    unknown = unknown_outputs(reset_text)

    for name, passed, detail in verdicts:
        print(f"case {name}: {'pass' if passed else 'listed miss'} ({detail})")
    for line in reset_text.splitlines():
        if line.startswith("unknown output bit"):
            print(line)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulated_us = {figure(bench_text, 'simulated_us'):g}")
    print(f"failures = {sum(not passed for _, passed, _ in verdicts)}")
    print(f"reset_unknown_outputs = {unknown:g}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
