import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import model_blocks as mb  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def write_wrdata(path, t, vectors):
    columns = []
    for vector in vectors:
        columns += [t, np.broadcast_to(vector, t.shape)]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


# Ring

def test_ring_frequency_of_a_known_sine():
    t, (ckp, ckn) = mb.read_columns(CASES / "model_ring_4ghz.txt", 2)
    assert mb.ring_frequency(t, ckp - ckn) == pytest.approx(4.0e9, rel=2e-4)


def test_ring_frequency_ignores_the_start_up_cycles():
    f = 3.0e9
    t = np.arange(0, 0.15e-9 + 3.8 / f, 1 / (200 * f))
    # the first cycle after the kick runs 10 % fast, as a ring that is still growing does
    phase = 2 * np.pi * f * (t - 0.07e-9) + 0.1 * 2 * np.pi * f * np.minimum(t, 0.4e-9)
    vd = 0.2 * np.sin(phase)
    assert mb.ring_frequency(t, vd) == pytest.approx(f, rel=2e-4)


def test_ring_frequency_refuses_a_growing_amplitude():
    t, (ckp, ckn) = mb.read_columns(CASES / "model_ring_growing.txt", 2)
    with pytest.raises(MeasureError, match="amplitude"):
        mb.ring_frequency(t, ckp - ckn)


def test_ring_frequency_refuses_a_short_record():
    t, (ckp, ckn) = mb.read_columns(CASES / "model_ring_4ghz.txt", 2)
    keep = t < 0.9e-9
    with pytest.raises(MeasureError, match="rising crossings"):
        mb.ring_frequency(t[keep], (ckp - ckn)[keep])


def test_ring_frequency_refuses_unequal_periods():
    f = 4.0e9
    t = np.arange(0, 2e-9, 1 / (100 * f))
    phase = 2 * np.pi * f * t * (1 + 0.05 * t / 2e-9)
    with pytest.raises(MeasureError, match="periods"):
        mb.ring_frequency(t, 0.2 * np.sin(phase))


def test_ring_table_checks_every_band(tmp_path):
    for band in mb.BANDS:
        for point, vtune in enumerate(mb.VTUNES):
            f = 2.4e9 + 0.16e9 * band + 0.4e9 * (vtune - 0.6)
            t = np.arange(0, 0.15e-9 + 4.8 / f, 1 / (40 * f))
            vd = 0.2 * np.sin(2 * np.pi * f * (t - 0.07e-9))
            write_wrdata(tmp_path / f"ring_b{band}_p{point}.txt", t, [2.25 + vd / 2, 2.25 - vd / 2])
    table = mb.ring_table(tmp_path)
    assert table[0][0] == pytest.approx(2.4e9, rel=2e-4)
    assert table[15][6] == pytest.approx(2.4e9 + 2.4e9 + 0.48e9, rel=2e-4)
    assert mb.nearest_band(table, 3.95e9) == 8
    assert mb.nearest_band(table, 4.3e9) == 10

    (tmp_path / "ring_b9_p3.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        mb.ring_table(tmp_path)


def test_ring_table_refuses_a_band_out_of_order():
    table = [[2.4e9 + 0.16e9 * band + 0.4e9 * v for v in mb.VTUNES] for band in mb.BANDS]
    mb.check_ring_table(table)
    table[4], table[5] = table[5], table[4]
    with pytest.raises(MeasureError, match="band 5 is not above band 4"):
        mb.check_ring_table(table)
    falling = [row[::-1] for row in table]
    with pytest.raises(MeasureError, match="does not rise with vtune"):
        mb.check_ring_table(falling)


# Divider delay

def divider_chain(stages, f=4.0e9, stop=11e-9, vdd=1.2):
    """Ring, I, kq_div2 output, converter output, the divider's first flip-flop and feedback, each
    stage switching on its input's crossings (rising ones for the flip-flops) after its delay."""
    d1, d2, d3, d4, d5 = stages
    t = np.arange(0, stop, 1e-12)
    ring = np.sin(2 * np.pi * f * t)
    first = np.sin(np.pi * f * (t - d1))
    second = np.sin(np.pi * f / 2 * (t - d1 - d2))
    clock = vdd / 2 * (1 + np.tanh(20 * np.sin(np.pi * f / 2 * (t - d1 - d2 - d3))))
    # the first stage divides by 4 here, and the feedback by 8 from its rising edges
    stage = vdd / 2 * (1 + np.tanh(20 * np.sin(np.pi * f / 8 * (t - d1 - d2 - d3 - d4))))
    fb = vdd / 2 * (1 + np.tanh(20 * np.sin(2 * np.pi * f / 32 * (t - d1 - d2 - d3 - d4 - d5))))
    return t, ring, first, second, clock, stage, fb


def test_divider_delay_adds_the_stages():
    t, *waves = divider_chain((20e-12, 30e-12, 120e-12, 200e-12, 450e-12))
    delays = mb.divider_delays(t, *waves, 0.6)
    assert delays.size >= 1
    assert delays == pytest.approx(820e-12, abs=1e-12)


def test_divider_delay_over_a_converter_period_is_traced_through_the_first_stage():
    # 1.3 ns from the converter's edge to the feedback edge, more than its 1 ns period
    t, *waves = divider_chain((20e-12, 30e-12, 120e-12, 250e-12, 1050e-12), stop=12e-9)
    delays = mb.divider_delays(t, *waves, 0.6)
    assert delays == pytest.approx(1470e-12, abs=1e-12)


def test_divider_delay_refuses_a_dropped_edge():
    t, ring, first, second, clock, stage, fb = divider_chain((20e-12, 30e-12, 120e-12, 200e-12, 450e-12))
    # kq_div2's output stops short of the last feedback edge
    second[t > 7e-9] = second[np.searchsorted(t, 7e-9)]
    with pytest.raises(MeasureError, match="no kq_div2 edge"):
        mb.divider_delays(t, ring, first, second, clock, stage, fb, 0.6)


def test_divider_delay_needs_a_feedback_edge():
    t, *waves = divider_chain((20e-12, 30e-12, 120e-12, 200e-12, 450e-12), stop=8.5e-9)
    with pytest.raises(MeasureError, match="no rising feedback edge"):
        mb.divider_delays(t, *waves, 0.6)


# Pump

def write_pump(folder, up, dn):
    for code in mb.PUMP_CODES:
        volts = np.array(mb.PUMP_VTUNES)
        write_wrdata(folder / f"pump_c{code}_up.txt", volts, [up(code, volts)])
        write_wrdata(folder / f"pump_c{code}_dn.txt", volts, [-dn(code, volts)])


def test_pump_currents_keep_sign_and_order(tmp_path):
    write_pump(tmp_path, lambda c, v: 3.125e-6 * c * (1 + 0.01 * v), lambda c, v: 3.0e-6 * c + 0 * v)
    up, dn = mb.pump_currents(tmp_path)
    assert up[2][3] == pytest.approx(3.125e-6 * 32 * 1.012)
    assert dn[6][0] == pytest.approx(3.0e-6 * 63)


def test_pump_currents_refuse_a_swapped_direction(tmp_path):
    write_pump(tmp_path, lambda c, v: -3.125e-6 * c + 0 * v, lambda c, v: 3.125e-6 * c + 0 * v)
    with pytest.raises(MeasureError, match="UP current is not positive"):
        mb.pump_currents(tmp_path)


def test_pump_currents_refuse_a_wrong_sweep(tmp_path):
    write_pump(tmp_path, lambda c, v: 3e-6 * c + 0 * v, lambda c, v: 3e-6 * c + 0 * v)
    write_wrdata(tmp_path / "pump_c32_dn.txt", np.array([0.6, 1.2, 1.8]), [np.array([-1e-4] * 3)])
    with pytest.raises(MeasureError, match="sweep"):
        mb.pump_currents(tmp_path)


# Charge chain

def charge_run(offsets_ps, icp=100e-6, reset=300e-12, vdd=1.2):
    """ref rises at each cycle's edge, fb offset by the cycle's offset; each detector output stays
    high until `reset` after the later edge, and the pump delivers icp while UP alone or DN alone
    is high."""
    t = np.arange(0, 22.0005e-9, 1e-12)
    ref, fb, up, dn, current = (np.zeros_like(t) for _ in range(5))
    for cycle, offset in enumerate(np.array(offsets_ps) * 1e-12):
        edge = mb.CHARGE_FIRST + cycle * mb.CHARGE_PERIOD
        later = edge + max(offset, 0)
        ref[(t >= edge) & (t < edge + 4e-9)] = vdd
        fb[(t >= edge + offset) & (t < edge + offset + 4e-9)] = vdd
        up_on = (t >= edge) & (t < later + reset)
        dn_on = (t >= edge + offset) & (t < later + reset)
        up[up_on] = vdd
        dn[dn_on] = vdd
        current += icp * (up_on.astype(float) - dn_on.astype(float))
    return t, current, ref, fb, up, dn


def test_charge_cycles_of_known_pulses():
    t, current, ref, fb, up, dn = charge_run((20, 0, -20))
    rows = mb.charge_cycles(t, current, ref, fb, up, dn, 0.6)
    offsets = [row[0] for row in rows]
    charges = [row[1] for row in rows]
    assert offsets == pytest.approx([20e-12, 0, -20e-12], abs=1e-13)
    # a later feedback edge leaves UP on longer, so the charge is positive
    assert charges == pytest.approx([2e-15, 0, -2e-15], abs=2e-18)
    assert [row[2] for row in rows] == pytest.approx([300e-12] * 3, abs=1.5e-12)


def test_charge_at_zero_offset_interpolates():
    assert mb.at_zero_offset([21e-12, 1e-12, -19e-12], [2.0e-15, -0.1e-15, -2.2e-15]) == pytest.approx(-0.205e-15)
    assert mb.at_zero_offset([-19e-12, 21e-12, 1e-12], [-2.2e-15, 2.0e-15, -0.1e-15]) == pytest.approx(-0.205e-15)
    # no pair brackets zero: the nearest two extend
    assert mb.at_zero_offset([10e-12, 30e-12], [1e-15, 3e-15]) == pytest.approx(0.0, abs=1e-20)
    with pytest.raises(MeasureError):
        mb.at_zero_offset([1e-12, 1e-12], [0, 1])


def test_charge_cycles_refuse_a_missing_pulse():
    t, current, ref, fb, up, dn = charge_run((20, 0, -20))
    dn[t > 8.5e-9] = 0
    with pytest.raises(MeasureError, match="cycle 1"):
        mb.charge_cycles(t, current, ref, fb, up, dn, 0.6)


def test_integral_of_a_ramp():
    t = np.linspace(0, 1, 11)
    assert mb.integral(t, 2 * t, 0.25, 0.75) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        mb.integral(t, t, -0.1, 0.5)


# Filter

def test_filter_values_of_known_parts():
    r1, c1, c2 = mb.filter_file(CASES / "model_filter_ac.txt")
    assert r1 == pytest.approx(14e3, rel=1e-6)
    assert c1 == pytest.approx(28e-12, rel=1e-6)
    assert c2 == pytest.approx(0.93e-12, rel=1e-6)


def test_filter_values_refuse_swapped_ports():
    frequency, (g11, b11, g22, b22) = mb.read_columns(CASES / "model_filter_ac.txt", 4)
    with pytest.raises(MeasureError, match="swapped"):
        mb.filter_values(frequency, g22 + 1j * b22, g11 + 1j * b11)


def test_filter_values_refuse_a_distributed_resistor():
    with pytest.raises(MeasureError, match="R1 varies"):
        mb.filter_file(CASES / "model_filter_distributed.txt")


def test_filter_file_refuses_garbled_and_missing_input(tmp_path):
    with pytest.raises(MeasureError, match="unreadable"):
        mb.filter_file(CASES / "model_filter_garbled.txt")
    with pytest.raises(MeasureError, match="missing"):
        mb.filter_file(tmp_path / "filter_ac.txt")


# Preset

def test_tap_point_of_a_known_source():
    currents = np.array([-10e-6, 0, 10e-6])
    level, ohm = mb.tap_point(currents, 0.6 + 1500 * currents)
    assert level == pytest.approx(0.6)
    assert ohm == pytest.approx(1500)
    with pytest.raises(MeasureError, match="not positive"):
        mb.tap_point(currents, 0.6 - 1500 * currents)
    with pytest.raises(MeasureError, match="zero"):
        mb.tap_point(np.array([-10e-6, 10e-6]), np.array([0.59, 0.61]))


def write_preset(folder, levels, ohms):
    currents = np.array([-10e-6, 0, 10e-6])
    for tap, level in zip(mb.PRESET_TAPS, levels):
        for node in ("vtune", "vc1"):
            own = level + ohms[node] * currents
            other = np.full(3, level)
            vectors = [own, other] if node == "vtune" else [other, own]
            write_wrdata(folder / f"preset_{tap}_{node}.txt", currents, vectors)


def test_preset_values_by_tap_and_node(tmp_path):
    write_preset(tmp_path, (0.6, 1.2, 1.8), {"vtune": 2000.0, "vc1": 700.0})
    found = mb.preset_values(tmp_path)
    assert found["hi"]["vtune"] == pytest.approx((1.8, 2000.0))
    assert found["lo"]["vc1"] == pytest.approx((0.6, 700.0))


def test_tap_resistance_is_the_largest_on_vc1_in_either_order():
    found = {"lo": {"vtune": (0.6, 900.0), "vc1": (0.6, 650.0)},
             "mid": {"vtune": (1.2, 2400.0), "vc1": (1.2, 1800.0)},
             "hi": {"vtune": (1.8, 2000.0), "vc1": (1.8, 1300.0)}}
    assert mb.tap_resistance(found) == 1800.0
    found["mid"]["vc1"], found["hi"]["vc1"] = found["hi"]["vc1"], found["mid"]["vc1"]
    assert mb.tap_resistance(found) == 1800.0


def test_preset_values_refuse_taps_out_of_order(tmp_path):
    write_preset(tmp_path, (1.8, 1.2, 0.6), {"vtune": 2000.0, "vc1": 700.0})
    with pytest.raises(MeasureError, match="order"):
        mb.preset_values(tmp_path)


def test_read_sweep_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        mb.read_sweep(tmp_path / "preset_lo_vtune.txt", 2, (-1e-5, 0, 1e-5))


# Sweep log

def test_failed_points_name_the_point_that_failed():
    log = "\n".join(["Circuit: ring", "point 0 0", "tfirst = 1e-10", "point 0 1",
                     "doAnalyses: TRAN:  Timestep too small; time = 3e-10", "tran simulation(s) aborted",
                     "point 0 2", "tfirst = 1e-10"])
    expected = [(0, 0), (0, 1), (0, 2), (0, 3)]
    # the point that aborted, and the point that never ran
    assert mb.failed_points(log, expected) == [(0, 1), (0, 3)]


def test_failed_points_refuse_a_failure_before_the_first_point():
    log = "Error: unknown subcircuit kq_ring\npoint 0 0\n"
    with pytest.raises(MeasureError, match="before its first point"):
        mb.failed_points(log, [(0, 0)])


def test_failed_points_refuse_a_garbled_or_repeated_point():
    with pytest.raises(MeasureError, match="garbled"):
        mb.point_sections("point 0 x\n")
    with pytest.raises(MeasureError, match="twice"):
        mb.point_sections("point 1 2\npoint 1 2\n")


def test_failures_find_failed_measures():
    assert mb.failures("meas tran tlast when vd=0 rise=5 td=40p failed!\nall fine\n") != []
    assert mb.failures("Transient solution failed -\n") != []
    assert mb.failures("tfirst = 1e-10\n") == []


# band settling printout

def settle_text(taus_ns, corner_khz=16.1, skip=None):
    lines = ["Doing analysis at TEMP = 25.000000", "move_remaining_pct_to_b8 = 0.004"]
    for band, tau in enumerate(taus_ns):
        lines.append(f"tail_ua_b{band} = {220 + 14 * band}")
        if band != skip:
            lines.append(f"bypass_tau_ns_b{band} = {tau}")
    lines += [f"open_corner_khz = {corner_khz}", "remaining_pct = 0.005"]
    return "\n".join(lines) + "\n"


def test_band_settle_figures_by_band_and_unit():
    taus_ns = [20.0 + band for band in range(16)]
    taus, corner = mb.band_settle_figures(settle_text(taus_ns))
    assert taus[0] == pytest.approx(20e-9)
    assert taus[15] == pytest.approx(35e-9)
    assert corner == pytest.approx(16.1e3)


@pytest.mark.parametrize("text", [settle_text([20.0] * 16, skip=7),
                                  settle_text([20.0] * 16).replace("bypass_tau_ns_b3 = 20.0",
                                                                   "bypass_tau_ns_b3 = 2O.0"),
                                  settle_text([20.0] * 16).replace("open_corner_khz = 16.1\n", ""),
                                  settle_text([20.0] * 15 + [-5.0]),
                                  ""])
def test_band_settle_figures_refuse_a_missing_or_garbled_value(text):
    with pytest.raises(MeasureError):
        mb.band_settle_figures(text)
