#!/usr/bin/env python3
"""Figures of the kq_ring bench from the files its runs write (schematic)."""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, duty, read_wrdata  # noqa: E402

BANDS = range(16)
VTUNES = (0.6, 0.9, 1.2, 1.5, 1.8)
VTUNES_DRIFT = (0.6, 1.8)
SEGMENTS = ((0.9, 1.2), (1.2, 1.5))     # the local fine gain, inside 0.77 to 1.63 V
SETTLING_RANGE = (0.77, 1.63)
TARGETS = (3.0e9, 3.5e9, 4.0e9)
TRIM_TARGETS = ((24, 3.0e9), (32, 4.0e9))
TRIM_CONSTANT = 1.25e3          # Icp * Kvco / N in A/(V s)
UNIT_CURRENT = 3.125e-6
SEARCH_WINDOW = 128             # reference cycles a search count
VTUNE_RANGE = (0.6, 1.8)
START = 0.25e-9                 # start-up allowance before the window, plus START_CYCLES
START_CYCLES = 1.5
WINDOW_CYCLES = 2               # one cycle of I, so kq_qdiv's two states weigh equally
SETTLED = 0.95                  # smaller cycle peak over the larger, inside the window
COLUMNS = 4                     # v(ckp), v(ckn), v(vcc), v(temp_probe)

# the other end of the range: cold with supplies 5 % high, or hot with them 5 % low
COLD_END = (-40.0, 2.625)
HOT_END = (125.0, 2.375)

# ends of the ranges, as (vdd, vcc) and temperature, where band 0 and band 15 bound the ring too
SUPPLY_ENDS = ((1.14, 2.375), (1.26, 2.625))
TEMP_ENDS = (-40.0, 125.0)
RANGE_POINTS = ((0, 0.6), (15, 1.8))


def other_end(temp_c):
    return COLD_END if temp_c > 75 else HOT_END


def range_ends(temp_c, vcc):
    """(temperature, vdd, vcc) of every end of the temperature and supply ranges but this corner's."""
    return [(temp, end_vdd, end_vcc) for temp in TEMP_ENDS for end_vdd, end_vcc in SUPPLY_ENDS
            if not (temp == temp_c and end_vcc == vcc)]


def end_name(temp_c, vcc, band, vtune):
    return f"end_t{temp_c:.0f}_vcc{vcc:.3f}_b{band}_v{vtune:.1f}.txt"


def read_run(path, temp_c, vcc):
    t, (outp, outn, supply, probe) = read_wrdata(path, COLUMNS)
    if abs(float(np.mean(probe)) - temp_c) > 0.5:
        raise MeasureError(f"{path}: ran at {np.mean(probe):.1f} C, expected {temp_c} C")
    if abs(float(np.mean(supply)) - vcc) > 1e-3:
        raise MeasureError(f"{path}: vcc {np.mean(supply):.4f} V, expected {vcc} V")

    vd = outp - outn
    rises = crossings(t, vd, 0.0, "rise")
    if rises.size < WINDOW_CYCLES + 1:
        raise MeasureError(f"{path}: only {rises.size} rising crossings")
    edges = rises[-(WINDOW_CYCLES + 1):]
    freq = WINDOW_CYCLES / (edges[-1] - edges[0])
    if edges[0] < START + START_CYCLES / freq:
        raise MeasureError(f"{path}: the window opens at {edges[0] * 1e9:.3f} ns, before start-up ends")
    peaks = np.array([np.max(vd[(t >= a) & (t <= b)]) for a, b in zip(edges[:-1], edges[1:])])
    if np.min(peaks) < SETTLED * np.max(peaks):
        raise MeasureError(f"{path}: amplitude still grows in the window "
                           f"({np.min(peaks) * 1e3:.0f} to {np.max(peaks) * 1e3:.0f} mV)")

    # time averages, since the simulator's step is not even
    whole = (t >= edges[0]) & (t <= edges[-1])
    span = t[whole][-1] - t[whole][0]
    level = float(np.trapezoid(outp[whole], t[whole])) / span
    # the duty cycle needs the window's first rising edge inside its record
    around = t >= edges[0] - 0.25 / freq
    return {"f": freq, "t": t[around], "vd": vd[around], "outp": outp[whole], "outp_mean": level,
            "vcc": vcc}


def sweep(folder, temp_c, vcc):
    runs = {}
    for band in BANDS:
        for vt in VTUNES:
            runs[band, vt] = read_run(folder / f"ring_b{band}_v{vt:.1f}.txt", temp_c, vcc)
    return runs


def band_figures(runs):
    f = {key: run["f"] for key, run in runs.items()}
    low = [f[b, 0.6] for b in BANDS]
    mid = [f[b, 1.2] for b in BANDS]
    high = [f[b, 1.8] for b in BANDS]

    overlaps = []
    for b in range(15):
        step = mid[b + 1] - mid[b]
        if step == 0:
            raise MeasureError(f"bands {b} and {b + 1} have the same frequency at 1.2 V")
        overlaps.append((high[b] - low[b + 1]) / step)

    step_mean = (mid[15] - mid[0]) / 15
    if step_mean <= 0:
        raise MeasureError("band 15 is not above band 0")
    fine = min(hi - lo for lo, hi in zip(low, high)) / step_mean
    return {"bottom": low[0], "top": high[15], "mid": mid, "overlaps": overlaps,
            "step": step_mean, "fine_steps": fine}


def secant(runs, band):
    return (runs[band, 1.8]["f"] - runs[band, 0.6]["f"]) / 1.2


def slopes(runs):
    """Secant and the 0.3 V segments between 0.9 and 1.5 V of each band, by band."""
    found = {}
    for band in BANDS:
        found[band] = [secant(runs, band)]
        found[band] += [(runs[band, hi]["f"] - runs[band, lo]["f"]) / (hi - lo) for lo, hi in SEGMENTS]
    return found


def slope_ratios(volts, freqs, low=SETTLING_RANGE[0], high=SETTLING_RANGE[1]):
    """Smallest and largest local gain over the secant from low to high, on the piecewise linear
    curve through a band's points: each segment that reaches into low to high against the secant."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.size < 2 or volts.size != freqs.size or np.any(np.diff(volts) <= 0):
        raise MeasureError(f"points must rise in vtune: {volts.tolist()}")
    if not volts[0] <= low < high <= volts[-1]:
        raise MeasureError(f"{low} to {high} V lies outside the points {volts.tolist()}")
    secant = (np.interp(high, volts, freqs) - np.interp(low, volts, freqs)) / (high - low)
    if not secant > 0:
        raise MeasureError(f"the secant from {low} to {high} V is not positive")
    gains = np.diff(freqs) / np.diff(volts)
    inside = (volts[1:] > low) & (volts[:-1] < high)
    return float(np.min(gains[inside]) / secant), float(np.max(gains[inside]) / secant)


def nearest_band(mid, target):
    return min(BANDS, key=lambda b: abs(mid[b] - target))


def band_below(mid, target):
    """Highest band at or below the target at 1.2 V, or band 0 when every band reads high."""
    below = [b for b in BANDS if mid[b] <= target]
    return max(below) if below else 0


def candidates(mid, target):
    """Bands the search can end on: the nearer of the two around the target at 1.2 V, or
    both where their distances differ by less than two counts of the 128-cycle window."""
    below = band_below(mid, target)
    if mid[below] > target or below == BANDS[-1]:
        return [below]
    under, over = target - mid[below], mid[below + 1] - target
    if abs(over - under) < 2 * target / SEARCH_WINDOW:
        return [below, below + 1]
    return [below + 1] if over < under else [below]


def drift_bands(mid):
    """Every band the search can pick for one of the targets, each once."""
    return sorted({band for target in TARGETS for band in candidates(mid, target)})


def trim_code(ratio, kvco):
    if not kvco > 0:
        raise MeasureError(f"fine gain {kvco} is not positive")
    return TRIM_CONSTANT * ratio / (kvco * UNIT_CURRENT)


def vtune_for(points, target=4.0e9):
    """vtune giving the target from (vtune, f) points, piecewise linear, extended past the ends."""
    if len(points) < 2:
        raise MeasureError(f"at least two (vtune, f) points needed, got {len(points)}")
    points = sorted(points)
    v = np.array([p[0] for p in points], dtype=float)
    f = np.array([p[1] for p in points], dtype=float)
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(f))):
        raise MeasureError(f"a point is not a number: {points}")
    if np.any(np.diff(f) <= 0):
        raise MeasureError(f"frequency does not rise with vtune: {f}")
    k = int(np.clip(np.searchsorted(f, target) - 1, 0, len(f) - 2))
    return v[k] + (target - f[k]) * (v[k + 1] - v[k]) / (f[k + 1] - f[k])


def margin(vt):
    return min(vt - VTUNE_RANGE[0], VTUNE_RANGE[1] - vt)


def drift(folder, mid, temp_c):
    """Margin of each target in every band the search can pick here, run at the other end."""
    pattern = re.compile(r"drift_b(\d+)_v([\d.]+)\.txt$")
    found = {}
    for path in folder.glob("drift_*.txt"):
        match = pattern.match(path.name)
        if not match:
            raise MeasureError(f"{path}: unexpected name")
        found.setdefault(int(match[1]), {})[float(match[2])] = path

    picks = drift_bands(mid)
    if sorted(found) != picks:
        raise MeasureError(f"bands {sorted(found)} ran at the other end, expected {picks}")
    other_temp, other_vcc = other_end(temp_c)
    curves = {}
    for band in picks:
        paths = found[band]
        if sorted(paths) != list(VTUNES_DRIFT):
            raise MeasureError(f"band {band} at the other end lacks a run: {sorted(paths)}")
        curves[band] = [(vt, read_run(path, other_temp, other_vcc)["f"]) for vt, path in paths.items()]

    margins = {}
    for target in TARGETS:
        for band in candidates(mid, target):
            vt = vtune_for(curves[band], target)
            print(f"# band {band} at {other_temp:.0f} C and vcc {other_vcc} V: "
                  f"{target / 1e9:.1f} GHz at {vt:.3f} V")
            margins[target, band] = margin(vt)
    return margins


def range_end_figures(folder, temp_c, vcc):
    """Band 0 at 0.6 V and band 15 at 1.8 V at each end of the ranges, by end."""
    expected = {end_name(temp, end_vcc, band, vt)
                for temp, _, end_vcc in range_ends(temp_c, vcc) for band, vt in RANGE_POINTS}
    stray = sorted(path.name for path in folder.glob("end_*.txt") if path.name not in expected)
    if stray:
        raise MeasureError(f"runs of no range end here: {stray}")
    found = {}
    for end in range_ends(temp_c, vcc):
        temp, _, end_vcc = end
        found[end] = [read_run(folder / end_name(temp, end_vcc, band, vt), temp, end_vcc)["f"]
                      for band, vt in RANGE_POINTS]
    return found


def report(folder, temp_c, vcc, runs=None):
    if runs is None:
        runs = sweep(folder, temp_c, vcc)
    fig = band_figures(runs)
    mid = fig["mid"]
    pick = nearest_band(mid, 4.0e9)
    gains = slopes(runs)

    print(f"bottom_ghz = {fig['bottom'] / 1e9:.4f}")
    print(f"top_ghz = {fig['top'] / 1e9:.4f}")
    print(f"fmax_ghz = {fig['top'] / 1e9:.4f}")
    for (temp, end_vdd, end_vcc), (bottom, top) in range_end_figures(folder, temp_c, vcc).items():
        print(f"# {temp:.0f} C, vdd {end_vdd} V, vcc {end_vcc} V: band 0 at 0.6 V and band 15 at 1.8 V")
        print(f"bottom_ghz = {bottom / 1e9:.4f}")
        print(f"top_ghz = {top / 1e9:.4f}")
    for ratio in fig["overlaps"]:
        print(f"overlap_ratio = {ratio:.4f}")
    for band in BANDS:
        print(f"band_ghz_b{band} = {mid[band] / 1e9:.4f}")
    print(f"curve_band = {pick}")
    for vt in VTUNES:
        print(f"curve_ghz_v{round(vt * 100):03d} = {runs[pick, vt]['f'] / 1e9:.4f}")
    weakest = min(BANDS, key=lambda b: min(gains[b]))
    every = [gain for band in BANDS for gain in gains[band]]
    print(f"# smallest fine gain in band {weakest}")
    print(f"kvco_min_mhz_v = {min(every) / 1e6:.1f}")
    print(f"kvco_max_mhz_v = {max(every) / 1e6:.1f}")
    ratios = {band: slope_ratios(VTUNES, [runs[band, vt]["f"] for vt in VTUNES]) for band in BANDS}
    flattest = min(BANDS, key=lambda b: ratios[b][0])
    steepest = max(BANDS, key=lambda b: ratios[b][1])
    print(f"# local fine gain over the {SETTLING_RANGE[0]} to {SETTLING_RANGE[1]} V secant: lowest in "
          f"band {flattest}, highest in band {steepest}")
    print(f"kvco_slope_ratio_min = {ratios[flattest][0]:.4f}")
    print(f"kvco_slope_ratio_max = {ratios[steepest][1]:.4f}")
    print(f"step_mhz = {fig['step'] / 1e6:.1f}")
    print(f"fine_range_steps = {fig['fine_steps']:.3f}")

    for ratio, target in TRIM_TARGETS:
        band = nearest_band(mid, target)
        kvco = secant(runs, band)
        print(f"# N = {ratio}: band {band}, secant fine gain {kvco / 1e6:.1f} MHz/V")
        print(f"kvco_n{ratio}_mhz_v = {kvco / 1e6:.1f}")
        print(f"trim_code_n{ratio} = {round(trim_code(ratio, kvco))}")

    near = runs[pick, 1.2]
    swing = np.percentile(near["outp"], 99.5) - np.percentile(near["outp"], 0.5)
    print(f"duty_error_pct = {abs(duty(near['t'], near['vd'], min_cycles=WINDOW_CYCLES) - 50.0):.3f}")
    print(f"swing_mv = {swing * 1e3:.1f}")
    print(f"common_mode_below_vcc_mv = {(near['vcc'] - near['outp_mean']) * 1e3:.1f}")

    margins = drift(folder, mid, temp_c)
    print(f"drift_margin_v = {min(margins.values()):.4f}")
    print(f"retemp_margin_v = {min(m for (target, _), m in margins.items() if target == 4.0e9):.4f}")


def main(folder):
    settings = {}
    for name in ("SIGNOFF_TEMP", "SIGNOFF_VCC"):
        value = os.environ.get(name)
        if value is None:
            raise MeasureError(f"{name} is not set")
        settings[name] = float(value)
    report(folder, settings["SIGNOFF_TEMP"], settings["SIGNOFF_VCC"])


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except (MeasureError, OSError, ValueError, KeyError) as error:
        sys.exit(f"ring_post: {error}")
