import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = loop.PERIOD
SETTLED = -20e-12


def synthetic(cycles=11, ratio=32, polarity=1, walk=0.0, start=25e-12, gain=0.2, slip_at=None):
    """Edges of a linearised loop started `start` off its settled offset.

    Each reference cycle the pump takes `gain` of the error away (with a reversed pump it adds
    it), the free-running phase walks by `walk`, and the ring gives `ratio` cycles between
    feedback edges, one more from cycle `slip_at` on.
    """
    ref = 1e-9 + PERIOD * np.arange(cycles + 1)
    errors = [start]
    for _ in range(cycles):
        errors.append(errors[-1] * (1 - polarity * gain) + walk)
    errors = np.array(errors)
    fb = ref + SETTLED + errors

    # ring edges: the feedback edge follows a ring edge by a fixed delay
    ring = []
    for k in range(-1, cycles + 1):
        first = fb[max(k, 0)] - (PERIOD if k < 0 else 0)
        last = fb[k + 1] if k + 1 <= cycles else fb[cycles] + PERIOD
        count = ratio + (1 if slip_at is not None and k >= slip_at else 0)
        ring += list(first - 0.7e-9 + (last - first) * np.arange(count) / count)
    vc1_change = polarity * 1e-3 * np.sum(errors[:-1]) / 25e-12
    return ref, fb, np.array(ring), vc1_change


def settling_edges(offsets):
    ref = 2e-9 + PERIOD * np.arange(len(offsets))
    return ref, ref + np.asarray(offsets)


def judge(edges, walk=0.0):
    ref, fb, ring, vc1_change = edges
    return loop.judge_transistors(ref, fb, ring, vc1_change, SETTLED, walk)


# the run on transistors alone

def test_right_loop():
    run = judge(synthetic())
    assert run["count_right"] == 1
    assert run["correction_right"] == 1
    assert set(run["counts"]) == {32}


def test_right_loop_from_the_other_side():
    run = judge(synthetic(start=-25e-12))
    assert run["count_right"] == 1
    assert run["correction_right"] == 1


def test_reversed_pump():
    assert judge(synthetic(polarity=-1))["correction_right"] == 0
    assert judge(synthetic(polarity=-1, start=-25e-12))["correction_right"] == 0


@pytest.mark.parametrize("ratio", [31, 33])
def test_divider_at_wrong_ratio(ratio):
    run = judge(synthetic(ratio=ratio))
    assert run["count_right"] == 0
    assert ratio in set(run["counts"])


def test_divider_slipping_once():
    run = judge(synthetic(slip_at=6))
    assert run["count_right"] == 0
    assert run["counts"].max() == 33


@pytest.mark.parametrize("walk", [2.5e-12, -2.5e-12])
def test_walking_phase(walk):
    run = judge(synthetic(walk=walk), walk=walk)
    assert run["walk_right"] == 0
    settling = {"locked": 1}
    assert loop.lock_verdict(settling, run) == 0


def test_start_too_near_the_settled_offset():
    assert judge(synthetic(start=5e-12))["correction_right"] == 0


def test_missing_feedback_edge():
    ref, fb, ring, vc1_change = synthetic()
    with pytest.raises(MeasureError):
        loop.judge_transistors(ref, np.delete(fb, 5), ring, vc1_change, SETTLED, 0.0)


# the settling run

def settled_offsets(drift_per_cycle=0.0):
    k = np.arange(160)
    return SETTLED + 300e-12 * 0.9 ** k + drift_per_cycle * k


def test_settling_locks():
    result = loop.judge_settling(*settling_edges(settled_offsets()))
    assert result["locked"] == 1
    assert result["offset"] == pytest.approx(SETTLED, abs=0.01e-12)
    assert result["initial"] == pytest.approx(SETTLED + 300e-12)


@pytest.mark.parametrize("rate", [0.1e-12, -0.1e-12])
def test_settling_walking_phase(rate):
    result = loop.judge_settling(*settling_edges(settled_offsets(rate)))
    assert result["locked"] == 0
    assert abs(result["drift"]) == pytest.approx(3.1e-12, rel=0.01)


def test_settling_too_short():
    with pytest.raises(MeasureError):
        loop.judge_settling(*settling_edges(settled_offsets()[:40]))


# the verdict

@pytest.mark.parametrize("settling, run, expected", [
    ({"locked": 1}, {"count_right": 1, "correction_right": 1, "walk_right": 1}, 1),
    ({"locked": 0}, {"count_right": 1, "correction_right": 1, "walk_right": 1}, 0),
    ({"locked": 1}, {"count_right": 0, "correction_right": 1, "walk_right": 1}, 0),
    ({"locked": 1}, {"count_right": 1, "correction_right": 0, "walk_right": 1}, 0),
    ({"locked": 1}, {"count_right": 1, "correction_right": 1, "walk_right": 0}, 0),
])
def test_lock_verdict(settling, run, expected):
    assert loop.lock_verdict(settling, run) == expected


def test_right_loop_verdict():
    settling = loop.judge_settling(*settling_edges(settled_offsets()))
    assert loop.lock_verdict(settling, judge(synthetic())) == 1
    assert loop.lock_verdict(settling, judge(synthetic(polarity=-1))) == 0
    assert loop.lock_verdict(settling, judge(synthetic(ratio=31))) == 0


# trim code

def test_trim_code():
    # 1.25 kA/(V s) * 32 / (350 MHz/V * 3.125 uA) = 36.6
    assert loop.trim_code(32, 350e6) == 37
    assert loop.trim_code(24, 350e6) == 27
    assert loop.legal_code(15) == 16
    assert loop.legal_code(70) == 63


# vtune correction from the warm-up

def creeping_ring(final=250e-12, creep=0.5e-12, tau=50e-9, count=600):
    """Ring edges whose period settles geometrically towards `final`, as after an operating point."""
    edges = [0.0]
    for _ in range(count):
        edges.append(edges[-1] + final - creep * np.exp(-edges[-1] / tau))
    return np.array(edges)


def test_expected_period_follows_the_creep():
    edges = creeping_ring()
    end = edges[400]
    periods, expected = loop.expected_period(edges, end, 1)
    assert periods.size == loop.WARM_WINDOWS
    assert np.all(np.diff(periods) > 0)
    actual = edges[400 + loop.RATIO] - edges[400]
    assert expected == pytest.approx(actual, abs=0.05e-12)
    assert abs(periods[-1] - actual) > 10 * abs(expected - actual)


def test_corrected_vtune_sign_and_size():
    slope = 600e6
    slow = loop.PERIOD * 1.001
    # 4 GHz less 32 / 8.008 ns is 3.996 MHz, which takes 6.66 mV at 600 MHz/V
    assert loop.corrected_vtune(1.0, slow, slope) == pytest.approx(1.00666, abs=1e-5)
    assert loop.corrected_vtune(1.0, loop.PERIOD / 1.001, slope) == pytest.approx(1.0 - 4e6 / slope, abs=1e-5)
    assert loop.corrected_vtune(1.0, loop.PERIOD, slope) == pytest.approx(1.0)


def test_expected_period_needs_three_windows():
    edges = creeping_ring(count=90)
    with pytest.raises(MeasureError):
        loop.expected_period(edges, edges[-1] + 1e-12, 1)


def test_period_swing_of_a_creeping_ring_is_small():
    edges = creeping_ring()
    assert loop.period_swing(edges, edges[-1]) < 0.05e-12


def test_period_swing_of_a_ringing_ring():
    # a 2 ps swing of every ring period at 140 MHz, summed over 32 of its 28.6 ring cycles
    k = np.arange(600)
    cycles = 1 / (140e6 * 250e-12)
    periods = 250e-12 + 2e-12 * np.sin(2 * np.pi * k / cycles)
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    expected = 2 * 2e-12 * abs(np.sin(np.pi * 32 / cycles) / np.sin(np.pi / cycles))
    assert loop.period_swing(edges, edges[-1]) == pytest.approx(expected, rel=0.1)
    doubled = np.concatenate(([0.0], np.cumsum(250e-12 + 4e-12 * np.sin(2 * np.pi * k / cycles))))
    assert loop.period_swing(doubled, doubled[-1]) == pytest.approx(2 * expected, rel=0.1)


def test_period_swing_needs_three_windows():
    with pytest.raises(loop.BenchError):
        loop.period_swing(creeping_ring(count=90), 1.0)


class ProbeBench:
    def __init__(self, edges):
        self.edges = edges

    def settle_clock(self, name, band, vtune):
        end = self.edges[-1] + 1e-12
        return None, None, end, loop.expected_period(self.edges, end, 1)[1]


CURVE = np.array([3.7e9, 3.85e9, 4.0e9, 4.15e9, 4.3e9])


def test_probe_scales_the_curve_to_a_slow_ring(capsys):
    # the ring settles 1 % slow of the curve, so the curve comes down by 1 %
    edges = creeping_ring(final=252.5e-12, creep=0.3e-12, tau=20e-9)
    scaled = loop.probe_part(ProbeBench(edges), 4, 1.2, CURVE)
    assert scaled / CURVE == pytest.approx(np.full(5, 1 / 1.01), rel=2e-4)
    vtune = float(np.interp(loop.TARGET, scaled, loop.CURVE_VOLTS))
    # 4 GHz at 500 MHz/V less 1 % needs 1 % of 4 GHz more, 80 mV
    assert vtune == pytest.approx(1.28, abs=0.5e-3)
    assert "curve_scale = 0.99" in capsys.readouterr().out


def test_probe_scales_the_curve_to_a_fast_ring():
    edges = creeping_ring(final=247.5e-12, creep=0.3e-12, tau=20e-9)
    scaled = loop.probe_part(ProbeBench(edges), 4, 1.2, CURVE)
    assert np.all(scaled > CURVE)
    assert float(np.interp(loop.TARGET, scaled, loop.CURVE_VOLTS)) < 1.2


def test_probe_out_of_reach():
    edges = creeping_ring(final=280e-12, creep=0.3e-12, tau=20e-9)
    with pytest.raises(loop.BenchError):
        loop.probe_part(ProbeBench(edges), 4, 1.2, CURVE)


# kq_bias moved on by its trend

def warm_record(rates):
    """A warm-up record whose nodes settle geometrically at the given ratios per 32 ring cycles."""
    t = np.arange(0, 40e-9, 5e-12)
    ring = 0.25e-9 * np.arange(1, 160)
    window = loop.RATIO * 0.25e-9
    names, columns = ["time"], [t]
    for name, (start, ratio) in rates.items():
        names.append(f"v({name})")
        columns.append(1.0 + start * ratio ** (t / window) if ratio is not None else
                       1.0 + start * np.sin(2 * np.pi * t / 3e-9))
    return names, np.column_stack(columns), ring


def test_settled_state_moves_kq_bias_alone():
    names, data, ring = warm_record({"xbias.vcasp": (-4e-3, 0.9), "xclock.xring.vg": (-4e-3, 0.9),
                                     "xbias.gp": (-4e-3, 1.02), "xbias.ripple": (1e-3, None),
                                     "vtune": (0.0, 0.5)})
    state, pushes = loop.settled_state(names, data, ring, 39e-9)
    assert set(pushes) == {"xbias.vcasp"}
    # the window means settle towards 1.0, so the push takes vcasp close to it
    assert abs(state["xbias.vcasp"] - 1.0) < 0.1 * abs(data[-1, 1] - 1.0)
    assert state["xbias.vcasp"] > data[-1, 1]
    assert state["xclock.xring.vg"] == pytest.approx(data[-1, 2])
    assert state["xbias.gp"] == pytest.approx(data[-1, 3])
    assert "vtune" not in state


def test_settled_state_needs_three_windows():
    names, data, ring = warm_record({"xbias.vcasp": (-4e-3, 0.9)})
    with pytest.raises(loop.BenchError):
        loop.settled_state(names, data, ring[:60], 39e-9)


# solver fallback

def test_failed_operating_point_runs_again_without_klu(monkeypatch, tmp_path, capsys):
    texts = []

    def fake_run(folder, name, text):
        texts.append(text)
        if len(texts) == 1:
            raise loop.BenchError("ring: ngspice failed (1): Error: The operating point could not be simulated")

    monkeypatch.setattr(loop, "run_deck", fake_run)
    bench = loop.Bench(tmp_path, 1.2, 2.5)
    bench.simulate("ring", ".options method=trap rshunt=1e9 klu\n")
    assert len(texts) == 2
    assert "klu" not in texts[1]
    assert "default solver" in capsys.readouterr().out


def test_other_failures_are_not_run_again(monkeypatch, tmp_path):
    def fake_run(folder, name, text):
        raise loop.BenchError("ring: ngspice failed (1): Error: no such vector v(fb)")

    monkeypatch.setattr(loop, "run_deck", fake_run)
    with pytest.raises(loop.BenchError):
        loop.Bench(tmp_path, 1.2, 2.5).simulate("ring", ".options method=trap rshunt=1e9 klu\n")


def test_both_solvers_failing_fails(monkeypatch, tmp_path):
    def fake_run(folder, name, text):
        raise loop.BenchError("ring: ngspice failed (0): doAnalyses: TRAN:  Timestep too small")

    monkeypatch.setattr(loop, "run_deck", fake_run)
    with pytest.raises(loop.BenchError):
        loop.Bench(tmp_path, 1.2, 2.5).simulate("ring", ".options method=trap rshunt=1e9 klu\n")


def test_growing_oscillation_is_no_correction():
    # offsets as in a loop whose ring swings wider every cycle around the right mean
    ref, fb, ring, vc1_change = synthetic()
    swing = 4e-12 * (-1.3) ** np.arange(ref.size)
    run = loop.judge_transistors(ref, fb + swing, ring, vc1_change, SETTLED, 0.0)
    assert run["correction_right"] == 0


PUMP_TABLE = {"codes": [16, 32], "vtune_v": [0.6, 1.8],
              "up_a": [[50e-6, 54e-6], [100e-6, 108e-6]], "dn_a": [[48e-6, 52e-6], [98e-6, 104e-6]]}


def test_measured_pump_interpolates_code_and_vtune():
    # at 1.2 V: code 16 reads (52 + 50) / 2 uA, code 32 reads (104 + 101) / 2 uA
    assert loop.measured_pump(PUMP_TABLE, 16, 1.2) == pytest.approx(51e-6)
    assert loop.measured_pump(PUMP_TABLE, 24, 1.2) == pytest.approx((51e-6 + 102.5e-6) / 2)


@pytest.mark.parametrize("code", [15, 33])
def test_measured_pump_outside_its_codes_fails(code):
    with pytest.raises(loop.BenchError):
        loop.measured_pump(PUMP_TABLE, code, 1.2)


def test_fast_start_scales_with_the_step_and_follows_the_filter():
    nominal = loop.fast_start(32 * loop.UNIT_CURRENT, 500e6, 0.3e-9)
    assert nominal < 0
    assert loop.fast_start(32 * loop.UNIT_CURRENT, 500e6, 0.6e-9) == pytest.approx(2 * nominal)
    larger = dict(loop.NOMINAL_FILTER, r1_ohm=2 * loop.FILTER_R1)
    assert loop.fast_start(32 * loop.UNIT_CURRENT, 500e6, 0.3e-9, larger) != pytest.approx(nominal, rel=0.05)


@pytest.mark.parametrize("icp, kvco", [(0.0, 500e6), (1e-4, -1.0)])
def test_fast_start_rejects_non_positive_values(icp, kvco):
    with pytest.raises(loop.BenchError):
        loop.fast_start(icp, kvco, 0.3e-9)
