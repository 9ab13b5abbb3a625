import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "tests" / "rtl" / "kq_ctrl_tb.sv"
FAULT = ROOT / "tests" / "faults" / "ctrl_band_wrap.patch"

CASES = [
    "registers",
    "ratio_select",
    "search_0p1_band6_n28",
    "search_0p5_band9_n24",
    "search_0p9_band10_n32",
    "search_0p7_band12_n28",
    "search_0p9_band3_ratio3",
    "all_high_band0",
    "all_high_band1",
    "band15_in_reach",
    "unreachable_above_band15",
    "unreachable_below_band0",
    "reach_move_up",
    "reach_opposite_move",
    "trim_code_high",
    "trim_code_low",
    "trim_gain_negative",
    "before_loss",
    "loss_step_restart",
    "loss_sum_restart",
    "start_clears_loss",
    "manual_lock",
    "manual_loss",
    "manual_offset_1_64",
    "windows_64_256_32",
    "windows_count_32",
]


def run(command, cwd):
    assert shutil.which(command[0]), f"{command[0]} not found"
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def results(output):
    return [line for line in output.splitlines() if re.match(r"^(case |FAIL |unit_failures = )", line)]


def outcome(output):
    cases = {}
    for line in results(output):
        if line.startswith("case "):
            fields = line.split()
            cases[fields[1]] = fields[-1]
    summary = [line for line in output.splitlines() if line.startswith("unit_failures = ")]
    assert len(summary) == 1, output
    return cases, int(summary[0].split("=")[1])


def icarus(folder, rtl):
    image = folder / "kq_ctrl_tb.vvp"
    sources = [*map(str, sorted(rtl.glob("*.sv"))), str(TESTBENCH)]
    run(["iverilog", "-g2012", "-I", str(TESTBENCH.parent), "-o", str(image), *sources], folder)
    return run(["vvp", "-n", str(image)], folder)


@pytest.fixture(scope="module")
def icarus_output(tmp_path_factory):
    return icarus(tmp_path_factory.mktemp("icarus"), ROOT / "rtl")


def test_every_case_passes(icarus_output):
    cases, failures = outcome(icarus_output)
    assert list(cases) == CASES
    assert all(result == "pass" for result in cases.values()), cases
    assert failures == 0


def test_search_picks_nearer_band(icarus_output):
    bands = {}
    for line in results(icarus_output):
        match = re.match(r"^case (\S+) band=(\d+) ", line)
        if match:
            bands[match.group(1)] = int(match.group(2))
    assert bands["search_0p1_band6_n28"] == 6
    assert bands["search_0p9_band10_n32"] == 11
    assert bands["search_0p7_band12_n28"] == 13
    assert bands["search_0p5_band9_n24"] in (9, 10)
    assert bands["all_high_band0"] == 0
    assert bands["all_high_band1"] == 1


def test_verilator_agrees(icarus_output, tmp_path):
    sources = [*map(str, sorted((ROOT / "rtl").glob("*.sv"))), str(TESTBENCH)]
    run(["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "--top-module", "kq_ctrl_tb",
         f"-I{TESTBENCH.parent}",
         "-Mdir", str(tmp_path / "obj"), "-o", "kq_ctrl_tb", *sources], tmp_path)
    output = run([str(tmp_path / "obj" / "kq_ctrl_tb")], tmp_path)
    assert results(output) == results(icarus_output)


def test_band_wrap_fault_is_caught(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    run(["patch", "-p1", "-i", str(FAULT)], tmp_path)
    cases, failures = outcome(icarus(tmp_path, tmp_path / "rtl"))
    failing = {name for name, result in cases.items() if result != "pass"}
    assert failing == {"unreachable_above_band15", "unreachable_below_band0"}
    assert failures == 2
