#!/usr/bin/env python3
"""CPU minutes of a deck bench, from the time its ngspice run printed in run.log."""
import os
import re
import sys
from pathlib import Path

# This ngspice build reports elapsed time only (no getrusage). The run has one thread, so
# the elapsed time bounds its CPU time from above.
TIME_LINE = re.compile(r"^Total (?:CPU|elapsed) time \(seconds\) = ([0-9.eE+-]+)\s*$", re.MULTILINE)


def cpu_minutes(log_text):
    found = TIME_LINE.findall(log_text)
    if len(found) != 1:
        raise ValueError(f"expected one ngspice time line, found {len(found)}")
    seconds = float(found[0])
    if not seconds >= 0:
        raise ValueError(f"time {found[0]} is not a number of seconds")
    return seconds / 60


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    print(f"cpu_min = {cpu_minutes(log.read_text()):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"deck_cpu: {error}")
