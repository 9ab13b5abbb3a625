"""Closed loop of the real-number models: step accuracy, Kvco override, checks and failures."""

import copy
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import loop_response  # noqa: E402
import run_model  # noqa: E402
from run_model import ModelError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TYPICAL = CASES / "model_tt.json"
MANUAL = (7, 22)



@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    return run_model.build("icarus", tmp_path_factory.mktemp("icarus"))


@pytest.fixture(scope="module")
def params():
    return run_model.load_params(TYPICAL)


def step_run(built, folder, params, step_s, kvco=None):
    settings = run_model.settings_for(params, 32, manual=MANUAL, phase_step_s=100e-12,
                                      phase_step_after_lock_s=3e-6, hold_s=6e-6, step_s=step_s,
                                      kvco_override=kvco)
    return run_model.run(built, folder, params, settings)


@pytest.fixture(scope="module")
def runs(icarus, params, tmp_path_factory):
    folder = tmp_path_factory.mktemp("runs")
    return {name: step_run(icarus, folder / name, params, step, kvco)
            for name, step, kvco in (("step", 80e-12, None), ("half", 40e-12, None),
                                     ("override", 80e-12, 295e6))}


def test_halved_step_moves_response_under_one_percent(runs):
    _, coarse = loop_response.step_response(runs["step"])
    _, fine = loop_response.step_response(runs["half"])
    n = min(len(coarse), len(fine))
    assert np.max(np.abs(coarse[:n] - fine[:n])) < 0.01
    assert np.max(coarse) > 1.05
    a = loop_response.analyse(runs["step"])
    b = loop_response.analyse(runs["half"])
    assert a["bandwidth_mhz"] == pytest.approx(b["bandwidth_mhz"], rel=0.01)
    assert a["peaking_db"] == pytest.approx(b["peaking_db"], abs=0.05)


def test_locked_ring_runs_at_ratio_times_reference(runs, params):
    trace = runs["step"]
    fb = np.asarray(trace.fb_ns)
    late = fb[fb > trace.phase_step[0] - 1000.0]
    assert np.mean(np.diff(late[-200:])) == pytest.approx(8.0, rel=1e-5)
    vtune = trace.ref_vtune[-1]
    ring = params["ring"]
    frequency = np.interp(vtune, ring["vtune_v"], ring["freq_hz"][MANUAL[0]])
    assert frequency == pytest.approx(32 * 125e6, rel=2e-3)


def test_kvco_override_halves_bandwidth(runs):
    normal = loop_response.analyse(runs["step"])["bandwidth_mhz"]
    halved = loop_response.analyse(runs["override"])["bandwidth_mhz"]
    assert 3.5 < normal < 4.5
    assert 0.4 < halved / normal < 0.6


def test_illegal_code_is_counted(icarus, params, tmp_path):
    settings = run_model.settings_for(params, 32, manual=(7, 10), stop_s=2e-6, stop_locks=0)
    trace = run_model.run(icarus, tmp_path, params, settings)
    assert trace.failures >= 1
    assert any("code 10" in line for line in trace.asserts)


@pytest.mark.parametrize("tau_ns, flagged", [(40, False), (80, True)])
def test_unsettled_band_current_at_a_count_is_counted(icarus, params, tmp_path, tau_ns, flagged):
    # The first count starts 40 cycles after band 0 moves to 8, which leaves about 0.28 of the
    # step in the tail line: 9e-5 of the band with 40 ns, 5e-3 with 80 ns, against 1e-3.
    lagging = copy.deepcopy(params)
    lagging["tail"]["bypass_tau_s"] = [tau_ns * 1e-9] * 16
    settings = run_model.settings_for(lagging, 32, stop_s=2.5e-6, stop_locks=0)
    trace = run_model.run(icarus, tmp_path, lagging, settings)
    unsettled = [line for line in trace.asserts if "as a count starts" in line]
    assert bool(unsettled) == flagged, trace.asserts
    assert (trace.failures >= 1) == flagged


def test_model_fatal_fails_run(icarus, params, tmp_path):
    broken = copy.deepcopy(params)
    broken["filter"]["r1_ohm"] = -14e3
    settings = run_model.settings_for(broken, 32, stop_s=2e-6)
    with pytest.raises(ModelError):
        run_model.run(icarus, tmp_path, broken, settings)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    for simulator in ("verilator", "icarus"):
        with pytest.raises(ModelError):
            run_model.build(simulator, tmp_path / simulator)


@pytest.mark.parametrize("change", ["five_points", "fifteen_bands", "pump_row", "no_filter",
                                    "falling_vtune", "text_value", "no_tail", "fifteen_taus",
                                    "negative_corner"])
def test_garbled_parameter_set_fails(params, change):
    broken = copy.deepcopy(params)
    if change == "five_points":
        broken["ring"]["vtune_v"] = broken["ring"]["vtune_v"][:5]
        broken["ring"]["freq_hz"] = [row[:5] for row in broken["ring"]["freq_hz"]]
    elif change == "fifteen_bands":
        broken["ring"]["freq_hz"] = broken["ring"]["freq_hz"][:15]
    elif change == "pump_row":
        broken["pump"]["up_a"][1] = broken["pump"]["up_a"][1][:2]
    elif change == "no_filter":
        del broken["filter"]
    elif change == "falling_vtune":
        broken["ring"]["vtune_v"] = broken["ring"]["vtune_v"][::-1]
    elif change == "text_value":
        broken["preset"]["tap_ohm"] = "1.5k"
    elif change == "no_tail":
        del broken["tail"]
    elif change == "fifteen_taus":
        broken["tail"]["bypass_tau_s"] = broken["tail"]["bypass_tau_s"][:15]
    elif change == "negative_corner":
        broken["tail"]["corner_hz"] = -16e3
    with pytest.raises(ModelError):
        run_model.check_params(broken)


def test_parameter_sets_of_our_own_load():
    for path in sorted(CASES.glob("model_*.json")):
        params = json.loads(path.read_text())
        run_model.check_params(params)
        assert "case of our own" in params["source"]
