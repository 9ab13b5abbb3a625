#!/usr/bin/env python3
"""Build and run the closed loop of the real-number models around kq_ctrl."""

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
RTL = ROOT / "rtl"
TOP = "kq_pll_model"
MODEL_FILES = ["kq_model_pkg.sv", "kq_ring_model.sv", "kq_pump_model.sv", "kq_filter_model.sv",
               "kq_vpreset_model.sv", "kq_divider_model.sv", "kq_pfd_model.sv", "kq_pll_model.sv"]
RATIOS = {24: 0, 28: 1, 32: 2}

# internal step of the filter and ring phase while vtune moves
DEFAULT_STEP_S = 80e-12


class ModelError(RuntimeError):
    pass


@dataclass
class Build:
    simulator: str
    folder: Path
    command: list


@dataclass
class Trace:
    header: dict = field(default_factory=dict)
    ref_ns: list = field(default_factory=list)
    ref_vtune: list = field(default_factory=list)
    fb_ns: list = field(default_factory=list)
    status: list = field(default_factory=list)
    start_ns: float = math.nan
    phase_step: tuple = None
    kick: tuple = None
    jump: tuple = None
    asserts: list = field(default_factory=list)
    end_ns: float = math.nan
    failures: int = -1

    def lock_ns(self):
        """Time of the first lock, or None."""
        for entry in self.status:
            if entry["lock"]:
                return entry["t_ns"]
        return None

    def final(self):
        return self.status[-1]


# parameter set

def check_params(params):
    """Raise ModelError unless params is a complete parameter set."""
    try:
        ring = params["ring"]
        points = [float(v) for v in ring["vtune_v"]]
        rows = ring["freq_hz"]
        if len(points) < 7:
            raise ModelError(f"ring: {len(points)} vtune points, at least 7 needed")
        if any(b <= a for a, b in zip(points, points[1:])):
            raise ModelError("ring: vtune points must rise")
        if len(rows) != 16 or any(len(row) != len(points) for row in rows):
            raise ModelError("ring: freq_hz must be 16 rows as long as vtune_v")
        if any(not float(f) > 0 for row in rows for f in row):
            raise ModelError("ring: every frequency must be positive")
        pump = params["pump"]
        codes = [float(c) for c in pump["codes"]]
        pump_points = [float(v) for v in pump["vtune_v"]]
        if len(codes) < 2 or any(b <= a for a, b in zip(codes, codes[1:])):
            raise ModelError("pump: at least two rising codes needed")
        if len(pump_points) < 2 or any(b <= a for a, b in zip(pump_points, pump_points[1:])):
            raise ModelError("pump: at least two rising vtune points needed")
        for name in ("up_a", "dn_a"):
            table = pump[name]
            if len(table) != len(codes) or any(len(row) != len(pump_points) for row in table):
                raise ModelError(f"pump: {name} must be one row a code, one value a vtune point")
            if any(not float(i) >= 0 for row in table for i in row):
                raise ModelError(f"pump: {name} must not be negative")
        if len(codes) > 8 or len(pump_points) > 8 or len(points) > 32:
            raise ModelError("table larger than the models take")
        float(pump["offset_c"])
        scalars = [params["fref_hz"], params["divider"]["delay_s"], params["pfd"]["reset_s"],
                   params["filter"]["r1_ohm"], params["filter"]["c1_f"], params["filter"]["c2_f"],
                   params["preset"]["lo_v"], params["preset"]["mid_v"], params["preset"]["hi_v"],
                   params["preset"]["tap_ohm"]]
        if any(not math.isfinite(float(x)) for x in scalars):
            raise ModelError("a scalar parameter is not finite")
        tail = params["tail"]
        taus = [float(t) for t in tail["bypass_tau_s"]]
        if len(taus) != 16 or any(not (0 < t < 1e-3) for t in taus):
            raise ModelError("tail: bypass_tau_s must be 16 positive time constants, one a band")
        if not 0 < float(tail["corner_hz"]) < 1e9:
            raise ModelError("tail: corner_hz must be a positive frequency")
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"parameter set incomplete or garbled: {error!r}") from error


def load_params(path):
    with open(path) as handle:
        params = json.load(handle)
    check_params(params)
    return params


def write_run_file(path, params, settings):
    """The run file the models read: one 'key row column value' line each."""
    lines = []

    def put(key, value, row=0, column=0):
        lines.append(f"{key} {row} {column} {float(value):.12e}")

    ring = params["ring"]
    put("ring_points", len(ring["vtune_v"]))
    for k, v in enumerate(ring["vtune_v"]):
        put("ring_vtune", v, k)
    for b, row in enumerate(ring["freq_hz"]):
        for k, f in enumerate(row):
            put("ring_freq", f, b, k)
    pump = params["pump"]
    put("pump_codes", len(pump["codes"]))
    put("pump_points", len(pump["vtune_v"]))
    for c, code in enumerate(pump["codes"]):
        put("pump_code", code, c)
    for k, v in enumerate(pump["vtune_v"]):
        put("pump_vtune", v, k)
    for c in range(len(pump["codes"])):
        for k in range(len(pump["vtune_v"])):
            put("pump_up", pump["up_a"][c][k], c, k)
            put("pump_dn", pump["dn_a"][c][k], c, k)
    put("pump_offset", pump["offset_c"])
    put("pfd_reset", params["pfd"]["reset_s"])
    put("divider_delay", params["divider"]["delay_s"])
    put("filter_r1", params["filter"]["r1_ohm"])
    put("filter_c1", params["filter"]["c1_f"])
    put("filter_c2", params["filter"]["c2_f"])
    for name in ("lo", "mid", "hi"):
        put(f"preset_{name}", params["preset"][f"{name}_v"])
    put("preset_tap", params["preset"]["tap_ohm"])
    put("tail_corner", params["tail"]["corner_hz"])
    for b, tau in enumerate(params["tail"]["bypass_tau_s"]):
        put("tail_bypass_tau", tau, b)
    for key, value in settings.items():
        put(key, value)
    Path(path).write_text("\n".join(lines) + "\n")


def settings_for(params, ratio, fref_hz=None, phase_step_s=0.0, phase_step_after_lock_s=3e-6,
                 phase_step_at_s=-1.0, kvco_override=None, manual=None, window=None,
                 jump_fref_hz=0.0, jump_after_lock_s=0.0, restart_ratio=None, restart_after_lock_s=0.0,
                 stop_s=60e-6, hold_s=2e-6,
                 stop_locks=1, step_s=DEFAULT_STEP_S, vtune_init=None, kick_v=0.0):
    """Run settings; manual is (band, code) or None, window the WINDOW register or None, and
    restart_ratio a ratio that CTRL restarts at after the first lock, or None."""
    for value in (ratio, restart_ratio):
        if value is not None and value not in RATIOS:
            raise ModelError(f"ratio {value} is not 24, 28 or 32")
    fref = params["fref_hz"] if fref_hz is None else fref_hz
    if not fref > 0 or not step_s > 0:
        raise ModelError("reference frequency and step must be positive")
    band, code = manual if manual is not None else (0, 0)
    return {
        "run_fref": fref,
        "run_ratio": RATIOS[ratio],
        "run_manual": 0 if manual is None else 1,
        "run_band": band,
        "run_code": code,
        "run_window": -1 if window is None else window,
        "run_phase_step": phase_step_s,
        "run_phase_step_at": phase_step_at_s,
        "run_phase_step_after_lock": phase_step_after_lock_s,
        "run_kick": kick_v,
        "run_jump_fref": jump_fref_hz,
        "run_jump_after_lock": jump_after_lock_s,
        "run_restart_ratio": -1 if restart_ratio is None else RATIOS[restart_ratio],
        "run_restart_after_lock": restart_after_lock_s,
        "run_stop": stop_s,
        "run_hold": hold_s,
        "run_stop_locks": stop_locks,
        "step_s": step_s,
        "kvco_override": 0.0 if kvco_override is None else kvco_override,
        "vtune_init": params["preset"]["mid_v"] if vtune_init is None else vtune_init,
    }


# build and run

def sources():
    rtl = sorted(RTL.glob("*.sv"))
    if not (RTL / "kq_ctrl.sv").exists():
        raise ModelError(f"{RTL / 'kq_ctrl.sv'} is missing")
    files = [MODEL / name for name in MODEL_FILES]
    missing = [str(f) for f in files if not f.exists()]
    if missing:
        raise ModelError("missing model files: " + ", ".join(missing))
    return [str(files[0])] + [str(f) for f in rtl] + [str(f) for f in files[1:]]


def need_tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} is not installed or not on PATH")
    return path


# a guard against a hung simulator only; runs end by simulated time
HANG_S = 900


def run_logged(command, log, cwd):
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=HANG_S)
        except subprocess.TimeoutExpired as error:
            raise ModelError(f"{command[0]} hung for {HANG_S} s, see {log}") from error
    if result.returncode != 0:
        tail = Path(log).read_text()[-3000:]
        raise ModelError(f"{command[0]} failed ({result.returncode}), see {log}:\n{tail}")


def build(simulator, folder):
    """Compile the closed loop into folder; returns the Build to run."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    files = sources()
    if simulator == "verilator":
        need_tool("verilator")
        binary = folder / "obj" / TOP
        run_logged(["verilator", "--binary", "--timing", "--top-module", TOP, "-Wno-fatal",
                    "--sched-zero-delay", "--Mdir", str(folder / "obj"), "-o", TOP, "-CFLAGS", "-O1"] + files,
                   folder / "build.log", folder)
        if not binary.exists():
            raise ModelError(f"verilator made no {binary}")
        return Build(simulator, folder, [str(binary)])
    if simulator == "icarus":
        need_tool("iverilog")
        vvp = need_tool("vvp")
        image = folder / f"{TOP}.vvp"
        run_logged(["iverilog", "-g2012", "-s", TOP, "-o", str(image)] + files,
                   folder / "build.log", folder)
        return Build(simulator, folder, [vvp, "-n", str(image)])
    raise ModelError(f"unknown simulator {simulator!r}")


def run(built, folder, params, settings):
    """Run one case in folder and return its parsed trace."""
    check_params(params)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    run_file = folder / "run.par"
    trace_file = folder / "trace.txt"
    if trace_file.exists():
        trace_file.unlink()
    write_run_file(run_file, params, settings)
    command = built.command + [f"+params={run_file}", f"+trace={trace_file}"]
    run_logged(command, folder / "run.log", folder)
    log = (folder / "run.log").read_text()
    if "$finish" not in log and "end at" not in log:
        raise ModelError(f"{built.simulator} run in {folder} did not reach its end")
    trace = parse_trace(trace_file)
    model_asserts = [line for line in log.splitlines() if line.startswith("ASSERT")]
    trace.asserts.extend(line for line in model_asserts if line not in trace.asserts)
    return trace


def parse_trace(path):
    """Parse a trace file; raises ModelError on a garbled, short or unfinished trace."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"no trace at {path}")
    trace = Trace()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            kind = fields[0]
            if kind == "H" and len(fields) == 3:
                trace.header[fields[1]] = float(fields[2])
            elif kind == "R" and len(fields) == 3:
                trace.ref_ns.append(float(fields[1]))
                trace.ref_vtune.append(float(fields[2]))
            elif kind == "F" and len(fields) == 2:
                trace.fb_ns.append(float(fields[1]))
            elif kind == "S" and len(fields) == 14:
                trace.status.append({
                    "t_ns": float(fields[1]), "lock": int(fields[2], 2), "band_err": int(fields[3], 2),
                    "trim_err": int(fields[4], 2), "busy": int(fields[5], 2), "loss": int(fields[6], 2),
                    "restarts": int(fields[7]), "band": int(fields[8]), "code": int(fields[9]),
                    "en": int(fields[10], 2), "preset": fields[11], "sel": int(fields[12]),
                    "byp": int(fields[13], 2)})
            elif kind == "W" and len(fields) == 2:
                trace.start_ns = float(fields[1])
            elif kind == "P" and len(fields) == 3:
                trace.phase_step = (float(fields[1]), float(fields[2]))
            elif kind == "K" and len(fields) == 3:
                trace.kick = (float(fields[1]), float(fields[2]))
            elif kind == "J" and len(fields) == 3:
                trace.jump = (float(fields[1]), float(fields[2]))
            elif kind == "A":
                trace.asserts.append(line)
            elif kind == "E" and len(fields) == 3:
                trace.end_ns = float(fields[1])
                trace.failures = int(fields[2])
            else:
                raise ValueError(kind)
        except ValueError as error:
            raise ModelError(f"{path}:{number}: unparsed line {line!r}") from error
    if math.isnan(trace.end_ns):
        raise ModelError(f"{path}: trace has no end line, the run stopped early")
    if math.isnan(trace.start_ns) or not trace.status:
        raise ModelError(f"{path}: trace has no start or no status")
    if len(trace.ref_ns) < 10 or len(trace.fb_ns) < 10:
        raise ModelError(f"{path}: trace holds too few edges")
    if any(b <= a for a, b in zip(trace.ref_ns, trace.ref_ns[1:])) or \
            any(b <= a for a, b in zip(trace.fb_ns, trace.fb_ns[1:])):
        raise ModelError(f"{path}: edge times do not rise")
    return trace


def simulate(params, ratio, fref_hz=None, phase_step_s=0.0, kvco_override=None,
             simulator="verilator", build_dir=None, built=None, **options):
    """Build (unless given) and run one closed loop; returns the parsed trace."""
    if build_dir is None:
        raise ModelError("a build folder is needed")
    if isinstance(params, (str, Path)):
        params = load_params(params)
    check_params(params)
    if built is None:
        built = build(simulator, Path(build_dir) / simulator)
    settings = settings_for(params, ratio, fref_hz=fref_hz, phase_step_s=phase_step_s,
                            kvco_override=kvco_override, **options)
    name = f"n{ratio}" + (f"_kvco{kvco_override:.4g}" if kvco_override else "")
    return run(built, Path(build_dir) / f"{simulator}_{name}", params, settings)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="parameter set (JSON)")
    parser.add_argument("--ratio", type=int, default=32, choices=sorted(RATIOS))
    parser.add_argument("--fref", type=float, default=None, help="reference frequency, Hz")
    parser.add_argument("--phase-step", type=float, default=20e-12, help="phase step, s")
    parser.add_argument("--step-after-lock", type=float, default=3e-6, help="s after lock")
    parser.add_argument("--kvco", type=float, default=None, help="Kvco override, Hz/V")
    parser.add_argument("--simulator", default="verilator", choices=["verilator", "icarus"])
    parser.add_argument("--build", required=True, help="build and run folder")
    args = parser.parse_args()
    trace = simulate(args.params, args.ratio, fref_hz=args.fref, phase_step_s=args.phase_step,
                     kvco_override=args.kvco, simulator=args.simulator, build_dir=args.build,
                     phase_step_after_lock_s=args.step_after_lock,
                     hold_s=args.step_after_lock + 4e-6)
    final = trace.final()
    print(f"lock_ns = {trace.lock_ns()}")
    print(f"band = {final['band']}")
    print(f"code = {final['code']}")
    print(f"assertion_failures = {trace.failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
