import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import deck_cpu  # noqa: E402


def test_minutes_from_the_time_line():
    text = "step_pct = 0.02\nTotal elapsed time (seconds) = 90.000 \n"
    assert deck_cpu.cpu_minutes(text) == pytest.approx(1.5)


def test_cpu_line_is_read_too():
    assert deck_cpu.cpu_minutes("Total CPU time (seconds) = 30\n") == pytest.approx(0.5)


@pytest.mark.parametrize("text", ["", "Total elapsed time (seconds) = \n",
                                  "Total elapsed time (seconds) = 1\nTotal elapsed time (seconds) = 2\n",
                                  "Total elapsed time (seconds) = -4\n"])
def test_missing_or_garbled_time_fails(text):
    with pytest.raises(ValueError):
        deck_cpu.cpu_minutes(text)
