#!/usr/bin/env python3
"""Block measurements behind the model's parameter set, at the corner that signoff sets."""
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loop import BenchError, child_seconds, env, write_kit_cells, write_spiceinit  # noqa: E402
from measure import MeasureError, crossings, read_wrdata  # noqa: E402
from ring import write_nodeset  # noqa: E402

BENCHES = Path(__file__).resolve().parent
FREF = 125e6

# ring sweep
BANDS = tuple(range(16))
VTUNES = (0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8)
GUESS_BAND = 7
GUESS_VTUNE = 1.2
STEPS_PER_CYCLE = 36
STEP_CAP = 5e-12
KICK_END = 25e-12
START_EDGES = 2
FIRST_FREQUENCY = 1.5e9         # below band 0 at every corner, so the first run is long enough
WINDOW_CYCLES = 2
SETTLED = 0.95
PERIOD_SPREAD = 0.005
KICK = 100e-6

# divider delay at N = 32, from the band nearest the target at mid vtune
DELAY_TARGET = 4.0e9
DELAY_VTUNE = 1.2
DELAY_SETTLE = 2e-9
DELAY_RATIO = 32
DELAY_STEPS = 50

# pump, charge chain, filter and preset
PUMP_CODES = (16, 23, 32, 40, 49, 56, 63)
PUMP_VTUNES = VTUNES
CHARGE_CODE = 32
CHARGE_VTUNE = 1.2
CHARGE_SKEW = -32e-12
CHARGE_PERIOD = 8e-9
CHARGE_FIRST = 1e-9
CHARGE_CYCLES = 3
CHARGE_BEFORE = 1e-9
CHARGE_AFTER = 5e-9
FILTER_FREQUENCIES = tuple(0.4e6 * k for k in range(1, 11))
FILTER_SPREAD = 0.02
PRESET_TAPS = ("lo", "mid", "hi")
PRESET_CURRENT = 10e-6

# The operating point of kq_bias's start-up device and the ring's transient have each failed with
# one solver and passed with the other at some corners, and tighter tolerances have rescued
# others, so a deck (or a ring point) that fails runs again with each of these in turn.
OPTIONS = ("klu", "", "reltol=1e-4 trtol=1", "klu reltol=1e-4 trtol=1")
FAILURES = ("error", "fatal", "simulation interrupted", "too small", "aborted", "solution failed")


# Reading ngspice files

def read_columns(path, columns):
    """wrdata file of `columns` real vectors, as (scale, [vector, ...])."""
    return read_wrdata(path, columns)


def read_sweep(path, columns, expected):
    """wrdata file of a sweep whose scale must be exactly `expected` (to 1e-9)."""
    scale, vectors = read_columns(path, columns)
    expected = np.asarray(expected, dtype=float)
    if scale.size != expected.size or np.max(np.abs(scale - expected)) > 1e-9:
        raise MeasureError(f"{path}: sweep {np.round(scale, 6).tolist()}, expected {expected.tolist()}")
    return vectors


# Ring

def ring_frequency(t, vd, after=KICK_END, skip=START_EDGES, cycles=WINDOW_CYCLES, spread=PERIOD_SPREAD):
    """Frequency over `cycles` whole cycles from the rising crossing that follows the first `skip`
    after the kick, with a settled amplitude and periods that agree within `spread`."""
    edges = crossings(t, vd, 0.0, "rise")
    edges = edges[edges > after]
    if edges.size < skip + cycles + 1:
        raise MeasureError(f"{edges.size} rising crossings after the kick, {skip + cycles + 1} needed")
    window = edges[skip:skip + cycles + 1]
    periods = np.diff(window)
    if np.ptp(periods) > spread * np.mean(periods):
        raise MeasureError(f"periods in the window differ by {np.ptp(periods) / np.mean(periods) * 100:.2f} %")
    peaks = np.array([np.max(vd[(t >= a) & (t <= b)]) for a, b in zip(window[:-1], window[1:])])
    if np.min(peaks) < SETTLED * np.max(peaks):
        raise MeasureError(f"amplitude still grows in the window ({np.min(peaks) * 1e3:.0f} to "
                           f"{np.max(peaks) * 1e3:.0f} mV)")
    return float(cycles / (window[-1] - window[0]))


def ring_table(folder):
    """freq[band][point] from the sweep's files."""
    table = []
    for band in BANDS:
        row = []
        for point in range(len(VTUNES)):
            path = folder / f"ring_b{band}_p{point}.txt"
            t, (outp, outn) = read_columns(path, 2)
            try:
                row.append(ring_frequency(t, outp - outn))
            except MeasureError as error:
                raise MeasureError(f"{path}: {error}") from None
        table.append(row)
    check_ring_table(table)
    return table


def check_ring_table(table):
    freq = np.asarray(table, dtype=float)
    if freq.shape != (len(BANDS), len(VTUNES)):
        raise MeasureError(f"ring table of shape {freq.shape}, expected {(len(BANDS), len(VTUNES))}")
    if np.any(np.diff(freq, axis=1) <= 0):
        band = int(np.nonzero(np.any(np.diff(freq, axis=1) <= 0, axis=1))[0][0])
        raise MeasureError(f"band {band} does not rise with vtune")
    if np.any(np.diff(freq, axis=0) <= 0):
        band = int(np.nonzero(np.any(np.diff(freq, axis=0) <= 0, axis=1))[0][0])
        raise MeasureError(f"band {band + 1} is not above band {band} at every vtune")


def nearest_band(table, target, vtune=DELAY_VTUNE):
    column = VTUNES.index(vtune)
    return min(BANDS, key=lambda band: abs(table[band][column] - target))


def last_before(edges, moment):
    earlier = edges[edges < moment]
    if earlier.size == 0:
        raise MeasureError(f"no edge before {moment * 1e9:.4f} ns")
    return float(earlier[-1])


def all_crossings(t, v, level=0.0):
    return np.sort(np.concatenate([crossings(t, v, level, "rise"),
                                   crossings(t, v, level, "fall")]))


def spacing(edges):
    """Median spacing of a stage's edges."""
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} crossings")
    return float(np.median(np.diff(edges)))


def divider_delays(t, ring, first, second, clock, stage, fb, vhalf, after=DELAY_SETTLE):
    """Delay from the ring crossing to each rising feedback edge after `after`, traced back through
    the edge that made it at each stage: the last rising edge of kq_tspc_div's first flip-flop
    (stage), then of the converter output (clock), as both flip-flop stages clock on rising edges,
    then the last crossing of kq_div2's output, of I and of the ring, since the CML stages switch
    on either crossing and are far faster than half their input period. A cause further back than
    its input's period means a dropped edge or a stage too slow to trace."""
    stages = []
    for name, wave, level, both in (("ring", ring, 0.0, True), ("I", first, 0.0, True),
                                    ("kq_div2", second, 0.0, True), ("kq_cml2cmos", clock, vhalf, False),
                                    ("kq_tspc_div first stage", stage, vhalf, False)):
        edges = all_crossings(t, wave, level) if both else crossings(t, wave, level, "rise")
        stages.append((name, edges, spacing(edges) * (2 if both else 1)))
    fb_edges = crossings(t, fb, vhalf, "rise")
    fb_edges = fb_edges[fb_edges > after]
    if fb_edges.size == 0:
        raise MeasureError(f"no rising feedback edge after {after * 1e9:.2f} ns")
    delays = []
    for edge in fb_edges:
        moment = edge
        for name, edges, period in reversed(stages):
            cause = last_before(edges, moment)
            if moment - cause >= period:
                raise MeasureError(f"no {name} edge within a period before {moment * 1e9:.4f} ns")
            moment = cause
        delays.append(edge - moment)
    return np.array(delays)


def delay_file(path, vhalf):
    t, (ckp, ckn, ip, in_, d2p, d2n, fbclk, stage, fb) = read_columns(path, 9)
    return divider_delays(t, ckp - ckn, ip - in_, d2p - d2n, fbclk, stage, fb, vhalf)


# Pump

def pump_currents(folder):
    """up[code][vtune] and dn[code][vtune] in A, both positive."""
    up, dn = [], []
    for code in PUMP_CODES:
        (sourced,) = read_sweep(folder / f"pump_c{code}_up.txt", 1, PUMP_VTUNES)
        (sunk,) = read_sweep(folder / f"pump_c{code}_dn.txt", 1, PUMP_VTUNES)
        up.append(sourced.tolist())
        dn.append((-sunk).tolist())
    check_pump(up, dn)
    return up, dn


def check_pump(up, dn):
    for name, table in (("UP", up), ("DN", dn)):
        values = np.asarray(table, dtype=float)
        if np.any(values <= 0):
            raise MeasureError(f"{name} current is not positive everywhere: {values.min():.4g} A")
        if np.any(np.diff(values[:, values.shape[1] // 2]) <= 0):
            raise MeasureError(f"{name} current does not rise with code at mid vtune")


# Charge chain

def charge_cycles(t, current, ref, fb, up, dn, vhalf, first=CHARGE_FIRST, period=CHARGE_PERIOD,
                  cycles=CHARGE_CYCLES):
    """For each reference cycle: detector input offset (fb - ref, positive when fb lags), net
    charge into vtune from 1 ns before the reference edge to 5 ns after, and the time both
    detector outputs are high."""
    rows = []
    for cycle in range(cycles):
        edge = first + cycle * period
        start, stop = edge - CHARGE_BEFORE, edge + CHARGE_AFTER
        if t[0] > start or t[-1] < stop:
            raise MeasureError(f"the record does not cover cycle {cycle} ({start * 1e9:.2f} to {stop * 1e9:.2f} ns)")

        def first_after(wave, edge_kind):
            found = crossings(t, wave, vhalf, edge_kind)
            found = found[(found > start) & (found < stop)]
            if found.size == 0:
                raise MeasureError(f"cycle {cycle}: no {edge_kind} edge between {start * 1e9:.2f} and "
                                   f"{stop * 1e9:.2f} ns")
            return float(found[0])

        offset = first_after(fb, "rise") - first_after(ref, "rise")
        up_rise, dn_rise = first_after(up, "rise"), first_after(dn, "rise")
        up_fall, dn_fall = first_after(up, "fall"), first_after(dn, "fall")
        if up_fall < up_rise or dn_fall < dn_rise:
            raise MeasureError(f"cycle {cycle}: a detector output falls before it rises")
        both = min(up_fall, dn_fall) - max(up_rise, dn_rise)
        if both <= 0:
            raise MeasureError(f"cycle {cycle}: the detector outputs are never high together")
        rows.append((offset, integral(t, current, start, stop), both))
    return rows


def integral(t, v, start, stop):
    """Trapezoidal integral of v from start to stop, with the ends interpolated."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"{start:.4g} to {stop:.4g} s lies outside the record")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)))


def at_zero_offset(offsets, values):
    """Value at zero offset, interpolated between the two offsets that bracket zero, or extended
    from the two nearest zero when none do."""
    offsets = np.asarray(offsets, dtype=float)
    values = np.asarray(values, dtype=float)
    if offsets.size < 2 or offsets.size != values.size:
        raise MeasureError(f"{offsets.size} offsets against {values.size} values")
    order = np.argsort(offsets)
    offsets, values = offsets[order], values[order]
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("two cycles at the same offset")
    for k in range(offsets.size - 1):
        if offsets[k] <= 0 <= offsets[k + 1]:
            break
    else:
        k = 0 if offsets[0] > 0 else offsets.size - 2
    x0, x1, y0, y1 = offsets[k], offsets[k + 1], values[k], values[k + 1]
    return float(y0 + (0 - x0) * (y1 - y0) / (x1 - x0))


# Filter

def filter_values(frequencies, vtune_admittance, vc1_admittance, spread=FILTER_SPREAD):
    """R1, C1 and C2 from the admittance at vtune with vc1 held (1/R1 + jwC2) and at vc1 with vtune
    held (1/R1 + jwC1), one value for each frequency. Every value must agree across frequencies
    and R1 between the two within `spread`."""
    omega = 2 * math.pi * np.asarray(frequencies, dtype=float)
    y11 = np.asarray(vtune_admittance, dtype=complex)
    y22 = np.asarray(vc1_admittance, dtype=complex)
    if omega.size < 1 or y11.shape != omega.shape or y22.shape != omega.shape:
        raise MeasureError("admittances and frequencies differ in length")
    conductance = np.concatenate([y11.real, y22.real])
    if np.any(conductance <= 0) or np.any(y11.imag <= 0) or np.any(y22.imag <= 0):
        raise MeasureError("a filter admittance is not a positive conductance and capacitance")
    r1 = 1 / conductance
    c1 = y22.imag / omega
    c2 = y11.imag / omega
    if np.mean(c2) >= np.mean(c1):
        raise MeasureError(f"C2 ({np.mean(c2):.4g} F) is not below C1 ({np.mean(c1):.4g} F); are the ports swapped?")
    for name, values in (("R1", r1), ("C1", c1), ("C2", c2)):
        if np.ptp(values) > spread * np.mean(values):
            raise MeasureError(f"{name} varies by {np.ptp(values) / np.mean(values) * 100:.1f} % "
                               f"over the frequencies and ports")
    return float(np.mean(r1)), float(np.mean(c1)), float(np.mean(c2))


# Preset

def tap_point(currents, volts):
    """Level at zero test current and the source resistance, from a sweep of the current."""
    currents = np.asarray(currents, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if currents.size < 2 or currents.size != volts.size or not np.any(currents == 0):
        raise MeasureError("the test current sweep must hold zero and one other point")
    level = float(volts[np.nonzero(currents == 0)[0][0]])
    slope = float(np.polyfit(currents, volts, 1)[0])
    if slope <= 0:
        raise MeasureError(f"tap resistance {slope:.4g} ohm is not positive")
    return level, slope


def preset_values(folder):
    """Levels of vtune and vc1 and the resistance each sees, by tap."""
    sweep = (-PRESET_CURRENT, 0.0, PRESET_CURRENT)
    found = {}
    for tap in PRESET_TAPS:
        vtune, _ = read_sweep(folder / f"preset_{tap}_vtune.txt", 2, sweep)
        _, vc1 = read_sweep(folder / f"preset_{tap}_vc1.txt", 2, sweep)
        found[tap] = {"vtune": tap_point(sweep, vtune), "vc1": tap_point(sweep, vc1)}
    levels = [found[tap]["vtune"][0] for tap in PRESET_TAPS]
    if not levels[0] < levels[1] < levels[2]:
        raise MeasureError(f"preset levels {levels} are not in the order lo, mid, hi")
    return found


def tap_resistance(found):
    """The model's one tap resistance: the largest that vc1, which carries C1, sees at any tap."""
    return max(found[tap]["vc1"][1] for tap in PRESET_TAPS)


# Runs

class Runner:
    """Writes each deck's parameter file into the run folder and runs the deck from benches/."""

    def __init__(self, folder):
        self.folder = folder
        self.seconds = {}
        self.notes = []
        self.option = None

    def params(self, lines, options):
        head = [f".include {env('SIGNOFF_HEADER')}",
                f".include {env('SIGNOFF_NETLIST')}",
                f".include {self.folder / 'kit_cells.spice'}"]
        if options:
            head.append(f".options {options}")
        return "\n".join(head + lines) + "\n"

    def once(self, deck, log, text):
        """One ngspice run; the log's text, and the lines that show a failure."""
        (self.folder / f"{deck}_params.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", str(BENCHES / f"{deck}.sp")], cwd=self.folder,
                              capture_output=True, text=True)
        output = done.stdout + done.stderr
        (self.folder / f"{log}.log").write_text(output)
        if done.returncode != 0:
            raise BenchError(f"{deck}: ngspice exited with {done.returncode}; see {self.folder / log}.log")
        return output, failures(output)

    def deck(self, name, source):
        """A plain deck of benches/ whose header signoff would add, given here; the log's text."""
        before = child_seconds()
        try:
            title, body = source.read_text().replace("$ROOT", str(BENCHES.parent)).split("\n", 1)
            path = self.folder / f"{name}.sp"
            path.write_text(title + "\n" + self.params([], "") + body)
            done = subprocess.run(["ngspice", "-b", str(path)], cwd=self.folder, capture_output=True, text=True)
            output = done.stdout + done.stderr
            (self.folder / f"{name}.log").write_text(output)
            bad = failures(output)
            if done.returncode != 0 or bad:
                raise BenchError(f"{name}: ngspice exited with {done.returncode} "
                                 f"({' | '.join(bad[:3])}); see {self.folder / name}.log")
            return output
        finally:
            self.seconds[name] = self.seconds.get(name, 0.0) + child_seconds() - before

    def run(self, deck, name, lines, options=OPTIONS):
        """The deck with each solver setting in turn until one runs clean; the log's text."""
        before = child_seconds()
        errors = []
        try:
            for index, option in enumerate(options):
                log = name if index == 0 else f"{name}_{index}"
                try:
                    output, bad = self.once(deck, log, self.params(lines, option))
                except BenchError as error:
                    errors.append(str(error))
                    continue
                if not bad:
                    self.option = option
                    if index:
                        self.notes.append(f"{name}: ran with options '{option}' after the earlier settings "
                                          f"failed ({name}.log)")
                    return output
                errors.append(f"{log}.log: {' | '.join(bad[:3])}")
            raise BenchError(f"{name} failed with every solver setting: " + "; ".join(errors))
        finally:
            self.seconds[name] = self.seconds.get(name, 0.0) + child_seconds() - before


def band_settle_figures(text):
    """Each band's bypass time constant (s) and the open filter's corner (Hz) from the band
    settling deck's printout."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and (words[0].startswith("bypass_tau_ns_b")
                                                   or words[0] == "open_corner_khz"):
            try:
                found[words[0]] = float(words[2])
            except ValueError:
                raise MeasureError(f"garbled band settling line: {line!r}") from None
    try:
        taus = [found[f"bypass_tau_ns_b{band}"] * 1e-9 for band in BANDS]
        corner = found["open_corner_khz"] * 1e3
    except KeyError as error:
        raise MeasureError(f"band settling printed no {error.args[0]}") from None
    if not all(0 < tau < 1e-3 for tau in taus) or not 0 < corner < 1e9:
        raise MeasureError("band settling time constants or corner out of range")
    return taus, corner


def failures(text):
    return [line.strip() for line in text.splitlines()
            if line.lower().startswith(FAILURES[:2]) or any(word in line.lower() for word in FAILURES[2:])
            or ("meas" in line.lower() and "failed" in line.lower())]


def point_sections(text):
    """{(band, point): log lines} from the echo before each ring point; the lines before the first
    point under None."""
    sections = {None: []}
    key = None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "point":
            try:
                key = (int(words[1]), int(words[2]))
            except ValueError:
                raise MeasureError(f"garbled point line: {line!r}") from None
            if key in sections:
                raise MeasureError(f"point {key} appears twice in the log")
            sections[key] = []
        else:
            sections[key].append(line)
    return sections


def failed_points(text, expected):
    """Points of the sweep whose log section shows a failure or that never ran."""
    sections = point_sections(text)
    early = failures("\n".join(sections[None]))
    if early:
        raise MeasureError("the ring sweep failed before its first point: " + " | ".join(early[:3]))
    extra = set(sections) - set(expected) - {None}
    if extra:
        raise MeasureError(f"the ring sweep ran points it should not: {sorted(extra)}")
    return [key for key in expected if key not in sections or failures("\n".join(sections[key]))]


def control(**values):
    return [".csparam " + " ".join(f"{key}={value}" for key, value in values.items())]


def measure_ring(runner, vdd):
    folder = runner.folder
    common = dict(vlogic="{vdd}", vtune_first=VTUNES[0], vtune_step=round(VTUNES[1] - VTUNES[0], 6),
                  first_point=0, last_point=len(VTUNES) - 1, first_frequency=FIRST_FREQUENCY,
                  steps=STEPS_PER_CYCLE, step_cap=STEP_CAP, delay_band=0, delay_vtune=DELAY_VTUNE,
                  delay_frequency=DELAY_TARGET, delay_stop=0)
    kick = [f".param kick={KICK:.6g}"]

    guess = dict(common, mode=0, first_band=GUESS_BAND, last_band=GUESS_BAND, vtune_first=GUESS_VTUNE)
    runner.run("model_ring", "ring_guess", kick + control(**guess), options=OPTIONS[1:2] + OPTIONS[:1] + OPTIONS[2:])
    write_nodeset(folder / "ring_guess.txt", folder / "ring_guess.inc")
    nodeset = [f".include {folder / 'ring_guess.inc'}"]

    # one sweep, then each point that failed on its own with the other solver settings
    sweep = dict(common, mode=1, first_band=BANDS[0], last_band=BANDS[-1])
    points = [(band, point) for band in BANDS for point in range(len(VTUNES))]
    before = child_seconds()
    output, _ = runner.once("model_ring", "ring_sweep", runner.params(kick + nodeset + control(**sweep), OPTIONS[0]))
    runner.seconds["ring_sweep"] = child_seconds() - before
    for band, point in failed_points(output, points):
        below = FIRST_FREQUENCY
        for neighbour in ((band, point - 1), (band - 1, point)):
            try:
                t, (outp, outn) = read_columns(folder / "ring_b{}_p{}.txt".format(*neighbour), 2)
                below = 0.97 * ring_frequency(t, outp - outn)
                break
            except MeasureError:
                continue
        single = dict(common, mode=1, first_band=band, last_band=band, first_point=point, last_point=point,
                      first_frequency=f"{below:.6e}")
        # The guess is band 7's point, and from it kq_bias's start-up device has failed every
        # solver at some far points (band 12 at 0.6 V at tt), which then converge from nothing.
        try:
            runner.run("model_ring", f"ring_b{band}_p{point}", kick + nodeset + control(**single),
                       options=OPTIONS[1:])
            guess = ""
        except BenchError:
            runner.run("model_ring", f"ring_b{band}_p{point}_bare", kick + control(**single), options=OPTIONS)
            guess = " and without the guess"
        solver = f"options '{runner.option}'" if runner.option else "the default solver"
        runner.notes.append(f"ring band {band} at {VTUNES[point]} V failed in the sweep (ring_sweep.log) and ran "
                            f"again on its own with {solver}{guess} (ring_b{band}_p{point}*.log)")
    table = ring_table(folder)

    band = nearest_band(table, DELAY_TARGET)
    frequency = table[band][VTUNES.index(DELAY_VTUNE)]
    stop = DELAY_SETTLE + 1.15 * (DELAY_RATIO + 2) / frequency
    delay = dict(common, mode=2, first_band=band, last_band=band, delay_band=band,
                 delay_frequency=f"{frequency:.6e}", delay_stop=f"{stop:.4e}", steps=DELAY_STEPS)
    runner.run("model_ring", "ring_delay", kick + nodeset + control(**delay))
    delays = delay_file(folder / "ring_delay.txt", vdd / 2)
    runner.notes.append(f"divider delay: band {band} at {DELAY_VTUNE} V ({frequency / 1e9:.3f} GHz), "
                        f"divide by 8 (N = 32), {delays.size} feedback edge(s): "
                        + ", ".join(f"{d * 1e12:.1f} ps" for d in delays))
    return table, float(np.mean(delays))


def measure_pump(runner):
    runner.run("model_pump", "pump", control(vlogic="{vdd}", vpump="{vcc}"))
    return pump_currents(runner.folder)


def charge_file(path, vhalf):
    """Cycles of the charge run, and the net charge and both-high time at zero offset."""
    t, (current, ref, fb, up, dn) = read_columns(path, 5)
    rows = charge_cycles(t, current, ref, fb, up, dn, vhalf)
    offsets = [row[0] for row in rows]
    return rows, at_zero_offset(offsets, [row[1] for row in rows]), at_zero_offset(offsets, [row[2] for row in rows])


def measure_charge(runner, vdd):
    bits = {f"b{k}": (CHARGE_CODE >> k) & 1 for k in range(6)}
    lines = [".param " + " ".join(f"{key}={value}" for key, value in bits.items())
             + f" vset={CHARGE_VTUNE} skew={CHARGE_SKEW:.4g}"]
    runner.run("model_charge", "charge", lines, options=("",) + OPTIONS[2:])
    rows, charge, reset = charge_file(runner.folder / "charge.txt", vdd / 2)
    runner.notes.append(f"charge chain: code {CHARGE_CODE}, vtune {CHARGE_VTUNE} V, cycles at "
                        + ", ".join(f"{o * 1e12:+.1f} ps ({q * 1e15:+.3f} fC, both high {w * 1e12:.1f} ps)"
                                    for o, q, w in rows))
    return charge, reset


def filter_file(path):
    frequency, (g11, b11, g22, b22) = read_columns(path, 4)
    expected = np.asarray(FILTER_FREQUENCIES)
    if frequency.size != expected.size or np.max(np.abs(frequency / expected - 1)) > 1e-6:
        raise MeasureError(f"{path}: frequencies {frequency.tolist()}, expected {expected.tolist()}")
    return filter_values(frequency, g11 + 1j * b11, g22 + 1j * b22)


def measure_filter(runner):
    runner.run("model_filter", "filter", [], options=("",))
    return filter_file(runner.folder / "filter_ac.txt")


def measure_preset(runner):
    runner.run("model_preset", "preset", control(vlogic="{vdd}"))
    found = preset_values(runner.folder)
    for tap in PRESET_TAPS:
        (vt_level, vt_ohm), (c1_level, c1_ohm) = found[tap]["vtune"], found[tap]["vc1"]
        runner.notes.append(f"preset {tap}: vtune {vt_level:.4f} V through {vt_ohm:.0f} ohm, "
                            f"vc1 {c1_level:.4f} V through {c1_ohm:.0f} ohm")
    return [found[tap]["vtune"][0] for tap in PRESET_TAPS], tap_resistance(found)


def measure_tail(runner):
    """The tail filter's time constants, from the band_settle bench's own deck at this corner."""
    output = runner.deck("band_settle", BENCHES / "band_settle.sp")
    taus, corner = band_settle_figures(output)
    runner.notes.append(f"tail filter: bypass time constant {min(taus) * 1e9:.1f} to {max(taus) * 1e9:.1f} ns "
                        f"over the bands, open corner {corner / 1e3:.2f} kHz")
    return taus, corner


def measure(folder):
    """The model's parameter set at the corner, measured in folder."""
    folder = Path(folder)
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    write_spiceinit(folder)
    write_kit_cells(folder)
    runner = Runner(folder)

    table, delay = measure_ring(runner, vdd)
    up, dn = measure_pump(runner)
    offset, reset = measure_charge(runner, vdd)
    r1, c1, c2 = measure_filter(runner)
    levels, tap_ohm = measure_preset(runner)
    taus, corner = measure_tail(runner)

    runner.notes += [
        "ring: kq_ring in kq_clock with kq_qdiv, both kq_outbuf, kq_div2, kq_div2_load, kq_cml2cmos "
        "and kq_tspc_div, fed by kq_bias; resistors stand in for the pump and preset bias loads, "
        "vtune is held through 1 kohm, and each point runs from its own operating point",
        "pump: kq_cp from kq_bias into kq_filter and kq_vpreset (off); sources stand in for both "
        "kq_lshift at static levels",
        "charge and reset pulse: kq_pfd, both kq_lshift, kq_cp, kq_filter, kq_vpreset and kq_bias, "
        "reference and feedback through kit buffers, as the charge bench; values at zero offset "
        "interpolated over its three cycles",
        "preset: kq_vpreset from kq_bias with kq_cp (off) on vtune and kq_filter left out; levels "
        "are vtune's, tap_ohm the largest vc1 resistance of the three taps",
        "bias loads of the blocks not in a deck: diode-connected npn13G2 with rppd degeneration",
        "tail filter: the band_settle deck, kq_bias with kq_clock and its loads as the ring runs, the "
        "ring's en low; time constants from the DAC's current to the filter node",
    ]
    for name, seconds in runner.seconds.items():
        runner.notes.append(f"cpu {name}: {seconds / 60:.2f} min")
    return {
        "source": f"corner {corner}, model bench block runs in {folder}",
        "fref_hz": FREF,
        "ring": {"vtune_v": list(VTUNES), "freq_hz": table},
        "divider": {"delay_s": delay},
        "pfd": {"reset_s": reset},
        "pump": {"codes": list(PUMP_CODES), "vtune_v": list(PUMP_VTUNES), "up_a": up, "dn_a": dn,
                 "offset_c": offset},
        "filter": {"r1_ohm": r1, "c1_f": c1, "c2_f": c2},
        "preset": {"lo_v": levels[0], "mid_v": levels[1], "hi_v": levels[2], "tap_ohm": tap_ohm},
        "tail": {"bypass_tau_s": taus, "corner_hz": corner},
        "notes": runner.notes,
    }


def main():
    folder = Path(env("SIGNOFF_DIR"))
    params = measure(folder)
    target = folder / "model_params.json"
    target.write_text(json.dumps(params, indent=1) + "\n")
    print(f"# parameters in {target}")
    for note in params["notes"]:
        print(f"# {note}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError, ValueError, KeyError) as error:
        sys.exit(f"model blocks: {error}")
