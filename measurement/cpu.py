"""Print the user CPU time of the ngspice process that called this script (from its .control)."""

import os
import sys


def ngspice_user_seconds():
    pid = os.getppid()
    while pid > 1:
        with open(f"/proc/{pid}/stat") as stat:
            fields = stat.read().rsplit(")", 1)[1].split()
        with open(f"/proc/{pid}/comm") as comm:
            if comm.read().strip() == "ngspice":
                return int(fields[11]) / os.sysconf("SC_CLK_TCK")
        pid = int(fields[1])
    raise RuntimeError("no ngspice process above this one")


if __name__ == "__main__":
    try:
        print(f"\ncpu_s = {ngspice_user_seconds():.2f}")
    except (OSError, RuntimeError, ValueError) as error:
        print(f"cpu time not read: {error}", file=sys.stderr)
        sys.exit(1)
