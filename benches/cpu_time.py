#!/usr/bin/env python3
"""Writes the CPU seconds used so far by the calling ngspice process to the file named first."""
import os
import sys

TICKS = os.sysconf("SC_CLK_TCK")

pid = os.getppid()
while pid > 1:
    with open(f"/proc/{pid}/stat") as handle:
        stat = handle.read()
    command = stat[stat.index("(") + 1:stat.rindex(")")]
    fields = stat[stat.rindex(")") + 2:].split()
    if command.startswith("ngspice"):
        with open(sys.argv[1], "w") as output:
            output.write(f"cpu_s = {(int(fields[11]) + int(fields[12])) / TICKS:.1f}\n")
        sys.exit(0)
    pid = int(fields[1])
sys.exit("cpu_time: not called from ngspice")
