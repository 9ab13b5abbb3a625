#!/usr/bin/env python3
"""Ring bench: every band at five control voltages here, the bands the search can pick at the
other temperature and supply end, and band 0 and band 15 at every end of those ranges.

Each point needs its own operating point, because the fine V-to-I and the band DAC ring for
more than 10 ns after a step. Gmin stepping costs 1000 to 2000 iterations a point, so a first
run saves the operating point of a middle band and the sweep loads it as .nodeset, which can
bring a point down to a few dozen iterations. Where direct Newton still fails from the nodeset
(at 125 C, and with some sizings of kq_ring's npn13G2V devices at every temperature), ngspice
falls back to gmin stepping by itself, so the guess costs one operating point and nothing else.
At 125 C direct Newton failed even from the point's own converged operating point, so every
point there pays for a whole gmin stepping.
"""
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ring_post  # noqa: E402
from loop import BenchError, child_seconds, cpu_minutes, env, run_deck, write_kit_cells, write_spiceinit  # noqa: E402
from measure import MeasureError, crossings, read_wrdata  # noqa: E402

ROOT = Path.cwd()
CIRCUIT = ROOT / "benches/ring.sp"

# the other end's 1.2 V supply, 5 % off like vcc
OTHER_VDD = {ring_post.COLD_END[0]: 1.26, ring_post.HOT_END[0]: 1.14}

GUESS_BAND = 7
GUESS_VTUNE = 1.2

# The bench's own source and band bit nodes are left out of the guess, so that no nodeset holds
# against a source. So are the self-heating and excess-phase nodes inside the kit's HBT and
# resistor cells: with a nodeset on them, direct Newton fails on kq_ring's npn13G2V devices.
DRIVEN = {"vdd", "vcc", "vdd_drive", "vcc_sampler", "force", "temp_probe",
          "a0", "a1", "a2", "a3", "b0", "b1", "b2", "b3"}
DEVICE_NODES = {"t", "s1", "dt"}

SAVED = "v(xclock.ckp) v(xclock.ckn) v(vcc) v(temp_probe)"
STEPS_PER_CYCLE = 50
STEP_CAP = 5e-12
DRIFT_STEP_CAP = 4e-12
FIRST_GUESS = 1.5e9             # below band 0 at every corner, so the first window is long enough
MARGIN_CYCLES = 0.2
RUN_CYCLES = ring_post.START_CYCLES + ring_post.WINDOW_CYCLES + 1 + MARGIN_CYCLES


def circuit_lines(nodeset=None, temp=None):
    lines = CIRCUIT.read_text().replace("$ROOT", str(ROOT)).splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    head = [f".include {env('SIGNOFF_HEADER')}",
            f".include {env('SIGNOFF_NETLIST')}",
            f".include {env('SIGNOFF_DIR')}/kit_cells.spice"]
    if nodeset:
        head.append(f".include {nodeset}")
    # The other end's temperature is set in the deck, after the corner's. Given as an option in
    # the control section, without a reset, it reaches temper but not the device models.
    if temp is not None:
        head.append(f".temp {temp}")
    return head + body


def deck(title, control, nodeset=None, temp=None):
    lines = [f"* Kilquad ring bench: {title}"] + circuit_lines(nodeset, temp)
    return "\n".join(lines + [".control", "set num_threads=1"] + control + [".endc", ".end", ""])


def band_levels(band, vdd):
    return [f"alter vb{k} dc = {vdd if (band >> k) & 1 else 0}" for k in range(4)]


def supplies(vdd, vcc):
    return [f"alter vvdd dc = {vdd}", f"alter vdrive dc = {vdd}",
            f"alter vvcc dc = {vcc}", f"alter vsampler dc = {vcc}"]


def other_end_options(temp):
    # At ff and 125 C the trap integrator loses kq_bias's start-up device even at 5 ps, so the
    # hot end takes tighter tolerances. They must stay off the cold end, whose operating point
    # at ss and -40 C then never converges.
    return ["option reltol = 1e-4", "option trtol = 1"] if temp > 75 else []


def guess_control(vdd):
    """Operating point of the guess band, every node printed."""
    control = band_levels(GUESS_BAND, vdd) + [f"alter vforce dc = {GUESS_VTUNE}"]
    return control + ["op", "print all > guess.txt"]


def write_nodeset(source, target):
    """Turn the node voltages that print wrote into .nodeset lines, less branch currents and the
    bench's own source nodes."""
    pattern = re.compile(r"^(?:v\()?([^()\s=#]+)\)?\s*=\s*(\S+)\s*$", re.IGNORECASE)
    lines = []
    for line in source.read_text().splitlines():
        match = pattern.match(line.strip())
        name = match[1].lower() if match else ""
        if match and name not in DRIVEN and name.rsplit(".", 1)[-1] not in DEVICE_NODES:
            float(match[2])
            lines.append(f".nodeset v({match[1]}) = {match[2]}")
    if len(lines) < 100:
        raise BenchError(f"{source}: only {len(lines)} node voltages")
    target.write_text("\n".join(lines) + "\n")


def window(estimate):
    """Start and stop of a point's run from its frequency estimate, as the deck works them out."""
    start = ring_post.START + ring_post.START_CYCLES / estimate
    return start, start + round(RUN_CYCLES - ring_post.START_CYCLES, 2) / estimate


def point(name, vtune, estimate, cap):
    """One run from its own operating point. `estimate` is a frequency at or below the ring's,
    held in const.flast by the previous run when None; the window then holds the start-up
    allowance and at least one cycle more than ring_post.py reads."""
    lines = [f"alter vforce dc = {vtune}"]
    if estimate is not None:
        lines.append(f"let flast = {estimate:.6e}")
    lines += [f"let tstart = {ring_post.START:.4e} + {ring_post.START_CYCLES}/flast",
              f"let tstop = tstart + {RUN_CYCLES - ring_post.START_CYCLES:.2f}/flast",
              # 10 % over the estimate, since the next point runs faster
              f"let tmax = 1/({STEPS_PER_CYCLE * 1.1:.1f}*flast)",
              f"if tmax > {cap:.1e}", f"  let tmax = {cap:.1e}", "end",
              'set tstartv = "$&tstart"', 'set tstopv = "$&tstop"', 'set tmaxv = "$&tmax"',
              "tran 1p $tstopv 0 $tmaxv",
              f"wrdata {name} {SAVED}",
              "let vd = v(xclock.ckp) - v(xclock.ckn)",
              "meas tran tfirst when vd=0 rise=1 td=$tstartv",
              "meas tran tlast when vd=0 rise=3 td=$tstartv",
              "let const.flast = 2/(tlast - tfirst)",
              "setplot const", "destroy all"]
    return lines


def sweep_points():
    return [(band, vt) for band in ring_post.BANDS for vt in ring_post.VTUNES]


def sweep_name(band, vt):
    return f"ring_b{band}_v{vt:.1f}.txt"


def sweep_control(vdd, points=None, estimate=FIRST_GUESS, band_estimate=FIRST_GUESS):
    """The sweep's points in order, or a part of them that picks up the chain of estimates. A
    point's estimate is the frequency of the point before it in its band, and a band's first
    point takes the frequency of the band below at 0.6 V (`band_estimate`)."""
    points = sweep_points() if points is None else points
    control = [f"save {SAVED}", "setplot const",
               f"let flast = {estimate:.9e}", f"let fband = {band_estimate:.9e}"]
    band_set = None
    for band, vt in points:
        if band != band_set:
            control += band_levels(band, vdd)
            band_set = band
        control.append(f"echo point {band} {vt:.1f}")
        if vt == ring_post.VTUNES[0]:
            control.append("let flast = fband")
        control += point(sweep_name(band, vt), vt, None, STEP_CAP)
        if vt == ring_post.VTUNES[0]:
            control.append("let fband = flast")
    return control


def handed_on(path, estimate):
    """The frequency that a point's own measures hand on to the next point: two cycles from the
    first rising crossing after the start that `estimate` sets. The run must reach its stop."""
    t, (outp, outn, *_) = read_wrdata(path, ring_post.COLUMNS)
    start, stop = window(estimate)
    if t[-1] < stop * (1 - 1e-4):
        raise MeasureError(f"{path}: ends at {t[-1] * 1e9:.4f} ns, before {stop * 1e9:.4f} ns")
    # As in ngspice's meas with td, a crossing counts only from the first sample at or after td.
    after = t >= start
    rises = crossings(t[after], (outp - outn)[after], 0.0, "rise")
    if rises.size < 3:
        raise MeasureError(f"{path}: {rises.size} rising crossings after {start * 1e9:.4f} ns")
    return float(2 / (rises[2] - rises[0]))


def chain_state(folder, points):
    """(estimate, band estimate) that the sweep deck carries past `points`, from their files."""
    estimate = band_estimate = FIRST_GUESS
    for band, vt in points:
        if vt == ring_post.VTUNES[0]:
            estimate = band_estimate
        estimate = handed_on(folder / sweep_name(band, vt), estimate)
        if vt == ring_post.VTUNES[0]:
            band_estimate = estimate
    return estimate, band_estimate


def end_point_control(name, band, vt, estimate, end_vdd, end_vcc, end_temp):
    """One point of a band at an end of the temperature and supply ranges, from its own operating
    point, written to `name`."""
    control = [f"save {SAVED}", "setplot const", "let flast = 0"]
    control += other_end_options(end_temp) + supplies(end_vdd, end_vcc) + band_levels(band, end_vdd)
    return control + point(name, vt, estimate, DRIFT_STEP_CAP)


def drift_control(band, vt, estimate, other_vdd, other_vcc, other_temp):
    """One end of the fine range of a band at the other end. `estimate` is the band's frequency at
    0.6 V here, less a fifth, which the other end can take off; the window of the 1.8 V point is
    then longer than it needs."""
    return end_point_control(f"drift_b{band}_v{vt:.1f}.txt", band, vt, estimate, other_vdd, other_vcc, other_temp)


def end_control(band, vt, estimate, end_vdd, end_vcc, end_temp):
    """Band 0 or band 15 at an end of the ranges. `estimate` is the point's frequency here less a
    quarter."""
    return end_point_control(ring_post.end_name(end_temp, end_vcc, band, vt), band, vt, estimate,
                             end_vdd, end_vcc, end_temp)


def point_guess_control(band, vt, end_vdd, end_vcc, end_temp, target):
    """Operating point of a band at an end of the ranges, every node printed."""
    control = other_end_options(end_temp) + supplies(end_vdd, end_vcc) + band_levels(band, end_vdd)
    return control + [f"alter vforce dc = {vt}", "op", f"print all > {target}"]


def failure(line):
    low = line.lower()
    return ("aborted" in low or "solution failed" in low or ("meas" in low and "failed" in low)
            or low.startswith(("error", "fatal")))


def run_once(folder, name, text):
    """run_deck, which also refuses a run whose transient stopped or whose measure failed, since
    ngspice goes on with the next point after either."""
    run_deck(folder, name, text)
    for line in (folder / f"{name}.log").read_text().splitlines():
        if failure(line):
            raise BenchError(f"{name}: {line.strip()}; see {folder / name}.log")


def with_options(text, options):
    """The deck with `options` set just ahead of its control section."""
    if "\n.control\n" not in text:
        raise BenchError("the deck has no control section")
    if not options:
        return text
    return text.replace("\n.control\n", f"\n.options {options}\n.control\n", 1)


# Solver settings, each tried in turn on what the one before lost. At ss and -40 C the operating
# point of kq_bias's start-up device fails every stepping method at some points with the default
# solver and converges with KLU or tighter tolerances, while the loop bench saw KLU fail where the
# default solver passed.
SOLVERS = ("", "klu", "reltol=1e-4 trtol=1")

# At 125 C every operating point goes through gmin stepping, which KLU does in half the time, so
# runs there start with KLU. Elsewhere it saved only 14 to 24 % of the sweep, and at ff_cold it
# moved sweep points by up to 5e-6, enough to change overlap_ratio in its fourth decimal.
HOT_SOLVERS = ("klu", "", "reltol=1e-4 trtol=1")


def solvers(temp):
    return HOT_SOLVERS if temp > 75 else SOLVERS


def run(folder, name, text, settings=SOLVERS):
    """A one-point deck with each solver setting in turn until it runs clean."""
    for index, options in enumerate(settings):
        attempt = name if index == 0 else f"{name}_{index}"
        if index:
            print(f"# {name}: lost its point, so it runs again with '{options or 'the default solver'}' "
                  f"({attempt}.log)")
        try:
            run_once(folder, attempt, with_options(text, options))
            return
        except BenchError as error:
            last = error
    raise last


def run_point(folder, name, title, control, end, settings):
    """A one-point deck at an end of the ranges, end being (band, vtune, vdd, vcc, temperature). Where
    every setting fails, the point runs through them once more from the operating point of its band
    at the other end of the fine range, there."""
    band, vt, end_vdd, end_vcc, end_temp = end
    try:
        run(folder, name, deck(title, control, temp=end_temp), settings)
        return
    except BenchError:
        pass
    low, high = ring_post.VTUNE_RANGE
    other = high if vt == low else low
    print(f"# {name}: lost its point with every setting, so it runs again from band {band}'s "
          f"operating point at {other} V there ({name}_guess.log)")
    found = folder / f"{name}_guess.txt"
    guess = point_guess_control(band, other, end_vdd, end_vcc, end_temp, found.name)
    run(folder, f"{name}_guess", deck(f"band {band} at {other} V, operating point", guess, temp=end_temp), settings)
    nodeset = folder / f"{name}_guess.inc"
    write_nodeset(found, nodeset)
    run(folder, f"{name}_from_guess", deck(title, control, nodeset, temp=end_temp), settings)


def sections(text):
    """Lines of the deck's standard output after each `point` echo, by (band, vtune)."""
    found, key = {}, None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "point":
            key = (int(words[1]), float(words[2]))
            if key in found:
                raise BenchError(f"point {key} appears twice in one log")
            found[key] = []
        elif key is not None:
            found[key].append(line)
    return found


def passed(folder, points, output, estimate, band_estimate):
    """How many of `points`, from the first, ran clean. ngspice writes its transient errors to
    standard error, apart from the point they belong to, so a point is judged by its own
    measures in standard output and by its file, which must reach the point's stop."""
    found = sections(output)
    count = 0
    for band, vt in points:
        lines = found.get((band, vt))
        if lines is None or any(failure(line) for line in lines):
            break
        if vt == ring_post.VTUNES[0]:
            estimate = band_estimate
        try:
            estimate = handed_on(folder / sweep_name(band, vt), estimate)
        except MeasureError:
            break
        if vt == ring_post.VTUNES[0]:
            band_estimate = estimate
        count += 1
    return count


def run_sweep(folder, vdd, nodeset, settings=SOLVERS):
    """The sweep in one deck with the first solver setting. A point that fails runs again on its
    own with the next settings in turn, and the sweep goes on from the point after it, so that
    every point keeps the estimate the unbroken chain gives it. A point that fails with every
    setting from the guess goes through them once more without it."""
    points = sweep_points()
    done, tries, decks = 0, 0, 0
    bare = False
    while done < len(points):
        chunk = points[done:done + 1] if tries else points[done:]
        estimate, band_estimate = chain_state(folder, points[:done])
        name = "ring_sweep" if decks == 0 else f"ring_sweep_{decks}"
        decks += 1
        if tries:
            band, vt = chunk[0]
            print(f"# band {band} at {vt} V lost its point, so it runs again on its own with "
                  f"'{settings[tries] or 'the default solver'}'{' and without the guess' if bare else ''} "
                  f"({name}.log)")
        for band, vt in chunk:
            (folder / sweep_name(band, vt)).unlink(missing_ok=True)
        text = deck("every band here", sweep_control(vdd, chunk, estimate, band_estimate),
                    None if bare else nodeset)
        (folder / f"{name}.sp").write_text(with_options(text, settings[tries]))
        done_run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
        (folder / f"{name}.log").write_text(done_run.stdout + done_run.stderr)
        count = passed(folder, chunk, done_run.stdout, estimate, band_estimate)
        if count == len(chunk) and done_run.returncode != 0:
            raise BenchError(f"{name}: ngspice exited with {done_run.returncode} after every point "
                             f"ran; see {folder / name}.log")
        done += count
        if count == len(chunk):
            tries, bare = 0, False
        elif count:
            tries, bare = 1, False
        else:
            tries += 1
            if tries == len(settings) and nodeset and not bare:
                tries, bare = 1, True
            elif tries == len(settings):
                band, vt = chunk[0]
                raise BenchError(f"band {band} at {vt} V failed with every solver setting; "
                                 f"see {folder / name}.log")


def main():
    folder = Path(env("SIGNOFF_DIR"))
    temp, vdd, vcc = (float(env(name)) for name in ("SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VCC"))
    other_temp, other_vcc = ring_post.other_end(temp)
    other_vdd = OTHER_VDD[other_temp]
    write_spiceinit(folder)
    write_kit_cells(folder)
    seconds = {}

    start = child_seconds()
    run(folder, "ring_guess", deck("operating point guess", guess_control(vdd)))
    write_nodeset(folder / "guess.txt", folder / "guess.inc")
    seconds["guess"] = child_seconds() - start

    start = child_seconds()
    run_sweep(folder, vdd, folder / "guess.inc", solvers(temp))
    seconds["sweep"] = child_seconds() - start

    runs = ring_post.sweep(folder, temp, vcc)
    mid = [runs[band, 1.2]["f"] for band in ring_post.BANDS]
    bands = ring_post.drift_bands(mid)
    lowest = {band: runs[band, 0.6]["f"] for band in bands}
    # one deck a point, since a point's operating point can fail after another point's run
    start = child_seconds()
    for band in bands:
        for vt in ring_post.VTUNES_DRIFT:
            control = drift_control(band, vt, 0.8 * lowest[band], other_vdd, other_vcc, other_temp)
            run_point(folder, f"ring_drift_b{band}_v{vt:.1f}", f"band {band} at {vt} V at the other end", control,
                      (band, vt, other_vdd, other_vcc, other_temp), solvers(other_temp))
    seconds["drift"] = child_seconds() - start

    start = child_seconds()
    for end_temp, end_vdd, end_vcc in ring_post.range_ends(temp, vcc):
        for band, vt in ring_post.RANGE_POINTS:
            control = end_control(band, vt, 0.75 * runs[band, vt]["f"], end_vdd, end_vcc, end_temp)
            run_point(folder, f"ring_end_t{end_temp:.0f}_vcc{end_vcc:.3f}_b{band}",
                      f"band {band} at {vt} V at {end_temp:.0f} C and vcc {end_vcc} V", control,
                      (band, vt, end_vdd, end_vcc, end_temp), solvers(end_temp))
    seconds["ends"] = child_seconds() - start

    ring_post.report(folder, temp, vcc, runs)
    for name, value in seconds.items():
        print(f"# {name}: {value / 60:.2f} CPU minutes")
    print(f"run_minutes = {sum(seconds.values()) / 60:.2f}")
    print(f"cpu_min = {cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError, ValueError, KeyError) as error:
        sys.exit(f"ring bench: {error}")
