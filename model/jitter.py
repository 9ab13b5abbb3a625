#!/usr/bin/env python3
"""Random jitter of I from the ring's impulse sensitivity and device noise, an estimate."""
import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))
import loop  # noqa: E402

F_LOW = 10e3
F_HIGH = 62.5e6

# kicks: seven of 1 fC on each of three stage outputs, one every 2.75 ring cycles
KICK_NODES = ("n1p", "n2p", "outp")
KICKS_PER_NODE = 7
KICK_SLOTS = 8
KICK_SPACING = 2.75
KICK_RISE = 4e-12
KICK_WIDTH = 4e-12
KICK_CURRENT = 125e-6
# Linearity: a second run repeats the first kicks at twice the charge, each moved by the delay that
# the run's own larger steps will have added, so that it lands at its twin's phase. The sensitivity
# has sharp edges at each node's crossings, so kicks of two sizes at different phases cannot be
# told apart from a misfit of its shape.
TWIN_KICKS = 9
TWIN_PHASE_LIMIT = 0.01
# the first kick comes once the ring's start-up drift is over (about 5 ns)
START_TIME = 6e-9
START_CYCLES = 2
STEPS_PER_CYCLE = 40
STEP_CAP = 5e-12
# tolerances of the kick run, and the tighter ones it falls back to
TOLERANCES = ((1e-3, 7.0), (1e-4, 1.0))
# node shunts of the cycle points, and the heavier one they fall back to
SHUNTS = (1e8, 1e7)
SETTLE_CYCLES = 1.0
GUARD_CYCLES = 0.1
HARMONICS = 3
LINEARITY_LIMIT = 0.20
GAP_LIMIT = 0.25

# cycle points for .noise, and the six held stage outputs in deck order
POINTS = 6
HELD_NODES = ("n1p", "n1n", "n2p", "n2n", "outp", "outn")
STAGE_DEVICE = re.compile(r"^x(qa|qb|qt|rt|men|mla|mlb|rpa|rpb)\d$")

# The ring's frequency is read from the bias lines that reach its stages, vd (tail bases) and vg
# (load gates). Together they cut every bias path to the stages, so the swing reference vref
# acts only through vg, by the replica loop. vg is held by that loop and barely moves for a
# current of its own (60 uA moved it 0.07 mV at tt), so vg is moved by a step into vref. Each
# step current is listed with its node, as many steps as lines read. vref is probed as well.
GAIN_NODES = ("vd", "vg")
GAIN_PULSES = {"vd": 4e-6, "vref": -0.3e-6}
GAIN_PROBES = GAIN_NODES + ("vref",)
GAIN_SLOTS = 4
# vtune is stepped up and back first, at the operating point where the gains are read, and its two
# steps cancel a steady drift of the ring. Each current step is then held to the end. vref settles
# slowest, with about 3 ns at tt.
GAIN_START = 6e-9
GAIN_SETTLE = 11e-9
GAIN_WINDOW = 2e-9
GAIN_RISE = 0.2e-9
GAIN_STEPS_PER_CYCLE = 15
VTUNE_STEP = 0.05

# Device groups of the budget, with their shares of I in ps (summed in power). Each pattern is
# matched against a device's instance path below the bench's own instance (xring.xqa1). Every
# device of a counted instance must fall in exactly one group, so a new device fails the run
# until it is placed here.
BUDGET = {
    "stages": (4.0, {"xring": r"xq[ab]\d|xqt\d|xrt\d|xmen\d|xml[ab]\d|xrp[ab]\d|xcl[ab]\d|xck"}),
    "ahead": (0.7, {"xbias": r".*", "xring": r"xqd\d|xrd|xqr\db?|xrr\d|xmr\d|xmb1|xcb"
                                         r"|xrf|xcf|xmf[sd]|xml[ijnmpq]"}),
    "after": (1.5, {"xring": r"xmb2|xqbd|xrbd|xmbd|xmvd|xmvc|xmv\d+|xrvp|xrvn|xrbn|xmvi|xrvi|xrvz|xcd|xcv|xcvz"
                             r"|xqkd|xrkd|xqk\db?|xrk\d|xmk\d|xmkc"}),
    "swing": (1.5, {"xring": r"xrse|xrsw|xrx|xqs|xqv1|xqv2|xmvs|xqc2|xqc1|xrqs|xrv1|xrqv|xmc1|xmc2|xcvf"
                             r"|xrta|xqsfd|xqsf|xrsf|xmlr|xrpr|xrtc|xqtr|xrtr|xmenr|xcc|xcv1"}),
    "pump": (1.0, {"xcp": r".*", "xfilter": r".*"}),
}
GROUPS = tuple(BUDGET)
# noise generators that are flicker, by the suffix the kit's models give them
FLICKER = re.compile(r"(flicker|1overf\w*)$")
THERMAL_VOLTAGE = 0.02585


class JitterError(Exception):
    pass


# Parameter set and lock state

def _get(tree, *keys):
    node = tree
    for key in keys:
        if not isinstance(node, dict) or key not in node:
            raise JitterError(f"parameter set: no {'.'.join(keys)}")
        node = node[key]
    return node


def _array(tree, *keys):
    try:
        array = np.asarray(_get(tree, *keys), dtype=float)
    except (TypeError, ValueError):
        raise JitterError(f"parameter set: {'.'.join(keys)} is not numeric") from None
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise JitterError(f"parameter set: {'.'.join(keys)} is empty or not finite")
    return array


def _positive(tree, *keys):
    value = _array(tree, *keys)
    if value.ndim != 0 or value <= 0:
        raise JitterError(f"parameter set: {'.'.join(keys)} must be one positive number")
    return float(value)


def load_parameters(path):
    try:
        parameters = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise JitterError(f"{path}: {error}") from None
    check_parameters(parameters)
    return parameters


def check_parameters(parameters):
    for keys in (("fref_hz",), ("pfd", "reset_s"), ("filter", "r1_ohm"), ("filter", "c1_f"),
                 ("filter", "c2_f")):
        _positive(parameters, *keys)
    vtune = _array(parameters, "ring", "vtune_v")
    freq = _array(parameters, "ring", "freq_hz")
    if freq.shape != (16, vtune.size) or vtune.size < 7 or np.any(np.diff(vtune) <= 0):
        raise JitterError(f"parameter set: ring.freq_hz is {freq.shape}, 16 rows of {vtune.size} "
                          "rising vtune points (at least 7) expected")
    codes = _array(parameters, "pump", "codes")
    volts = _array(parameters, "pump", "vtune_v")
    for name in ("up_a", "dn_a"):
        table = _array(parameters, "pump", name)
        if table.shape != (codes.size, volts.size) or np.any(table <= 0):
            raise JitterError(f"parameter set: pump.{name} must hold positive currents, "
                              f"{codes.size} codes by {volts.size} vtune points")


def check_lock(lock):
    needed = {"ratio": int, "band": int, "vtune_v": float, "code": int, "kvco_hz_v": float}
    checked = {}
    for key, kind in needed.items():
        if key not in lock:
            raise JitterError(f"lock state: no {key}")
        try:
            checked[key] = kind(lock[key])
        except (TypeError, ValueError):
            raise JitterError(f"lock state: {key} = {lock[key]!r}") from None
    if checked["ratio"] not in (24, 28, 32):
        raise JitterError(f"lock state: ratio {checked['ratio']}")
    if not 0 <= checked["band"] <= 15 or not 1 <= checked["code"] <= 63:
        raise JitterError(f"lock state: band {checked['band']}, code {checked['code']}")
    if not 0.3 < checked["vtune_v"] < 2.2 or checked["kvco_hz_v"] <= 0:
        raise JitterError(f"lock state: vtune {checked['vtune_v']} V, Kvco {checked['kvco_hz_v']} Hz/V")
    return checked


def parse_lock(text):
    """ratio:band:vtune:code:kvco, as 32:7:1.113:22:595e6"""
    fields = text.split(":")
    if len(fields) != 5:
        raise JitterError(f"lock state {text!r}: ratio:band:vtune:code:kvco expected")
    keys = ("ratio", "band", "vtune_v", "code", "kvco_hz_v")
    try:
        return check_lock({key: float(value) if "." in value or "e" in value.lower() else int(value)
                           for key, value in zip(keys, fields)})
    except ValueError:
        raise JitterError(f"lock state {text!r}: not numeric") from None


def ring_frequency(parameters, band, vtune):
    volts = _array(parameters, "ring", "vtune_v")
    return float(np.interp(vtune, volts, _array(parameters, "ring", "freq_hz")[band]))


def pump_current(parameters, code, vtune):
    """Mean of UP and DN at the code and vtune, linear in both."""
    codes = _array(parameters, "pump", "codes")
    volts = _array(parameters, "pump", "vtune_v")
    currents = []
    for name in ("up_a", "dn_a"):
        table = _array(parameters, "pump", name)
        by_code = np.array([np.interp(vtune, volts, row) for row in table])
        if codes.size == 1:
            currents.append(by_code[0] * code / codes[0])
            continue
        # beyond the table the nearest segment goes on
        k = int(np.clip(np.searchsorted(codes, code) - 1, 0, codes.size - 2))
        slope = (by_code[k + 1] - by_code[k]) / (codes[k + 1] - codes[k])
        currents.append(float(by_code[k] + slope * (code - codes[k])))
    return float(np.mean(currents))


# Loop

class Loop:
    """Linear charge-pump loop, continuous in time: the detector's sampling at 125 MHz is left
    out, which holds while the bandwidth is a small part of the reference."""

    def __init__(self, r1, c1, c2, icp, kvco, ratio, fref):
        values = (r1, c1, c2, icp, kvco, ratio, fref)
        if not all(np.isfinite(values)) or min(values) <= 0:
            raise JitterError(f"loop: every value must be positive: {values}")
        self.r1, self.c1, self.c2 = r1, c1, c2
        self.icp, self.kvco, self.ratio, self.fref = icp, kvco, ratio, fref
        self.f0 = ratio * fref

    def impedance(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        series = self.c1 * self.c2 / (self.c1 + self.c2)
        return (1 + s * self.r1 * self.c1) / (s * (self.c1 + self.c2) * (1 + s * self.r1 * series))

    def open_loop(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.icp * self.kvco * self.impedance(f) / (self.ratio * s)

    def high_pass(self, f):
        """Ring phase to output phase."""
        return 1 / (1 + self.open_loop(f))

    def low_pass(self, f):
        """Reference phase to divided output phase."""
        gain = self.open_loop(f)
        return gain / (1 + gain)

    def pump_to_delay(self, f):
        """Current into vtune (A) to the excess delay of the ring (s)."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.impedance(f) * self.kvco / (self.f0 * s) * self.high_pass(f)

    def resistor_to_delay(self, f):
        """Noise voltage in series with R1 (V) to the excess delay of the ring (s)."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        divider = (1 / (s * self.c2)) / (self.r1 + 1 / (s * self.c1) + 1 / (s * self.c2))
        return divider * self.kvco / (self.f0 * s) * self.high_pass(f)

    def bandwidth(self):
        grid = np.logspace(4, 9, 5001)
        response = np.abs(self.low_pass(grid))
        below = np.nonzero(response < 1 / math.sqrt(2))[0]
        if below.size == 0:
            raise JitterError("loop: no -3 dB point below 1 GHz")
        k = below[0]
        return float(np.interp(1 / math.sqrt(2), response[[k, k - 1]], grid[[k, k - 1]]))

    def peaking_db(self):
        grid = np.logspace(4, 9, 5001)
        return float(20 * np.log10(np.max(np.abs(self.low_pass(grid)))))


def loop_from(parameters, lock):
    lock = check_lock(lock)
    icp = pump_current(parameters, lock["code"], lock["vtune_v"])
    return Loop(_positive(parameters, "filter", "r1_ohm"), _positive(parameters, "filter", "c1_f"),
                _positive(parameters, "filter", "c2_f"), icp, lock["kvco_hz_v"], lock["ratio"],
                _positive(parameters, "fref_hz"))


# Spectra and integration

def integrated_jitter(f, phase_noise_dbc, carrier, f_low=F_LOW, f_high=F_HIGH):
    """rms jitter in seconds of a carrier whose single-sideband phase noise (dBc/Hz) is given at
    f, integrated from f_low to f_high: both sidebands, so twice the area of L."""
    f = np.asarray(f, dtype=float)
    level = np.asarray(phase_noise_dbc, dtype=float)
    if f.ndim != 1 or f.size < 2 or level.shape != f.shape:
        raise JitterError("phase noise: frequency and level must be vectors of one length")
    if not np.all(np.isfinite(f)) or not np.all(np.isfinite(level)) or np.any(np.diff(f) <= 0):
        raise JitterError("phase noise: frequencies must rise and every value be finite")
    if f[0] > f_low * (1 + 1e-9) or f[-1] < f_high * (1 - 1e-9):
        raise JitterError(f"phase noise: {f[0]:.3g} to {f[-1]:.3g} Hz does not cover "
                          f"{f_low:.3g} to {f_high:.3g} Hz")
    if not carrier > 0:
        raise JitterError(f"phase noise: carrier {carrier}")
    grid = np.logspace(math.log10(f_low), math.log10(f_high), 4001)
    density = 10 ** (np.interp(np.log10(grid), np.log10(f), level) / 10)
    variance = 2 * np.trapezoid(density, grid)
    return math.sqrt(variance) / (2 * math.pi * carrier)


def delay_to_dbc(spectrum, carrier):
    """Excess-delay density (s^2/Hz) to single-sideband phase noise (dBc/Hz) of the carrier."""
    return 10 * np.log10(0.5 * (2 * math.pi * carrier) ** 2 * np.maximum(spectrum, 1e-300))


def loglog(f_source, values, f):
    values = np.maximum(np.asarray(values, dtype=float), 1e-300)
    return 10 ** np.interp(np.log10(f), np.log10(f_source), np.log10(values))


# Impulse sensitivity

def crossings(t, v):
    """Rising and falling zero crossings, each refined by a cubic through four samples."""
    result = {}
    for edge, mask in (("rise", (v[:-1] < 0) & (v[1:] >= 0)), ("fall", (v[:-1] >= 0) & (v[1:] < 0))):
        times = []
        for k in np.nonzero(mask)[0]:
            lo, hi = max(k - 1, 0), min(k + 3, t.size)
            linear = t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
            if hi - lo == 4:
                origin, scale = t[k], t[k + 1] - t[k]
                coefficients = np.polyfit((t[lo:hi] - origin) / scale, v[lo:hi], 3)
                roots = np.roots(coefficients)
                roots = roots[(np.abs(roots.imag) < 1e-9) & (roots.real >= -0.01) & (roots.real <= 1.01)].real
                if roots.size == 1:
                    linear = origin + roots[0] * scale
            times.append(linear)
        result[edge] = np.asarray(times)
    return result


def kick_jumps(series, kicks, period, settle_cycles=SETTLE_CYCLES):
    """Delay step (s) of the ring at each kick, from the edges on either side.

    series maps a name to a sorted array of edge times; kicks are the charge centroid times in
    order. Around each kick the edges outside the settling window fit one line in cycle count
    per series, with one common period and a step after the kick."""
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise JitterError("kicks: need times in rising order")
    settle, guard = settle_cycles * period, GUARD_CYCLES * period
    jumps = []
    for k, tc in enumerate(kicks):
        start = kicks[k - 1] + settle if k else tc - KICK_SPACING * period
        stop = kicks[k + 1] - guard if k + 1 < kicks.size else tc + KICK_SPACING * period
        rows, targets, names = [], [], sorted(series)
        for index, name in enumerate(names):
            edges = np.asarray(series[name], dtype=float)
            before = np.nonzero((edges > start) & (edges < tc - guard))[0]
            after = np.nonzero((edges > tc + settle) & (edges < stop))[0]
            for chosen, step in ((before, 0.0), (after, 1.0)):
                for e in chosen:
                    row = np.zeros(len(names) + 2)
                    row[index] = 1.0
                    row[-2] = e
                    row[-1] = step
                    rows.append(row)
                    targets.append(edges[e])
        rows = np.asarray(rows)
        if rows.size == 0 or np.sum(rows[:, -1] == 0) < 2 or np.sum(rows[:, -1] == 1) < 2:
            raise JitterError(f"kick {k + 1} at {tc * 1e9:.4f} ns: too few settled edges around it")
        used = np.any(rows[:, :-2] != 0, axis=0)
        matrix = np.column_stack((rows[:, :-2][:, used], rows[:, -2:]))
        solution, *_ = np.linalg.lstsq(matrix, np.asarray(targets), rcond=None)
        jumps.append(solution[-1])
    return np.asarray(jumps)


def kick_phases(reference, kicks, period=None):
    """Phase (0 to 1) of each kick within the cycle that starts at the reference rising edge. With
    period given, the cycle's length is taken as that, since a kick just before the next edge moves
    it."""
    reference = np.asarray(reference, dtype=float)
    phases = []
    for tc in kicks:
        k = np.searchsorted(reference, tc) - 1
        if k < 0 or k + 1 >= reference.size:
            raise JitterError(f"kick at {tc * 1e9:.4f} ns lies outside the reference edges")
        length = period if period is not None else reference[k + 1] - reference[k]
        phases.append((tc - reference[k]) / length)
    return np.asarray(phases)


def read_edges(path):
    """Time, the six held stage outputs and each stage's rising and falling crossings of one kick
    run's waveforms."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise JitterError(f"{path}: {error}") from None
    if data.shape[1] != 12 or data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise JitterError(f"{path}: {data.shape} samples, 6 waveforms expected")
    t = data[:, 0]
    nodes = {name: data[:, 2 * k + 1] for k, name in enumerate(HELD_NODES)}
    series = {}
    for stage, (p, n) in {"1": ("n1p", "n1n"), "2": ("n2p", "n2n"), "3": ("outp", "outn")}.items():
        for edge, times in crossings(t, nodes[p] - nodes[n]).items():
            series[f"{stage}{edge}"] = times
    return t, nodes, series


def fourier_matrix(phases):
    columns = [np.ones_like(phases)]
    for n in range(1, HARMONICS + 1):
        columns += [np.cos(2 * np.pi * n * phases), np.sin(2 * np.pi * n * phases)]
    return np.column_stack(columns)


def largest_gap(phases):
    ordered = np.sort(np.mod(phases, 1.0))
    return float(np.max(np.diff(np.concatenate((ordered, [ordered[0] + 1])))))


def fit_sensitivity(phases, sensitivities, delays):
    """Impulse sensitivity (s/C) of the stage outputs as one Fourier shape in each node's own phase.

    The three stages are alike, so each node's sensitivity is taken as shape(phase - delay), with
    delay the phase of its own stage's rising crossing. The output stage's heavier load is left to
    the residual. phases, sensitivities and delays are dicts by node."""
    nodes = list(phases)
    own = np.concatenate([np.mod(np.asarray(phases[node], dtype=float) - delays[node], 1.0) for node in nodes])
    values = np.concatenate([np.asarray(sensitivities[node], dtype=float) for node in nodes])
    if own.size != values.size or not np.all(np.isfinite(values)) or not np.all(np.isfinite(own)):
        raise JitterError("kicks: phases and sensitivities do not match")
    if own.size < 2 * HARMONICS + 4:
        raise JitterError(f"kicks: {own.size} of them, {2 * HARMONICS + 4} needed")
    if largest_gap(own) > GAP_LIMIT:
        raise JitterError(f"the kicks leave {largest_gap(own):.2f} of the cycle unsampled")
    shape, *_ = np.linalg.lstsq(fourier_matrix(own), values, rcond=None)
    return {"shape": shape, "delay": dict(delays)}


def twin_linearity(single, double):
    """Excess of the steps of kicks of twice the charge over twice their twins' steps, from a
    least-squares ratio, and its standard error."""
    single = np.asarray(single, dtype=float)
    double = np.asarray(double, dtype=float)
    if single.ndim != 1 or single.shape != double.shape or single.size < 3:
        raise JitterError(f"twin kicks: {single.shape} steps against {double.shape}, three or more pairs needed")
    if not np.all(np.isfinite(single)) or not np.all(np.isfinite(double)):
        raise JitterError("twin kicks: a step is not a number")
    expected = 2 * single
    power = float(np.dot(expected, expected))
    if power <= 0:
        raise JitterError("twin kicks: the single kicks moved nothing")
    ratio = float(np.dot(double, expected)) / power
    residual = double - ratio * expected
    error = math.sqrt(float(np.dot(residual, residual)) / (single.size - 1) / power)
    return ratio - 1, error


def sensitivity_at(fit, node, phases):
    own = np.mod(np.asarray(phases, dtype=float) - fit["delay"][node], 1.0)
    return fourier_matrix(own) @ fit["shape"]


def kick_schedule(period):
    """Kicks in slot order: (node index, pulse current, pulse start)."""
    # phases spread over the cycle in a shuffled order, so that a frequency off its estimate
    # still leaves each node's kicks spread
    order = [(2 * m) % KICKS_PER_NODE for m in range(KICKS_PER_NODE)]
    spread = [k / KICKS_PER_NODE for k in order]
    start = START_TIME + START_CYCLES * period
    schedule = []
    for slot in range(KICKS_PER_NODE * len(KICK_NODES)):
        node, m = slot % len(KICK_NODES), slot // len(KICK_NODES)
        offset = (spread[m] + 0.37 * node - slot * KICK_SPACING) % 1.0
        centre = start + (slot * KICK_SPACING + offset) * period
        schedule.append((node, KICK_CURRENT, centre - KICK_RISE - KICK_WIDTH / 2))
    return schedule


def twin_schedule(schedule, steps, count=TWIN_KICKS):
    """The first count kicks at twice the current, each later by the sum of the earlier steps, which
    the twin run adds once more."""
    steps = np.asarray(steps, dtype=float)
    if count < 3 or count > len(schedule) or steps.size < count or not np.all(np.isfinite(steps[:count])):
        raise JitterError(f"twin kicks: {count} of {len(schedule)} kicks with {steps.size} steps")
    shifts = np.concatenate(([0.0], np.cumsum(steps[:count - 1])))
    return [(node, 2 * current, begin + shift) for (node, current, begin), shift in zip(schedule[:count], shifts)]


# Frequency gain of the bias nodes

def gain_schedule(count):
    """Step times of vtune up and back, then of count current steps in turn, each held to the end,
    and the measuring windows (start, stop): one before the first step and one after every step."""
    steps, windows = [], [(GAIN_START, GAIN_START + GAIN_WINDOW)]
    for _ in range(count + 2):
        steps.append(windows[-1][1])
        windows.append((steps[-1] + GAIN_SETTLE, steps[-1] + GAIN_SETTLE + GAIN_WINDOW))
    return steps, windows


def step_responses(states):
    """Each step's response from the windows in order (before, then after each step), with vtune
    stepped up and back first. The windows are evenly spaced, so a steady drift adds one amount to
    every difference, and the two vtune steps tell it apart. Returns the responses (vtune first)
    and the drift between windows."""
    states = np.asarray(states, dtype=float)
    if states.ndim < 1 or states.shape[0] < 4:
        raise JitterError(f"gain run: {states.shape[0]} windows, four or more expected")
    if not np.all(np.isfinite(states)):
        raise JitterError("gain run: a window state is not a number")
    differences = np.diff(states, axis=0)
    drift = (differences[0] + differences[1]) / 2
    vtune = (differences[0] - differences[1]) / 2
    return np.concatenate(([vtune], differences[2:] - drift)), drift


def window_state(t, edges, probes, start, stop):
    """Mean frequency and mean probe voltages over the whole cycles inside a window."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise JitterError(f"gain run: {inside.size} ring edges from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    first, last = inside[0], inside[-1]
    frequency = (inside.size - 1) / (last - first)
    grid = np.linspace(first, last, 2001)
    means = [float(np.trapezoid(np.interp(grid, t, v), grid) / (last - first)) for v in probes]
    return frequency, np.asarray(means)


def solve_gains(dv, df):
    """Hz/V at each node from N steps: dv[k, i] is node i's move at step k and df[k] the ring's."""
    dv = np.asarray(dv, dtype=float)
    df = np.asarray(df, dtype=float)
    if dv.ndim != 2 or dv.shape[0] != dv.shape[1] or df.shape != (dv.shape[0],):
        raise JitterError(f"gain solve: {dv.shape} moves against {df.shape} frequency shifts")
    if not np.all(np.isfinite(dv)) or not np.all(np.isfinite(df)):
        raise JitterError("gain solve: a move is not a number")
    columns = np.max(np.abs(dv), axis=0)
    if np.any(columns == 0) or np.linalg.cond(dv / columns) > 1e4:
        raise JitterError("gain solve: the steps do not move the nodes independently")
    return np.linalg.solve(dv, df)


def gain_check_pct(gains, dv_vtune, df_vtune):
    """Size of the difference between the static sum of the node gains over a vtune step and
    the ring's own shift there, in % of the latter."""
    if not df_vtune or not np.isfinite(df_vtune):
        raise JitterError(f"gain check: the vtune step moved the ring by {df_vtune} Hz")
    static = float(np.dot(gains, dv_vtune))
    return 100 * abs(static - df_vtune) / abs(df_vtune)


# Device groups

def device_group(name, instances):
    """Budget group of a noise device, or None where its bench instance is not counted in this
    run. instances maps the deck's instance names to the BUDGET table's keys."""
    path = device_path(name)
    if path[0] not in instances:
        return None
    key = instances[path[0]]
    inner = path[1] if len(path) > 1 else ""
    found = [group for group, (_, table) in BUDGET.items()
             if key in table and re.fullmatch(table[key], inner)]
    if len(found) != 1:
        raise JitterError(f"noise device {name}: in {len(found)} budget groups ({', '.join(found) or 'none'})")
    return found[0]


def flicker_mean(magnitudes, signs):
    """Slow noise of one source through the cycle points: the square of the signed mean of its
    transfer, the impulse sensitivity's DC term, where white noise takes the mean square."""
    magnitudes = np.asarray(magnitudes, dtype=float)
    signs = np.asarray(signs, dtype=float)
    if magnitudes.ndim != 2 or signs.shape != (magnitudes.shape[0],):
        raise JitterError("flicker mean: one sign for each cycle point is needed")
    if not np.all(np.isin(signs, (-1.0, 0.0, 1.0))):
        raise JitterError("flicker mean: signs must be -1, 0 or 1")
    return np.mean(signs[:, None] * magnitudes, axis=0) ** 2


# Stage devices: where each one's noise current enters the held nodes. For stage k the pair A
# collects into its A node with its base on the previous stage's A input, and likewise B. The
# tail current splits between A and B by the pair's held input, and a base current enters the
# base node and leaves through the emitter into both collectors.
STAGE_NODES = {1: ("n1n", "n1p", "outp", "outn"), 2: ("n2n", "n2p", "n1p", "n1n"),
               3: ("outp", "outn", "n2p", "n2n")}


def entry_weight(instance, generator, point, weight):
    """Signed weight (s/C) through which a stage device's noise current reaches the delay at one
    cycle point. point maps held nodes to volts and weight(node) gives the node's sensitivity."""
    # the enable's coupling capacitor sits on stage 1's B node
    match = re.fullmatch(r"x(q[ab]|qt|rt|men|ml[ab]|rp[ab]|cl[ab])(\d)", "xclb1" if instance == "xck" else instance)
    if not match or int(match.group(2)) not in STAGE_NODES:
        raise JitterError(f"stage device {instance}: no entry node")
    kind, stage = match.group(1), int(match.group(2))
    node_a, node_b, base_a, base_b = STAGE_NODES[stage]
    share = 1 / (1 + math.exp(-(point[base_a] - point[base_b]) / THERMAL_VOLTAGE))
    pair = share * weight(node_a) + (1 - share) * weight(node_b)
    if kind in ("qt", "rt", "men"):
        return -pair
    if kind in ("mla", "rpa", "cla"):
        return weight(node_a)
    if kind in ("mlb", "rpb", "clb"):
        return weight(node_b)
    base = base_a if kind == "qa" else base_b
    if generator.startswith("1overfb") or generator == "ib":
        return pair - weight(base)
    return -weight(node_a if kind == "qa" else node_b)


# Simulator runs

def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def environment_lines(folder, supplies):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise JitterError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise JitterError(f"{path}: missing")
    lines = [f".include {header}", f".include {netlist}", f".include {folder / 'kit_cells.spice'}"]
    return lines + supplies


def write_parameters(path, title, lines, values):
    text = [f"* {title}"] + lines + [f".param {name}={value:.9g}" for name, value in values.items()]
    path.write_text("\n".join(text) + "\n")


def simulate(folder, deck, log_name):
    done = subprocess.run(["ngspice", "-b", str(BENCHES / deck)], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / log_name).write_text(output)
    bad = [line.strip() for line in output.splitlines()
           if line.lower().startswith(("error", "fatal")) or "aborted" in line.lower()
           or "too small" in line.lower() or "simulation interrupted" in line.lower()]
    if done.returncode != 0 or bad:
        raise JitterError(f"{deck}: ngspice failed ({done.returncode}): {' | '.join(bad[:3])}; "
                          f"see {folder / log_name}")


def read_raw(path):
    """Binary ngspice raw file of one real plot: (names, data). Noise generator names hold spaces,
    so the variable list is split at tabs."""
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"{path}: missing")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise JitterError(f"{path}: not a binary raw file")
    lines = blob[:marker].decode(errors="replace").split("\n")
    fields = {}
    for line in lines:
        key, _, value = line.partition(":")
        fields.setdefault(key.strip(), value.strip())
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        first = lines.index("Variables:") + 1
    except (KeyError, ValueError):
        raise JitterError(f"{path}: header lacks the variable or point count") from None
    # ngspice writes a noise plot as complex, with zero imaginary parts
    flags = fields.get("Flags")
    if flags not in ("real", "complex"):
        raise JitterError(f"{path}: flags {flags!r}, expected real or complex")
    width = 2 if flags == "complex" else 1
    names = []
    for line in lines[first:first + count]:
        parts = line.strip("\n").split("\t")
        parts = [part for part in parts if part != ""]
        if len(parts) < 3:
            raise JitterError(f"{path}: unreadable variable line {line!r}")
        names.append("\t".join(parts[1:-1]))
    size = count * points * 8 * width
    body = blob[marker + 8:]
    if len(body) < size or points < 2:
        raise JitterError(f"{path}: {len(body)} bytes of data, {size} expected")
    data = np.frombuffer(body[:size], dtype="<f8").reshape(points, count, width)
    if width == 2 and np.any(np.abs(data[:, :, 1]) > 1e-12 * (np.abs(data[:, :, 0]) + 1e-300)):
        raise JitterError(f"{path}: a noise vector has an imaginary part")
    data = data[:, :, 0]
    if not np.all(np.isfinite(data)):
        raise JitterError(f"{path}: holds a value that is not a number")
    return names, data


def device_spectra(path):
    """Frequency, total output noise density and each device's density (V/sqrt(Hz)) of one .noise
    run. A device's total is its name without a generator suffix, and the totals must add up."""
    names, data = read_raw(path)
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise JitterError(f"{path}: not a noise spectrum")
    f = data[:, 0]
    total = data[:, names.index("onoise_spectrum")]
    noise = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = [name for name in noise if not any(name.startswith(other + "_") for other in noise if other != name)]
    devices = {name[len("onoise_"):]: data[:, names.index(name)] for name in totals}
    summed = np.sqrt(sum(value ** 2 for value in devices.values()))
    if np.any(np.abs(summed - total) > 0.01 * total + 1e-30):
        raise JitterError(f"{path}: the device totals do not add up to the output noise")
    return f, total, devices


def device_generators(path):
    """Frequency and, for each device, its generators' densities split into white and flicker."""
    names, data = read_raw(path)
    f, _, devices = device_spectra(path)
    split = {}
    for device in devices:
        prefix = "onoise_" + device + "_"
        white = np.zeros_like(f)
        flicker = np.zeros_like(f)
        found = False
        # the PSP models list their flicker generator under one name twice, so every column counts
        for index, name in enumerate(names):
            if not name.startswith(prefix):
                continue
            found = True
            if FLICKER.search(name[len(prefix):]):
                flicker = flicker + data[:, index] ** 2
            else:
                white = white + data[:, index] ** 2
        total = devices[device] ** 2
        if not found:
            white = total
        else:
            # the HBT model's generators add up to its total within about 1 %, so the total is
            # split by their shares
            summed = white + flicker
            if np.any(np.abs(np.sqrt(summed) - devices[device]) > 0.1 * devices[device] + 1e-30):
                raise JitterError(f"{path}: the generators of {device} do not add up to its total")
            share = np.divide(flicker, summed, out=np.zeros_like(summed), where=summed > 0)
            white, flicker = total * (1 - share), total * share
        split[device] = (np.sqrt(white), np.sqrt(flicker))
    return f, split


def device_path(name):
    """Instance path of a noise device, from its first subcircuit level (xring.xqa1.qnpn)."""
    tokens = name.split(".")
    for index, token in enumerate(tokens):
        if token.startswith("x"):
            return tokens[index:]
    return tokens


# One lock state

class Estimate:
    def __init__(self, parameters, lock, folder):
        check_parameters(parameters)
        self.parameters = parameters
        self.lock = check_lock(lock)
        self.folder = Path(folder)
        self.loop = loop_from(parameters, self.lock)
        self.seconds = {}
        self.notes = []

    def band_values(self):
        band = self.lock["band"]
        values = {f"bit{k}": (band >> k) & 1 for k in range(4)}
        values["vt"] = self.lock["vtune_v"]
        return values

    def run(self, name, deck, log):
        before = child_seconds()
        simulate(self.folder, deck, log)
        self.seconds[name] = self.seconds.get(name, 0.0) + child_seconds() - before

    # impulse sensitivity

    def kick_run(self, name, schedule, period, output):
        """One transient of the kicks in schedule; returns the kicks as (centre, node, charge) and
        the run's waveforms, moved to output."""
        values = self.band_values()
        values.update(kr=KICK_RISE, kw=KICK_WIDTH, tmax=min(period / STEPS_PER_CYCLE, STEP_CAP))
        counters = [0] * len(KICK_NODES)
        for index in range(1, KICK_SLOTS * len(KICK_NODES) + 1):
            values[f"ak{index:02d}"] = 0.0
            values[f"tk{index:02d}"] = 0.0
        kicks = []
        for node, amplitude, begin in schedule:
            if counters[node] == KICK_SLOTS:
                raise JitterError(f"more than {KICK_SLOTS} kicks on {KICK_NODES[node]}")
            index = node * KICK_SLOTS + counters[node] + 1
            counters[node] += 1
            values[f"ak{index:02d}"] = amplitude
            values[f"tk{index:02d}"] = begin
            kicks.append((begin + KICK_RISE + KICK_WIDTH / 2, node, amplitude * (KICK_RISE + KICK_WIDTH)))
        values["tstop"] = kicks[-1][0] + (KICK_SPACING + 0.5) * period
        supplies = ["vvdd vdd 0 {vdd}", "vvcc vcc 0 {vcc}", "vdrive vdd_drive 0 {vdd}",
                    "vsampler vcc_sampler 0 {vcc}"]
        # At some corners and points the trap integrator loses kq_bias's start-up device, as in the
        # ring bench, and the run goes again with tighter tolerances; where the operating point
        # itself is lost, last with the heavier node shunt of the cycle points.
        attempts = [(reltol, trtol, SHUNTS[0]) for reltol, trtol in TOLERANCES]
        attempts.append((TOLERANCES[-1][0], TOLERANCES[-1][1], SHUNTS[-1]))
        for attempt, (reltol, trtol, shunt) in enumerate(attempts):
            values.update(reltol=reltol, trtol=trtol, rshunt=shunt)
            write_parameters(self.folder / "jitter_isf.inc", f"{name} at N = {self.lock['ratio']}",
                             environment_lines(self.folder, supplies), values)
            (self.folder / "jitter_isf.txt").unlink(missing_ok=True)
            log = f"{output.stem}_{attempt + 1}.log"
            try:
                self.run(name, "jitter_isf.sp", log)
                break
            except JitterError as error:
                if attempt + 1 == len(attempts) or "too small" not in str(error).lower():
                    raise
                reltol, trtol, shunt = attempts[attempt + 1]
                self.notes.append(f"the {name} run lost a time step, so it ran again at reltol {reltol:g}, "
                                  f"trtol {trtol:g}, rshunt {shunt:g} ({log})")
        (self.folder / "jitter_isf.txt").replace(self.folder / output)
        return kicks, read_edges(self.folder / output)

    def sensitivity(self):
        period = 1 / ring_frequency(self.parameters, self.lock["band"], self.lock["vtune_v"])
        schedule = kick_schedule(period)
        kicks, (t, nodes, series) = self.kick_run("kicks", schedule, period, Path("jitter_kicks.txt"))
        self.extract(kicks, t, nodes, series)

        # the first kicks again at twice the charge, at their twins' phases
        twins, (_, _, twin_series) = self.kick_run("twin kicks", twin_schedule(schedule, self.jumps), period,
                                                   Path("jitter_twins.txt"))
        reference = twin_series["3rise"]
        measured = np.median(np.diff(reference[reference > twins[0][0]]))
        centres = np.array([kick[0] for kick in twins])
        steps = kick_jumps(twin_series, centres, measured)
        single = kick_phases(self.reference, self.centres[:len(twins)], 1 / self.ring_hz)
        mismatch = np.mod(kick_phases(reference, centres, measured) - single + 0.5, 1.0) - 0.5
        self.twin_mismatch = float(np.max(np.abs(mismatch)))
        if self.twin_mismatch > TWIN_PHASE_LIMIT:
            raise JitterError(f"twin kicks landed up to {self.twin_mismatch:.4f} of a cycle off their twins' "
                              f"phases, beyond {TWIN_PHASE_LIMIT}")
        self.linearity, self.linearity_error = twin_linearity(self.jumps[:len(twins)], steps)
        if abs(self.linearity) > LINEARITY_LIMIT:
            raise JitterError(f"kicks of twice the charge read {self.linearity * 100:+.1f} +- "
                              f"{self.linearity_error * 100:.1f} % in sensitivity, beyond "
                              f"{LINEARITY_LIMIT * 100:.0f} %; the kicks are not small")

    def extract(self, kicks, t, nodes, series):
        reference = series["3rise"]
        measured = np.median(np.diff(reference[reference > kicks[0][0]]))
        self.ring_hz = 1 / measured
        centres = np.array([kick[0] for kick in kicks])
        jumps = kick_jumps(series, centres, measured)
        later = kick_jumps(series, centres, measured, SETTLE_CYCLES + 0.25)
        self.settling = float(np.sqrt(np.mean((later - jumps) ** 2) / np.mean(jumps ** 2)))
        phases = kick_phases(reference, centres)
        self.jumps, self.reference, self.centres = jumps, reference, centres

        by_node = {name: {"phase": [], "h": []} for name in KICK_NODES}
        for (centre, node, charge), jump, phase in zip(kicks, jumps, phases):
            by_node[KICK_NODES[node]]["phase"].append(phase)
            by_node[KICK_NODES[node]]["h"].append(jump / charge)
        self.kicks = by_node
        # each stage's own rising crossing, as a phase of the reference cycle
        stages = {"n1p": "1rise", "n2p": "2rise", "outp": "3rise"}
        delays = {}
        for node, name in stages.items():
            edges = series[name][(series[name] > reference[0]) & (series[name] < centres[0])]
            if edges.size == 0:
                raise JitterError(f"no crossing of stage {name[0]} before the first kick")
            offsets = kick_phases(reference, edges)
            delays[node] = float(np.angle(np.mean(np.exp(2j * np.pi * offsets))) / (2 * np.pi)) % 1.0
        self.fit = fit_sensitivity({k: np.array(v["phase"]) for k, v in by_node.items()},
                                   {k: np.array(v["h"]) for k, v in by_node.items()}, delays)
        predicted = np.concatenate([sensitivity_at(self.fit, k, by_node[k]["phase"]) for k in by_node])
        measured_h = np.concatenate([by_node[k]["h"] for k in by_node])
        self.residual = float(np.sqrt(np.mean((measured_h - predicted) ** 2) / np.mean(measured_h ** 2)))

        # cycle points: the whole cycle before the first kick
        before = reference[reference < centres[0] - (1 + GUARD_CYCLES) * measured]
        if before.size < 1:
            raise JitterError("no whole cycle before the first kick")
        begin = before[-1]
        moments = begin + (np.arange(POINTS) + 0.5) / POINTS * measured
        self.points = [{name: float(np.interp(moment, t, nodes[name])) for name in HELD_NODES}
                       for moment in moments]
        self.point_phases = (np.arange(POINTS) + 0.5) / POINTS
        swing = nodes["outp"] - nodes["outn"]
        self.swing = float(np.ptp(swing[(t > begin) & (t < begin + measured)]))

    def weight(self, node, phase):
        # the n side of each stage is its p side half a cycle on
        stage = node[:-1] + "p"
        shift = 0.0 if node.endswith("p") else 0.5
        return float(sensitivity_at(self.fit, stage, [phase + shift])[0])

    # device noise

    def cycle_noise(self):
        """Stage devices' noise through the cycle points, (s/s)^2/Hz by device: white noise as the
        mean square over the points, flicker through the signed mean.

        The cycle points see kq_bias and the ring's bias devices as well, through the tails, but
        only the stage group is kept here. The bias run counts every other device once, through
        the node gains, and leaves the stage group out."""
        supplies = ["vvdd vdd 0 {vdd}", "vvcc vcc 0 {vcc}"]
        lines = environment_lines(self.folder, supplies)
        white, flicker, signs, frequency = {}, {}, {}, None
        for index, (point, phase) in enumerate(zip(self.points, self.point_phases)):
            values = self.band_values()
            for k, node in enumerate(HELD_NODES):
                values[f"s{k + 1}"] = point[node]
                values[f"w{k + 1}"] = self.weight(node, phase)
            for attempt, shunt in enumerate(SHUNTS):
                values["rshunt"] = shunt
                (self.folder / "jitter_cycle.raw").unlink(missing_ok=True)
                write_parameters(self.folder / "jitter_cycle.inc",
                                 f"cycle point {index + 1} of {POINTS} at N = {self.lock['ratio']}", lines, values)
                try:
                    self.run("cycle points", "jitter_cycle.sp", f"jitter_cycle_{index + 1}_{attempt + 1}.log")
                    break
                except JitterError as error:
                    if attempt + 1 == len(SHUNTS) or "operating point" not in str(error).lower():
                        raise
                    self.notes.append(f"cycle point {index + 1} lost its operating point with "
                                      f"rshunt {shunt:g}, so it ran again with {SHUNTS[attempt + 1]:g}")
            raw = self.folder / f"jitter_cycle_{index + 1}.raw"
            (self.folder / "jitter_cycle.raw").replace(raw)
            f, devices = device_generators(raw)
            if frequency is None:
                frequency = f
            elif not np.allclose(f, frequency):
                raise JitterError(f"{raw}: frequencies differ between cycle points")
            for name, (white_part, flicker_part) in devices.items():
                if device_group(name, {"xring": "xring", "xbias": "xbias"}) != "stages":
                    continue
                instance = device_path(name)[1]
                white.setdefault(name, []).append(white_part)
                flicker.setdefault(name, []).append(flicker_part)
                # an HBT's own flicker sits at its base, while its inner resistors' sits in series
                generator = "1overfbe" if name.startswith("q.") and instance.startswith(("xqa", "xqb")) else "flicker"
                entry = entry_weight(instance, generator, point, lambda node: self.weight(node, phase))
                signs.setdefault(name, []).append(float(np.sign(entry)))
        if not white:
            raise JitterError("the cycle points hold no noise of the ring's stages")
        stages = {}
        for name in white:
            if len(white[name]) != POINTS:
                raise JitterError(f"stage device {name} is missing from a cycle point")
            stages[name] = (np.mean(np.square(white[name]), axis=0)
                            + flicker_mean(np.array(flicker[name]), np.array(signs[name])))
        self.power_mean_flicker = sum(float(np.mean(np.square(flicker[k]), axis=0)[0]) for k in flicker)
        self.signed_mean_flicker = sum(float(flicker_mean(np.array(flicker[k]), np.array(signs[k]))[0])
                                       for k in flicker)
        return frequency, stages

    def block_noise(self):
        """The ring's bias, pump and filter. The ring's frequency is the weighted sum of its bias
        nodes, built from E sources in series, so .noise gives its density in Hz."""
        values = self.band_values()
        values.update({f"code{k}": (self.lock["code"] >> k) & 1 for k in range(6)})
        lines = environment_lines(self.folder, ["vvdd vdd 0 {vdd}", "vvcc vcc 0 {vcc}"])
        last = "0"
        for k, (node, gain) in enumerate(self.gains.items()):
            out = "fsum" if k + 1 == len(self.gains) else f"fpart{k + 1}"
            lines.append(f"efsum{k + 1} {out} {last} xring_b.{node} 0 {gain:.9g}")
            last = out
        lines.append("rfsum fsum 0 1 noisy=0")
        write_parameters(self.folder / "jitter_noise.inc", f"ring bias, pump and filter at N = {self.lock['ratio']}",
                         lines, values)
        for part in ("bias", "pump", "filter"):
            (self.folder / f"jitter_noise_{part}.raw").unlink(missing_ok=True)
        self.run("bias, pump and filter", "jitter_noise.sp", "jitter_noise.log")
        return {part: device_spectra(self.folder / f"jitter_noise_{part}.raw") for part in ("bias", "pump", "filter")}

    # frequency gain of the bias nodes

    def node_gains(self):
        """Hz/V at each of GAIN_NODES from the current steps of GAIN_PULSES, between two vtune steps
        that check their static sum against the ring's own shift."""
        period = 1 / ring_frequency(self.parameters, self.lock["band"], self.lock["vtune_v"])
        if len(GAIN_PULSES) != len(GAIN_NODES) or len(GAIN_PROBES) > GAIN_SLOTS:
            raise JitterError(f"{len(GAIN_PULSES)} steps for {len(GAIN_NODES)} nodes, "
                              f"{len(GAIN_PROBES)} probes in {GAIN_SLOTS} slots")
        steps, windows = gain_schedule(len(GAIN_PULSES))
        values = self.band_values()
        values.update(tvt=steps[0], tvtoff=steps[1], trise=GAIN_RISE, dvt=VTUNE_STEP,
                      tstop=windows[-1][1] + 0.1e-9, tmax=min(period / GAIN_STEPS_PER_CYCLE, STEP_CAP),
                      reltol=TOLERANCES[0][0], trtol=TOLERANCES[0][1])
        supplies = ["vvdd vdd 0 {vdd}", "vvcc vcc 0 {vcc}", "vdrive vdd_drive 0 {vdd}",
                    "vsampler vcc_sampler 0 {vcc}"]
        lines = environment_lines(self.folder, supplies)
        for k, (node, step) in enumerate(GAIN_PULSES.items()):
            on = steps[k + 2]
            lines.append(f"ig{k + 1} 0 xclock.xring.{node} pwl(0 0 {on:.6g} 0 {on + GAIN_RISE:.6g} {step:.6g})")
        for k in range(GAIN_SLOTS):
            if k < len(GAIN_PROBES):
                lines.append(f"eg{k + 1} g{k + 1} 0 xclock.xring.{GAIN_PROBES[k]} 0 1")
            else:
                lines.append(f"vg{k + 1} g{k + 1} 0 0")
        # a lost operating point runs again with the cycle points' heavier node shunt
        for attempt, shunt in enumerate(SHUNTS):
            values["rshunt"] = shunt
            write_parameters(self.folder / "jitter_gain.inc", f"bias node steps at N = {self.lock['ratio']}",
                             lines, values)
            (self.folder / "jitter_gain.txt").unlink(missing_ok=True)
            try:
                self.run("gains", "jitter_gain.sp", f"jitter_gain_{attempt + 1}.log")
                break
            except JitterError as error:
                if attempt + 1 == len(SHUNTS) or "too small" not in str(error).lower():
                    raise
                self.notes.append(f"the gain run lost its operating point with rshunt {shunt:g}, "
                                  f"so it ran again with {SHUNTS[attempt + 1]:g}")
        path = self.folder / "jitter_gain.txt"
        try:
            data = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise JitterError(f"{path}: {error}") from None
        if data.shape[1] != 2 * (2 + GAIN_SLOTS) or data.shape[0] < 100:
            raise JitterError(f"{path}: {data.shape} samples, {2 + GAIN_SLOTS} waveforms expected")
        t = data[:, 0]
        edges = crossings(t, data[:, 1] - data[:, 3])["rise"]
        probes = [data[:, 2 * (2 + k) + 1] for k in range(len(GAIN_PROBES))]
        states = [window_state(t, edges, probes, *window) for window in windows]
        responses, drift = step_responses([[frequency, *volts] for frequency, volts in states])
        # settling: the steps read again from the second halves of their windows
        halves = [window_state(t, edges, probes, (start + stop) / 2, stop) for start, stop in windows]
        late, _ = step_responses([[frequency, *volts] for frequency, volts in halves])
        self.gain_settling = float(np.max(np.abs(late[:, 0] - responses[:, 0]) / np.abs(responses[:, 0])))
        self.gain_drift = float(drift[0])
        df, dv = responses[:, 0], responses[:, 1:1 + len(GAIN_NODES)]
        gains = solve_gains(dv[1:], df[1:])
        self.gains = dict(zip(GAIN_NODES, (float(g) for g in gains)))
        self.gain_moves = responses[:, 1:]
        self.gain_shifts = df
        self.kvco_step = df[0] / VTUNE_STEP
        self.gain_check = gain_check_pct(gains, dv[0], df[0])
        return self.gains

    # budget

    def budget(self):
        self.sensitivity()
        self.node_gains()
        f_cycle, stages = self.cycle_noise()
        spectra = self.block_noise()
        f0 = self.loop.f0
        grid = np.logspace(math.log10(F_LOW), math.log10(F_HIGH), 401)
        omega = 2 * np.pi * grid
        high_pass = np.abs(self.loop.high_pass(grid)) ** 2
        open_rate = {group: np.zeros_like(grid) for group in GROUPS}
        open_rate["stages"] += sum(loglog(f_cycle, value, grid) for value in stages.values())

        # bias run: the ring's frequency in Hz, so fractional rate is that over f0; the stage
        # group is left out, since the cycle points count it
        f_bias, _, devices = spectra["bias"]
        self.standins = 0.0
        for name, density in devices.items():
            group = device_group(name, {"xring_b": "xring", "xbias_b": "xbias"})
            if group is None:
                self.standins += float(density[0] ** 2)
            elif group != "stages":
                open_rate[group] += loglog(f_bias, density ** 2, grid) / f0 ** 2
        self.free_running = {group: rate / omega ** 2 for group, rate in open_rate.items() if group != "pump"}
        delay = {group: rate / omega ** 2 * high_pass for group, rate in open_rate.items()}

        # pump: on for the reset pulse of each cycle; white noise scales with the duty, slow noise
        # with its square
        duty = _positive(self.parameters, "pfd", "reset_s") * _positive(self.parameters, "fref_hz")
        f_pump, _, devices = spectra["pump"]
        pump = np.zeros_like(f_pump)
        for name, density in devices.items():
            if device_group(name, {"xcp": "xcp", "xbias_p": "xcp"}) == "pump":
                pump += density ** 2
        white = float(np.min(pump))
        averaged = duty * white + duty ** 2 * (pump - white)
        delay["pump"] += loglog(f_pump, averaged, grid) * np.abs(self.loop.pump_to_delay(grid)) ** 2

        f_filter, _, devices = spectra["filter"]
        current = sum(density ** 2 for name, density in devices.items()
                      if device_group(name, {"xfilter": "xfilter"}) == "pump")
        r1 = _positive(self.parameters, "filter", "r1_ohm")
        delay["pump"] += loglog(f_filter, current * r1 ** 2, grid) * np.abs(self.loop.resistor_to_delay(grid)) ** 2

        self.grid = grid
        self.delay = delay
        self.total = sum(delay.values())
        carrier = f0 / 2
        self.rj = integrated_jitter(grid, delay_to_dbc(self.total, carrier), carrier)
        self.rj_by_source = {name: integrated_jitter(grid, delay_to_dbc(value, carrier), carrier)
                             for name, value in delay.items()}
        self.free = sum(self.free_running.values())
        self.ring_dbc_1mhz = float(np.interp(6.0, np.log10(grid), delay_to_dbc(self.free, f0)))
        self.ring_dbc_10mhz = float(np.interp(7.0, np.log10(grid), delay_to_dbc(self.free, f0)))
        return self

    def report(self):
        ratio = self.lock["ratio"]
        out = [f"# N = {ratio}: band {self.lock['band']}, vtune {self.lock['vtune_v']:.4f} V, code "
               f"{self.lock['code']}, Kvco {self.lock['kvco_hz_v'] / 1e6:.1f} MHz/V, Icp "
               f"{self.loop.icp * 1e6:.2f} uA, loop bandwidth {self.loop.bandwidth() / 1e6:.2f} MHz",
               f"# N = {ratio}: ring in the kick run {self.ring_hz / 1e9:.4f} GHz, swing {self.swing:.3f} V, "
               f"a quarter cycle more settling moves the steps by {self.settling * 100:.1f} % rms",
               f"# N = {ratio}: {len(self.jumps[:TWIN_KICKS])} kicks of twice the charge read "
               f"{self.linearity * 100:+.1f} +- {self.linearity_error * 100:.1f} % against their twins, "
               f"which they met within {self.twin_mismatch * 1e12 / self.ring_hz:.2f} ps"]
        out.append(f"# N = {ratio}: the fitted sensitivity misses the kicks by {self.residual * 100:.1f} % rms")
        grid = np.linspace(0, 1, 64, endpoint=False)
        values = sensitivity_at(self.fit, KICK_NODES[0], grid)
        crossings = ", ".join(f"{node} {(self.fit['delay'][node] + 1e-9) % 1.0:.3f}" for node in KICK_NODES)
        out.append(f"# N = {ratio}: impulse sensitivity of a stage output in its own phase: mean "
                   f"{np.mean(values) * 1e-3:+.3f} ps/fC, rms {np.sqrt(np.mean(values ** 2)) * 1e-3:.3f} ps/fC; "
                   f"own crossings at {crossings} of the cycle")
        out += [f"# N = {ratio}: {note}" for note in self.notes]
        order = ", ".join(["vtune"] + [f"{node} {current * 1e6:g} uA" for node, current in GAIN_PULSES.items()])
        for k, node in enumerate(GAIN_PROBES):
            moves = ", ".join(f"{value * 1e3:+.3f}" for value in self.gain_moves[:, k])
            out.append(f"# N = {ratio}: {node} moved {moves} mV over the steps ({order})")
        for node, gain in self.gains.items():
            out.append(f"gain_{node}_mhz_v_n{ratio} = {gain / 1e6:.1f}")
        out.append(f"# N = {ratio}: the ring moved " + ", ".join(f"{value / 1e6:+.2f}" for value in self.gain_shifts)
                   + f" MHz over the same steps and drifted {self.gain_drift / 1e6:+.3f} MHz between windows; "
                   f"Kvco from the vtune steps {self.kvco_step / 1e6:.1f} MHz/V; second halves of the windows "
                   f"differ from the whole by up to {self.gain_settling * 100:.1f} % of the shift")
        out.append(f"gain_settling_pct_n{ratio} = {self.gain_settling * 100:.2f}")
        out.append(f"gain_check_pct = {self.gain_check:.2f}")
        out.append(f"# N = {ratio}: stage flicker at 10 kHz through the sensitivity's mean "
                   f"{self.signed_mean_flicker:.3g}, through its mean square {self.power_mean_flicker:.3g} (s/s)^2/Hz; "
                   f"bench stand-in loads {self.standins:.3g} Hz^2/Hz at 10 kHz, left out")
        out.append(f"ring_pn_1mhz_dbc_hz_n{ratio} = {self.ring_dbc_1mhz:.1f}")
        out.append(f"ring_pn_10mhz_dbc_hz_n{ratio} = {self.ring_dbc_10mhz:.1f}")
        for name, value in self.free_running.items():
            level = float(np.interp(6.0, np.log10(self.grid), delay_to_dbc(value, self.loop.f0)))
            out.append(f"# N = {ratio}: free-running ring at {self.loop.f0 / 1e9:.1f} GHz, 1 MHz, from "
                       f"{name}: {level:.1f} dBc/Hz")
        carrier = self.loop.f0 / 2
        for name in GROUPS:
            level = float(np.interp(6.0, np.log10(self.grid), delay_to_dbc(self.delay[name], carrier)))
            out.append(f"rj_{name}_ps = {self.rj_by_source[name] * 1e12:.3f}")
            out.append(f"# N = {ratio}: {name} {self.rj_by_source[name] * 1e12:.3f} ps against its share of "
                       f"{BUDGET[name][0]} ps, {level:.1f} dBc/Hz at I, 1 MHz")
        out.append(f"rj_ps_n{ratio} = {self.rj * 1e12:.3f}")
        out.append(f"rj_ps = {self.rj * 1e12:.3f}")
        seconds = sum(self.seconds.values())
        out.append(f"# N = {ratio}: " + ", ".join(f"{name} {value:.1f} s" for name, value in self.seconds.items())
                   + f", {seconds:.1f} CPU seconds in all")
        return out


NOTE = ("# random jitter of I, an estimate from simulated impulse sensitivity and .noise, not from a "
        "noisy run; the reference is taken as noiseless; the dividers, buffers and the detector's "
        "timing noise are left out; 10 kHz to 62.5 MHz")


def estimate(parameters, locks, folder):
    """Every lock state in its own folder under `folder`; returns the Estimates."""
    folder = Path(folder)
    environment_lines(folder, [])
    results = []
    for lock in locks:
        lock = check_lock(lock)
        run_folder = (folder / f"n{lock['ratio']}").resolve()
        run_folder.mkdir(parents=True, exist_ok=True)
        loop.write_spiceinit(run_folder)
        loop.write_kit_cells(run_folder)
        results.append(Estimate(parameters, lock, run_folder).budget())
    return results


def plot(results, path, title):
    """Phase noise of I by source, one panel for each ratio (needs matplotlib)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(results), figsize=(5 * len(results), 4), squeeze=False)
    for axis, result in zip(axes[0], results):
        carrier = result.loop.f0 / 2
        for name in GROUPS:
            axis.semilogx(result.grid, delay_to_dbc(result.delay[name], carrier), label=name)
        axis.semilogx(result.grid, delay_to_dbc(result.total, carrier), "k", linewidth=2,
                      label=f"total, {result.rj * 1e12:.2f} ps rms")
        axis.set_title(f"N = {result.lock['ratio']}, I at {carrier / 1e9:.2f} GHz")
        axis.set_xlabel("offset (Hz)")
        axis.set_ylabel("phase noise (dBc/Hz)")
        axis.set_ylim(-180, -60)
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle(title + " (estimate, noiseless reference)")
    figure.tight_layout()
    figure.savefig(path, dpi=120)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="model parameter set (JSON)")
    parser.add_argument("--lock", action="append", required=True, help="ratio:band:vtune:code:kvco")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--plot", help="PNG of phase noise by source")
    arguments = parser.parse_args()
    try:
        parameters = load_parameters(arguments.parameters)
        locks = [parse_lock(text) for text in arguments.lock]
        results = estimate(parameters, locks, arguments.out)
    except (JitterError, loop.BenchError) as error:
        sys.exit(f"jitter: {error}")
    print(NOTE)
    for result in results:
        print("\n".join(result.report()))
    print(f"jitter_cpu_min = {sum(sum(result.seconds.values()) for result in results) / 60:.2f}")
    if arguments.plot:
        plot(results, arguments.plot, parameters.get("source", ""))


if __name__ == "__main__":
    main()
