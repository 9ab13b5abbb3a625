#!/usr/bin/env python3
"""Reset test of kq_ctrl under Icarus: prints reset_unknowns = N."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "benches" / "kq_ctrl_reset_tb.sv"
FIGURE = re.compile(r"^reset_unknowns = (\d+)$")


class ResetTestError(RuntimeError):
    pass


def run_tool(command, folder):
    if shutil.which(command[0]) is None:
        raise ResetTestError(f"{command[0]} not found")
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired as error:
        raise ResetTestError(f"{command[0]} timed out") from error
    if result.returncode != 0:
        raise ResetTestError(f"{command[0]} failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    return result.stdout


def reset_unknowns(folder, sources=None):
    """Compile and run the reset testbench in folder and return the number of unknown output bits."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if sources is None:
        sources = sorted((ROOT / "rtl").glob("*.sv"))
    sources = [Path(source).resolve() for source in sources]
    if not sources:
        raise ResetTestError("no RTL sources")
    for source in sources + [TESTBENCH]:
        if not source.is_file():
            raise ResetTestError(f"missing {source}")

    image = folder / "kq_ctrl_reset.vvp"
    run_tool(["iverilog", "-g2012", "-o", str(image), *map(str, sources), str(TESTBENCH)], folder)
    output = run_tool(["vvp", "-n", str(image)], folder)

    lines = [line.strip() for line in output.splitlines() if line.strip().startswith("reset_unknowns")]
    if len(lines) != 1:
        raise ResetTestError(f"expected one reset_unknowns line, found {len(lines)}:\n{output}")
    match = FIGURE.match(lines[0])
    if match is None:
        raise ResetTestError(f"unparsed line: {lines[0]}")
    return int(match.group(1))


def main(argv):
    if len(argv) != 2:
        print("usage: logic_reset.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        unknowns = reset_unknowns(argv[1])
    except ResetTestError as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
