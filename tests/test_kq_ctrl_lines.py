import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "tests" / "rtl" / "kq_ctrl_lines_tb.sv"
FAULTS = ROOT / "tests" / "faults"
FIGURES = ("locks", "state_changes", "glitches", "off_edge", "overlaps", "bypass_misses", "shortest_hold")


def run(command, cwd):
    assert shutil.which(command[0]), f"{command[0]} not found"
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def figures(rtl, folder):
    image = folder / "lines.vvp"
    sources = [*map(str, sorted(rtl.glob("*.sv"))), str(TESTBENCH)]
    run(["iverilog", "-g2012", "-I", str(TESTBENCH.parent), "-o", str(image), *sources], folder)
    output = run(["vvp", "-n", str(image)], folder)
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", output, re.M)
        assert len(found) == 1, output
        values[name] = int(found[0])
    match = re.search(r"^transitions (.+)$", output, re.M)
    assert match, output
    words = match.group(1).split()
    values["transitions"] = {words[k]: int(words[k + 1]) for k in range(0, len(words), 2)}
    return values


def patched(tmp_path, patch):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    run(["patch", "-p1", "-i", str(FAULTS / patch)], tmp_path)
    return tmp_path / "rtl"


@pytest.fixture(scope="module")
def product(tmp_path_factory):
    return figures(ROOT / "rtl", tmp_path_factory.mktemp("lines"))


def test_no_glitch_or_overlap(product):
    # The manual band write stops the pump while byp is closed, so lock drops and returns once more.
    assert product["locks"] == 5
    assert product["state_changes"] > 40
    assert product["glitches"] == 0
    assert product["off_edge"] == 0
    assert product["overlaps"] == 0
    assert product["bypass_misses"] == 0
    assert product["shortest_hold"] >= 64


def test_transition_counts(product):
    # The first change of each line is its release from unknown at reset. Three calibrations
    # trim once each, and the manual phase adds one band write. The pump turns on after each of the
    # three calibrations and the manual start and off before the next, and the PUMP and BAND writes
    # in lock add one change and two.
    counts = product["transitions"]
    assert counts["en"] == 2
    assert counts["band"] == 15
    assert counts["code"] == 11
    assert counts["preset_lo"] == 7
    assert counts["preset_hi"] == 7
    assert counts["preset_mid"] == 13
    assert counts["byp"] == 10
    assert counts["sel"] == 3


def test_missing_break_cycle_is_caught(tmp_path):
    assert figures(patched(tmp_path, "ctrl_preset_no_break.patch"), tmp_path)["overlaps"] > 0


def test_zero_width_pulse_is_caught(tmp_path):
    assert figures(patched(tmp_path, "ctrl_state_glitch.patch"), tmp_path)["glitches"] > 0


def test_bypass_open_in_search_is_caught(tmp_path):
    assert figures(patched(tmp_path, "ctrl_bypass_powerup_only.patch"), tmp_path)["bypass_misses"] > 0


def test_broken_source_fails(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "kq_ctrl.sv").write_text("module kq_ctrl (\n")
    with pytest.raises(AssertionError):
        figures(tmp_path / "rtl", tmp_path)
