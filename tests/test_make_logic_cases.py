"""Tests of the generator of the logic bench's parameter sets."""
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import make_logic_cases as gen  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def block_runs():
    """A model_params.json as the model bench writes it, from the ff_cold set's values."""
    params = json.loads((CASES / "model_ff_cold.json").read_text())
    params["pump"]["offset_c"] = -1.25e-15
    params["preset"]["tap_ohm"] = 987.0
    params["notes"] = ["cpu ring_sweep: 5.41 min"]
    return params


def test_measured_parts_kept_and_planned_parts_set():
    params = block_runs()
    case = gen.case_from(params, "fast devices", "the run X")
    assert case["ring"] == params["ring"]
    assert case["preset"]["lo_v"] == params["preset"]["lo_v"]
    assert case["pump"]["offset_c"] == -1.25e-15
    assert case["preset"]["tap_ohm"] == 1500.0
    # code 32 at 1.2 V is 100 uA; up 1 % over at 0.6 V and 2 % under at 1.8 V, down the mirror image
    assert case["pump"]["up_a"][1] == pytest.approx([101e-6, 100e-6, 98e-6])
    assert case["pump"]["dn_a"][1] == pytest.approx([98e-6, 100e-6, 101e-6])
    assert "the run X" in case["source"] and "notes" not in case


def test_falling_band_fails():
    params = block_runs()
    row = params["ring"]["freq_hz"][3]
    row[2], row[3] = row[3], row[2]
    with pytest.raises(gen.CaseError, match="band 3"):
        gen.case_from(params, "x", "y")


@pytest.mark.parametrize("key", ["ring", "preset", "tail"])
def test_missing_part_fails(key):
    params = block_runs()
    del params[key]
    with pytest.raises(gen.CaseError, match=key):
        gen.case_from(params, "x", "y")


def test_short_table_fails():
    params = block_runs()
    params["ring"]["freq_hz"] = params["ring"]["freq_hz"][:15]
    with pytest.raises(gen.CaseError, match="16 rows"):
        gen.case_from(params, "x", "y")


def test_garbled_file_fails(tmp_path):
    bad = tmp_path / "model_params.json"
    bad.write_text("{ring: ")
    with pytest.raises(gen.CaseError):
        gen.main(["make_logic_cases.py", str(bad), "garbled_case", "x", "y"])
    assert not (CASES / "model_garbled_case.json").exists()
