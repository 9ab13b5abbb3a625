import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import logic  # noqa: E402
import run_model  # noqa: E402
from run_model import ModelError, Trace  # noqa: E402

FAULT = ROOT / "tests" / "faults" / "ctrl_bypass_powerup_only.patch"


def status(t_ns, byp, en=1, band=8, code=0, lock=0):
    return {"t_ns": t_ns, "lock": lock, "band_err": 0, "trim_err": 0, "busy": 1, "loss": 0,
            "restarts": 0, "band": band, "code": code, "en": en, "preset": "010", "sel": 0, "byp": byp}


def trace(*entries):
    return Trace(status=list(entries))


# a power-up, one band move, the switch opening, the pump and the lock claim
GOOD = [status(0, 1, en=0, band=0), status(8, 1, band=0), status(1000, 1, band=8),
        status(2000, 0), status(2008, 0, code=30), status(9000, 0, code=30, lock=1)]


def test_clean_sequence_has_no_miss():
    assert logic.bypass_misses(trace(*GOOD)) == []


def test_band_move_with_switch_open_is_one_miss():
    bad = GOOD[:4] + [status(2004, 0, band=9), status(2008, 0, band=9, code=30)]
    assert logic.bypass_misses(trace(*bad)) == ["band 8 to 9 with byp open at 2004 ns"]


def test_switch_open_with_ring_off_is_a_miss():
    bad = [status(0, 0, en=0, band=0)] + GOOD[1:]
    assert logic.bypass_misses(trace(*bad)) == ["byp open with the ring off at 0 ns"]


def test_switch_closed_at_pump_start_or_lock_claim():
    late = GOOD[:3] + [status(2000, 1, code=30), status(2008, 0, code=30),
                       status(9000, 1, code=30, lock=1)]
    assert logic.bypass_misses(trace(*late)) == ["pump started with byp closed at 2000 ns",
                                                 "byp closed at the lock claim at 9000 ns"]


@pytest.mark.parametrize("first, second", [(status(1000, 1, band=0), status(1000, 1, band=8)),
                                           (status(1000, 0, band=8), status(1000, 1, band=8))])
def test_lines_at_one_instant_are_one_change(first, second):
    # the band and byp printed one after the other at the same edge, in either order
    entries = GOOD[:2] + [first, second] + GOOD[3:]
    assert logic.bypass_misses(trace(*entries)) == []


def test_empty_or_garbled_trace_fails():
    with pytest.raises(ModelError):
        logic.bypass_misses(trace())
    garbled = dict(GOOD[2])
    del garbled["byp"]
    with pytest.raises(ModelError):
        logic.bypass_misses(trace(*GOOD[:2], garbled, *GOOD[3:]))


@pytest.fixture(scope="module")
def restart_case():
    return next(case for case in logic.build_cases() if case.name == "tt_jump")


def run_case(case, folder):
    params = logic.load(case.params)
    built = run_model.build("icarus", folder / "build")
    run = run_model.run(built, folder / "run", params, logic.settings(case, params))
    return logic.judge(case, params, run)[1]


def test_search_and_restart_keep_the_switch_closed(restart_case, tmp_path):
    assert run_case(restart_case, tmp_path) == []


def test_switch_closed_only_at_power_up_fails(restart_case, tmp_path, monkeypatch):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True, capture_output=True)
    monkeypatch.setattr(run_model, "RTL", tmp_path / "rtl")
    failed = run_case(restart_case, tmp_path)
    assert any("with byp open" in item for item in failed), failed
