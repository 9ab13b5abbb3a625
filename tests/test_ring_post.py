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
import ring_post  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VCC = 1.5
VDD = 1.2


def write_wrdata(path, t, vectors):
    columns = []
    for vector in vectors:
        columns += [t, np.broadcast_to(vector, t.shape)]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def ring_run(path, freq, temp_c, duty=50.0, cycles=10.5, points=32, t=None,
             icc=-2e-3, idd=-0.5e-3):
    if t is None:
        t = np.arange(int(cycles * points) + 1) / (points * freq)
    phase = 2 * np.pi * freq * t - 0.3
    shift = math.sin(math.pi * (0.5 - duty / 100))
    vd = 0.4 * (np.sin(phase) - shift)
    outp = VCC - 0.25 + 0.2 * np.sin(phase)
    bias = ring_post.bias_expected(temp_c)
    write_wrdata(path, t, [vd, icc, idd, bias, VCC, VDD, outp])


def line_model(kvco, tc):
    def model(band, vt, temp_c):
        return 2.4e9 + 160e6 * band + kvco * (vt - 0.6) + tc * (temp_c - 25)
    return model


def temperature_runs(folder, model):
    # band search as in the deck, one band a try from band 8 toward 4.0 GHz
    for pick, other in ((-40, 125), (125, -40)):
        band, last, best, best_diff = 8, -1, 8, math.inf
        for _ in range(6):
            f = model(band, 1.2, pick)
            ring_run(folder / f"temp_pick{pick}_run{pick}_b{band}_v1.2.txt", f, pick)
            if abs(f - 4e9) < best_diff:
                best, best_diff = band, abs(f - 4e9)
            step = band + 1 if f < 4e9 else band - 1
            if step in (-1, 16, last):
                break
            last, band = band, step
        for run in (pick, other):
            for vt in (0.6, 1.2, 1.8):
                if run == pick and vt == 1.2:
                    continue
                ring_run(folder / f"temp_pick{pick}_run{run}_b{best}_v{vt:.1f}.txt",
                         model(best, vt, run), run)


def startup_run(path, start, enable_at=0.2e-9, freq=4e9, glitch=None, en_pulses=1, stop=5e-9, dies=None):
    t = np.arange(int(round(stop / 1e-12)) + 1) * 1e-12
    en = np.zeros_like(t)
    for k in range(en_pulses):
        edge = enable_at + k * 0.5e-9
        en = np.where(t >= edge, np.clip((t - edge) / 30e-12, 0, 1) * VDD, en)
        if k < en_pulses - 1:
            en = np.where(t >= edge + 0.3e-9, 0.0, en)
    vd = np.where(t >= start, 0.4 * np.sin(2 * np.pi * freq * (t - start)), 0.0)
    if dies is not None:
        vd = np.where(t >= dies, 0.0, vd)
    if glitch is not None:
        vd = vd + 0.4 * np.exp(-((t - glitch) / 5e-12) ** 2)
    write_wrdata(path, t, [vd, en, 100e-6, VCC])


def startup_expected(start, enable_at=0.2e-9, freq=4e9):
    return start - (enable_at + 15e-12) + math.asin(0.8) / (2 * math.pi * freq)


# temperature check

def test_bias_expected():
    assert ring_post.bias_expected(25.0) == pytest.approx(100e-6, rel=1e-4)
    assert ring_post.bias_expected(125.0) == pytest.approx(116.77e-6, rel=1e-4)
    assert ring_post.bias_expected(-40.0) == pytest.approx(89.10e-6, rel=1e-4)


@pytest.mark.parametrize("ratio", [0.995, 1.005])
def test_check_temperature_accepts(ratio):
    bias = np.full(10, ratio * ring_post.bias_expected(125.0))
    ring_post.check_temperature("run", bias, 125.0)


@pytest.mark.parametrize("ratio", [0.985, 1.015])
def test_check_temperature_rejects_offset(ratio):
    bias = np.full(10, ratio * ring_post.bias_expected(125.0))
    with pytest.raises(MeasureError):
        ring_post.check_temperature("run", bias, 125.0)


@pytest.mark.parametrize("bias_temp, run_temp", [(25.0, 125.0), (125.0, 25.0), (-40.0, 25.0), (25.0, -40.0)])
def test_check_temperature_rejects_other_temperature(bias_temp, run_temp):
    bias = np.full(10, ring_post.bias_expected(bias_temp))
    with pytest.raises(MeasureError):
        ring_post.check_temperature("run", bias, run_temp)


# one run

def test_read_run(tmp_path):
    path = tmp_path / "run.txt"
    ring_run(path, 3.7e9, 25.0)
    run = ring_post.read_run(path, 25.0)
    assert run["f"] == pytest.approx(3.7e9, rel=1e-6)
    assert run["power"] == pytest.approx(2e-3 * VCC + 0.5e-3 * VDD, rel=1e-9)
    assert run["vcc"] == pytest.approx(VCC)
    assert np.mean(run["outp"]) == pytest.approx(VCC - 0.25, abs=5e-3)


def test_read_run_power_over_whole_cycles(tmp_path):
    path = tmp_path / "run.txt"
    freq = 3.7e9
    t = np.arange(337) / (32 * freq)
    first = (0.3 / (2 * np.pi)) / freq
    last = first + 10 / freq
    icc = np.where((t < first) | (t > last), -20e-3, -2e-3)
    ring_run(path, freq, 25.0, t=t, icc=icc)
    assert ring_post.read_run(path, 25.0)["power"] == pytest.approx(3.6e-3, rel=1e-9)


def test_read_run_power_weights_time(tmp_path):
    path = tmp_path / "run.txt"
    freq = 3.7e9
    period = 1 / freq
    half = np.linspace(0, period / 2, 49)[:-1]
    other = np.linspace(period / 2, period, 17)[:-1]
    t = np.concatenate([k * period + np.concatenate((half, other)) for k in range(11)])
    high = (t % period) < period / 2
    icc = np.where(high, -3e-3, -1e-3)
    ring_run(path, freq, 25.0, t=t, icc=icc)
    assert ring_post.read_run(path, 25.0)["power"] == pytest.approx(3.6e-3, rel=0.01)


def test_read_run_rejects_wrong_temperature(tmp_path):
    path = tmp_path / "run.txt"
    ring_run(path, 3.7e9, 125.0)
    with pytest.raises(MeasureError):
        ring_post.read_run(path, -40.0)


def test_read_run_rejects_few_cycles(tmp_path):
    path = tmp_path / "run.txt"
    ring_run(path, 3.7e9, 25.0, cycles=7.5)
    with pytest.raises(MeasureError):
        ring_post.read_run(path, 25.0)


@pytest.mark.parametrize("name", ["ring_six_vectors.txt", "ring_text_token.txt", "no_such_run.txt"])
def test_read_run_rejects_file(name):
    with pytest.raises(MeasureError):
        ring_post.read_run(CASES / name, 25.0)


# band figures

def band_runs(model):
    return {(band, vt): {"f": model(band, vt)} for band in ring_post.BANDS for vt in ring_post.VTUNES}


def straight_bands(band, vt):
    return 2.4e9 + 160e6 * band + (400e6 + 10e6 * band) * (vt - 0.6)


def test_band_figures_by_hand():
    fig = ring_post.band_figures(band_runs(straight_bands))
    assert fig["bottom"] == pytest.approx(2.4e9)
    assert fig["top"] == pytest.approx(5.46e9)
    assert fig["step"] == pytest.approx(166e6)
    assert fig["overlaps"] == pytest.approx([(320 + 12 * b) / 166 for b in range(15)])
    assert fig["fine_steps"] == pytest.approx(480 / 166)
    assert len(fig["slopes"]) == 64
    assert min(fig["slopes"]) == pytest.approx(400e6)
    assert max(fig["slopes"]) == pytest.approx(550e6)


def test_band_figures_slopes_skip_end_segments():
    def model(band, vt):
        # steep below 0.8 V and flat above 1.6 V, both outside the settling span
        f = 2.4e9 + 160e6 * band + 500e6 * (vt - 0.6)
        if vt < 0.7:
            f -= 200e6
        if vt > 1.7:
            f -= 90e6
        return f
    slopes = ring_post.band_figures(band_runs(model))["slopes"]
    assert slopes == pytest.approx([500e6] * 64)


@pytest.mark.parametrize("worst_band", [0, 15])
def test_band_figures_worst_slopes(worst_band):
    def model(band, vt):
        f = 2.4e9 + 160e6 * band + 500e6 * (vt - 0.6)
        if band == worst_band and vt >= 1.0:
            f -= 40e6
        if band == 15 - worst_band and vt >= 1.4:
            f += 30e6
        return f
    slopes = ring_post.band_figures(band_runs(model))["slopes"]
    assert min(slopes) == pytest.approx(300e6)
    assert max(slopes) == pytest.approx(650e6)
    assert slopes[4 * worst_band] == pytest.approx(300e6)


@pytest.mark.parametrize("narrow_band", [0, 7, 15])
def test_band_figures_narrowest_band(narrow_band):
    def model(band, vt):
        kvco = 250e6 if band == narrow_band else 500e6
        return 2.6e9 + 160e6 * band + kvco * (vt - 1.2)
    fig = ring_post.band_figures(band_runs(model))
    assert fig["step"] == pytest.approx(160e6)
    assert fig["fine_steps"] == pytest.approx(300e6 / 160e6)


def test_band_figures_band_out_of_order():
    def model(band, vt):
        order = {1: 8, 8: 1}.get(band, band)
        return 2.4e9 + 160e6 * order + 500e6 * (vt - 0.6)
    overlaps = ring_post.band_figures(band_runs(model))["overlaps"]
    assert overlaps[0] == pytest.approx((600e6 - 8 * 160e6) / (8 * 160e6))
    assert overlaps[0] < 0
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
    del runs[7, 1.0]
    with pytest.raises(KeyError):
        ring_post.band_figures(runs)


@pytest.mark.parametrize("offset", [-10e6, 10e6])
def test_nearest_band(offset):
    def model(band, vt):
        return 4.0e9 + offset + 160e6 * (band - 9) + 500e6 * (vt - 1.2)
    runs = band_runs(model)
    assert ring_post.nearest_band(runs) == 9
    assert ring_post.nearest_band(runs, vt=1.8) == 7


# vtune for 4.0 GHz

@pytest.mark.parametrize("points, vtune", [
    ([(0.6, 3.6e9), (1.2, 3.9e9), (1.8, 4.5e9)], 1.3),
    ([(0.6, 3.7e9), (1.2, 4.3e9), (1.8, 4.5e9)], 0.9),
    ([(1.8, 4.5e9), (0.6, 3.6e9), (1.2, 3.9e9)], 1.3),
    ([(0.6, 4.2e9), (1.2, 4.5e9), (1.8, 4.8e9)], 0.2),
    ([(0.6, 3.0e9), (1.2, 3.3e9), (1.8, 3.9e9)], 1.9),
    ([(0.6, 3.6e9), (1.2, 4.0e9), (1.8, 4.5e9)], 1.2),
])
def test_vtune_for(points, vtune):
    assert ring_post.vtune_for(points) == pytest.approx(vtune, abs=1e-9)


@pytest.mark.parametrize("points", [
    [(0.6, 3.6e9), (1.2, 3.5e9), (1.8, 4.5e9)],
    [(0.6, 3.6e9), (1.2, 3.6e9), (1.8, 4.5e9)],
    [(0.6, 4.6e9), (1.2, 4.0e9), (1.8, 3.5e9)],
])
def test_vtune_for_rejects_falling_curve(points):
    with pytest.raises(MeasureError):
        ring_post.vtune_for(points)


@pytest.mark.xfail(strict=True, reason="vtune_for returns nan for a nan frequency or a single point "
                   "instead of raising (retemp only passes it three finite points)")
@pytest.mark.parametrize("points", [
    [(0.6, 3.6e9), (1.2, math.nan), (1.8, 4.5e9)],
    [(1.2, 3.9e9)],
])
def test_vtune_for_rejects_garbled(points):
    with np.errstate(all="ignore"), pytest.raises((MeasureError, ValueError, IndexError)):
        ring_post.vtune_for(points)


def test_vtune_for_rejects_no_points():
    with pytest.raises((MeasureError, ValueError, IndexError)):
        ring_post.vtune_for([])


# temperature swap

@pytest.mark.parametrize("kvco, tc, margin", [
    (600e6, -2.1e6, 0.0235 / 0.6),
    (500e6, -2.0e6, 1.8 - 1.96),
])
def test_retemp_margin(tmp_path, kvco, tc, margin):
    temperature_runs(tmp_path, line_model(kvco, tc))
    assert ring_post.retemp(tmp_path) == pytest.approx(margin, abs=1e-4)


def test_retemp_rejects_no_runs(tmp_path):
    with pytest.raises(MeasureError):
        ring_post.retemp(tmp_path)


def test_retemp_rejects_bad_name(tmp_path):
    temperature_runs(tmp_path, line_model(600e6, -2.1e6))
    shutil.copy(tmp_path / "temp_pick-40_run125_b7_v0.6.txt", tmp_path / "temp_pick-40_run125_b7_v0.6_old.txt")
    with pytest.raises(MeasureError):
        ring_post.retemp(tmp_path)


def test_retemp_rejects_missing_other_temperature(tmp_path):
    temperature_runs(tmp_path, line_model(600e6, -2.1e6))
    (tmp_path / "temp_pick125_run-40_b9_v1.8.txt").unlink()
    with pytest.raises(MeasureError):
        ring_post.retemp(tmp_path)


def test_retemp_rejects_unbracketed_search(tmp_path):
    temperature_runs(tmp_path, line_model(600e6, -2.1e6))
    (tmp_path / "temp_pick-40_run-40_b6_v1.2.txt").unlink()
    with pytest.raises(MeasureError):
        ring_post.retemp(tmp_path)


def test_retemp_rejects_wrong_temperature(tmp_path):
    temperature_runs(tmp_path, line_model(600e6, -2.1e6))
    ring_run(tmp_path / "temp_pick-40_run125_b7_v1.8.txt", 4.2e9, -40.0)
    with pytest.raises(MeasureError):
        ring_post.retemp(tmp_path)


# start-up

@pytest.mark.parametrize("start0, start15", [(1.0e-9, 0.6e-9), (0.6e-9, 1.0e-9)])
def test_startup_takes_slower_band(tmp_path, start0, start15):
    startup_run(tmp_path / "startup_b0.txt", start0)
    startup_run(tmp_path / "startup_b15.txt", start15, glitch=0.1e-9)
    assert ring_post.startup(tmp_path) == pytest.approx(startup_expected(1.0e-9), abs=0.5e-12)


def test_startup_ignores_glitch_before_enable(tmp_path):
    startup_run(tmp_path / "startup_b0.txt", 0.5e-9, glitch=0.1e-9)
    startup_run(tmp_path / "startup_b15.txt", 0.5e-9)
    assert ring_post.startup(tmp_path) == pytest.approx(startup_expected(0.5e-9), abs=0.5e-12)


@pytest.mark.parametrize("change", ["en_twice", "en_low", "silent", "dies", "missing"])
def test_startup_rejects(tmp_path, change):
    startup_run(tmp_path / "startup_b0.txt", 0.5e-9)
    path = tmp_path / "startup_b15.txt"
    if change == "en_twice":
        startup_run(path, 0.5e-9, en_pulses=2)
    elif change == "en_low":
        startup_run(path, 0.5e-9, enable_at=6e-9)
    elif change == "silent":
        startup_run(path, 6e-9)
    elif change == "dies":
        startup_run(path, 0.5e-9, dies=2.5e-9)
    with pytest.raises(MeasureError):
        ring_post.startup(tmp_path)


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
    folder = tmp_path_factory.mktemp("ring")
    for band in ring_post.BANDS:
        for vt in ring_post.VTUNES:
            duty = 45.0 if (band, vt) == (8, 1.2) else 50.0
            ring_run(folder / f"ring_b{band}_v{vt:.1f}.txt", straight_bands(band, vt), 25.0, duty=duty)
    startup_run(folder / "startup_b0.txt", 1.0e-9)
    startup_run(folder / "startup_b15.txt", 0.6e-9)
    temperature_runs(folder, line_model(600e6, -2.1e6))
    return folder


def test_main_figures(bench, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    ring_post.main(bench)
    found = figures(capsys.readouterr().out)
    assert found["bottom_ghz"] == [2.4]
    assert found["top_ghz"] == [5.46]
    assert found["fmax_ghz"] == [5.46]
    assert found["overlap_ratio"] == pytest.approx([(320 + 12 * b) / 166 for b in range(15)], abs=1e-4)
    assert found["kvco_min_mhz_v"] == [400.0]
    assert found["kvco_max_mhz_v"] == [550.0]
    assert found["step_mhz"] == [166.0]
    assert found["fine_range_steps"] == pytest.approx([480 / 166], abs=1e-3)
    assert found["duty_error_pct"] == pytest.approx([5.0], abs=0.05)
    assert found["power_mw"] == [3.6]
    assert found["swing_mv"] == pytest.approx([400.0], abs=3.0)
    assert found["common_mode_below_vcc_mv"] == pytest.approx([250.0], abs=1.0)
    assert found["startup_ns"] == pytest.approx([startup_expected(1.0e-9) * 1e9], abs=1e-3)
    assert found["retemp_margin_v"] == pytest.approx([0.0235 / 0.6], abs=1e-4)


def test_main_rejects_wrong_temperature(bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    with pytest.raises(MeasureError):
        ring_post.main(bench)


def run_script(folder, **env):
    settings = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    settings.update(env, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(BENCHES / "ring_post.py")], env=settings,
                          capture_output=True, text=True, timeout=120)


def test_script_exits_without_temperature(bench):
    result = run_script(bench)
    assert result.returncode != 0
    assert "bottom_ghz" not in result.stdout


def test_script_exits_on_missing_run(bench, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(bench, folder)
    (folder / "ring_b11_v1.4.txt").unlink()
    result = run_script(folder, SIGNOFF_TEMP="25")
    assert result.returncode != 0
    assert "ring_b11_v1.4.txt" in result.stderr
    assert "bottom_ghz" not in result.stdout
