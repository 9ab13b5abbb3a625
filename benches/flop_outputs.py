#!/usr/bin/env python3
"""Outputs of kq_ctrl that no flop drives straight, from Yosys's synthesised netlist."""
import json
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LINES = ("en", "band", "code", "preset_lo", "preset_mid", "preset_hi", "byp", "sel")
FLOP_PREFIXES = ("$_DFF_", "$_DFFE_", "$_SDFF_", "$_SDFFE_", "$_DFFSR_", "$_DFFSRE_")


class FlopCheckError(RuntimeError):
    pass


def synthesise(folder, sources=None, top="kq_ctrl"):
    """Flattened generic netlist of top as Yosys JSON, written into folder."""
    if shutil.which("yosys") is None:
        raise FlopCheckError("yosys not found")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(Path(s).resolve()) for s in (sources or sorted((ROOT / "rtl").glob("*.sv")))]
    netlist = folder / f"{top}.json"
    script = f"read_slang {' '.join(sources)} --top {top}; synth -flatten -top {top}; write_json {netlist}"
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or not netlist.is_file():
        raise FlopCheckError(f"yosys failed ({result.returncode}): {result.stderr.strip()[-500:]}")
    return netlist


def not_from_flops(netlist, lines=LINES, top="kq_ctrl"):
    """Bits of the given output ports whose net is not a flop's Q."""
    try:
        module = json.loads(Path(netlist).read_text())["modules"][top]
        ports = module["ports"]
        driven = set()
        for cell in module["cells"].values():
            if cell["type"].startswith(FLOP_PREFIXES):
                driven.update(bit for bit in cell["connections"]["Q"] if isinstance(bit, int))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FlopCheckError(f"unreadable netlist {netlist}: {error!r}") from error
    missing = [line for line in lines if line not in ports or ports[line]["direction"] != "output"]
    if missing:
        raise FlopCheckError(f"no output ports {missing} in {top}")
    return [f"{line}[{index}]" for line in lines for index, bit in enumerate(ports[line]["bits"])
            if bit not in driven]


def main(argv):
    folder = argv[1] if len(argv) > 1 else str(ROOT / "build" / "logic")
    try:
        bits = not_from_flops(synthesise(folder))
    except FlopCheckError as error:
        print(f"flop_outputs: {error}", file=sys.stderr)
        return 1
    for bit in bits:
        print(f"not from a flop: {bit}")
    print(f"lines_not_from_flops = {len(bits)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
