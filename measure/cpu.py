"""CPU time of the calling simulator"""

import os
import sys


def simulator_seconds(pid=None, name="ngspice"):
    """User plus system CPU seconds of the nearest ancestor process called name."""
    pid = os.getppid() if pid is None else pid
    ticks = os.sysconf("SC_CLK_TCK")
    while pid > 1:
        with open(f"/proc/{pid}/stat") as handle:
            stat = handle.read()
        command = stat[stat.index("(") + 1:stat.rindex(")")]
        fields = stat[stat.rindex(")") + 2:].split()
        if command.startswith(name):
            return (int(fields[11]) + int(fields[12])) / ticks
        pid = int(fields[1])
    raise RuntimeError(f"no {name} process above this one")


if __name__ == "__main__":
    try:
        print(f"\ncpu_s = {simulator_seconds():.1f}")
    except (OSError, RuntimeError, ValueError) as error:
        print(f"cpu time not read: {error}", file=sys.stderr)
        sys.exit(1)
