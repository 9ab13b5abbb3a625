import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import flop_outputs  # noqa: E402
from flop_outputs import FlopCheckError  # noqa: E402


def test_every_line_leaves_a_flop(tmp_path):
    assert flop_outputs.not_from_flops(flop_outputs.synthesise(tmp_path)) == []


def test_decoded_line_is_found(tmp_path):
    netlist = flop_outputs.synthesise(tmp_path, [CASES / "kq_ctrl_decoded_en.sv"])
    assert flop_outputs.not_from_flops(netlist) == ["en[0]"]


def test_missing_port_fails(tmp_path):
    netlist = flop_outputs.synthesise(tmp_path, [CASES / "kq_ctrl_decoded_en.sv"])
    with pytest.raises(FlopCheckError):
        flop_outputs.not_from_flops(netlist, lines=("en", "pump_on"))


@pytest.mark.parametrize("name", ["netlist_garbled.json", "no_such_netlist.json"])
def test_garbled_or_missing_netlist_fails(name):
    with pytest.raises(FlopCheckError):
        flop_outputs.not_from_flops(CASES / name)


def test_bad_source_fails(tmp_path):
    with pytest.raises(FlopCheckError):
        flop_outputs.synthesise(tmp_path, [CASES / "netlist_garbled.json"])
