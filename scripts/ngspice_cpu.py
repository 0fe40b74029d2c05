#!/usr/bin/env python3
"""Prints the user plus system CPU seconds of the ngspice process that runs this script through `shell`.

ngspice's own rusage report gives wall-clock times, which grow when runs share a core, so a deck
calls this after its transient. The kernel's counters are the ones that GNU time reads.
"""

import os
import sys


def stat_fields(pid):
    """The fields of /proc/PID/stat after the command name, which may hold spaces."""
    text = open(f"/proc/{pid}/stat").read()
    name = text[text.index("(") + 1:text.rindex(")")]
    return name, [None, None] + text[text.rindex(")") + 2:].split()


def ngspice_pid(start):
    """The nearest ancestor named ngspice, through the shell that ngspice's `shell` command starts."""
    pid = start
    for _ in range(4):
        if pid <= 1:
            break
        name, fields = stat_fields(pid)
        if name == "ngspice":
            return pid
        pid = int(fields[3])
    raise RuntimeError(f"no ngspice process above process {start}")


def main():
    try:
        _, fields = stat_fields(ngspice_pid(os.getppid()))
        seconds = (int(fields[13]) + int(fields[14])) / os.sysconf("SC_CLK_TCK")
    except (OSError, ValueError, IndexError, RuntimeError) as error:
        print(f"ngspice_cpu: {error}", file=sys.stderr)
        return 1
    print(f"ngspice_cpu_s = {seconds:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
