#!/usr/bin/env python3
"""CPU minutes of every bench run that a signoff run left, by corner, from each run's own cpu_min."""
import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^cpu_min\s*=\s*(\S+)\s*$")
LOGS = ("command.log", "run.log")


class TableError(Exception):
    pass


def read_cpu(log):
    """The last cpu_min that a log prints, or None when it prints none."""
    value = None
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match[1])
            except ValueError:
                raise TableError(f"{log}: garbled line {line.strip()!r}") from None
            if not value >= 0:
                raise TableError(f"{log}: cpu_min {value} is not a time")
    return value


def collect(root):
    """{(run, corner): minutes or None} for every bench run under root, where run names the
    configuration and the path down to the bench.

    signoff keeps each bench run in a corner folder under spec/BENCH, for a fault under
    faults/FAULT/run/spec/BENCH. Logs further down are a bench's own runs, which the cpu_min it
    prints at its corner already counts, and logs higher up are signoff's own."""
    root = Path(root)
    if not root.is_dir():
        raise TableError(f"no signoff runs under {root}")
    found = {}
    for name in LOGS:
        for log in sorted(root.rglob(name)):
            folder = log.parent
            if folder.parent.parent.name != "spec":
                continue
            parts = folder.relative_to(root).parts
            key = ("/".join(parts[:-1]), parts[-1])
            minutes = read_cpu(log)
            if found.get(key) is None:
                found[key] = minutes
    if not found:
        raise TableError(f"no bench logs under {root}")
    return found


def table(found):
    corners = sorted({corner for _, corner in found})
    runs = sorted({run for run, _ in found})
    lines = ["| bench run | " + " | ".join(corners) + " | total |",
             "|---|" + "---|" * (len(corners) + 1)]
    totals = {corner: 0.0 for corner in corners}
    for run in runs:
        cells, total = [], 0.0
        for corner in corners:
            if (run, corner) not in found:
                cells.append("")
            elif found[run, corner] is None:
                cells.append("not printed")
            else:
                cells.append(f"{found[run, corner]:.1f}")
                total += found[run, corner]
                totals[corner] += found[run, corner]
        lines.append(f"| {run} | " + " | ".join(cells) + f" | {total:.1f} |")
    lines.append("| all printed | " + " | ".join(f"{totals[c]:.1f}" for c in corners)
                 + f" | {sum(totals.values()):.1f} |")
    missing = sum(1 for value in found.values() if value is None)
    if missing:
        lines.append("")
        lines.append(f"{missing} run(s) printed no cpu_min, so the totals leave them out.")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", nargs="?", default="build/signoff")
    args = parser.parse_args()
    print("\n".join(table(collect(args.root))))


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError) as error:
        sys.exit(f"cpu table: {error}")
