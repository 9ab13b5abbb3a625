#!/usr/bin/env python3
"""Model bench, and with --loop the loop bench: block runs, the real-number model around kq_ctrl,
the jitter estimate, and in loop mode the transistor runs and the model held against them."""

import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES.parent / "model"))

import loop  # noqa: E402
import measure  # noqa: E402
import model_blocks  # noqa: E402
import jitter  # noqa: E402
import loop_response  # noqa: E402
import run_model  # noqa: E402

RATIOS = (24, 28, 32)

# vtune range a band that the search picks can settle in (design review DR-1)
SETTLING_RANGE = (0.77, 1.63)

# reference phase step for bandwidth and peaking, small against the reset pulse's overlap
PHASE_STEP = 100e-12
STEP_AFTER_LOCK = 10e-6
RESPONSE_TIME = 10e-6
COLD_LIMIT = 60e-6

# the model's internal step while vtune moves (the step-halving test moves the response < 0.1 %)
MODEL_STEP = 80e-12


class ModelBenchError(Exception):
    pass


# Local gain of the model's curve

def knot_slopes(volts, freqs):
    """Knot slopes of the ring model's monotone cubic (Fritsch-Carlson), as kq_ring_model fits them."""
    volts = np.asarray(volts, float)
    freqs = np.asarray(freqs, float)
    secant = np.diff(freqs) / np.diff(volts)
    slope = np.empty_like(freqs)
    slope[0], slope[-1] = secant[0], secant[-1]
    for k in range(1, len(freqs) - 1):
        slope[k] = 0.0 if secant[k - 1] * secant[k] <= 0 else 0.5 * (secant[k - 1] + secant[k])
    for k, s in enumerate(secant):
        if s == 0:
            slope[k] = slope[k + 1] = 0.0
            continue
        a, c = slope[k] / s, slope[k + 1] / s
        r = a * a + c * c
        if r > 9:
            slope[k], slope[k + 1] = 3 * a / math.sqrt(r) * s, 3 * c / math.sqrt(r) * s
    return slope


def curve_gain(volts, freqs, v):
    """Derivative of the ring model's curve at v (Hz/V)."""
    volts = np.asarray(volts, float)
    freqs = np.asarray(freqs, float)
    slope = knot_slopes(volts, freqs)
    k = int(np.clip(np.searchsorted(volts, v) - 1, 0, len(volts) - 2))
    h = volts[k + 1] - volts[k]
    s = (v - volts[k]) / h
    d00 = 6 * s * s - 6 * s
    d10 = 3 * s * s - 4 * s + 1
    d01 = -d00
    d11 = 3 * s * s - 2 * s
    return float((d00 * freqs[k] + d01 * freqs[k + 1]) / h + d10 * slope[k] + d11 * slope[k + 1])


def local_gains(volts, freqs, low=SETTLING_RANGE[0], high=SETTLING_RANGE[1], points=87):
    """Lowest and highest local gain of a band's curve over low to high."""
    if not volts[0] <= low < high <= volts[-1]:
        raise ModelBenchError(f"settling range {low} to {high} V lies outside the curve's points")
    gains = [curve_gain(volts, freqs, v) for v in np.linspace(low, high, points)]
    if min(gains) <= 0:
        raise ModelBenchError("the curve does not rise over the settling range")
    return min(gains), max(gains)


# Model runs

def settled_vtune(trace):
    """Mean vtune over the 32 reference edges before the phase step, or the last 32."""
    ref = np.asarray(trace.ref_ns)
    vtune = np.asarray(trace.ref_vtune)
    end = int(np.searchsorted(ref, trace.phase_step[0])) if trace.phase_step else len(ref)
    if end < 32:
        raise ModelBenchError("too few reference edges before the phase step")
    return float(np.mean(vtune[end - 32:end]))


def check_trace(trace, name):
    final = trace.final()
    if trace.failures != 0 or trace.asserts:
        for line in trace.asserts[:10]:
            print(f"# {name}: {line}")
        raise ModelBenchError(f"{name}: {trace.failures} assertion failures in the model")
    if trace.lock_ns() is None:
        raise ModelBenchError(f"{name}: kq_ctrl never claimed lock (band {final['band']}, "
                              f"code {final['code']}, band_err {final['band_err']}, "
                              f"trim_err {final['trim_err']})")
    if final["band_err"] or final["trim_err"]:
        raise ModelBenchError(f"{name}: calibration ended with an error flag")


def cold_start(params, built, folder, ratio, kvco=None):
    """Cold start to lock, then a reference phase step once the loop has settled."""
    trace = run_model.simulate(params, ratio, phase_step_s=PHASE_STEP, kvco_override=kvco,
                               built=built, build_dir=folder, phase_step_after_lock_s=STEP_AFTER_LOCK,
                               hold_s=STEP_AFTER_LOCK + RESPONSE_TIME, stop_s=COLD_LIMIT, step_s=MODEL_STEP)
    name = f"N = {ratio}" + (f", Kvco {kvco / 1e6:.1f} MHz/V" if kvco else "")
    check_trace(trace, name)
    return trace


def model_part(folder, with_jitter=True):
    """Block runs, the fitted model at every ratio at both ends of the local gain, and the jitter
    estimate. Returns the parameter set, the model build and each ratio's lock state."""
    params = model_blocks.measure(folder)
    (folder / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
    for note in params["notes"]:
        print(f"# blocks: {note}")
    print_parameters(params)

    built = run_model.build("verilator", folder / "model" / "verilator")
    volts = params["ring"]["vtune_v"]
    locks = {}
    for ratio in RATIOS:
        trace = cold_start(params, built, folder / "model", ratio)
        final = trace.final()
        band, code = final["band"], final["code"]
        vtune = settled_vtune(trace)
        freqs = params["ring"]["freq_hz"][band]
        gain = curve_gain(volts, freqs, vtune)
        low, high = local_gains(volts, freqs)
        curve_figures = loop_response.analyse(trace)
        print(f"# N = {ratio}: band {band}, code {code}, vtune {vtune:.4f} V, local gain "
              f"{gain / 1e6:.1f} MHz/V there, {low / 1e6:.1f} to {high / 1e6:.1f} MHz/V over "
              f"{SETTLING_RANGE[0]} to {SETTLING_RANGE[1]} V")
        print(f"band_n{ratio} = {band}")
        print(f"code_n{ratio} = {code}")
        print(f"vtune_n{ratio}_v = {vtune:.4f}")
        print(f"bandwidth_n{ratio}_curve_mhz = {curve_figures['bandwidth_mhz']:.3f}")
        print(f"peaking_n{ratio}_curve_db = {curve_figures['peaking_db']:.3f}")
        for label, kvco in (("low", low), ("high", high)):
            figures = loop_response.analyse(cold_start(params, built, folder / "model", ratio, kvco))
            print(f"kvco_n{ratio}_{label}_mhz_v = {kvco / 1e6:.1f}")
            print(f"bandwidth_n{ratio}_{label}_mhz = {figures['bandwidth_mhz']:.3f}")
            print(f"peaking_n{ratio}_{label}_db = {figures['peaking_db']:.3f}")
            print(f"lock_time_n{ratio}_{label}_us = {figures['lock_time_us']:.2f}")
            print(f"bandwidth_mhz = {figures['bandwidth_mhz']:.3f}")
            print(f"peaking_db = {figures['peaking_db']:.3f}")
            print(f"lock_time_us = {figures['lock_time_us']:.2f}")
        locks[ratio] = {"ratio": ratio, "band": band, "vtune_v": vtune, "code": code, "kvco_hz_v": gain}

    if with_jitter:
        results = jitter.estimate(params, [locks[ratio] for ratio in RATIOS], folder / "jitter")
        print(jitter.NOTE)
        for result in results:
            print("\n".join(result.report()))
            write_phase_noise(result, folder / "jitter" / f"phase_noise_n{result.lock['ratio']}.csv")
        print(f"jitter_cpu_min = {sum(sum(result.seconds.values()) for result in results) / 60:.2f}")
    return params, built, locks


def write_phase_noise(result, path):
    """Phase noise of I by source (dBc/Hz against offset), for make plots."""
    carrier = result.loop.f0 / 2
    names = list(jitter.GROUPS) + ["total"]
    columns = [result.grid] + [jitter.delay_to_dbc(result.delay[name], carrier) for name in jitter.GROUPS]
    columns.append(jitter.delay_to_dbc(result.total, carrier))
    header = f"rj_ps={result.rj * 1e12:.3f} carrier_hz={carrier:.6e}\noffset_hz," + ",".join(names)
    np.savetxt(path, np.column_stack(columns), delimiter=",", header=header, fmt="%.6e")


def print_parameters(params):
    table = np.asarray(params["ring"]["freq_hz"])
    print(f"ring_band0_low_ghz = {table[0, 0] / 1e9:.4f}")
    print(f"ring_band15_high_ghz = {table[15, -1] / 1e9:.4f}")
    print(f"divider_delay_ps = {params['divider']['delay_s'] * 1e12:.1f}")
    print(f"pfd_reset_ps = {params['pfd']['reset_s'] * 1e12:.1f}")
    print(f"pump_offset_fc = {params['pump']['offset_c'] * 1e15:.3f}")
    print(f"r1_kohm = {params['filter']['r1_ohm'] / 1e3:.3f}")
    print(f"c1_pf = {params['filter']['c1_f'] * 1e12:.3f}")
    print(f"c2_pf = {params['filter']['c2_f'] * 1e12:.4f}")
    for name in ("lo", "mid", "hi"):
        print(f"preset_{name}_v = {params['preset'][f'{name}_v']:.4f}")
    print(f"preset_tap_ohm = {params['preset']['tap_ohm']:.0f}")


# The model against the transistor runs

def replay(params, built, folder, name, band, code, start_error, kick_v=0.0):
    """The model in manual mode at the transistor run's band and code, settled, then given the
    run's starting error as a reference phase step, with vtune and vc1 kicked as the run's were.
    Returns the error against the settled offset, cycle by cycle, from the stepped edge on."""
    trace = run_model.run(built, folder / name, params, run_model.settings_for(
        params, loop.RATIO, phase_step_s=-start_error, manual=(band, code), kick_v=kick_v,
        phase_step_after_lock_s=STEP_AFTER_LOCK, hold_s=STEP_AFTER_LOCK + RESPONSE_TIME,
        stop_s=COLD_LIMIT, step_s=MODEL_STEP))
    check_trace(trace, name)
    _, response = loop_response.step_response(trace)
    return start_error * (1 - response)


def agreement_pct(model_errors, run_errors, start_error):
    """Largest difference of the two error tracks over the run's cycles, in % of the start error."""
    run_errors = np.asarray(run_errors, float)
    model_errors = np.asarray(model_errors, float)
    if run_errors.size < 4 or model_errors.size < run_errors.size:
        raise ModelBenchError(f"{run_errors.size} run cycles against {model_errors.size} model cycles")
    if not abs(start_error) > 0:
        raise ModelBenchError("a start error of zero has no response to compare")
    return float(100 * np.max(np.abs(model_errors[:run_errors.size] - run_errors)) / abs(start_error))


def compare(params, built, folder, runs):
    settling = runs["settling"]
    start = settling["errors"][0]
    model = replay(params, built, folder, "replay_settling", runs["band"], runs["code"], start,
                   runs["preset_offset_v"])
    settling_pct = agreement_pct(model, settling["errors"], start)

    transistors = runs["transistors"]
    start = transistors["errors"][0]
    model = replay(params, built, folder, "replay_transistors", runs["band"], runs["code"], start)
    transistor_pct = agreement_pct(model, transistors["errors"], start)
    print("# model replays: kq_ctrl in manual mode at the runs' band and code, settled, then "
          "stepped by each run's starting error against its settled offset")
    print("# transistor run, ps: " + " ".join(f"{e * 1e12:.1f}" for e in transistors["errors"]))
    print("# model replay, ps:   " + " ".join(f"{e * 1e12:.1f}" for e in model[:len(transistors["errors"])]))
    print(f"model_error_settling_pct = {settling_pct:.2f}")
    print(f"model_error_transistors_pct = {transistor_pct:.2f}")
    print(f"model_error_pct = {max(settling_pct, transistor_pct):.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--loop", action="store_true", help="go on to the transistor runs")
    arguments = parser.parse_args()
    folder = Path(loop.env("SIGNOFF_DIR")).resolve()
    before = loop.child_seconds()
    if not arguments.loop:
        model_part(folder)
        print(f"run_minutes = {(loop.child_seconds() - before) / 60:.1f}")
        print(f"cpu_min = {loop.cpu_minutes():.2f}")
        return

    # KQ_LOOP_WHOLE=1 runs the whole transistor loop instead, which takes hours (make loop-whole)
    if os.environ.get("KQ_LOOP_WHOLE") == "1":
        loop.main()
        return

    # the jitter estimate is the model bench's, so the loop bench leaves it out
    params, built, locks = model_part(folder, with_jitter=False)
    for ratio in (24, 32):
        print(f"trim_code = {locks[ratio]['code']}")
    band = locks[loop.RATIO]["band"]
    start = {"band": band, "code": locks[loop.RATIO]["code"], "volts": params["ring"]["vtune_v"],
             "curve": params["ring"]["freq_hz"][band], "pump": params["pump"], "filter": params["filter"]}
    bench = loop.Bench(folder, float(loop.env("SIGNOFF_VDD")), float(loop.env("SIGNOFF_VCC")))
    loop.write_spiceinit(folder)
    loop.write_kit_cells(folder)
    runs = loop.two_runs(bench, start)
    for name, seconds in bench.seconds.items():
        print(f"# {name}: {seconds / 60:.2f} CPU minutes")
    compare(params, built, folder / "model", runs)
    print(f"run_minutes = {(loop.child_seconds() - before) / 60:.1f}")
    print(f"cpu_min = {loop.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelBenchError, loop.BenchError, measure.MeasureError, run_model.ModelError,
            jitter.JitterError, model_blocks.BenchError) as error:
        sys.exit(f"model bench: {error}")
