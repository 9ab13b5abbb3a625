import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import jitter  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# integration

def flat(level, f_low=1e3, f_high=1e9):
    f = np.logspace(math.log10(f_low), math.log10(f_high), 61)
    return f, np.full_like(f, level)


def test_flat_spectrum_at_2ghz():
    # -100 dBc/Hz over 62.49 MHz is 0.0125 rad^2 with both sidebands, so 8.897 ps at 2 GHz
    f, level = flat(-100.0)
    expected = math.sqrt(2 * 1e-10 * (62.5e6 - 10e3)) / (2 * math.pi * 2e9)
    assert expected == pytest.approx(8.897e-12, rel=1e-3)
    assert jitter.integrated_jitter(f, level, 2e9) == pytest.approx(expected, rel=1e-3)


def test_carrier_and_level_scale():
    f, level = flat(-100.0)
    at_2ghz = jitter.integrated_jitter(f, level, 2e9)
    assert jitter.integrated_jitter(f, level, 4e9) == pytest.approx(at_2ghz / 2, rel=1e-3)
    assert jitter.integrated_jitter(f, level + 6.0206, 2e9) == pytest.approx(2 * at_2ghz, rel=1e-3)


def test_band_edges_only():
    # a -60 dBc/Hz shelf outside 10 kHz to 62.5 MHz must not count
    f = np.array([1e3, 9.9e3, 10e3, 62.5e6, 63e6, 1e9])
    level = np.array([-60.0, -60.0, -100.0, -100.0, -60.0, -60.0])
    inside = jitter.integrated_jitter(f, level, 2e9)
    assert inside == pytest.approx(8.897e-12, rel=2e-3)


def test_delay_and_dbc_agree():
    # a delay density that reads -100 dBc/Hz at 2 GHz integrates to the same jitter
    f, level = flat(-100.0)
    delay = 2 * 10 ** (level / 10) / (2 * math.pi * 2e9) ** 2
    assert jitter.delay_to_dbc(delay, 2e9) == pytest.approx(level)
    assert jitter.delay_to_dbc(delay, 4e9) == pytest.approx(level + 6.0206, abs=1e-3)


@pytest.mark.parametrize("f, level", [
    (np.array([2e4, 1e8]), np.array([-100.0, -100.0])),
    (np.array([1e3, 1e7]), np.array([-100.0, -100.0])),
    (np.array([1e3, 1e9, 1e8]), np.array([-100.0, -100.0, -100.0])),
    (np.array([1e3, 1e9]), np.array([-100.0, np.nan])),
    (np.array([1e3, 1e9]), np.array([-100.0])),
])
def test_bad_spectrum_fails(f, level):
    with pytest.raises(jitter.JitterError):
        jitter.integrated_jitter(f, level, 2e9)


# loop

def planned_loop():
    # trim target 1.25 kA/(V s): 100 uA, 350 MHz/V, N = 28
    return jitter.Loop(14e3, 28e-12, 28e-12 / 30, 100e-6, 350e6, 28, 125e6)


def test_loop_matches_polynomials():
    loop = planned_loop()
    r1, c1, c2 = 14e3, 28e-12, 28e-12 / 30
    gain = 100e-6 * 350e6 / 28
    # G(s) = gain (1 + s r1 c1) / (s^2 (c1 + c2) (1 + s r1 c1 c2 / (c1 + c2)))
    numerator = gain * np.array([r1 * c1, 1.0])
    denominator = (c1 + c2) * np.array([r1 * c1 * c2 / (c1 + c2), 1.0, 0.0, 0.0])
    closed = (numerator, np.polyadd(denominator, numerator))
    f = np.logspace(4, 9, 200)
    _, response = signal.freqs(*closed, worN=2 * np.pi * f)
    assert np.allclose(loop.low_pass(f), response, rtol=1e-6)


def test_loop_bandwidth_and_high_pass_shape():
    loop = planned_loop()
    assert 3.5e6 < loop.bandwidth() < 4.5e6
    assert loop.peaking_db() < 1.5
    # type II: the ring's noise falls 40 dB a decade below the bandwidth and passes above it
    low = np.abs(loop.high_pass(np.array([10e3, 20e3])))
    assert 20 * np.log10(low[1] / low[0]) == pytest.approx(12.04, abs=0.1)
    assert abs(loop.high_pass(np.array([1e9]))[0]) == pytest.approx(1.0, abs=1e-3)
    # above the filter zero the loop is first order, so four times the pump current gives nearly
    # four times the bandwidth
    faster = jitter.Loop(14e3, 28e-12, 28e-12 / 30, 400e-6, 350e6, 28, 125e6)
    assert 3.0 < faster.bandwidth() / loop.bandwidth() < 4.2


def test_pump_transfer_at_low_offset():
    # well inside the loop a pump current i is cancelled by a delay of i / (Icp fref)
    loop = planned_loop()
    f = np.array([10e3])
    expected = 1 / (100e-6 * 125e6)
    assert abs(loop.pump_to_delay(f)[0]) == pytest.approx(expected, rel=0.01)


def test_loop_from_parameter_set():
    parameters = jitter.load_parameters(CASES / "jitter_params.json")
    loop = jitter.loop_from(parameters, {"ratio": 32, "band": 7, "vtune_v": 1.11, "code": 22,
                                         "kvco_hz_v": 598e6})
    assert loop.icp == pytest.approx(22 * 3.125e-6)
    assert loop.f0 == pytest.approx(4e9)
    assert jitter.pump_current(parameters, 40, 0.9) == pytest.approx(40 * 3.125e-6)
    assert jitter.pump_current(parameters, 10, 0.9) == pytest.approx(10 * 3.125e-6)


@pytest.mark.parametrize("values", [(0, 28e-12, 1e-12, 1e-4, 3e8, 28, 125e6),
                                    (14e3, 28e-12, 1e-12, np.nan, 3e8, 28, 125e6),
                                    (14e3, 28e-12, 1e-12, 1e-4, -3e8, 28, 125e6)])
def test_bad_loop_fails(values):
    with pytest.raises(jitter.JitterError):
        jitter.Loop(*values)


# impulse sensitivity

def synthetic_edges(case):
    period = case["period_s"]
    kicks = [(case["first_edge_s"] + k["cycle"] * period, k["step_s"]) for k in case["kicks"]]
    rng = np.random.default_rng(3)
    series = {}
    for name, offset in case["series_offsets_cycles"].items():
        n = np.arange(case["cycles"]) + offset
        t = case["first_edge_s"] + n * period + case["drift_s_per_cycle2"] * n ** 2
        for moment, step in kicks:
            t = t + np.where(t > moment, step, 0.0)
            # edges just after a kick are disturbed and must be left out
            near = (t > moment) & (t < moment + period)
            t = t + np.where(near, case["disturbance_s"] * rng.standard_normal(t.size), 0.0)
        series[name] = np.sort(t)
    return series, np.array([moment for moment, _ in kicks]), np.array([step for _, step in kicks])


def test_kick_steps_sign_and_size():
    case = json.loads((CASES / "jitter_kicks.json").read_text())
    series, moments, steps = synthetic_edges(case)
    found = jitter.kick_jumps(series, moments, case["period_s"])
    assert np.allclose(found, steps, atol=0.02e-12)


def test_kick_phases():
    reference = 1e-9 + np.arange(20) * 250e-12
    moments = np.array([1e-9 + 2.25 * 250e-12, 1e-9 + 7.8 * 250e-12])
    assert np.allclose(jitter.kick_phases(reference, moments), [0.25, 0.8])
    with pytest.raises(jitter.JitterError):
        jitter.kick_phases(reference, [0.5e-9])


def test_kick_without_settled_edges_fails():
    case = json.loads((CASES / "jitter_kicks.json").read_text())
    series, moments, _ = synthetic_edges(case)
    crowded = np.array([moments[0], moments[0] + 0.5 * case["period_s"]])
    with pytest.raises(jitter.JitterError):
        jitter.kick_jumps(series, crowded, case["period_s"])


def sensitivity_case():
    # one shape in each node's own phase
    shape = np.zeros(2 * jitter.HARMONICS + 1)
    shape[:5] = [100.0, 1500.0, -700.0, 300.0, 200.0]
    delays = {"n1p": 0.16, "n2p": 0.33, "outp": 0.0}
    phases, values = {}, {}
    for k, node in enumerate(delays):
        phases[node] = (np.arange(7) / 7 + 0.05 * k + 0.02) % 1.0
        own = np.mod(phases[node] - delays[node], 1.0)
        values[node] = jitter.fourier_matrix(own) @ shape
    return shape, delays, phases, values


def test_sensitivity_fit():
    shape, delays, phases, values = sensitivity_case()
    fit = jitter.fit_sensitivity(phases, values, delays)
    assert np.allclose(fit["shape"], shape, rtol=1e-6, atol=1e-3)
    for node in delays:
        assert np.allclose(jitter.sensitivity_at(fit, node, phases[node]), values[node], rtol=1e-6, atol=1e-3)


def test_sign_of_the_sensitivity():
    # a kick that delays the edges gives a positive sensitivity and the fit keeps its sign
    shape, delays, phases, values = sensitivity_case()
    fit = jitter.fit_sensitivity(phases, {k: -v for k, v in values.items()}, delays)
    assert np.allclose(fit["shape"], -shape, rtol=1e-6, atol=1e-3)


def test_clustered_kicks_fail():
    _, _, phases, values = sensitivity_case()
    phases = {node: np.linspace(0.0, 0.4, 7) for node in phases}
    with pytest.raises(jitter.JitterError):
        jitter.fit_sensitivity(phases, values, {node: 0.0 for node in phases})


def test_garbled_kicks_fail():
    _, delays, phases, values = sensitivity_case()
    with pytest.raises(jitter.JitterError):
        jitter.fit_sensitivity(phases, dict(values, n1p=values["n1p"][:5]), delays)
    with pytest.raises(jitter.JitterError):
        jitter.fit_sensitivity(phases, dict(values, n2p=np.full(7, np.nan)), delays)


# linearity from kicks of twice the charge at their twins' phases

def test_twin_linearity_reads_the_excess():
    single = np.array([1.2e-12, -0.8e-12, 2.1e-12, 0.3e-12, -1.9e-12])
    assert jitter.twin_linearity(single, 2 * single) == pytest.approx((0.0, 0.0), abs=1e-12)
    # larger twins read high, smaller ones low, whatever the step's sign
    excess, error = jitter.twin_linearity(single, 2.6 * single)
    assert excess == pytest.approx(0.3, abs=1e-9) and error == pytest.approx(0.0, abs=1e-9)
    assert jitter.twin_linearity(single, 1.4 * single)[0] == pytest.approx(-0.3, abs=1e-9)
    assert jitter.twin_linearity(-single, -2.6 * single)[0] == pytest.approx(0.3, abs=1e-9)


def test_twin_linearity_error_grows_with_scatter():
    single = np.array([1.0, -1.0, 1.0, -1.0]) * 1e-12
    double = 2 * single + np.array([0.1, 0.1, -0.1, -0.1]) * 1e-12
    excess, error = jitter.twin_linearity(single, double)
    assert excess == pytest.approx(0.0, abs=1e-9)
    assert error == pytest.approx(math.sqrt(4 * 0.01 / 3 / 16), rel=1e-6)


@pytest.mark.parametrize("single, double", [
    (np.array([1.0, 2.0, 3.0]), np.array([2.0, 4.0])),
    (np.array([1.0, 2.0]), np.array([2.0, 4.0])),
    (np.array([1.0, np.nan, 3.0]), np.array([2.0, 4.0, 6.0])),
    (np.zeros(4), np.ones(4)),
])
def test_bad_twins_fail(single, double):
    with pytest.raises(jitter.JitterError):
        jitter.twin_linearity(single, double)


def test_twin_schedule_follows_the_steps():
    schedule = jitter.kick_schedule(250e-12)
    steps = np.array([1.0, -2.0, 0.5, 3.0, -1.0, 2.0, 0.0, 1.5, -0.5, 9.0]) * 1e-12
    twins = jitter.twin_schedule(schedule, steps, 4)
    assert len(twins) == 4
    # each twin at twice the current, later by the sum of the earlier steps
    for (node, current, begin), (twin_node, twin_current, twin_begin), shift in zip(
            schedule, twins, [0.0, 1e-12, -1e-12, -0.5e-12]):
        assert twin_node == node and twin_current == pytest.approx(2 * current)
        assert twin_begin - begin == pytest.approx(shift, abs=1e-18)
    with pytest.raises(jitter.JitterError):
        jitter.twin_schedule(schedule, steps[:3], 4)
    with pytest.raises(jitter.JitterError):
        jitter.twin_schedule(schedule, np.full(10, np.nan), 4)


def test_crossings_of_a_sine():
    t = np.linspace(0, 2e-9, 161)
    v = np.sin(2 * np.pi * 2e9 * t - 0.3)
    edges = jitter.crossings(t, v)
    expected = (0.3 / (2 * np.pi) + np.arange(4)) / 2e9
    assert np.allclose(edges["rise"], expected, atol=2e-15)
    assert np.allclose(edges["fall"], expected + 0.25e-9, atol=2e-15)


def test_kick_schedule_covers_the_cycle():
    schedule = jitter.kick_schedule(250e-12)
    assert len(schedule) == 21
    centres = np.array([s[2] for s in schedule]) + jitter.KICK_RISE + jitter.KICK_WIDTH / 2
    assert np.min(np.diff(centres)) >= (jitter.KICK_SPACING - 1) * 250e-12
    for node in range(3):
        mine = np.array([c for c, s in zip(centres, schedule) if s[0] == node])
        assert jitter.largest_gap(mine / 250e-12) <= 0.15
        # a ring 1 % slow still leaves the kicks spread
        assert jitter.largest_gap(mine / 252.5e-12) <= 0.35
        assert all(s[1] == jitter.KICK_CURRENT for s in schedule)


# inputs

def test_parameter_set_loads():
    parameters = jitter.load_parameters(CASES / "jitter_params.json")
    assert jitter.ring_frequency(parameters, 7, 1.2) == pytest.approx(4.08e9, rel=0.01)


@pytest.mark.parametrize("name", ["jitter_params_garbled.json", "jitter_params_no_c1.json",
                                  "jitter_params_fifteen_bands.json", "jitter_params_missing.json"])
def test_bad_parameter_set_fails(name):
    with pytest.raises(jitter.JitterError):
        jitter.load_parameters(CASES / name)


@pytest.mark.parametrize("text", ["32:7:1.1:22", "30:7:1.1:22:6e8", "32:16:1.1:22:6e8",
                                  "32:7:1.1:0:6e8", "32:7:x:22:6e8"])
def test_bad_lock_fails(text):
    with pytest.raises(jitter.JitterError):
        jitter.parse_lock(text)


def write_raw(path, names, rows, flags="real"):
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    data = np.asarray(rows, dtype="<f8")
    if flags == "complex":
        data = np.stack((data, np.zeros_like(data)), axis=-1)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


def test_device_spectra(tmp_path):
    names = ["frequency", "onoise_spectrum", "onoise_r1", "onoise_r1_therm", "onoise_q.xring.xqa1.qnpn",
             "onoise_q.xring.xqa1.qnpn_1/f noise", "onoise_q.xring.xqa1.qnpn_shot noise"]
    rows = [[1e4, 5e-9, 3e-9, 3e-9, 4e-9, 1e-9, math.sqrt(15) * 1e-9],
            [1e5, 5e-9, 3e-9, 3e-9, 4e-9, 1e-9, math.sqrt(15) * 1e-9]]
    write_raw(tmp_path / "a.raw", names, rows, "complex")
    f, total, devices = jitter.device_spectra(tmp_path / "a.raw")
    assert set(devices) == {"r1", "q.xring.xqa1.qnpn"}
    assert jitter.device_path("q.xring.xqa1.qnpn") == ["xring", "xqa1", "qnpn"]
    # totals that do not add up fail
    rows[1][2] = 1e-9
    write_raw(tmp_path / "b.raw", names, rows)
    with pytest.raises(jitter.JitterError):
        jitter.device_spectra(tmp_path / "b.raw")


def test_bad_raw_fails(tmp_path):
    with pytest.raises(jitter.JitterError):
        jitter.read_raw(CASES / "jitter_noise_truncated.raw")
    with pytest.raises(jitter.JitterError):
        jitter.read_raw(tmp_path / "missing.raw")
    (tmp_path / "text.raw").write_text("Title: x\nNo. Variables: 2\n")
    with pytest.raises(jitter.JitterError):
        jitter.read_raw(tmp_path / "text.raw")


def test_simulation_needs_the_environment(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(jitter.JitterError):
        jitter.environment_lines(tmp_path, [])


# node gains

def test_gain_solve_separates_a_node_acting_through_another():
    # the ring follows vd at 400 MHz/V and vg at -900 MHz/V; vref reaches the ring only through
    # vg (0.6 V/V), so its own gain must come out near zero
    gains = np.array([400e6, -900e6, 0.0])
    dv = np.array([[5e-3, 0.2e-3, 0.0],
                   [0.0, 1e-3, 0.0],
                   [0.0, 0.6 * -8e-3, -8e-3]])
    found = jitter.solve_gains(dv, dv @ gains)
    assert found == pytest.approx(gains, abs=1e3)
    # the same steps in another order give the same gains
    order = [2, 0, 1]
    assert jitter.solve_gains(dv[order], (dv @ gains)[order]) == pytest.approx(gains, abs=1e3)


def test_gain_solve_two_nodes_and_sign():
    dv = np.array([[2e-3, 0.0], [1e-3, 3e-3]])
    found = jitter.solve_gains(dv, dv @ np.array([-300e6, 50e6]))
    assert found == pytest.approx([-300e6, 50e6], rel=1e-9)


@pytest.mark.parametrize("dv, df", [
    (np.array([[1e-3, 2e-3], [2e-3, 4e-3]]), np.array([1e6, 2e6])),
    (np.array([[1e-3, 0.0], [2e-3, 0.0]]), np.array([1e6, 2e6])),
    (np.array([[1e-3, 0.0], [0.0, np.nan]]), np.array([1e6, 2e6])),
    (np.array([[1e-3, 0.0], [0.0, 1e-3]]), np.array([1e6])),
])
def test_bad_gain_solve_fails(dv, df):
    with pytest.raises(jitter.JitterError):
        jitter.solve_gains(dv, df)


def test_gain_check():
    gains = np.array([400e6, -900e6])
    # a vtune step that moves vd by 10 mV and vg by 1 mV predicts 3.1 MHz; the ring moved 3.0
    assert jitter.gain_check_pct(gains, np.array([10e-3, 1e-3]), 3.0e6) == pytest.approx(3.333, rel=1e-3)
    assert jitter.gain_check_pct(gains, np.array([10e-3, 1e-3]), 3.1e6) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(jitter.JitterError):
        jitter.gain_check_pct(gains, np.array([10e-3, 1e-3]), 0.0)


def test_window_state_of_a_known_ring():
    # 4 GHz, then 4.04 GHz after 5 ns, with a probe that steps by 2 mV and ripples at 8 GHz
    t = np.linspace(0, 10e-9, 40001)
    frequency = np.where(t < 5e-9, 4e9, 4.04e9)
    phase = np.cumsum(frequency) * (t[1] - t[0])
    edges = jitter.crossings(t, np.sin(2 * np.pi * phase))["rise"]
    probe = 0.9 + np.where(t < 5e-9, 0.0, 2e-3) + 5e-3 * np.sin(4 * np.pi * phase)
    before = jitter.window_state(t, edges, [probe], 0.5e-9, 4.5e-9)
    after = jitter.window_state(t, edges, [probe], 5.5e-9, 9.5e-9)
    assert after[0] - before[0] == pytest.approx(40e6, rel=0.02)
    assert after[1][0] - before[1][0] == pytest.approx(2e-3, rel=0.05)
    with pytest.raises(jitter.JitterError):
        jitter.window_state(t, edges, [probe], 11e-9, 12e-9)


def test_gain_schedule_windows_follow_steps():
    steps, windows = jitter.gain_schedule(2)
    assert len(steps) == 4 and len(windows) == 5
    assert windows[0][1] <= steps[0]
    for k, on in enumerate(steps):
        assert windows[k + 1][0] - on == pytest.approx(jitter.GAIN_SETTLE)
        assert windows[k][1] <= on
    # evenly spaced, so that a drift adds one amount to each difference
    starts = np.array([window[0] for window in windows])
    assert np.allclose(np.diff(starts), jitter.GAIN_SETTLE + jitter.GAIN_WINDOW)


def test_step_responses_cancel_a_steady_drift():
    # the ring drifts by -0.5 MHz a window; vtune moves it +3 MHz and back, then come steps of
    # +6 and -2 MHz
    drift = -0.5e6 * np.arange(5)
    levels = np.cumsum([0.0, 3e6, -3e6, 6e6, -2e6])
    states = np.column_stack((4e9 + drift + levels, 0.9 + 1e-3 * np.arange(5)))
    found, moved = jitter.step_responses(states)
    assert found[:, 0] == pytest.approx([3e6, 6e6, -2e6], abs=1.0)
    assert moved[0] == pytest.approx(-0.5e6, abs=1.0)
    assert found[:, 1] == pytest.approx([0.0, 0.0, 0.0], abs=1e-12)
    with pytest.raises(jitter.JitterError):
        jitter.step_responses(states[:3])
    with pytest.raises(jitter.JitterError):
        jitter.step_responses(np.where(np.arange(5)[:, None] == 2, np.nan, states))


# device groups

def test_every_device_falls_in_one_group():
    ring = {"xring": "xring", "xbias": "xbias"}
    assert jitter.device_group("q.xring.xqa1.qnpn13g2", ring) == "stages"
    assert jitter.device_group("n.xring.xmb2.nsg13_hv_pmos", ring) == "after"
    assert jitter.device_group("n.xring.xmb1.nsg13_hv_pmos", ring) == "ahead"
    assert jitter.device_group("r.xring.xrsw.rsh", ring) == "swing"
    # the second device of a split band DAC unit and of the copy DAC's fixed part
    assert jitter.device_group("q.xring.xqr4b.qnpn13g2", ring) == "ahead"
    assert jitter.device_group("q.xring.xqk0b.qnpn13g2", ring) == "after"
    assert jitter.device_group("n.xbias.xm12.nsg13_hv_pmos", ring) == "ahead"
    assert jitter.device_group("n.xcp.xm1.nsg13_hv_nmos", ring) is None
    assert jitter.device_group("n.xbias_p.xm1.nsg13_hv_nmos", {"xbias_p": "xcp"}) == "pump"


def test_a_new_device_fails_loudly():
    with pytest.raises(jitter.JitterError):
        jitter.device_group("r.xring.xrfilt.rsh", {"xring": "xring"})


# stage flicker through the sensitivity's mean

def test_flicker_goes_through_the_mean():
    # one source seen equally at six points, with the sensitivity's sign alternating: its flicker
    # cancels, while white noise keeps its mean square
    magnitudes = np.full((6, 2), 3.0)
    alternating = np.array([1, -1, 1, -1, 1, -1], dtype=float)
    assert jitter.flicker_mean(magnitudes, alternating) == pytest.approx([0.0, 0.0])
    assert np.mean(magnitudes ** 2, axis=0) == pytest.approx([9.0, 9.0])
    # one sign throughout: the mean of the magnitudes, squared
    ramp = np.arange(1.0, 7.0)[:, None] * np.ones((1, 2))
    assert jitter.flicker_mean(ramp, np.ones(6)) == pytest.approx([12.25, 12.25])
    assert jitter.flicker_mean(ramp, -np.ones(6)) == pytest.approx([12.25, 12.25])
    # four points of one sign and two of the other
    signs = np.array([1, 1, 1, 1, -1, -1], dtype=float)
    assert jitter.flicker_mean(magnitudes, signs) == pytest.approx([1.0, 1.0])


def test_flicker_mean_needs_one_sign_a_point():
    with pytest.raises(jitter.JitterError):
        jitter.flicker_mean(np.ones((6, 2)), np.ones(5))
    with pytest.raises(jitter.JitterError):
        jitter.flicker_mean(np.ones((6, 2)), np.full(6, 0.5))


def test_tail_flicker_follows_the_conducting_side():
    # stage 1 fully switched towards its A side (base outp high): the tail's weight is n1n's
    point = {"outp": 2.0, "outn": 1.6, "n1n": 1.8, "n1p": 1.8, "n2n": 1.8, "n2p": 1.8}
    weights = {"n1n": 3.0, "n1p": -5.0}
    weight = lambda node: weights.get(node, 0.0)
    assert jitter.entry_weight("xqt1", "flicker", point, weight) == pytest.approx(-3.0, rel=1e-3)
    swapped = dict(point, outp=1.6, outn=2.0)
    assert jitter.entry_weight("xqt1", "flicker", swapped, weight) == pytest.approx(5.0, rel=1e-3)
    assert jitter.entry_weight("xmlb1", "flicker", point, weight) == -5.0
    with pytest.raises(jitter.JitterError):
        jitter.entry_weight("xqt4", "flicker", point, weight)


def test_linearity_limit_is_fixed():
    assert jitter.LINEARITY_LIMIT == 0.20


def test_kick_waveforms_must_be_whole(tmp_path):
    t = np.linspace(0, 2e-9, 400)
    columns = []
    for k in range(6):
        columns += [t, 0.2 * np.sin(2 * np.pi * 4e9 * t + k)]
    np.savetxt(tmp_path / "good.txt", np.column_stack(columns))
    _, nodes, series = jitter.read_edges(tmp_path / "good.txt")
    assert set(series) == {"1rise", "1fall", "2rise", "2fall", "3rise", "3fall"}
    assert series["3rise"].size == 8
    np.savetxt(tmp_path / "short.txt", np.column_stack(columns[:10]))
    for name in ("short.txt", "missing.txt"):
        with pytest.raises(jitter.JitterError):
            jitter.read_edges(tmp_path / name)


def test_kick_phase_from_the_period():
    # the edge after the kick came 5 ps late, which the period leaves out
    reference = np.array([1e-9, 1.25e-9, 1.505e-9])
    assert jitter.kick_phases(reference, [1.45e-9])[0] == pytest.approx(0.2 / 0.255)
    assert jitter.kick_phases(reference, [1.45e-9], 250e-12)[0] == pytest.approx(0.8)
