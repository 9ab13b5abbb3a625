import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402

LOCKED = """kq_ctrl: 42.021 ns lock 0 band 7 code 0 band_err 0 trim_err 0
kq_ctrl: started at 62.022 ns, manual band 7 code 22
kq_ctrl: 66.022 ns lock 0 band 7 code 22 band_err 0 trim_err 0
 Reference value :  5.88181e-07kq_ctrl: 834.022 ns lock 1 band 7 code 22 band_err 0 trim_err 0
"""


def test_lock_at_the_end_with_the_given_codes():
    verdict = loop.judge_logic(LOCKED, 7, 22)
    assert verdict["locked"] == 1
    assert verdict["lock_ns"] == pytest.approx(834.022)


def test_other_codes_or_a_lost_lock_fail():
    assert loop.judge_logic(LOCKED, 8, 22)["locked"] == 0
    assert loop.judge_logic(LOCKED, 7, 23)["locked"] == 0
    lost = LOCKED + "kq_ctrl: 870.000 ns lock 0 band 7 code 22 band_err 0 trim_err 0\n"
    verdict = loop.judge_logic(lost, 7, 22)
    assert verdict["locked"] == 0
    assert verdict["lock_ns"] == pytest.approx(834.022)


def test_error_flag_or_no_lock_fails():
    flagged = LOCKED.replace("834.022 ns lock 1 band 7 code 22 band_err 0", "834.022 ns lock 1 band 7 code 22 band_err 1")
    assert loop.judge_logic(flagged, 7, 22)["locked"] == 0
    never = "\n".join(LOCKED.splitlines()[:3])
    verdict = loop.judge_logic(never, 7, 22)
    assert verdict["locked"] == 0 and verdict["lock_ns"] is None


def test_silent_logic_fails():
    with pytest.raises(loop.BenchError):
        loop.judge_logic("no lines of the logic here\n", 7, 22)
