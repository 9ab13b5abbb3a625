import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import model  # noqa: E402

VOLTS = [0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8]


def test_straight_curve_has_its_slope_everywhere():
    freqs = [3.5e9 + 400e6 * (v - 1.2) for v in VOLTS]
    for v in (0.6, 0.77, 1.13, 1.63, 1.8):
        assert model.curve_gain(VOLTS, freqs, v) == pytest.approx(400e6, rel=1e-9)
    assert model.local_gains(VOLTS, freqs) == pytest.approx((400e6, 400e6), rel=1e-9)


def test_bent_curve_gives_its_ends_in_either_order():
    # gain 300 MHz/V at 0.77 V rising to 500 MHz/V at 1.63 V, and the mirror image
    def rising(v):
        return 3.5e9 + 300e6 * (v - 0.77) + 0.5 * (200e6 / 0.86) * (v - 0.77) ** 2

    low, high = model.local_gains(VOLTS, [rising(v) for v in VOLTS])
    assert low == pytest.approx(300e6, rel=0.03)
    assert high == pytest.approx(500e6, rel=0.03)

    def falling_gain(v):
        return 3.5e9 + 500e6 * (v - 0.77) - 0.5 * (200e6 / 0.86) * (v - 0.77) ** 2

    low, high = model.local_gains(VOLTS, [falling_gain(v) for v in VOLTS])
    assert low == pytest.approx(300e6, rel=0.03)
    assert high == pytest.approx(500e6, rel=0.03)


def test_gain_at_a_point_follows_the_curve_not_its_secant():
    freqs = [3.5e9 + 300e6 * v + 100e6 * v * v for v in VOLTS]
    assert model.curve_gain(VOLTS, freqs, 1.2) == pytest.approx(300e6 + 200e6 * 1.2, rel=0.01)


def test_falling_curve_or_short_range_fails():
    with pytest.raises(model.ModelBenchError):
        model.local_gains(VOLTS, [4e9 - 300e6 * v for v in VOLTS])
    with pytest.raises(model.ModelBenchError):
        model.local_gains(VOLTS[1:], [3e9 + 300e6 * v for v in VOLTS[1:]])


def test_agreement_is_the_largest_difference_over_the_start_error():
    run = np.array([20, 10, 5, 2, 1]) * 1e-12
    near = np.array([20, 12, 5, 2, 1, 0, 0]) * 1e-12
    assert model.agreement_pct(near, run, 20e-12) == pytest.approx(10.0)
    assert model.agreement_pct(run, near[:5], 20e-12) == pytest.approx(10.0)
    # a model that corrects the wrong way is far off
    assert model.agreement_pct(-run, run, 20e-12) == pytest.approx(200.0)


def test_agreement_needs_enough_cycles_and_a_start_error():
    run = np.array([20, 10, 5, 2, 1]) * 1e-12
    with pytest.raises(model.ModelBenchError):
        model.agreement_pct(run[:3], run, 20e-12)
    with pytest.raises(model.ModelBenchError):
        model.agreement_pct(run, run[:3], 20e-12)
    with pytest.raises(model.ModelBenchError):
        model.agreement_pct(run, run, 0.0)
