#!/usr/bin/env python3
# ============================================================================
# ngspice_cpu.py  CPU seconds of the calling ngspice session
# ============================================================================

# A plain deck calls this with the shell command, because ngspice itself
# reports only elapsed time.

import os
import sys
from pathlib import Path

SEARCH_DEPTH = 4


def stat_fields(text):
    """Fields of a /proc/PID/stat line: name, parent and CPU ticks."""
    start, end = text.find("("), text.rfind(")")
    if start < 0 or end < start:
        raise ValueError("the stat line has no process name")
    rest = text[end + 1:].split()
    if len(rest) < 15:
        raise ValueError(f"the stat line has {len(rest)} fields after the name, 15 needed")
    ticks = [int(value) for value in rest[11:15]]
    return text[start + 1:end], int(rest[1]), sum(ticks)


def ngspice_ticks(pid, read):
    """CPU ticks of the nearest ngspice above pid, its finished children included."""
    for _ in range(SEARCH_DEPTH):
        name, parent, ticks = stat_fields(read(pid))
        if name == "ngspice":
            return ticks
        if parent <= 1:
            break
        pid = parent
    raise ValueError("no ngspice process above this one")


def read_stat(pid):
    return Path(f"/proc/{pid}/stat").read_text()


def main():
    try:
        ticks = ngspice_ticks(os.getppid(), read_stat)
    except (OSError, ValueError) as error:
        # printed as an ngspice error line, so the run that called it is void
        print(f"Error: {error}")
        return 1
    print(f"cpu_s = {ticks / os.sysconf('SC_CLK_TCK'):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
