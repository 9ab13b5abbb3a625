#!/usr/bin/env python3
"""Logic bench: kq_ctrl in the closed loop of the real-number models, in Verilator and Icarus."""

import argparse
import json
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import run_model  # noqa: E402
from run_model import ModelError  # noqa: E402

CASES = ROOT / "tests" / "cases"
SIMULATORS = ("verilator", "icarus")
TRIM_CONSTANT = 1966
SEARCH_WINDOW = 128
TRIM_WINDOW = 512

# the budget to lock (19.4 us) at 125 MHz, rounded up
LOCK_CYCLES = 2500
# DR-1: the loop settles inside this range at the Kvco floor
SETTLE_RANGE_V = (0.77, 1.63)
# internal step of the models here; the loop's own response is judged by the model bench
STEP_S = 100e-12


@dataclass
class Case:
    name: str
    params: str
    ratio: int
    fref_hz: float
    bands: tuple = ()
    reachable: bool = True
    vtune_range: tuple = None
    manual: tuple = None
    jump_fref_hz: float = 0.0
    restart_ratio: int = None
    new_bands: tuple = ()
    phase_jump_s: float = 0.0
    what: str = ""
    runs: dict = field(default_factory=dict)
    failed: list = field(default_factory=list)


# parameter sets and what the logic should choose

def load(name):
    return run_model.load_params(CASES / f"model_{name}.json")


def curve(params, band, vtune):
    ring = params["ring"]
    return float(np.interp(vtune, ring["vtune_v"], ring["freq_hz"][band]))


def nearer_bands(params, ratio, fref):
    """Bands whose mid count lies within a count of the nearest to the search target, nearest first."""
    mid = params["preset"]["mid_v"]
    counts = [SEARCH_WINDOW * curve(params, b, mid) / (ratio * fref) for b in range(16)]
    misses = [abs(c - SEARCH_WINDOW) for c in counts]
    best = min(misses)
    return tuple(sorted((b for b in range(16) if misses[b] <= best + 1.0), key=lambda b: misses[b]))


def count_difference(params, ratio, fref, band):
    lo, hi = params["preset"]["lo_v"], params["preset"]["hi_v"]
    return TRIM_WINDOW * (curve(params, band, hi) - curve(params, band, lo)) / (ratio * fref)


def trim_codes(params, ratio, fref, band):
    """Trim codes the logic can reach for a band, a count either way in the difference."""
    delta = count_difference(params, ratio, fref, band)
    return {int(np.floor(TRIM_CONSTANT / d + 0.5)) for d in (delta - 1, delta, delta + 1) if d > 0}


def build_cases():
    cases = []
    corners = {"tt": "typical", "ss_hot": "low Kvco, small band step, strong pump",
               "ff_cold": "high Kvco, large band step, weak pump"}
    for name, what in corners.items():
        params = load(name)
        for ratio in (24, 28, 32):
            cases.append(Case(f"{name}_n{ratio}", name, ratio, 125e6,
                              bands=nearer_bands(params, ratio, 125e6), what=what))

    # fast devices at 125 C, where band 0 at the lo preset sets the ring's bottom
    for name, what in (("ff_hot_high", "fast devices at 125 C, supplies 5 % high"),
                       ("ff_hot_low", "fast devices at 125 C, supplies 5 % low")):
        params = load(name)
        cases.append(Case(f"{name}_n24", name, 24, 125e6, bands=nearer_bands(params, 24, 125e6), what=what))

    # DR-1: targets above a band's mid at the Kvco floor
    floor = load("kvco_floor")
    mid = floor["preset"]["mid_v"]
    band = 9
    step = curve(floor, band + 1, mid) - curve(floor, band, mid)
    for fraction, bands in ((0.1, (band,)), (0.5, (band, band + 1)), (0.9, (band + 1,))):
        target = curve(floor, band, mid) + fraction * step
        cases.append(Case(f"floor_step{int(fraction * 10)}", "kvco_floor", 32, target / 32,
                          bands=bands, vtune_range=SETTLE_RANGE_V,
                          what=f"target {fraction} of a step above band {band}'s mid"))

    # DR-2: beyond band 15 and band 0, and just inside band 15
    for name in ("tt", "kvco_floor"):
        params = load(name)
        top = curve(params, 15, params["ring"]["vtune_v"][-1])
        bottom = curve(params, 0, params["ring"]["vtune_v"][0])
        cases.append(Case(f"{name}_above15", name, 32, 1.01 * top / 32, reachable=False,
                          what="1 % above band 15's reach"))
        cases.append(Case(f"{name}_below0", name, 32, 0.99 * bottom / 32, reachable=False,
                          what="1 % below band 0's reach"))
        cases.append(Case(f"{name}_inside15", name, 32, 0.99 * top / 32, bands=(15,),
                          what="1 % inside band 15's reach"))

    # loss of lock and restart, a phase jump that must not lose lock, manual mode
    typical = load("tt")
    jump = 125e6 * 1.12
    cases.append(Case("tt_jump", "tt", 32, 125e6, bands=nearer_bands(typical, 32, 125e6),
                      jump_fref_hz=jump, new_bands=nearer_bands(typical, 32, jump),
                      what="reference 12 % up after lock"))
    cases.append(Case("tt_restart_n32", "tt", 24, 125e6, bands=nearer_bands(typical, 24, 125e6),
                      restart_ratio=32, new_bands=nearer_bands(typical, 32, 125e6),
                      what="CTRL restart from N = 24 to 32 after lock"))
    cases.append(Case("tt_phase_jump", "tt", 28, 125e6, bands=nearer_bands(typical, 28, 125e6),
                      phase_jump_s=2e-9, what="reference phase 2 ns late after lock"))
    manual_band = nearer_bands(typical, 32, 125e6)[0]
    manual_code = int(np.floor(TRIM_CONSTANT / count_difference(typical, 32, 125e6, manual_band) + 0.5))
    cases.append(Case("tt_manual", "tt", 32, 125e6, bands=(manual_band,),
                      manual=(manual_band, manual_code), what="manual band and code"))
    return cases


# one run

def settings(case, params):
    options = dict(fref_hz=case.fref_hz, step_s=STEP_S, stop_s=70e-6, hold_s=2e-6)
    if case.manual is not None:
        options["manual"] = case.manual
    if case.jump_fref_hz:
        options.update(jump_fref_hz=case.jump_fref_hz, jump_after_lock_s=1e-6, stop_locks=2)
    if case.restart_ratio:
        options.update(restart_ratio=case.restart_ratio, restart_after_lock_s=1e-6, stop_locks=2)
    if case.phase_jump_s:
        options.update(phase_step_s=case.phase_jump_s, phase_step_after_lock_s=1e-6, hold_s=4e-6)
    return run_model.settings_for(params, case.ratio, **options)


def cycles(trace, t_ns):
    """Reference cycles from the start write to t_ns."""
    ref = np.asarray(trace.ref_ns)
    return int(np.count_nonzero((ref > trace.start_ns) & (ref <= t_ns)))


def vtune_at(trace, t_ns):
    index = int(np.searchsorted(trace.ref_ns, t_ns))
    return trace.ref_vtune[min(index, len(trace.ref_vtune) - 1)]


def bypass_misses(trace):
    """Where the tail filter's switch (byp) broke its rules: open while the ring is off or as the band
    moves, or closed as the pump starts or lock is claimed."""
    if not trace.status:
        raise ModelError("trace holds no status lines, so the switch cannot be judged")
    misses = []
    try:
        # several lines at one instant are one change
        settled = [entry for entry, after in zip(trace.status, trace.status[1:] + [None])
                   if after is None or after["t_ns"] != entry["t_ns"]]
        before = settled[0]
        for entry in settled:
            at = f"at {entry['t_ns']:.0f} ns"
            if entry["byp"]:
                if entry["code"] and not before["code"]:
                    misses.append(f"pump started with byp closed {at}")
                if entry["lock"] and not before["lock"]:
                    misses.append(f"byp closed at the lock claim {at}")
            else:
                if not entry["en"]:
                    misses.append(f"byp open with the ring off {at}")
                if entry["band"] != before["band"]:
                    misses.append(f"band {before['band']} to {entry['band']} with byp open {at}")
            before = entry
    except KeyError as error:
        raise ModelError(f"status line without {error}") from None
    return misses


def relock_state(trace, case, rise_ns, summary, failed):
    """Status at the second lock's rise, its cycle, band and code in the summary, and a miss when
    the band is not one of the case's new bands."""
    summary["lock_cycle"] = cycles(trace, rise_ns)
    at_relock = [s for s in trace.status if s["t_ns"] <= rise_ns][-1]
    summary["band"], summary["code"] = at_relock["band"], at_relock["code"]
    if at_relock["band"] not in case.new_bands:
        failed.append(f"relock band {at_relock['band']} not in {list(case.new_bands)}")
    return at_relock


def judge(case, params, trace):
    """Checks of one run; returns (summary, failed checks)."""
    failed = bypass_misses(trace)[:3]
    final = trace.final()
    locks = [s for s in trace.status if s["lock"]]
    lock_rises = [s["t_ns"] for before, s in zip(trace.status, trace.status[1:])
                  if s["lock"] and not before["lock"]]
    flagged = bool(final["band_err"] or final["trim_err"])
    summary = {"band": final["band"], "code": final["code"], "lock_cycle": -1,
               "flagged": flagged, "locked": bool(locks)}

    if trace.failures != 0 or trace.asserts:
        failed.append(f"{max(trace.failures, len(trace.asserts))} assertion failures")

    if not case.reachable:
        if not flagged:
            failed.append("no error flag")
        if locks:
            failed.append("lock claimed")
        if final["busy"] or final["code"] != 0 or final["preset"] != "010":
            failed.append("not stopped with the pump off and the preset at mid")
        return summary, failed

    if flagged:
        failed.append("error flag set")
    if not lock_rises:
        failed.append("no lock")
        return summary, failed
    first = lock_rises[0]
    summary["lock_cycle"] = cycles(trace, first)
    at_first = [s for s in trace.status if s["t_ns"] <= first][-1]
    if case.manual is None and summary["lock_cycle"] > LOCK_CYCLES:
        failed.append(f"lock after {summary['lock_cycle']} cycles")
    if case.manual is not None and summary["lock_cycle"] > LOCK_CYCLES // 4:
        failed.append(f"manual lock after {summary['lock_cycle']} cycles")
    if at_first["band"] not in case.bands:
        failed.append(f"band {at_first['band']} not in {list(case.bands)}")
    if not 16 <= at_first["code"] <= 63:
        failed.append(f"code {at_first['code']} outside 16 to 63")
    if case.manual is None:
        codes = trim_codes(params, case.ratio, case.fref_hz, at_first["band"])
        if at_first["code"] not in codes:
            failed.append(f"code {at_first['code']} not in {sorted(codes)}")
    else:
        if (at_first["band"], at_first["code"]) != tuple(case.manual):
            failed.append("manual band or code not applied")
        after_start = [s for s in trace.status if s["t_ns"] > trace.start_ns]
        if any(s["preset"] != "000" for s in after_start):
            failed.append("preset used in manual mode")

    low, high = case.vtune_range or (params["ring"]["vtune_v"][0], params["ring"]["vtune_v"][-1])
    settled = vtune_at(trace, trace.end_ns - 100.0) if not case.jump_fref_hz else vtune_at(trace, first)
    if not low <= settled <= high:
        failed.append(f"vtune {settled:.3f} V outside {low} to {high} V")

    if case.restart_ratio:
        if len(lock_rises) < 2:
            failed.append("no relock after the restart")
        else:
            at_relock = relock_state(trace, case, lock_rises[1], summary, failed)
            codes = trim_codes(params, case.restart_ratio, case.fref_hz, at_relock["band"])
            if at_relock["code"] not in codes:
                failed.append(f"relock code {at_relock['code']} not in {sorted(codes)}")
            if cycles(trace, lock_rises[1]) - cycles(trace, lock_rises[0]) > LOCK_CYCLES + 200:
                failed.append("relock too slow")
        if any(s["loss"] for s in trace.status) or final["restarts"] != 0:
            failed.append("loss of lock")
        if not final["lock"]:
            failed.append("lock not held to the end")
    elif case.jump_fref_hz:
        losses = [s for s in trace.status if s["loss"]]
        if not losses:
            failed.append("no loss after the jump")
        elif losses[0]["restarts"] < 1:
            failed.append("restart count not raised")
        if len(lock_rises) < 2:
            failed.append("no relock")
        else:
            at_relock = relock_state(trace, case, lock_rises[1], summary, failed)
            if cycles(trace, lock_rises[1]) - cycles(trace, trace.jump[0]) > LOCK_CYCLES + 200:
                failed.append("relock too slow")
            if not at_relock["loss"] or at_relock["restarts"] < 1:
                failed.append("sticky loss or restart count cleared")
    else:
        if any(s["loss"] for s in trace.status) or final["restarts"] != 0:
            failed.append("loss of lock")
        if not final["lock"]:
            failed.append("lock not held to the end")
    return summary, failed


# the bench

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    folder = Path(args.out).resolve()
    for sub in ("verilator", "icarus", "runs", "reset"):
        shutil.rmtree(folder / sub, ignore_errors=True)
    started = time.process_time()

    cases = build_cases()
    params = {name: load(name) for name in {case.params for case in cases}}

    import logic_reset
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        builds = {sim: pool.submit(run_model.build, sim, folder / sim) for sim in SIMULATORS}
        reset = pool.submit(logic_reset.reset_unknowns, folder / "reset")
        builds = {sim: future.result() for sim, future in builds.items()}
        jobs = {(case.name, sim): pool.submit(run_model.run, builds[sim], folder / "runs" / sim / case.name,
                                              params[case.params], settings(case, params[case.params]))
                for case in cases for sim in SIMULATORS}
        traces = {}
        for key, future in jobs.items():
            try:
                traces[key] = future.result()
            except ModelError as error:
                traces[key] = error
        unknowns = reset.result()

    failures = 0
    unreachable_flagged = 0
    unreachable_locks = 0
    lines = []
    for case in cases:
        results = {}
        for sim in SIMULATORS:
            trace = traces[(case.name, sim)]
            if isinstance(trace, ModelError):
                results[sim] = None
                case.failed.append(f"{sim}: run failed: {str(trace).splitlines()[0]}")
                continue
            summary, failed = judge(case, params[case.params], trace)
            results[sim] = summary
            case.failed.extend(f"{sim}: {item}" for item in failed)
            if not case.reachable:
                unreachable_flagged += int(summary["flagged"])
                unreachable_locks += int(summary["locked"])
        keys = ("band", "code", "lock_cycle")
        if all(results.values()):
            first, second = (tuple(results[sim][k] for k in keys) for sim in SIMULATORS)
            if first != second:
                case.failed.append(f"simulators differ: {first} against {second}")
        failures += len(case.failed)
        text = " ".join(f"{sim} band {r['band']} code {r['code']} lock_cycle {r['lock_cycle']}"
                        if r else f"{sim} no result" for sim, r in results.items())
        verdict = "pass" if not case.failed else "FAIL: " + "; ".join(case.failed)
        lines.append(f"case {case.name} ({case.what}): {text}: {verdict}")

    for line in lines:
        print(line)
    cpu = time.process_time() - started
    children = os.times()
    print(f"# {len(cases)} cases in each simulator, "
          f"{(cpu + children.children_user + children.children_system) / 60:.2f} CPU minutes")
    print(f"cpu_min = {(cpu + children.children_user + children.children_system) / 60:.2f}")
    print(f"failures = {failures}")
    print(f"unreachable_flagged = {unreachable_flagged}")
    print(f"unreachable_locks = {unreachable_locks}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, RuntimeError) as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        sys.exit(1)
