import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "logic_reset.py"
STUB = ROOT / "tests" / "cases" / "kq_ctrl_stub_unknown.sv"
sys.path.insert(0, str(ROOT / "benches"))
import logic_reset  # noqa: E402
from logic_reset import ResetTestError  # noqa: E402


def fake_tools(folder, vvp_body):
    """A PATH folder with the real iverilog and a vvp stand-in."""
    folder.mkdir()
    (folder / "iverilog").symlink_to(shutil.which("iverilog"))
    vvp = folder / "vvp"
    vvp.write_text("#!/bin/sh\n" + vvp_body + "\n")
    vvp.chmod(0o755)
    return folder


def run_script(run_folder, path):
    environment = dict(os.environ, PATH=str(path))
    return subprocess.run([sys.executable, str(SCRIPT), str(run_folder)], capture_output=True,
                          text=True, env=environment, timeout=600)


def test_rtl_has_no_unknowns(tmp_path):
    assert logic_reset.reset_unknowns(tmp_path) == 0


def test_script_prints_one_figure(tmp_path):
    result = run_script(tmp_path / "run", os.environ["PATH"])
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["reset_unknowns = 0"]


def test_stub_unknowns_are_counted(tmp_path):
    # busy unknown and rdata[3] floating at address 2, in two copies over three checks
    assert logic_reset.reset_unknowns(tmp_path, [STUB]) == 12


def test_missing_source_fails(tmp_path):
    with pytest.raises(ResetTestError):
        logic_reset.reset_unknowns(tmp_path, [tmp_path / "absent.sv"])


def test_missing_tools_fail(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = run_script(tmp_path / "run", empty)
    assert result.returncode != 0
    assert "reset_unknowns" not in result.stdout


@pytest.mark.parametrize("body", [
    "exit 1",
    "echo 'reset_unknowns = 0'; exit 3",
    "echo 'nothing here'",
    "echo 'reset_unknowns = many'",
    "echo 'reset_unknowns = 0'; echo 'reset_unknowns = 0'",
])
def test_bad_simulator_runs_fail(tmp_path, body):
    result = run_script(tmp_path / "run", fake_tools(tmp_path / "bin", body))
    assert result.returncode != 0
    assert "reset_unknowns" not in result.stdout
