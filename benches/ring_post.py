#!/usr/bin/env python3
"""Figures of the kq_ring bench from the files its deck writes (schematic)."""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, duty, frequency, read_wrdata  # noqa: E402

BANDS = range(16)
VTUNES = (0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8)
TARGET_HZ = 4.0e9
MIN_CYCLES = 8
RUN_COLUMNS = 7          # vd, i(vccr), i(vddr), i(vsense), v(vcc_ring), v(vdd_ring), v(outp)
STARTUP_COLUMNS = 4      # vd, v(en), i(vsense), v(vcc_ring)


def bias_expected(temp_c):
    """The bench's ibias, 100 uA half PTAT and half constant."""
    return 100e-6 * (0.5 * (temp_c + 273.15) / 298.15 + 0.5)


def check_temperature(path, bias, temp_c):
    # The bias source follows the simulator temperature, so its current shows
    # whether an option temp (or the corner's) really reached the run.
    want = bias_expected(temp_c)
    got = float(np.mean(bias))
    if abs(got - want) > 0.01 * want:
        raise MeasureError(f"{path}: ibias {got * 1e6:.2f} uA, expected {want * 1e6:.2f} uA at {temp_c} C")


def read_run(path, temp_c):
    t, (vd, icc, idd, bias, vcc, vdd, outp) = read_wrdata(path, RUN_COLUMNS)
    check_temperature(path, bias, temp_c)
    freq = frequency(t, vd, min_cycles=MIN_CYCLES)
    rises = crossings(t, vd, 0.0, "rise")
    whole = (t >= rises[0]) & (t <= rises[-1])
    span = t[whole][-1] - t[whole][0]

    # time averages, since the simulator's step is not even
    power = -float(np.trapezoid((icc * vcc + idd * vdd)[whole], t[whole])) / span
    level = float(np.trapezoid(outp[whole], t[whole])) / span
    return {"f": freq, "t": t, "vd": vd, "power": power, "outp": outp[whole], "outp_mean": level,
            "vcc": float(np.mean(vcc))}


def sweep(folder, temp_c):
    runs = {}
    for band in BANDS:
        for vt in VTUNES:
            runs[band, vt] = read_run(folder / f"ring_b{band}_v{vt:.1f}.txt", temp_c)
    return runs


def band_figures(runs):
    f = {key: run["f"] for key, run in runs.items()}
    low = [f[b, 0.6] for b in BANDS]
    high = [f[b, 1.8] for b in BANDS]
    mid = [(lo + hi) / 2 for lo, hi in zip(low, high)]

    overlaps = []
    for b in range(15):
        step = mid[b + 1] - mid[b]
        if step == 0:
            raise MeasureError(f"bands {b} and {b + 1} have the same mid frequency")
        overlaps.append((high[b] - low[b + 1]) / step)

    # Local fine gain from the 0.2 V segments of the 0.8 to 1.6 V points, which
    # cover the 0.77 to 1.63 V span where the loop settles.
    slopes = [(f[b, hi] - f[b, lo]) / (hi - lo)
              for b in BANDS for lo, hi in zip((0.8, 1.0, 1.2, 1.4), (1.0, 1.2, 1.4, 1.6))]

    step_mean = (mid[15] - mid[0]) / 15
    if step_mean <= 0:
        raise MeasureError("band 15 is not above band 0")
    fine = min(hi - lo for lo, hi in zip(low, high)) / step_mean
    return {"bottom": low[0], "top": high[15], "overlaps": overlaps, "slopes": slopes,
            "step": step_mean, "fine_steps": fine}


def nearest_band(runs, vt=1.2):
    return min(BANDS, key=lambda b: abs(runs[b, vt]["f"] - TARGET_HZ))


def vtune_for(points):
    """vtune giving TARGET_HZ from (vtune, f) points, piecewise linear, extended past the ends."""
    points = sorted(points)
    v = np.array([p[0] for p in points])
    f = np.array([p[1] for p in points])
    if np.any(np.diff(f) <= 0):
        raise MeasureError(f"frequency does not rise with vtune: {f}")
    k = int(np.clip(np.searchsorted(f, TARGET_HZ) - 1, 0, len(f) - 2))
    return v[k] + (TARGET_HZ - f[k]) * (v[k + 1] - v[k]) / (f[k + 1] - f[k])


def retemp(folder):
    pattern = re.compile(r"temp_pick(-?\d+)_run(-?\d+)_b(\d+)_v([\d.]+)\.txt$")
    found = {}
    for path in folder.glob("temp_pick*.txt"):
        match = pattern.match(path.name)
        if not match:
            raise MeasureError(f"{path}: unexpected name")
        pick, run, band, vt = int(match[1]), int(match[2]), int(match[3]), float(match[4])
        found[pick, run, band, vt] = read_run(path, run)["f"]
    if not found:
        raise MeasureError("no temperature runs found")

    vtunes = []
    for pick, other in ((-40, 125), (125, -40)):
        tried = {band: f for (p, r, band, vt), f in found.items() if p == pick and r == pick and vt == 1.2}
        if not tried:
            raise MeasureError(f"no 1.2 V runs at {pick} C")
        band = min(tried, key=lambda b: abs(tried[b] - TARGET_HZ))
        below = any(f <= TARGET_HZ for f in tried.values()) or band == 0
        above = any(f >= TARGET_HZ for f in tried.values()) or band == 15
        if not (below and above):
            raise MeasureError(f"band search at {pick} C did not bracket 4.0 GHz: {tried}")
        for run in (pick, other):
            points = [(vt, f) for (p, r, b, vt), f in found.items() if p == pick and r == run and b == band]
            if sorted(v for v, _ in points) != [0.6, 1.2, 1.8]:
                raise MeasureError(f"band {band} picked at {pick} C lacks runs at {run} C: {points}")
            vt = vtune_for(points)
            print(f"# picked band {band} at {pick} C: 4.0 GHz at {vt:.3f} V at {run} C")
            vtunes.append(vt)
    return min(min(v - 0.6, 1.8 - v) for v in vtunes)


def startup(folder):
    times = []
    for band in (0, 15):
        path = folder / f"startup_b{band}.txt"
        t, (vd, en, bias, vcc) = read_wrdata(path, STARTUP_COLUMNS)
        enable = crossings(t, en, 0.5 * float(np.max(en)), "rise")
        if enable.size != 1:
            raise MeasureError(f"{path}: en does not rise once")
        tail = t >= t[-1] - 2e-9
        amplitude = float(np.max(vd[tail]))
        if amplitude < 0.1 or crossings(t[tail], vd[tail]).size < 3:
            raise MeasureError(f"{path}: no oscillation in the last 2 ns")
        started = crossings(t, vd, 0.8 * amplitude, "rise")
        started = started[started > enable[0]]
        if started.size == 0:
            raise MeasureError(f"{path}: never reached 80 % of its final amplitude")
        times.append(started[0] - enable[0])
    return max(times)


def main(folder):
    temp_c = os.environ.get("SIGNOFF_TEMP")
    if temp_c is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    runs = sweep(folder, float(temp_c))
    fig = band_figures(runs)

    near = runs[nearest_band(runs), 1.2]
    swing = np.percentile(near["outp"], 99.5) - np.percentile(near["outp"], 0.5)

    print(f"bottom_ghz = {fig['bottom'] / 1e9:.4f}")
    print(f"top_ghz = {fig['top'] / 1e9:.4f}")
    print(f"fmax_ghz = {fig['top'] / 1e9:.4f}")
    for ratio in fig["overlaps"]:
        print(f"overlap_ratio = {ratio:.4f}")
    print(f"kvco_min_mhz_v = {min(fig['slopes']) / 1e6:.1f}")
    print(f"kvco_max_mhz_v = {max(fig['slopes']) / 1e6:.1f}")
    print(f"step_mhz = {fig['step'] / 1e6:.1f}")
    print(f"fine_range_steps = {fig['fine_steps']:.3f}")
    print(f"duty_error_pct = {abs(duty(near['t'], near['vd'], min_cycles=MIN_CYCLES) - 50.0):.3f}")
    print(f"power_mw = {near['power'] * 1e3:.3f}")
    print(f"swing_mv = {swing * 1e3:.1f}")
    print(f"common_mode_below_vcc_mv = {(near['vcc'] - near['outp_mean']) * 1e3:.1f}")
    print(f"startup_ns = {startup(folder) * 1e9:.3f}")
    print(f"retemp_margin_v = {retemp(folder):.4f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except (MeasureError, OSError, ValueError) as error:
        sys.exit(f"ring_post: {error}")
