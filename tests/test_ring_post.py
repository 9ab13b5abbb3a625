import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import ring  # noqa: E402
import ring_post  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VCC = 2.5
TEMP = 25.0


def write_wrdata(path, t, vectors):
    columns = []
    for vector in vectors:
        columns += [t, np.broadcast_to(vector, t.shape)]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def ring_run(path, freq, temp_c=TEMP, vcc=VCC, duty=50.0, stop=None, points=32, growth=None,
             t=None):
    if t is None:
        stop = stop if stop is not None else 0.6e-9 + 6.5 / freq
        t = np.arange(int(stop * freq * points) + 1) / (points * freq)
    phase = 2 * np.pi * freq * t - 0.3
    shift = math.sin(math.pi * (0.5 - duty / 100))
    half = 0.2 * (np.sin(phase) - shift)
    if growth is not None:
        half = half * (1 - np.exp(-t / growth))
    write_wrdata(path, t, [vcc - 0.25 + half, vcc - 0.25 - half, vcc, temp_c])


def line_model(kvco=400e6, tc=-1e6, offset=0.0, supply=0.0):
    """`supply` is Hz per volt of vcc above 2.5 V."""
    def model(band, vt, temp_c=TEMP, vcc=VCC):
        return 2.4e9 + offset + 160e6 * band + kvco * (vt - 0.6) + tc * (temp_c - 25) + supply * (vcc - 2.5)
    return model


def write_bench(folder, model, temp_c=TEMP, vcc=VCC, skip=()):
    """Every file that the bench's runs write, from a frequency model."""
    mid = [model(b, 1.2, temp_c) for b in ring_post.BANDS]
    for band in ring_post.BANDS:
        for vt in ring_post.VTUNES:
            ring_run(folder / f"ring_b{band}_v{vt:.1f}.txt", model(band, vt, temp_c), temp_c, vcc)
    other_temp, other_vcc = ring_post.other_end(temp_c)
    for band in ring_post.drift_bands(mid):
        if band in skip:
            continue
        for vt in ring_post.VTUNES_DRIFT:
            ring_run(folder / f"drift_b{band}_v{vt:.1f}.txt", model(band, vt, other_temp),
                     other_temp, other_vcc)
    for end_temp, _, end_vcc in ring_post.range_ends(temp_c, vcc):
        for band, vt in ring_post.RANGE_POINTS:
            ring_run(folder / ring_post.end_name(end_temp, end_vcc, band, vt),
                     model(band, vt, end_temp, end_vcc), end_temp, end_vcc)


# one run

def test_read_run(tmp_path):
    path = tmp_path / "run.txt"
    ring_run(path, 3.7e9)
    run = ring_post.read_run(path, TEMP, VCC)
    assert run["f"] == pytest.approx(3.7e9, rel=1e-6)
    assert run["outp_mean"] == pytest.approx(VCC - 0.25, abs=5e-3)
    assert np.min(run["t"]) >= ring_post.START


def test_read_run_skips_start_up(tmp_path):
    # three fast cycles before the window opens must not count
    freq = 3.0e9
    t = np.arange(int(2.8e-9 * 64 * freq)) / (64 * freq)
    early = np.where(t < 0.5e-9, 0.2 * np.sin(2 * np.pi * 6e9 * t), 0.2 * np.sin(2 * np.pi * freq * t))
    write_wrdata(tmp_path / "run.txt", t, [VCC - 0.25 + early, VCC - 0.25 - early, VCC, TEMP])
    assert ring_post.read_run(tmp_path / "run.txt", TEMP, VCC)["f"] == pytest.approx(freq, rel=1e-4)


@pytest.mark.parametrize("run_temp, expected", [(125.0, -40.0), (-40.0, 125.0), (25.0, 26.0)])
def test_read_run_rejects_other_temperature(tmp_path, run_temp, expected):
    ring_run(tmp_path / "run.txt", 3.7e9, temp_c=run_temp)
    with pytest.raises(MeasureError):
        ring_post.read_run(tmp_path / "run.txt", expected, VCC)


@pytest.mark.parametrize("run_vcc, expected", [(2.375, 2.625), (2.625, 2.375)])
def test_read_run_rejects_other_supply(tmp_path, run_vcc, expected):
    ring_run(tmp_path / "run.txt", 3.7e9, vcc=run_vcc)
    with pytest.raises(MeasureError):
        ring_post.read_run(tmp_path / "run.txt", TEMP, expected)


def test_read_run_rejects_window_in_start_up(tmp_path):
    # the last two cycles begin at 0.55 ns, before 0.25 ns and 1.5 cycles have passed
    ring_run(tmp_path / "run.txt", 3.7e9, stop=0.25e-9 + 3.3 / 3.7e9)
    with pytest.raises(MeasureError, match="start-up"):
        ring_post.read_run(tmp_path / "run.txt", TEMP, VCC)


def test_read_run_rejects_few_cycles(tmp_path):
    ring_run(tmp_path / "run.txt", 3.7e9, stop=0.5e-9)
    with pytest.raises(MeasureError, match="rising"):
        ring_post.read_run(tmp_path / "run.txt", TEMP, VCC)


def test_read_run_rejects_growing_amplitude(tmp_path):
    ring_run(tmp_path / "run.txt", 3.7e9, growth=2e-9)
    with pytest.raises(MeasureError, match="grows"):
        ring_post.read_run(tmp_path / "run.txt", TEMP, VCC)


@pytest.mark.parametrize("name", ["ring_six_vectors.txt", "ring_text_token.txt", "no_such_run.txt"])
def test_read_run_rejects_file(name):
    with pytest.raises(MeasureError):
        ring_post.read_run(CASES / name, TEMP, VCC)


# band figures

def band_runs(model, vtunes=ring_post.VTUNES):
    return {(band, vt): {"f": model(band, vt)} for band in ring_post.BANDS for vt in vtunes}


def straight_bands(band, vt):
    return 2.4e9 + 160e6 * band + (400e6 + 10e6 * band) * (vt - 0.6)


def test_band_figures_by_hand():
    fig = ring_post.band_figures(band_runs(straight_bands))
    assert fig["bottom"] == pytest.approx(2.4e9)
    assert fig["top"] == pytest.approx(5.46e9)
    # band steps at 1.2 V are 166 MHz, and band b reaches 320 + 12 b MHz into band b + 1
    assert fig["step"] == pytest.approx(166e6)
    assert fig["overlaps"] == pytest.approx([(320 + 12 * b) / 166 for b in range(15)])
    assert fig["fine_steps"] == pytest.approx(480 / 166)
    assert fig["mid"][3] == pytest.approx(2.4e9 + 480e6 + 430e6 * 0.6)


def test_band_figures_band_out_of_order():
    def model(band, vt):
        order = {1: 8, 8: 1}.get(band, band)
        return 2.4e9 + 160e6 * order + 500e6 * (vt - 0.6)
    overlaps = ring_post.band_figures(band_runs(model))["overlaps"]
    assert overlaps[0] == pytest.approx((600e6 - 8 * 160e6) / (8 * 160e6))
    assert min(overlaps) < 0.3333


def test_band_figures_rejects_flat_pair():
    def model(band, vt):
        return 2.4e9 + 160e6 * min(band, 5) + 500e6 * (vt - 0.6)
    with pytest.raises(MeasureError):
        ring_post.band_figures(band_runs(model))


def test_band_figures_rejects_top_below_bottom():
    def model(band, vt):
        return 5.0e9 - 160e6 * band + 500e6 * (vt - 0.6)
    with pytest.raises(MeasureError):
        ring_post.band_figures(band_runs(model))


def test_band_figures_rejects_missing_run():
    runs = band_runs(straight_bands)
    del runs[7, 1.8]
    with pytest.raises(KeyError):
        ring_post.band_figures(runs)


# fine gain

@pytest.mark.parametrize("weak_band", [0, 9, 15])
def test_slopes_find_the_weak_segment(weak_band):
    def model(band, vt):
        f = 2.4e9 + 160e6 * band + 400e6 * (vt - 0.6)
        if band == weak_band and vt >= 1.2:
            f -= 30e6          # 0.9 to 1.2 V then gains 300 MHz/V
        if band == (weak_band + 5) % 16 and vt > 1.6:
            f += 60e6          # seen only by the secant, 450 MHz/V
        return f
    gains = ring_post.slopes(band_runs(model))
    every = [gain for band in ring_post.BANDS for gain in gains[band]]
    assert len(every) == 16 * 3
    assert min(every) == pytest.approx(300e6)
    assert min(gains[weak_band]) == pytest.approx(300e6)
    assert max(every) == pytest.approx(450e6)


def test_slopes_leave_the_end_segments_to_the_secant():
    # 200 MHz/V from 0.6 to 0.9 V and 400 MHz/V above: the secant reads 350 MHz/V
    def model(band, vt):
        return 2.4e9 + 160e6 * band + 200e6 * min(vt - 0.6, 0.3) + 400e6 * max(vt - 0.9, 0.0)
    gains = ring_post.slopes(band_runs(model))
    assert gains[4] == pytest.approx([350e6, 400e6, 400e6])


def test_slopes_reject_missing_point():
    runs = band_runs(straight_bands)
    del runs[12, 1.5]
    with pytest.raises(KeyError):
        ring_post.slopes(runs)


def test_secant_by_hand():
    runs = band_runs(straight_bands)
    assert ring_post.secant(runs, 5) == pytest.approx(450e6)


def test_trim_code_by_hand():
    assert ring_post.trim_code(32, 350e6) == pytest.approx(36.571, abs=1e-3)
    assert ring_post.trim_code(24, 350e6) == pytest.approx(27.429, abs=1e-3)


@pytest.mark.parametrize("kvco", [0.0, -300e6, math.nan])
def test_trim_code_rejects_gain(kvco):
    with pytest.raises(MeasureError):
        ring_post.trim_code(32, kvco)


@pytest.mark.parametrize("offset", [-10e6, 10e6])
def test_nearest_band(offset):
    mid = [4.0e9 + offset + 160e6 * (band - 9) for band in ring_post.BANDS]
    assert ring_post.nearest_band(mid, 4.0e9) == 9
    assert ring_post.band_below(mid, 4.0e9) == (9 if offset < 0 else 8)


def test_band_below_when_every_band_reads_high():
    mid = [4.1e9 + 160e6 * band for band in ring_post.BANDS]
    assert ring_post.band_below(mid, 4.0e9) == 0


# vtune for a target

@pytest.mark.parametrize("points, target, vtune", [
    ([(0.6, 3.6e9), (1.2, 3.9e9), (1.8, 4.5e9)], 4.0e9, 1.3),
    ([(0.6, 3.7e9), (1.2, 4.3e9), (1.8, 4.5e9)], 4.0e9, 0.9),
    ([(1.8, 4.5e9), (0.6, 3.6e9), (1.2, 3.9e9)], 4.0e9, 1.3),
    ([(0.6, 4.2e9), (1.2, 4.5e9), (1.8, 4.8e9)], 4.0e9, 0.2),
    ([(0.6, 3.0e9), (1.2, 3.3e9), (1.8, 3.9e9)], 4.0e9, 1.9),
    ([(0.6, 2.8e9), (1.8, 3.4e9)], 3.0e9, 1.0),
])
def test_vtune_for(points, target, vtune):
    assert ring_post.vtune_for(points, target) == pytest.approx(vtune, abs=1e-9)


@pytest.mark.parametrize("points", [
    [(0.6, 3.6e9), (1.2, 3.5e9), (1.8, 4.5e9)],
    [(0.6, 3.6e9), (1.2, 3.6e9), (1.8, 4.5e9)],
    [(0.6, 4.6e9), (1.2, 4.0e9), (1.8, 3.5e9)],
])
def test_vtune_for_rejects_falling_curve(points):
    with pytest.raises(MeasureError):
        ring_post.vtune_for(points)


@pytest.mark.parametrize("points", [
    [(0.6, 3.6e9), (1.2, math.nan), (1.8, 4.5e9)],
    [(0.6, 3.6e9), (math.nan, 3.9e9), (1.8, 4.5e9)],
    [(1.2, 3.9e9)],
    [],
])
def test_vtune_for_rejects_garbled(points):
    with pytest.raises(MeasureError):
        ring_post.vtune_for(points)


# drift at fixed codes

def test_other_end():
    assert ring_post.other_end(25.0) == ring_post.HOT_END
    assert ring_post.other_end(-40.0) == ring_post.HOT_END
    assert ring_post.other_end(125.0) == ring_post.COLD_END


def test_drift_by_hand(tmp_path):
    # At 25 C band b reads 2.64 + 0.16 b GHz at 1.2 V, and 100 MHz less at 125 C. The search
    # can end on band 2 for 3.0 GHz, on 5 or 6 for 3.5 GHz and on 8 or 9 for 4.0 GHz.
    model = line_model()
    write_bench(tmp_path, model)
    mid = [model(b, 1.2) for b in ring_post.BANDS]
    assert ring_post.drift_bands(mid) == [2, 5, 6, 8, 9]
    margins = ring_post.drift(tmp_path, mid, TEMP)
    expected = {(3.0e9, 2): 0.25, (3.5e9, 5): 0.2, (3.5e9, 6): 0.6,
                (4.0e9, 8): 0.15, (4.0e9, 9): 0.55}
    assert margins.keys() == expected.keys()
    for key, value in expected.items():
        assert margins[key] == pytest.approx(value, abs=1e-3)


@pytest.mark.parametrize("tc", [-3e6, 3e6])
def test_drift_sign(tmp_path, tc):
    # 300 MHz of drift either way pushes one of the two bands out of the fine range
    model = line_model(tc=tc)
    write_bench(tmp_path, model)
    mid = [model(b, 1.2) for b in ring_post.BANDS]
    margins = ring_post.drift(tmp_path, mid, TEMP)
    assert min(margins.values()) < 0


def test_drift_from_a_hot_corner_runs_cold(tmp_path):
    model = line_model(tc=-1e6)
    write_bench(tmp_path, model, temp_c=125.0, vcc=2.375)
    mid = [model(b, 1.2, 125.0) for b in ring_post.BANDS]
    margins = ring_post.drift(tmp_path, mid, 125.0)
    # At 125 C band 9 reads 3.98 GHz at 1.2 V. It runs 165 MHz faster at -40 C,
    # so 4.0 GHz moves down to 0.8375 V there.
    assert margins[4.0e9, 9] == pytest.approx(0.2375, abs=1e-3)


@pytest.mark.parametrize("mid_ghz, target_ghz, picks", [
    ((2.96, 3.12), 3.0, [2]),        # 80 MHz apart in distance, over two counts (46.9 MHz)
    ((2.90, 3.06), 3.0, [2, 3]),     # 40 MHz apart, under two counts
    ((2.92, 3.08), 3.0, [2, 3]),     # equally near
    ((3.38, 3.54), 3.5, [3]),        # the upper band is nearer by 80 MHz
])
def test_candidates(mid_ghz, target_ghz, picks):
    low, high = mid_ghz
    mid = [low * 1e9 + (b - 2) * 1e9 for b in ring_post.BANDS]
    mid[3] = high * 1e9
    assert ring_post.candidates(mid, target_ghz * 1e9) == picks


@pytest.mark.parametrize("target, picks", [(2.0e9, [0]), (6.0e9, [15])])
def test_candidates_at_the_ends(target, picks):
    mid = [2.5e9 + 160e6 * b for b in ring_post.BANDS]
    assert ring_post.candidates(mid, target) == picks


def test_drift_rejects_missing_band(tmp_path):
    write_bench(tmp_path, line_model(), skip={9})
    mid = [line_model()(b, 1.2) for b in ring_post.BANDS]
    with pytest.raises(MeasureError):
        ring_post.drift(tmp_path, mid, TEMP)


def test_drift_rejects_missing_end(tmp_path):
    write_bench(tmp_path, line_model())
    (tmp_path / "drift_b6_v1.8.txt").unlink()
    mid = [line_model()(b, 1.2) for b in ring_post.BANDS]
    with pytest.raises(MeasureError, match="lacks"):
        ring_post.drift(tmp_path, mid, TEMP)


def test_drift_rejects_extra_band(tmp_path):
    write_bench(tmp_path, line_model())
    shutil.copy(tmp_path / "drift_b9_v0.6.txt", tmp_path / "drift_b10_v0.6.txt")
    shutil.copy(tmp_path / "drift_b9_v1.8.txt", tmp_path / "drift_b10_v1.8.txt")
    mid = [line_model()(b, 1.2) for b in ring_post.BANDS]
    with pytest.raises(MeasureError):
        ring_post.drift(tmp_path, mid, TEMP)


def test_drift_rejects_bad_name(tmp_path):
    write_bench(tmp_path, line_model())
    shutil.copy(tmp_path / "drift_b2_v0.6.txt", tmp_path / "drift_b2_v0.6_old.txt")
    mid = [line_model()(b, 1.2) for b in ring_post.BANDS]
    with pytest.raises(MeasureError):
        ring_post.drift(tmp_path, mid, TEMP)


def test_drift_rejects_run_at_the_wrong_end(tmp_path):
    model = line_model()
    write_bench(tmp_path, model)
    ring_run(tmp_path / "drift_b5_v1.8.txt", model(5, 1.8), TEMP, VCC)
    mid = [model(b, 1.2) for b in ring_post.BANDS]
    with pytest.raises(MeasureError):
        ring_post.drift(tmp_path, mid, TEMP)


# ends of the ranges

@pytest.mark.parametrize("temp, vcc, count", [(25.0, 2.5, 4), (125.0, 2.375, 3), (-40.0, 2.625, 3)])
def test_range_ends_leave_out_the_corner(temp, vcc, count):
    ends = ring_post.range_ends(temp, vcc)
    assert len(ends) == count
    assert (temp, 1.14 if vcc < 2.5 else 1.26, vcc) not in ends
    assert (125.0, 1.26, 2.625) in ends or temp == 125.0 and vcc == 2.625


def test_range_end_figures_by_hand(tmp_path):
    # -1 MHz/K and 200 MHz/V of vcc: band 0 at 0.6 V reads 2.40 GHz at 25 C and 2.5 V
    model = line_model(supply=200e6)
    write_bench(tmp_path, model, temp_c=-40.0, vcc=2.625)
    found = ring_post.range_end_figures(tmp_path, -40.0, 2.625)
    assert found[125.0, 1.26, 2.625] == pytest.approx([2.325e9, 5.28e9 - 0.075e9], rel=1e-4)
    assert found[125.0, 1.14, 2.375] == pytest.approx([2.275e9, 5.155e9], rel=1e-4)
    assert found[-40.0, 1.14, 2.375] == pytest.approx([2.44e9, 5.32e9], rel=1e-4)


def test_range_end_figures_reject_swapped_supply(tmp_path):
    model = line_model()
    write_bench(tmp_path, model, temp_c=-40.0, vcc=2.625)
    ring_run(tmp_path / ring_post.end_name(125.0, 2.625, 0, 0.6), model(0, 0.6, 125.0), 125.0, 2.375)
    with pytest.raises(MeasureError, match="vcc"):
        ring_post.range_end_figures(tmp_path, -40.0, 2.625)


def test_range_end_figures_reject_missing_or_stray_run(tmp_path):
    write_bench(tmp_path, line_model(), temp_c=125.0, vcc=2.375)
    shutil.copy(tmp_path / ring_post.end_name(-40.0, 2.625, 0, 0.6), tmp_path / ring_post.end_name(125.0, 2.375, 0, 0.6))
    with pytest.raises(MeasureError, match="no range end"):
        ring_post.range_end_figures(tmp_path, 125.0, 2.375)
    (tmp_path / ring_post.end_name(125.0, 2.375, 0, 0.6)).unlink()
    (tmp_path / ring_post.end_name(-40.0, 2.625, 15, 1.8)).unlink()
    with pytest.raises(MeasureError, match="missing"):
        ring_post.range_end_figures(tmp_path, 125.0, 2.375)


def test_end_control_runs_at_the_end():
    control = ring.end_control(0, 0.6, 2.2e9, 1.26, 2.625, 125.0)
    assert "alter vvcc dc = 2.625" in control and "alter vvdd dc = 1.26" in control
    assert "option reltol = 1e-4" in control
    assert any(line.startswith(f"wrdata {ring_post.end_name(125.0, 2.625, 0, 0.6)}") for line in control)
    assert "alter vb3 dc = 0" in control
    top = ring.end_control(15, 1.8, 4.0e9, 1.14, 2.375, -40.0)
    assert "alter vb3 dc = 1.14" in top and "option reltol = 1e-4" not in top


# whole bench

def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            found.setdefault(name, []).append(float(value))
    return found


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    # 20 MHz up, so that no band sits exactly between two others' distances to a target
    folder = tmp_path_factory.mktemp("ring")
    write_bench(folder, line_model(offset=20e6))
    return folder


def test_main_figures(bench, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setenv("SIGNOFF_VCC", "2.5")
    ring_post.main(bench)
    found = figures(capsys.readouterr().out)
    # the corner first, then -40 C and 125 C, each with vcc 2.375 and 2.625 V
    assert found["bottom_ghz"] == [2.42, 2.485, 2.485, 2.32, 2.32]
    assert found["top_ghz"] == [5.3, 5.365, 5.365, 5.2, 5.2]
    assert found["overlap_ratio"] == pytest.approx([2.0] * 15)
    assert found["band_ghz_b0"] == [2.66]
    assert found["band_ghz_b15"] == [5.06]
    assert found["curve_band"] == [8]
    assert found["curve_ghz_v090"] == [3.82]
    assert found["kvco_min_mhz_v"] == [400.0]
    assert found["kvco_n32_mhz_v"] == [400.0]
    assert found["trim_code_n32"] == [32]
    assert found["trim_code_n24"] == [24]
    assert found["step_mhz"] == [160.0]
    assert found["fine_range_steps"] == pytest.approx([3.0])
    assert found["swing_mv"] == pytest.approx([400.0], abs=3.0)
    assert found["common_mode_below_vcc_mv"] == pytest.approx([250.0], abs=1.0)
    assert found["drift_margin_v"] == pytest.approx([0.2], abs=1e-3)
    assert found["retemp_margin_v"] == pytest.approx([0.2], abs=1e-3)


def test_main_names_the_weakest_band(tmp_path, capsys):
    # band 11 gains 250 MHz/V from 1.2 to 1.5 V and 400 MHz/V elsewhere
    def model(band, vt, temp_c=TEMP, vcc=VCC):
        f = line_model(offset=20e6)(band, vt, temp_c, vcc)
        return f - 45e6 if band == 11 and vt >= 1.5 else f
    write_bench(tmp_path, model)
    ring_post.report(tmp_path, TEMP, VCC)
    out = capsys.readouterr().out
    assert figures(out)["kvco_min_mhz_v"] == [250.0]
    assert "# smallest fine gain in band 11" in out


def test_main_rejects_wrong_temperature(bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    monkeypatch.setenv("SIGNOFF_VCC", "2.5")
    with pytest.raises(MeasureError):
        ring_post.main(bench)


def run_script(folder, **env):
    settings = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    settings.update(env, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(BENCHES / "ring_post.py")], env=settings,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("env", [{"SIGNOFF_VCC": "2.5"}, {"SIGNOFF_TEMP": "25"}])
def test_script_exits_without_settings(bench, env):
    result = run_script(bench, **env)
    assert result.returncode != 0
    assert "bottom_ghz" not in result.stdout


def test_script_exits_on_missing_run(bench, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(bench, folder)
    (folder / "ring_b11_v1.8.txt").unlink()
    result = run_script(folder, SIGNOFF_TEMP="25", SIGNOFF_VCC="2.5")
    assert result.returncode != 0
    assert "ring_b11_v1.8.txt" in result.stderr
    assert "bottom_ghz" not in result.stdout


def test_script_exits_on_missing_drift_run(bench, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(bench, folder)
    (folder / "drift_b9_v0.6.txt").unlink()
    result = run_script(folder, SIGNOFF_TEMP="25", SIGNOFF_VCC="2.5")
    assert result.returncode != 0
    assert "drift_margin_v" not in result.stdout


# bench runs


def test_write_nodeset_keeps_circuit_nodes(tmp_path):
    lines = (CASES / "ring_guess_print.txt").read_text().splitlines()
    lines += [f"xclock.xqdiv.net{k} = {1 + k / 1000:.6e}" for k in range(100)]
    source = tmp_path / "guess.txt"
    source.write_text("\n".join(lines) + "\n")
    ring.write_nodeset(source, tmp_path / "guess.inc")
    nodeset = (tmp_path / "guess.inc").read_text().splitlines()
    assert nodeset[:3] == [".nodeset v(ib_ring) = 7.868866e-01",
                           ".nodeset v(xclock.xring.vo) = 1.459110e+00",
                           ".nodeset v(xbias.nb) = 8.911230e-01"]
    assert len(nodeset) == 103
    # sources, band bits, branch currents and the kit cells' inner nodes are left out
    text = "\n".join(nodeset)
    for name in ("v(vdd)", "v(force)", "v(b3)", "#", ".t)", ".s1)", ".dt)"):
        assert name not in text


@pytest.mark.parametrize("extra", ["xclock.xring.vd = 2.1x0e+00", ""])
def test_write_nodeset_rejects_garbled_or_short(tmp_path, extra):
    lines = [f"xclock.xqdiv.net{k} = {1 + k / 1000:.6e}" for k in range(100 if extra else 40)]
    source = tmp_path / "guess.txt"
    source.write_text("\n".join(lines + [extra]) + "\n")
    with pytest.raises((ring.BenchError, ValueError)):
        ring.write_nodeset(source, tmp_path / "guess.inc")


def test_sweep_control_runs_every_point_once():
    control = ring.sweep_control(1.14)
    names = [line.split()[1] for line in control if line.startswith("wrdata")]
    assert len(names) == 80 and len(set(names)) == 80
    assert names[0] == "ring_b0_v0.6.txt" and names[-1] == "ring_b15_v1.8.txt"
    assert sum(line.startswith("tran ") for line in control) == 80
    # band 5 is 0101
    start = control.index(f"wrdata ring_b4_v1.8.txt {ring.SAVED}")
    bits = [line for line in control[start:] if line.startswith("alter vb")][:4]
    assert bits == ["alter vb0 dc = 1.14", "alter vb1 dc = 0", "alter vb2 dc = 1.14", "alter vb3 dc = 0"]


def test_drift_control_runs_at_the_other_end():
    control = ring.drift_control(9, 1.8, 3.12e9, 1.14, 2.375, 125.0)
    assert control.index("option reltol = 1e-4") < control.index("alter vvdd dc = 1.14")
    assert "alter vvcc dc = 2.375" in control
    assert "alter vforce dc = 1.8" in control
    assert [line.split()[1] for line in control if line.startswith("wrdata")] == ["drift_b9_v1.8.txt"]
    bits = [line for line in control if line.startswith("alter vb")]
    assert bits == ["alter vb0 dc = 1.14", "alter vb1 dc = 0", "alter vb2 dc = 0", "alter vb3 dc = 1.14"]
    # the window is sized from the estimate it is given
    assert "let flast = 3.120000e+09" in control
    cold = ring.drift_control(2, 0.6, 2.24e9, 1.26, 2.625, -40.0)
    assert not any("reltol" in line for line in cold)


def test_drift_deck_sets_the_temperature_after_the_corner(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    lines = ring.deck("drift", ["op"], temp=-40.0).splitlines()
    assert lines.index(".temp -40.0") > lines.index(".include header.spice")
    assert not any(line.startswith(".temp") for line in ring.deck("sweep", ["op"]).splitlines())


@pytest.mark.parametrize("line, fails", [
    ("tran simulation(s) aborted", True),
    ("Transient solution failed -", True),
    (" meas tran tlast when vd=0 rise=3 td=8.9E-10 failed!", True),
    ("Error: Transient op failed, timestep too small", True),
    ("Warning: Dynamic gmin stepping failed", False),
])
def test_run_refuses_a_stopped_point(tmp_path, monkeypatch, line, fails):
    def fake_deck(folder, name, text):
        (folder / f"{name}.log").write_text(f"No. of Data Rows : 412\n{line}\ntlast = 1.2e-09\n")
    monkeypatch.setattr(ring, "run_deck", fake_deck)
    if fails:
        with pytest.raises(ring.BenchError):
            ring.run(tmp_path, "ring_drift", "* deck\n.control\nop\n.endc\n")
    else:
        ring.run(tmp_path, "ring_drift", "* deck\n.control\nop\n.endc\n")


def test_options_go_ahead_of_the_control_section():
    text = "* deck\nr1 a 0 1\n.control\nop\n.endc\n.end\n"
    assert ring.with_options(text, "klu") == "* deck\nr1 a 0 1\n.options klu\n.control\nop\n.endc\n.end\n"
    assert ring.with_options(text, "") == text
    with pytest.raises(ring.BenchError):
        ring.with_options("* deck\nr1 a 0 1\n.end\n", "klu")


def test_solvers_in_turn_until_one_passes(tmp_path, monkeypatch):
    tried = []

    def fake_run_once(folder, name, text):
        tried.append((name, text.count(".options klu"), text.count("reltol=1e-4")))
        if len(tried) < 3:
            raise ring.BenchError(f"{name}: Transient op failed")

    monkeypatch.setattr(ring, "run_once", fake_run_once)
    ring.run(tmp_path, "deck", "* deck\n.control\nop\n.endc\n")
    assert tried == [("deck", 0, 0), ("deck_1", 1, 0), ("deck_2", 0, 1)]


@pytest.mark.parametrize("temp, first", [(125.0, "klu"), (25.0, ""), (-40.0, "")])
def test_solvers_start_with_klu_only_when_hot(temp, first):
    settings = ring.solvers(temp)
    assert settings[0] == first
    assert sorted(settings) == sorted(ring.SOLVERS)


def test_every_solver_failing_fails(tmp_path, monkeypatch):
    def fake_run_once(folder, name, text):
        raise ring.BenchError(f"{name}: Transient op failed")

    monkeypatch.setattr(ring, "run_once", fake_run_once)
    with pytest.raises(ring.BenchError, match="deck_2"):
        ring.run(tmp_path, "deck", "* deck\n.control\nop\n.endc\n")


# sweep chain

def test_window_by_hand():
    # 0.25 ns and 1.5 cycles of 2 GHz, then 3.2 cycles more
    start, stop = ring.window(2e9)
    assert start == pytest.approx(1.0e-9)
    assert stop == pytest.approx(2.6e-9)


def chirp_run(path, early, late, change, stop, points=64):
    """A ring record at `early` Hz up to `change` s and at `late` Hz after it, phase continuous."""
    step = 1 / (points * max(early, late))
    t = np.arange(int(stop / step) + 2) * step
    phase = 2 * np.pi * np.where(t < change, early * t, early * change + late * (t - change))
    half = 0.2 * np.sin(phase - 0.3)
    write_wrdata(path, t, [VCC - 0.25 + half, VCC - 0.25 - half, VCC, TEMP])


def test_handed_on_counts_from_the_start_the_estimate_sets(tmp_path):
    # 3 GHz up to 0.9 ns and 2.5 GHz after. A 2 GHz estimate opens the window at 1.0 ns, and a
    # 4 GHz one at 0.625 ns, where the first cycle still runs partly at 3 GHz.
    path = tmp_path / "run.txt"
    chirp_run(path, 3.0e9, 2.5e9, 0.9e-9, 3.0e-9)
    assert ring.handed_on(path, 2.0e9) == pytest.approx(2.5e9, rel=1e-4)
    assert 2.55e9 < ring.handed_on(path, 4.0e9) < 3.0e9


def test_handed_on_takes_the_first_cycles_not_the_last(tmp_path):
    path = tmp_path / "run.txt"
    chirp_run(path, 3.0e9, 3.3e9, 2.0e-9, 3.2e-9)
    assert ring.handed_on(path, 3.0e9) == pytest.approx(3.0e9, rel=1e-4)


def test_handed_on_skips_a_crossing_that_straddles_the_start(tmp_path):
    # Rising crossings at 1000.5 ps and then 300, 320, 340 and 360 ps apart, sampled every
    # 1 ps. The start falls at 1000.3 ps, after the sample before the first crossing, so
    # ngspice's meas and the chain both begin at the second: two cycles of 320 and 340 ps.
    edges = 1000.5e-12 + np.cumsum([-1200e-12, 300e-12, 300e-12, 300e-12, 300e-12,
                                    300e-12, 320e-12, 340e-12, 360e-12, 380e-12, 400e-12])
    t = np.arange(2800) * 1e-12
    half = 0.2 * np.sin(np.interp(t, edges, 2 * np.pi * np.arange(edges.size)))
    write_wrdata(tmp_path / "run.txt", t, [VCC - 0.25 + half, VCC - 0.25 - half, VCC, TEMP])
    estimate = ring_post.START_CYCLES / (1000.3e-12 - ring_post.START)
    assert ring.handed_on(tmp_path / "run.txt", estimate) == pytest.approx(2 / 660e-12, rel=1e-4)


@pytest.mark.parametrize("stop", [2.0e-9, 0.9e-9])
def test_handed_on_rejects_a_short_run(tmp_path, stop):
    # a 2 GHz estimate needs the run to reach 2.6 ns
    chirp_run(tmp_path / "run.txt", 3.0e9, 3.0e9, 0.0, stop)
    with pytest.raises(MeasureError):
        ring.handed_on(tmp_path / "run.txt", 2.0e9)


@pytest.mark.parametrize("name", ["ring_six_vectors.txt", "ring_text_token.txt", "no_such_run.txt"])
def test_handed_on_rejects_file(name):
    with pytest.raises(MeasureError):
        ring.handed_on(CASES / name, 2.0e9)


def chain_frequency(band, vt):
    return 2.0e9 + 100e6 * band + 10e6 * vt


def fake_handed_on(calls):
    def handed_on(path, estimate):
        band, vt = path.name[6:-4].split("_v")
        calls.append((int(band), float(vt), estimate))
        return chain_frequency(int(band), float(vt))
    return handed_on


def test_chain_state_hands_each_band_the_band_below(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(ring, "handed_on", fake_handed_on(calls))
    points = ring.sweep_points()
    assert ring.chain_state(tmp_path, []) == (ring.FIRST_GUESS, ring.FIRST_GUESS)
    assert ring.chain_state(tmp_path, points[:7]) == (chain_frequency(1, 0.9), chain_frequency(1, 0.6))
    # band 1 at 0.6 V starts from band 0 at 0.6 V, not from band 0 at 1.8 V
    assert calls[:7] == [(0, 0.6, ring.FIRST_GUESS), (0, 0.9, chain_frequency(0, 0.6)),
                         (0, 1.2, chain_frequency(0, 0.9)), (0, 1.5, chain_frequency(0, 1.2)),
                         (0, 1.8, chain_frequency(0, 1.5)), (1, 0.6, chain_frequency(0, 0.6)),
                         (1, 0.9, chain_frequency(1, 0.6))]


def test_sweep_control_picks_up_the_chain():
    points = [(3, 1.5), (3, 1.8), (4, 0.6)]
    control = ring.sweep_control(1.2, points, 3.1e9, 2.9e9)
    assert control[2:4] == ["let flast = 3.100000000e+09", "let fband = 2.900000000e+09"]
    assert [line for line in control if line.startswith("echo")] == [
        "echo point 3 1.5", "echo point 3 1.8", "echo point 4 0.6"]
    # band 3 is set ahead of its first point, band 4 ahead of its own
    bits = [line for line in control if line.startswith("alter vb")]
    assert bits == ["alter vb0 dc = 1.2", "alter vb1 dc = 1.2", "alter vb2 dc = 0", "alter vb3 dc = 0",
                    "alter vb0 dc = 0", "alter vb1 dc = 0", "alter vb2 dc = 1.2", "alter vb3 dc = 0"]
    assert control.index("let flast = fband") > control.index("echo point 4 0.6")
    assert "let flast = fband" not in control[:control.index("echo point 4 0.6")]


def sweep_output(points, bad=None):
    lines = ["Circuit: * Kilquad ring bench: every band here"]
    for band, vt in points:
        lines += [f"point {band} {vt:.1f}", "No. of Data Rows : 336", "tfirst = 1.0e-09"]
        if (band, vt) == bad:
            lines.append(" meas tran tlast when vd=0 rise=3 td=1.0E-09 failed!")
    return "\n".join(lines) + "\n"


def test_passed_stops_at_the_first_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(ring, "handed_on", fake_handed_on([]))
    points = [(2, 0.6), (2, 0.9), (2, 1.2)]
    assert ring.passed(tmp_path, points, sweep_output(points), 1.5e9, 1.5e9) == 3
    assert ring.passed(tmp_path, points, sweep_output(points, bad=(2, 0.9)), 1.5e9, 1.5e9) == 1
    assert ring.passed(tmp_path, points, sweep_output(points[:2]), 1.5e9, 1.5e9) == 2
    assert ring.passed(tmp_path, points, "Error: no such file\n", 1.5e9, 1.5e9) == 0


def test_passed_refuses_a_short_file(tmp_path, monkeypatch):
    def handed_on(path, estimate):
        if "v0.9" in path.name:
            raise MeasureError(f"{path}: ends early")
        return 3.0e9
    monkeypatch.setattr(ring, "handed_on", handed_on)
    points = [(2, 0.6), (2, 0.9), (2, 1.2)]
    assert ring.passed(tmp_path, points, sweep_output(points), 1.5e9, 1.5e9) == 1


def test_sections_refuse_a_point_twice():
    with pytest.raises(ring.BenchError):
        ring.sections(sweep_output([(2, 0.6), (2, 0.6)]))


class FakeNgspice:
    """Runs a sweep deck by its echo lines; `fails` maps a point to the solver settings it
    loses with."""

    def __init__(self, folder, fails):
        self.folder, self.fails, self.decks = folder, fails, []

    def __call__(self, command, cwd, capture_output, text):
        deck = (Path(cwd) / command[-1]).read_text()
        options = ("klu" if ".options klu" in deck else "reltol=1e-4 trtol=1" if "reltol" in deck else "")
        points = [(int(line.split()[2]), float(line.split()[3])) for line in deck.splitlines()
                  if line.startswith("echo point")]
        flast = float(next(line for line in deck.splitlines() if line.startswith("let flast")).split()[-1])
        self.decks.append((command[-1], options, points[0], len(points), flast))
        bad = next((key for key in points if options in self.fails.get(key, ())), None)
        return subprocess.CompletedProcess(command, 0, sweep_output(points, bad), "")


def test_run_sweep_reruns_only_the_lost_point(tmp_path, monkeypatch):
    monkeypatch.setattr(ring, "handed_on", fake_handed_on([]))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    fake = FakeNgspice(tmp_path, {(3, 1.2): ("klu",)})
    monkeypatch.setattr(ring.subprocess, "run", fake)
    ring.run_sweep(tmp_path, 1.2, None, ring.HOT_SOLVERS)
    assert fake.decks == [("ring_sweep.sp", "klu", (0, 0.6), 80, ring.FIRST_GUESS),
                          ("ring_sweep_1.sp", "", (3, 1.2), 1, chain_frequency(3, 0.9)),
                          ("ring_sweep_2.sp", "klu", (3, 1.5), 62, chain_frequency(3, 1.2))]


def test_run_sweep_fails_when_every_solver_loses_a_point(tmp_path, monkeypatch):
    monkeypatch.setattr(ring, "handed_on", fake_handed_on([]))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    fake = FakeNgspice(tmp_path, {(0, 0.6): ring.SOLVERS})
    monkeypatch.setattr(ring.subprocess, "run", fake)
    with pytest.raises(ring.BenchError, match="band 0 at 0.6 V"):
        ring.run_sweep(tmp_path, 1.2, None)
    assert [deck[1] for deck in fake.decks] == list(ring.SOLVERS)


def test_run_sweep_refuses_a_failed_exit(tmp_path, monkeypatch):
    monkeypatch.setattr(ring, "handed_on", fake_handed_on([]))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def crashed(command, cwd, capture_output, text):
        points = ring.sweep_points()
        return subprocess.CompletedProcess(command, 1, sweep_output(points), "Fatal error\n")
    monkeypatch.setattr(ring.subprocess, "run", crashed)
    with pytest.raises(ring.BenchError, match="exited"):
        ring.run_sweep(tmp_path, 1.2, None)


# Local gain over the settling range's secant

def test_slope_ratios_known_curve_either_way_up():
    volts = ring_post.VTUNES
    rising = np.cumsum([0.0, 60e6, 90e6, 120e6, 150e6])       # 200, 300, 400, 500 MHz/V
    falling = np.cumsum([0.0, 150e6, 120e6, 90e6, 60e6])      # 500, 400, 300, 200 MHz/V
    for freqs in (rising, falling):
        low, high = ring_post.slope_ratios(volts, 3e9 + freqs)
        assert low == pytest.approx(200 / 350, rel=1e-6)
        assert high == pytest.approx(500 / 350, rel=1e-6)


def test_slope_ratios_straight_line():
    volts = np.array(ring_post.VTUNES)
    assert ring_post.slope_ratios(volts, 3e9 + 400e6 * volts) == pytest.approx((1.0, 1.0))


@pytest.mark.parametrize("volts, freqs", [
    ((0.6, 0.9, 0.9, 1.5, 1.8), (1, 2, 3, 4, 5)),
    ((0.9, 1.2, 1.5), (1, 2, 3)),
    ((0.6, 0.9, 1.2, 1.5, 1.8), (5, 4, 3, 2, 1)),
    ((0.6, 1.8), (1.0,)),
])
def test_slope_ratios_refuses_bad_points(volts, freqs):
    with pytest.raises(MeasureError):
        ring_post.slope_ratios(volts, freqs)


def test_point_guess_control_prints_every_node():
    control = ring.point_guess_control(5, 0.6, 1.26, 2.625, -40.0, "guess.txt")
    assert "alter vvcc dc = 2.625" in control and "alter vb0 dc = 1.26" in control
    assert "alter vforce dc = 0.6" in control
    assert control[-2:] == ["op", "print all > guess.txt"]
    assert not any(line.startswith("save") for line in control)


def test_run_point_falls_back_to_the_other_end_of_the_fine_range(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    decks = {}

    def fake_run(folder, name, text, settings=ring.SOLVERS):
        decks[name] = text
        if name.endswith("_guess"):
            lines = (CASES / "ring_guess_print.txt").read_text().splitlines()
            lines += [f"xclock.xqdiv.net{k} = {1 + k / 1000:.6e}" for k in range(100)]
            (folder / f"{name}.txt").write_text("\n".join(lines) + "\n")
        elif not name.endswith("_from_guess"):
            raise ring.BenchError("lost its point")

    monkeypatch.setattr(ring, "run", fake_run)
    ring.run_point(tmp_path, "ring_drift_b5_v1.8", "band 5", ["tran 1p 1n"], (5, 1.8, 1.26, 2.625, -40.0),
                   ring.SOLVERS)
    assert list(decks) == ["ring_drift_b5_v1.8", "ring_drift_b5_v1.8_guess", "ring_drift_b5_v1.8_from_guess"]
    assert "alter vforce dc = 0.6" in decks["ring_drift_b5_v1.8_guess"]
    assert f".include {tmp_path / 'ring_drift_b5_v1.8_guess.inc'}" in decks["ring_drift_b5_v1.8_from_guess"]
    assert ".temp -40.0" in decks["ring_drift_b5_v1.8_from_guess"]


def test_run_point_fails_when_the_guess_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def fake_run(folder, name, text, settings=ring.SOLVERS):
        raise ring.BenchError(f"{name} lost its point")

    monkeypatch.setattr(ring, "run", fake_run)
    with pytest.raises(ring.BenchError, match="_guess lost"):
        ring.run_point(tmp_path, "ring_end_b0", "band 0", ["tran 1p 1n"], (0, 0.6, 1.14, 2.375, 125.0), ring.HOT_SOLVERS)
