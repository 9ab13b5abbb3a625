#!/usr/bin/env python3
"""Loop bench: the corner's own ring runs, a settling run and a run on transistors alone."""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path.cwd()
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

FREF = 125e6
PERIOD = 1 / FREF
RATIO = 32
TARGET = FREF * RATIO
TRIM_TARGETS = ((24, 3.0e9), (32, 4.0e9))
UNIT_CURRENT = 3.125e-6
TRIM_CONSTANT = 1.25e3          # Icp * Kvco / N in A/(V s)
SEARCH_VOLTS = 1.2
CURVE_VOLTS = (0.6, 0.9, 1.2, 1.5, 1.8)
SECANT_VOLTS = (0.6, 1.8)
PROBE_BANDS = (4, 11)

LOCK_TOLERANCE = 10e-12
LOCK_HOLD = 32
DRIFT_LIMIT = 2e-12
WALK_LIMIT = 2e-12
PHASE_STEP = 0.3e-9
SETTLE_TIME = 0.9e-6
# a 200 ps step left 2 to 3 ps of numerical edge noise in the hold at ff_cold, past the drift limit
SETTLE_STEP = 50e-12
START_OFFSET = 20e-12
CHECK_CYCLES = 14
SPUR_PERIODS = 8
STEP = 5e-12
WARM_PERIODS = 8
SETTLED_PERIODS = 6
CORRECTED_PERIODS = 3
PUSH_RATIO = 0.95
WARM_WINDOWS = 3
RELEASE = 20e-12
FILTER_R1 = 14e3
FILTER_C1 = 28e-12
FILTER_C2 = FILTER_C1 / 30
WHOLE_TIME = 1.5e-6

# The ring runs copy the ring bench: 0.6 ns of start-up, then at least 4.3 cycles with steps
# of a 50th of a cycle
RING_START = 0.6e-9
RING_CYCLES = 4.3

# A noiseless run stays at the balanced point of the symmetric ring, so 2 fC into one output
# starts it as noise would
KICK = "ikick 0 {node} pulse(0 100u 20p 10p 10p 10p 1)"

BIAS_PORTS = "en ib_ring ib_qdiv ib_div2 ib_load ib_outi ib_outq ib_c2c iref_cp iref_pre vdd vcc vss"
CLOCK_BIAS = ("ib_ring", "ib_qdiv", "ib_div2", "ib_load", "ib_outi", "ib_outq", "ib_c2c")
CLOCK_PORTS = ("vtune b0 b1 b2 b3 en byp s0 s1 ib_ring ib_qdiv ib_div2 ib_load ib_outi ib_outq ib_c2c fb "
               "outip outin outqp outqn vdd vcc vss")
PLL_PORTS = ("ref en byp b0 b1 b2 b3 code0 code1 code2 code3 code4 code5 lo mid hi s0 s1 "
             "outip outin outqp outqn vtune vdd vcc vss")
KLU_OPTION = " klu"


class BenchError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the loop bench runs under signoff")
    return value


# Simulator set-up

def write_spiceinit(folder):
    lines = ["set num_threads=1"]
    lines += [f"osdi '{path}'" for path in sorted((PDK / "libs.tech/ngspice/osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def write_kit_cells(folder):
    """The kit's standard cells, less those that the sign-off netlist already defines."""
    defined = set()
    for line in Path(env("SIGNOFF_NETLIST")).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            defined.add(words[1].lower())
    keep, block, name = [], [], ""
    for line in STDCELLS.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            block, name = [line], words[1].lower()
        elif block:
            block.append(line)
            if words and words[0].lower() == ".ends":
                if name not in defined:
                    keep += block
                block = []
    (folder / "kit_cells.spice").write_text("\n".join(keep) + "\n")


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cpu_minutes():
    """CPU time of this process and of every child it has waited for, ngspice runs included."""
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return (usage.ru_utime + usage.ru_stime + child_seconds()) / 60


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    log.write_text(output)
    bad = [line.strip() for line in output.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()
           or "too small" in line.lower()]
    if done.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed ({done.returncode}): {' | '.join(bad[:3])}; see {log}")


# kq_ctrl beside the settling run

COSIM_LINE = re.compile(r"kq_ctrl: ([0-9.]+) ns lock ([01]) band ([0-9]+) code ([0-9]+) "
                        r"band_err ([01]) trim_err ([01])")


def build_logic(folder, band, code):
    """kq_ctrl and its d_cosim wrapper compiled for Icarus into the run folder, with the run's
    band, code and ratio in a small parameter file."""
    (folder / "kq_ctrl_cosim_params.svh").write_text(
        f"localparam int BAND = {band};\nlocalparam int CODE = {code};\nlocalparam int RATIO = 2;\n")
    sources = [str(ROOT / "benches/kq_ctrl_cosim.sv")] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    try:
        done = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", "kq_ctrl_cosim.vvp"] + sources,
                              cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("iverilog is not installed, so kq_ctrl cannot join the settling run") from None
    if done.returncode != 0:
        raise BenchError(f"iverilog failed on kq_ctrl: {(done.stdout + done.stderr).strip()[:300]}")


def logic_lines(vdd):
    """kq_ctrl in d_cosim, fed from the detector's inputs through bridges with 1 ps delays."""
    return [f".model ctrl_adc adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p",
            "actrl_in [ref fb] [ctrl_ref ctrl_fb] ctrl_adc",
            ".model ctrl_logic d_cosim simulation=\"ivlng\" sim_args=[\"kq_ctrl_cosim.vvp\"]",
            "actrl [ctrl_ref ctrl_fb] [ctrl_lock ctrl_b3 ctrl_b2 ctrl_b1 ctrl_b0 ctrl_c5 ctrl_c4 ctrl_c3 "
            "ctrl_c2 ctrl_c1 ctrl_c0 ctrl_byp] null ctrl_logic",
            "* byp through a kit buffer like the other lines; the settling run's ring is behavioural,",
            "* so nothing at the analog side takes it there",
            f".model ctrl_dac dac_bridge out_low=0 out_high={vdd:.4f} t_rise=50p t_fall=50p",
            "actrl_out [ctrl_byp] [byp_source] ctrl_dac",
            "xbuf_byp byp byp_source vdd_drive vss sg13g2_buf_1"]


def judge_logic(log_text, band, code):
    """kq_ctrl's verdict from its lines in the settling run's log: lock at the end, with the band
    and code it was given and no error flag."""
    events = [match.groups() for match in COSIM_LINE.finditer(log_text)]
    if not events:
        raise BenchError("kq_ctrl printed nothing in the settling run")
    time, lock, got_band, got_code, band_err, trim_err = events[-1]
    right = int(got_band) == band and int(got_code) == code and band_err == "0" and trim_err == "0"
    locks = [float(event[0]) for event in events if event[1] == "1"]
    return {"locked": int(lock == "1" and right), "lock_ns": locks[0] if locks else None,
            "band": int(got_band), "code": int(got_code)}


# Deck pieces

def header(title):
    # rshunt puts 1 Gohm from every node to ground: the whole loop's operating point runs into
    # NaN in an HBT's self-heating node without it, and 1 nA at 1 V moves nothing we measure.
    # KLU takes a third less time than the default solver here.
    return [f"* {title}",
            f".include {env('SIGNOFF_HEADER')}",
            f".include {env('SIGNOFF_NETLIST')}",
            f".include {env('SIGNOFF_DIR')}/kit_cells.spice",
            f".include {ROOT / 'spice/kq_pll.sp'}",
            f".options method=trap rshunt=1e9{KLU_OPTION}",
            "vvdd vdd 0 {vdd}",
            "vvcc vcc 0 {vcc}",
            "vvdd_drive vdd_drive 0 {vdd}",
            "vvcc_sampler vcc_sampler 0 {vcc}",
            "vvss vss 0 0"]


def bit_drivers(levels):
    """Control bits through kit buffers, at their levels from the first instant."""
    return [f"xbuf_{name} {name} {'vdd_drive' if level else 'vss'} vdd_drive vss sg13g2_buf_1"
            for name, level in levels.items()]


def control_levels(band, code):
    levels = {"en": 1, "byp": 0, "lo": 0, "mid": 0, "hi": 0, "s0": 0, "s1": 1}
    levels.update({f"b{k}": (band >> k) & 1 for k in range(4)})
    levels.update({f"code{k}": (code >> k) & 1 for k in range(6)})
    return levels


def reference(first_edge):
    """125 MHz through 50 ohm into a kit buffer; quiet when first_edge is None."""
    if first_edge is None:
        lines = ["vref_source ref_source 0 0"]
    else:
        lines = [f"vref_source ref_source 0 pulse(0 {{vdd}} {first_edge:.6e} 50p 50p 3.95n 8n)"]
    return lines + ["rref_source ref_source ref_in 50",
                    "xbuf_ref ref ref_in vdd_drive vss sg13g2_buf_2",
                    "cref_wire ref vss 10f"]


def samplers():
    lines = []
    for side in ("i", "q"):
        lines += [f"cwire_{side}p out{side}p vss 100f",
                  f"cwire_{side}n out{side}n vss 100f",
                  f"isampler_{side} vcc_sampler ib_sampler_{side} 100u",
                  f"rsampler_{side} vcc_sampler ib_sampler_{side} 1meg",
                  f"xsampler_{side} out{side}p out{side}n ib_sampler_{side} vcc_sampler vss kq_sampler_in"]
    return lines


def holds(nodes, level):
    """Bench elements that hold nodes at `level` through the operating point and let go over the
    first 20 ps. The level is a source, so that it steps with the supplies in source stepping."""
    lines = [f"vhold_level hold_level 0 {level:.5f}"]
    for node in nodes:
        name = node.replace(".", "_")
        lines.append(f"bhold_{name} {node} hold_level "
                     f"i=(v({node})-v(hold_level))*max(0, 1-time/{RELEASE:.3e})")
    return lines


def clear_detector(prefix, vcc):
    """Both detector flip-flops held in reset and the shifter outputs cleared through the operating
    point, which otherwise can leave a flip-flop set and the pump running before the first edge.
    Q alone is not enough: with fb high at the start, the flip-flop's own latch sets it again."""
    return [f".ic v({prefix}.xpfd.qu)=0 v({prefix}.xpfd.qd)=0 v({prefix}.xpfd.rstb)=0",
            f".ic v({prefix}.upl)=0 v({prefix}.upbl)={vcc} v({prefix}.dnl)=0 v({prefix}.dnbl)={vcc}"]


NOMINAL_FILTER = {"r1_ohm": FILTER_R1, "c1_f": FILTER_C1, "c2_f": FILTER_C2}


def fast_start(icp, kvco, step, filter_values=NOMINAL_FILTER):
    """vtune and vc1 offset that, with a phase step, leaves the loop's slowest mode (the filter
    zero's tail) unexcited, from the linear loop with pump current icp and the given filter."""
    r1, c1, c2 = (float(filter_values[key]) for key in ("r1_ohm", "c1_f", "c2_f"))
    if not (icp > 0 and kvco > 0 and r1 > 0 and c1 > 0 and c2 > 0):
        raise BenchError(f"fast start: pump {icp}, gain {kvco} and filter {filter_values} must be positive")
    matrix = np.array([[0.0, -kvco / (RATIO * FREF), 0.0],
                       [icp * FREF / c2, -1 / (r1 * c2), 1 / (r1 * c2)],
                       [0.0, 1 / (r1 * c1), -1 / (r1 * c1)]])
    rates, vectors = np.linalg.eig(matrix)
    left = np.linalg.inv(vectors)[int(np.argmin(np.abs(rates.real)))].real
    return float(-left[0] * step / (left[1] + left[2]))


def measured_pump(pump, code, vtune):
    """Mean of the up and down currents (A) at a code and vtune, from the block runs' table."""
    codes = np.asarray(pump["codes"], dtype=float)
    volts = np.asarray(pump["vtune_v"], dtype=float)
    if not codes[0] <= code <= codes[-1]:
        raise BenchError(f"pump code {code} lies outside the measured codes {codes[0]:.0f} to {codes[-1]:.0f}")
    both = (np.asarray(pump["up_a"], dtype=float) + np.asarray(pump["dn_a"], dtype=float)) / 2
    at_vtune = [np.interp(vtune, volts, row) for row in both]
    return float(np.interp(code, codes, at_vtune))


def feedback_driver():
    """The last stage of kq_tspc_div and its kit buffer, driven from the behavioural divider.

    c1 rises through a 1 um pMOS when the precharged node f3b falls through two 1 um nMOS in
    series, and carries the gate loads it has in kq_tspc_div, so fb reaches the detector with
    the IP's own edge rate and drive."""
    return [".subckt fb_driver in out vdd vss",
            "xm_cc_p cc in vdd vdd sg13_lv_pmos w=1u l=0.13u",
            "xm_cc_n cc in vss vss sg13_lv_nmos w=0.5u l=0.13u",
            "xm_f3b_p f3b cc vdd vdd sg13_lv_pmos w=1u l=0.13u",
            "xm_f3b_n1 f3b vdd f3m vss sg13_lv_nmos w=1u l=0.13u",
            "xm_f3b_n2 f3m cc vss vss sg13_lv_nmos w=1u l=0.13u",
            "xm_c1_p c1 f3b vdd vdd sg13_lv_pmos w=1u l=0.13u",
            "xm_c1_n1 c1 f3b c1m vss sg13_lv_nmos w=1u l=0.13u",
            "xm_c1_n2 c1m vdd vss vss sg13_lv_nmos w=1u l=0.13u",
            "* gate loads on c1 as in kq_tspc_div",
            "xm_inv_p c1b c1 vdd vdd sg13_lv_pmos w=1u l=0.13u",
            "xm_inv_n c1b c1 vss vss sg13_lv_nmos w=0.5u l=0.13u",
            "xm_c1b_p vdd c1b vdd vdd sg13_lv_pmos w=2u l=0.13u",
            "xm_c1b_n vss c1b vss vss sg13_lv_nmos w=0.5u l=0.13u",
            "xm_f3_p vdd c1 vdd vdd sg13_lv_pmos w=3u l=0.13u",
            "xm_f3_n vss c1 vss vss sg13_lv_nmos w=0.5u l=0.13u",
            "xnor_load nor_out vss c1 vdd vss sg13g2_nor2_1",
            "xaoi_load aoi_out vss vss c1 vdd vdd vss sg13g2_a22oi_1",
            "xout out c1 vdd vss sg13g2_buf_2",
            *[f"cw_{node} {node} vss 2f" for node in ("cc", "f3b", "f3m", "c1", "c1m", "c1b")],
            ".ends fb_driver"]


def ring_lines(title):
    """Bias, kq_clock and its loads as in the ring bench, vtune held through 1 kohm."""
    lines = header(title)
    lines.append(".param vt=1.2 bit0=0 bit1=0 bit2=0 bit3=0")
    lines += bit_drivers({"en": 1, "byp": 0, "s0": 0, "s1": 1})
    for bit in range(4):
        lines += [f"vb{bit}_source b{bit}_source 0 {{vdd*bit{bit}}}",
                  f"xbuf_b{bit} b{bit} b{bit}_source vdd_drive vss sg13g2_buf_1"]
    lines += ["vforce force 0 {vt}", "rforce force vtune 1k", "cr_vtune vtune vss 25f",
              f"xbias {BIAS_PORTS} kq_bias",
              "rcp_standin iref_cp vss 20k", "rpre_standin iref_pre vss 10k",
              f"xclock {CLOCK_PORTS} kq_clock", "cr_fb fb vss 6f"]
    for index, (node, cap) in enumerate(zip(CLOCK_BIAS, ("15f", "12f", "12f", "12f", "15f", "15f", "12f"))):
        lines.append(f"cr_bias{index + 1} {node} vss {cap}")
    lines += samplers()
    lines.append(KICK.format(node="xclock.ckp"))
    return lines


def band_commands(band, volts):
    return [f"alterparam vt = {volts}"] + [f"alterparam bit{bit} = {(band >> bit) & 1}" for bit in range(4)]


# The runs

class Bench:
    def __init__(self, folder, vdd, vcc):
        self.folder = folder
        self.vdd = vdd
        self.vcc = vcc
        self.seconds = {}
        self.frequencies = {}

    def simulate(self, name, text):
        before = child_seconds()
        try:
            run_deck(self.folder, name, text)
        except BenchError as error:
            # Each solver has failed the operating point or the ring's start in kq_bias's HBTs at
            # a corner where the other converged, so such a run goes once more on the default solver.
            message = str(error).lower()
            if KLU_OPTION not in text or not ("operating point" in message or "timestep too small" in message):
                raise
            # the note names the log and leaves ngspice's own words in it, since the run that
            # follows is the one measured
            if (self.folder / f"{name}.log").exists():
                (self.folder / f"{name}.log").replace(self.folder / f"{name}_klu.log")
            print(f"# {name}: KLU lost this deck, so it runs again with the default solver ({name}_klu.log)")
            run_deck(self.folder, name, text.replace(KLU_OPTION, ""))
        self.seconds[name] = self.seconds.get(name, 0.0) + child_seconds() - before

    def waves(self, name, lines, saves):
        self.simulate(name, "\n".join(lines) + "\n")
        return measure.read_wrdata(self.folder / f"{name}.txt", len(saves))

    # ring runs

    def ring_points(self, name, points):
        """Ring frequency at each new (band, vtune) point, each from its own operating point."""
        points = [point for point in dict.fromkeys(points) if point not in self.frequencies]
        if not points:
            return
        guess = min(list(self.frequencies.values()) + [2.5e9])
        lines = ring_lines(f"loop bench ring runs: {name}")
        lines += [".control", "set num_threads=1", "save v(xclock.ckp) v(xclock.ckn)"]
        for index, (band, volts) in enumerate(points):
            stop = RING_START + RING_CYCLES / (0.92 * guess)
            step = min(1 / (50 * guess), STEP)
            lines += band_commands(band, volts)
            lines += ["reset", f"tran 1p {stop:.4e} 0 {step:.3e}",
                      f"wrdata {name}_{index}.txt v(xclock.ckp) v(xclock.ckn)", "destroy all"]
        self.simulate(name, "\n".join(lines + [".endc", ".end"]) + "\n")
        for index, point in enumerate(points):
            t, (p, n) = measure.read_wrdata(self.folder / f"{name}_{index}.txt", 2)
            window = t >= RING_START
            self.frequencies[point] = measure.frequency(t[window], (p - n)[window])

    def nearest_band(self, target, name):
        """The band nearest the target at 1.2 V, from a line through the probes, checked against
        the band on the target's other side."""
        self.ring_points(f"{name}_probe", [(band, SEARCH_VOLTS) for band in PROBE_BANDS])
        low, high = (self.frequencies[band, SEARCH_VOLTS] for band in PROBE_BANDS)
        if high <= low:
            raise BenchError(f"band {PROBE_BANDS[1]} is not above band {PROBE_BANDS[0]}")
        step = (high - low) / (PROBE_BANDS[1] - PROBE_BANDS[0])
        band = int(np.clip(round(PROBE_BANDS[0] + (target - low) / step), 0, 15))
        for attempt in range(4):
            self.ring_points(f"{name}_{attempt}", [(band, SEARCH_VOLTS)])
            other = band + 1 if self.frequencies[band, SEARCH_VOLTS] < target else band - 1
            if not 0 <= other <= 15:
                return band
            self.ring_points(f"{name}_{attempt}_other", [(other, SEARCH_VOLTS)])
            if abs(self.frequencies[other, SEARCH_VOLTS] - target) >= abs(self.frequencies[band, SEARCH_VOLTS] - target):
                return band
            band = other
        raise BenchError(f"no band settles as the nearest to {target / 1e9} GHz")

    def fit(self):
        bands = {target: self.nearest_band(target, f"ring_n{ratio}") for ratio, target in TRIM_TARGETS}
        top = bands[TARGET]
        points = [(top, v) for v in CURVE_VOLTS]
        points += [(band, v) for target, band in bands.items() if band != top for v in SECANT_VOLTS]
        self.ring_points("ring_curves", points)
        curve = np.array([self.frequencies[top, v] for v in CURVE_VOLTS])
        if not np.all(np.diff(curve) > 0):
            raise BenchError(f"band {top}: frequency does not rise with vtune: {curve / 1e9}")
        if not curve[0] < TARGET < curve[-1]:
            raise BenchError(f"band {top} does not reach {TARGET / 1e9} GHz: {curve / 1e9}")
        return bands, curve

    def secant(self, band):
        low, high = (self.frequencies[band, v] for v in SECANT_VOLTS)
        return (high - low) / (SECANT_VOLTS[1] - SECANT_VOLTS[0])

    # settling run

    def feedback_delay(self):
        """Delay (s) of fb_driver's edge past the reference buffer's, both into kq_pfd, when the
        divider's sine and the reference source start together. The settling run subtracts it,
        so the detector sees PHASE_STEP at every corner."""
        first_ref = 2e-9
        lines = header("feedback delay: reference buffer and fb_driver into kq_pfd")
        lines += reference(first_ref)
        lines += feedback_driver()
        lines += [f"bdivider fb_source 0 v={{vdd/2}} - {{vdd/2}}*sin(2*pi*{FREF:.6e}*(time - {first_ref - PERIOD:.6e}))",
                  "xfb_driver fb_source fb vdd vss fb_driver",
                  "cr_fb fb vss 6f",
                  "xpfd ref fb up dn vdd vss kq_pfd",
                  ".control", "set num_threads=1", "save v(ref) v(fb)",
                  f"tran {SETTLE_STEP:.3e} {first_ref + 4 * PERIOD:.6e} 0 {SETTLE_STEP:.3e}",
                  "wrdata feedback_delay.txt v(ref) v(fb)", ".endc", ".end"]
        t, (ref, fb) = self.waves("feedback_delay", lines, ["v(ref)", "v(fb)"])
        ref_edges = measure.crossings(t, ref, self.vdd / 2, "rise")
        fb_edges = measure.crossings(t, fb, self.vdd / 2, "rise")
        pairs = measure.edge_pairs(ref_edges, fb_edges, min_pairs=3)
        return float(np.mean(pairs[1:]))

    def settling(self, curve, vtune, code, offset, volts=CURVE_VOLTS, band=None):
        """Detector, shifters, pump, filter, preset and bias on transistors; ring and dividers fitted."""
        lines = header("settling run: transistors with a fitted oscillator and divider")
        levels = {name: value for name, value in control_levels(0, code).items()
                  if name.startswith(("code", "lo", "mid", "hi", "en"))}
        lines += bit_drivers(levels)
        first_ref = 2e-9
        lines += reference(first_ref)
        lines.append(f"xbias {BIAS_PORTS} kq_bias")
        lines += [f"r{name}_standin {name} vss 10k" for name in CLOCK_BIAS]
        lines.append("xcharge ref fb code0 code1 code2 code3 code4 code5 lo mid hi iref_cp iref_pre "
                     "vtune vdd vcc vss kq_charge")
        lines.append("cr_vtune vtune vss 25f")
        lines += holds(["vtune", "xcharge.vc1"], vtune + offset)
        lines += clear_detector("xcharge", self.vcc)

        # oscillator and divide-by-32 as one phase integrator, fitted to this corner's ring
        # The divider's output is a sine, which any time step samples exactly; fb_driver squares
        # it and its edges get the steps they need.
        table = ", ".join(f"{v:.3f}, {f:.6e}" for v, f in zip(volts, curve))
        first_fb = first_ref + PHASE_STEP - self.feedback_delay()
        lines += feedback_driver()
        lines += [f".param tfirst={first_fb - PERIOD:.6e}",
                  "* the phase node holds the deviation of the divided clock in cycles",
                  f"bring 0 phase i=(pwl(v(vtune), {table}) - {TARGET:.6e}) / {RATIO}",
                  "cphase phase 0 1",
                  f"bdivider fb_source 0 v={{vdd/2}} - {{vdd/2}}*sin(2*pi*({FREF:.6e}*(time - tfirst) + v(phase)))",
                  "xfb_driver fb_source fb vdd vss fb_driver",
                  "cr_fb fb vss 6f",
                  ".ic v(phase)=0",
                  ".options trtol=1"]
        if band is not None:
            build_logic(self.folder, band, code)
            lines += logic_lines(self.vdd)
        saves = ["v(ref)", "v(fb)", "v(vtune)"]
        lines += [".control", "set num_threads=1", f"save {' '.join(saves)}",
                  f"tran {SETTLE_STEP:.3e} {SETTLE_TIME:.6e} 0 {SETTLE_STEP:.3e}",
                  f"wrdata settling.txt {' '.join(saves)}", ".endc", ".end"]
        return self.waves("settling", lines, saves), first_ref

    # runs on transistors alone

    def warm_state(self, name, band, vtune, stop, keep, state=None):
        """The ring, its loads and the bias at vtune, every node saved over the last `keep` seconds,
        from their operating point or from `state`."""
        lines = ring_lines(f"{name}: clock chain and bias at the settled vtune")
        if state:
            lines = [line for line in lines if not line.startswith("ikick")]
            entries = [f"v({node})={value:.6g}" for node, value in state.items()]
            lines += [".ic " + " ".join(entries[k:k + 8]) for k in range(0, len(entries), 8)]
        lines += [".control", "set num_threads=1"] + band_commands(band, vtune)
        lines += ["reset", "save all", f"tran 1p {stop:.4e} {stop - keep:.4e} {STEP:.3e}",
                  f"write {name}.raw", ".endc", ".end"]
        self.simulate(name, "\n".join(lines) + "\n")
        return measure.read_raw(self.folder / f"{name}.raw")

    def settle_clock(self, name, band, vtune):
        """A warm-up at vtune from the operating point, kq_bias moved on by the rest of its trend,
        and a second warm-up from there. Returns the second's record, its last feedback edge and
        the period of 32 ring cycles expected one window on."""
        keep = (WARM_WINDOWS + 1.5) * PERIOD
        names, data = self.warm_state(name, band, vtune, 1e-9 + WARM_PERIODS * PERIOD, keep)
        ring_edges, last_fb = warm_edges(self, names, data)
        periods = measure.window_periods(ring_edges, last_fb, RATIO, WARM_WINDOWS)
        state, pushes = settled_state(names, data, ring_edges, last_fb)
        print(f"{name}_period_ps = {periods[-1] * 1e12:.2f}")
        print(f"{name}_trend_ps = {(periods[-1] - periods[-2]) * 1e12:.2f}")
        if pushes:
            node = max(pushes, key=lambda key: abs(pushes[key]))
            print(f"# {name}: kq_bias moved on by its trend, most at {node} ({pushes[node] * 1e3:+.2f} mV)")

        names, data = self.warm_state(f"{name}_settled", band, vtune, 1e-9 + SETTLED_PERIODS * PERIOD,
                                      keep, state)
        ring_edges, last_fb = warm_edges(self, names, data)
        periods, expected = expected_period(ring_edges, last_fb, 1)
        print(f"{name}_settled_period_ps = {periods[-1] * 1e12:.2f}")
        print(f"{name}_settled_trend_ps = {(periods[-1] - periods[-2]) * 1e12:.2f}")
        print(f"{name}_swing_ps = {period_swing(ring_edges, last_fb) * 1e12:.2f}")
        return names, data, last_fb, expected

    def transistor_run(self, levels, vtune, snapshot, first_ref, stop):
        lines = header("transistors alone, started in lock")
        lines += bit_drivers(levels)
        lines += reference(first_ref)
        lines.append(f"xpll {PLL_PORTS} kq_pll")
        lines += samplers()
        lines += holds(["vtune", "xpll.xcharge.vc1"], vtune)
        lines += clear_detector("xpll.xcharge", self.vcc)
        entries = [f"v({node})={value:.6g}" for node, value in snapshot.items()]
        lines += [".ic " + " ".join(entries[k:k + 8]) for k in range(0, len(entries), 8)]
        saves = ["v(ref)", "v(xpll.fb)", "v(xpll.xclock.ckp)", "v(xpll.xclock.ckn)", "v(xpll.xcharge.vc1)",
                 "v(vtune)", "v(outip)", "v(outin)", "i(vvcc)", "i(vvdd)"]
        lines += [".control", "set num_threads=1", f"save {' '.join(saves)}",
                  f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}",
                  f"wrdata transistors.txt {' '.join(saves)}", ".endc", ".end"]
        return self.waves("transistors", lines, saves)


# Judging

def legal_code(trimmed):
    """The pump code the loop runs with. A trimmed code outside 16 to 63 is what the logic flags as
    trim_err; the bench prints it as trim_code and runs on at the nearest legal code."""
    return min(max(trimmed, 16), 63)


def trim_code(ratio, kvco):
    return int(round(TRIM_CONSTANT * ratio / kvco / UNIT_CURRENT))


def judge_settling(ref_edges, fb_edges):
    """Lock of the settling run: held within the tolerance and drifting under 2 ps over the hold."""
    times, offsets = measure.edge_pairs(ref_edges, fb_edges, min_pairs=2 * LOCK_HOLD, times=True)
    locked, held_from, drift = measure.settled_lock(offsets, PERIOD, LOCK_TOLERANCE, LOCK_HOLD, DRIFT_LIMIT)
    offset = float(np.mean(offsets[-LOCK_HOLD:]))
    return {"locked": locked, "offset": offset, "drift": drift, "errors": offsets - offset,
            "initial": float(offsets[0]), "settle": float(times[held_from] - times[0]) if locked else None}


def judge_transistors(ref_edges, fb_edges, ring_edges, vc1_change, settled, walk):
    """Count and correction of the run on transistors alone.

    ref_edges are the reference edges of the checked cycles and one more, fb_edges the feedback
    edges around them, ring_edges the ring's rising edges over the whole run."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    offsets = measure.edge_pairs(ref_edges, fb_edges, min_pairs=ref_edges.size)
    paired = ref_edges + offsets
    per_reference = measure.cycle_counts(ref_edges, ring_edges)
    per_feedback = measure.cycle_counts(paired, ring_edges)
    counts = np.concatenate((per_reference, per_feedback))
    errors = offsets[:-1] - settled

    # a start too near the settled offset shows no sign, which is a failed check
    minimum = START_OFFSET / 2
    right = measure.correction_right(errors, vc1_change, minimum, WALK_LIMIT) if abs(errors[0]) >= minimum else 0
    return {"count_right": int(np.all(counts == RATIO)), "counts": counts, "correction_right": right,
            "walk_right": int(abs(walk) < WALK_LIMIT), "offsets": offsets, "errors": errors}


def lock_verdict(settling, transistors):
    return int(settling["locked"] == 1 and transistors["count_right"] == 1
               and transistors["correction_right"] == 1 and transistors["walk_right"] == 1)


# The two runs

def node_columns(names):
    """(column, node) of every saved node voltage outside the kit's internal nodes."""
    return [(column, name[2:-1]) for column, name in enumerate(names)
            if name.startswith("v(") and name.endswith(")") and "#" not in name]


def snapshot_of(names, data, moment):
    """Node voltages of the warm-up at `moment`, mapped into the kq_pll hierarchy."""
    t = data[:, 0]
    row = int(np.argmin(np.abs(t - moment)))
    snapshot = {}
    for column, node in node_columns(names):
        if node.startswith(("xclock.", "xbias.")) or node in CLOCK_BIAS or node == "fb":
            target = f"xpll.{node}"
        elif node.startswith(("xsampler_", "ib_sampler_", "out")):
            target = node
        else:
            continue
        snapshot[target] = float(data[row, column])
    return snapshot, float(t[row])


def ring_part(bench):
    """Band, tuning curve and trimmed pump code from this corner's own ring runs."""
    bands, curve = bench.fit()
    top = bands[TARGET]
    for (band, volts), freq in sorted(bench.frequencies.items()):
        if volts == SEARCH_VOLTS:
            print(f"band_ghz_b{band} = {freq / 1e9:.4f}")
    print(f"curve_band = {top}")
    for volts, freq in zip(CURVE_VOLTS, curve):
        print(f"curve_ghz_v{round(volts * 100):03d} = {freq / 1e9:.4f}")
    codes = {}
    for ratio, target in TRIM_TARGETS:
        kvco = bench.secant(bands[target])
        codes[ratio] = trim_code(ratio, kvco)
        print(f"# N = {ratio}: band {bands[target]}, secant fine gain {kvco / 1e6:.1f} MHz/V")
        print(f"kvco_n{ratio}_mhz_v = {kvco / 1e6:.1f}")
        print(f"trim_code_n{ratio} = {codes[ratio]}")
    for ratio, _ in TRIM_TARGETS:
        print(f"trim_code = {codes[ratio]}")
    code = legal_code(codes[RATIO])
    vtune = float(np.interp(TARGET, curve, CURVE_VOLTS))
    print(f"pump_code = {code}")
    print(f"vtune_preset_v = {vtune:.4f}")
    return top, curve, code, vtune


def local_slope(curve, vtune, volts=CURVE_VOLTS):
    segment = min(max(int(np.searchsorted(volts, vtune)) - 1, 0), len(volts) - 2)
    return (curve[segment + 1] - curve[segment]) / (volts[segment + 1] - volts[segment])


def corrected_vtune(vtune, period, slope):
    """vtune at which a ring whose 32 cycles take `period` at `vtune` runs at the target."""
    return vtune + (TARGET - RATIO / period) / slope


def period_swing(ring_edges, end):
    """Peak-to-peak of the 32-cycle period, taken every 4 ring cycles over the last three windows
    before end, about its fitted line. A ringing V-to-I loop shows here and not in the window means."""
    edges = np.asarray(ring_edges, dtype=float)
    edges = edges[edges <= end][-(WARM_WINDOWS * RATIO + 1):]
    if edges.size < WARM_WINDOWS * RATIO + 1:
        raise BenchError(f"{edges.size} ring edges for the period swing, {WARM_WINDOWS * RATIO + 1} needed")
    starts = np.arange(0, edges.size - RATIO, 4)
    periods = edges[starts + RATIO] - edges[starts]
    fitted = np.polyval(np.polyfit(edges[starts], periods, 1), edges[starts])
    return float(np.ptp(periods - fitted))


def expected_period(ring_edges, end, steps):
    """Period of 32 ring cycles expected `steps` windows after the last whole window before end."""
    periods = measure.window_periods(ring_edges, end, RATIO, WARM_WINDOWS)
    return periods, measure.trend_ahead(periods, steps)


def probe_part(bench, band, vtune, curve, volts=CURVE_VOLTS):
    """The tuning curve scaled to the settled ring's period at vtune.

    From its operating point the ring's period creeps for some 200 ns while kq_bias and the ring's
    swing replica settle to the oscillating ring, so the ring runs read it about 1 % fast. Scaling
    the whole curve to the settled ring puts the settling run, and with it the settled offset, at
    the vtune where the run on transistors alone will run."""
    _, _, _, expected = bench.settle_clock("probe", band, vtune)
    scale = RATIO / expected / float(np.interp(vtune, volts, curve))
    scaled = curve * scale
    if not scaled[0] < TARGET < scaled[-1]:
        raise BenchError(f"band {band} does not reach {TARGET / 1e9} GHz once scaled by {scale:.4f}")
    print(f"curve_scale = {scale:.5f}")
    return scaled


def warm_edges(bench, names, data):
    t = data[:, 0]
    column = {name: index for index, name in enumerate(names)}
    for name in ("v(xclock.ckp)", "v(xclock.ckn)", "v(fb)"):
        if name not in column:
            raise BenchError(f"the warm-up saved no {name}")
    ring = data[:, column["v(xclock.ckp)"]] - data[:, column["v(xclock.ckn)"]]
    ring_edges = measure.crossings(t, ring, 0.0, "rise")
    fb_edges = measure.crossings(t, data[:, column["v(fb)"]], bench.vdd / 2, "rise")
    if fb_edges.size == 0:
        raise BenchError("no feedback edge in the warm-up")
    return ring_edges, fb_edges[-1]


def settled_state(names, data, ring_edges, end):
    """Every node at the last row, with kq_bias's nodes moved on by the geometric rest of their
    trend over the last three windows of 32 ring cycles before end."""
    t = data[:, 0]
    bounds = ring_edges[ring_edges <= end][-(WARM_WINDOWS * RATIO + 1)::RATIO]
    if bounds.size != WARM_WINDOWS + 1:
        raise BenchError("the warm-up holds too few ring cycles for the bias trend")
    state, pushes = last_state(names, data), {}
    for column, node in node_columns(names):
        if not node.startswith("xbias."):
            continue
        means = [np.mean(data[(t >= a) & (t < b), column]) for a, b in zip(bounds[:-1], bounds[1:])]
        early, late = means[1] - means[0], means[2] - means[1]
        if early != 0 and 0 < late / early <= PUSH_RATIO:
            rest = measure.trend_ahead(means, 1000) - means[-1]
            state[node] += rest
            pushes[node] = rest
    return state, pushes


def last_state(names, data):
    """Every node at the last row, less the held vtune and its source."""
    return {node: float(data[-1, column]) for column, node in node_columns(names)
            if node not in ("vtune", "force")}


def warm_part(bench, band, warm_vtune, curve, volts=CURVE_VOLTS):
    """The settled clock chain and bias at the settled vtune, and vtune corrected for the pump-off
    period expected at the start of the run on transistors alone.

    kq_bias settles to the oscillating ring with a time constant near 70 ns (its cascode gate
    vcasp at ss_hot), too long to simulate here, so its nodes are moved on by the rest of their
    trend. The correction has to stay within a few mV, because a step in vtune rings the ring's
    V-to-I loop at about 140 MHz for over 100 ns, which is why the probe scales the curve first."""
    slope = local_slope(curve, warm_vtune, volts)
    names, data, last_fb, expected = bench.settle_clock("warm", band, warm_vtune)

    corrected = corrected_vtune(warm_vtune, expected, slope)
    print(f"expected_period_ps = {expected * 1e12:.2f}")
    print(f"vtune_corrected_v = {corrected:.4f}")

    # The ring follows a vtune step through the V-to-I loop's dominant pole at vo, so a run that
    # started on the step read its first feedback period about 1 ps short. The correction is
    # stepped here and settles before the snapshot.
    stop = 1e-9 + CORRECTED_PERIODS * PERIOD
    names, data = bench.warm_state("warm_corrected", band, corrected, stop, stop - 1e-9,
                                   last_state(names, data))
    ring_edges, last_fb = warm_edges(bench, names, data)
    corrected_period = measure.window_periods(ring_edges, last_fb, RATIO, 1)[-1]
    print(f"warm_corrected_period_ps = {corrected_period * 1e12:.2f}")
    snapshot, moment = snapshot_of(names, data, last_fb + 0.3e-9)
    return snapshot, last_fb + PERIOD - moment, corrected, slope


def check_run(bench, t, waves, start, cycles):
    """Edges of a run on transistors alone and the pump-off walk before its first reference edge."""
    ref, fb, ckp, ckn = waves
    ring_edges = measure.crossings(t, ckp - ckn, 0.0, "rise")
    quiet = ring_edges[(ring_edges > 1e-9) & (ring_edges < start)]
    if quiet.size < 8:
        raise BenchError(f"only {quiet.size} ring cycles before the first reference edge")
    walk = RATIO * (quiet[-1] - quiet[0]) / (quiet.size - 1) - PERIOD
    ref_edges = measure.crossings(t, ref, bench.vdd / 2, "rise")
    fb_edges = measure.crossings(t, fb, bench.vdd / 2, "rise")
    if ref_edges.size < cycles + 1:
        raise BenchError(f"only {ref_edges.size} reference edges in the run on transistors alone")
    return ref_edges, fb_edges, ring_edges, walk


def print_lock_figures(settling):
    print(f"static_phase_error_ps = {abs(settling['offset']) * 1e12:.3f}")
    print(f"signed_phase_error_ps = {settling['offset'] * 1e12:.3f}")
    print(f"drift_ps = {settling['drift'] * 1e12:.3f}")
    print(f"initial_error_ps = {settling['initial'] * 1e12:.1f}")
    if settling["locked"]:
        print(f"settle_ns = {settling['settle'] * 1e9:.0f}")


def model_start(start):
    """Band, tuning curve, code and preset vtune from the model's calibration at N = 32: the band
    and code kq_ctrl chose on the curves of this corner's block runs."""
    volts = tuple(start["volts"])
    curve = np.asarray(start["curve"], dtype=float)
    if not np.all(np.diff(curve) > 0):
        raise BenchError(f"band {start['band']}: frequency does not rise with vtune: {curve / 1e9}")
    if not curve[0] < TARGET < curve[-1]:
        raise BenchError(f"band {start['band']} does not reach {TARGET / 1e9} GHz: {curve / 1e9}")
    vtune = float(np.interp(TARGET, curve, volts))
    print(f"curve_band = {start['band']}")
    print(f"pump_code = {start['code']}")
    print(f"vtune_preset_v = {vtune:.4f}")
    return start["band"], curve, legal_code(start["code"]), vtune, volts


def two_runs(bench, start=None):
    """The settling run and the run on transistors alone. Band, curve and code come from `start`
    (the model's calibration) when given, else from the bench's own ring runs."""
    if start is None:
        top, curve, code, preset = ring_part(bench)
        volts = CURVE_VOLTS
    else:
        top, curve, code, preset, volts = model_start(start)
    curve = probe_part(bench, top, preset, curve, volts)
    vtune = float(np.interp(TARGET, curve, volts))
    print(f"vtune_scaled_v = {vtune:.4f}")

    # settling run, with vtune and vc1 preset where the phase step leaves the slow tail unexcited,
    # from this corner's measured pump and filter when the model's block runs give them
    if start is not None and "pump" in start:
        icp, filter_values = measured_pump(start["pump"], code, vtune), start["filter"]
    else:
        icp, filter_values = code * UNIT_CURRENT, NOMINAL_FILTER
    print(f"preset_pump_ua = {icp * 1e6:.2f}")
    offset = fast_start(icp, local_slope(curve, vtune, volts), PHASE_STEP, filter_values)
    print(f"preset_offset_mv = {offset * 1e3:.2f}")
    (t, (ref, fb, vt)), first_ref = bench.settling(curve, vtune, code, offset, volts, top)
    logic = judge_logic((bench.folder / "settling.log").read_text(), top, code)
    ref_edges = measure.crossings(t, ref, bench.vdd / 2, "rise")
    fb_edges = measure.crossings(t, fb, bench.vdd / 2, "rise")
    settling = judge_settling(ref_edges, fb_edges)
    settled_vtune = float(np.mean(vt[t >= t[-1] - LOCK_HOLD * PERIOD]))
    reference_delay = float(ref_edges[0] - (first_ref + 25e-12))
    print("run: settling run, detector, shifters, pump, filter, preset and bias as schematic "
          "transistors, oscillator and dividers behavioural, fitted to this corner's ring runs and "
          "scaled to the probe's period, "
          f"N = 32, {SETTLE_TIME * 1e9:.0f} ns from a {PHASE_STEP * 1e9:.1f} ns phase step with vtune "
          f"{offset * 1e3:.1f} mV off")
    print(f"settling_locked = {settling['locked']}")
    print("run: kq_ctrl from rtl/ in the settling run through d_cosim (Icarus), its reference and "
          "feedback taken at the detector's inputs, in manual mode at the run's band and code with "
          "32-cycle lock windows; the pump's code bits are driven at the same levels from the first "
          "instant, because the register writes take the first eight reference cycles")
    if logic["lock_ns"] is not None:
        print(f"logic_lock_ns = {logic['lock_ns']:.0f}")
    print(f"logic_locked = {logic['locked']}")
    print_lock_figures(settling)
    print(f"vtune_settled_v = {settled_vtune:.4f}")
    rising = measure.rise_times(t, fb, 0.1 * bench.vdd, 0.9 * bench.vdd)
    print(f"settling_fb_rise_ps = {np.mean(rising) * 1e12:.1f}")

    # transistors alone, from the warm-up's state
    snapshot, next_fb, corrected, slope = warm_part(bench, top, settled_vtune, curve, volts)
    first_ref = next_fb - (settling["offset"] + START_OFFSET)
    stop = first_ref + CHECK_CYCLES * PERIOD + 1.5e-9
    t, waves = bench.transistor_run(control_levels(top, code), corrected, snapshot,
                                    first_ref - reference_delay - 25e-12, stop)
    ref, fb, ckp, ckn, vc1, vt, outp, outn, icc, idd = waves
    ref_edges, fb_edges, ring_edges, walk = check_run(bench, t, (ref, fb, ckp, ckn), first_ref - 0.5e-9,
                                                      CHECK_CYCLES)
    checked = ref_edges[:CHECK_CYCLES + 1]
    vc1_change = float(np.interp(checked[-1], t, vc1) - np.interp(checked[0], t, vc1))
    run = judge_transistors(checked, fb_edges, ring_edges, vc1_change, settling["offset"], walk)
    locked = int(lock_verdict(settling, run) == 1 and logic["locked"] == 1)

    print(f"run: transistors alone, every block as schematic transistors, from the warm-up's state "
          f"at {corrected:.4f} V with the feedback {START_OFFSET * 1e12:.0f} ps behind its settled "
          f"offset, {CHECK_CYCLES} reference cycles")
    print(f"walk_ps = {walk * 1e12:.3f}")
    print(f"start_error_ps = {run['errors'][0] * 1e12:.2f}")
    print(f"end_error_ps = {np.mean(run['errors'][-3:]) * 1e12:.2f}")
    print("# offsets from the settled offset, ps: " + " ".join(f"{e * 1e12:.1f}" for e in run["errors"]))
    print(f"ring_cycles_min = {int(run['counts'].min())}")
    print(f"ring_cycles_max = {int(run['counts'].max())}")
    print(f"count_right = {run['count_right']}")
    print(f"vc1_change_mv = {vc1_change * 1e3:.4f}")
    print(f"correction_right = {run['correction_right']}")
    ref_rise = measure.rise_times(t, ref, 0.1 * bench.vdd, 0.9 * bench.vdd)
    fb_rise = measure.rise_times(t, fb, 0.1 * bench.vdd, 0.9 * bench.vdd)
    print(f"ref_rise_ps = {np.mean(ref_rise) * 1e12:.1f}")
    print(f"fb_rise_ps = {np.mean(fb_rise) * 1e12:.1f}")
    print(f"locked = {locked}")

    # in-lock cycles: from the first after which every offset stays within the tolerance
    outside = np.nonzero(np.abs(run["errors"]) > LOCK_TOLERANCE)[0]
    first_in = int(outside[-1]) + 1 if outside.size else 0
    cycles = CHECK_CYCLES - first_in
    print(f"in_lock_cycles = {cycles}")
    until = t <= checked[-1]
    power = -(bench.vcc * icc + bench.vdd * idd)
    in_lock = checked[min(first_in, CHECK_CYCLES - 1)]
    if cycles == 0:
        print("# no cycle within the lock tolerance, so power is taken over the last checked cycle")
    print(f"power_mw = {measure.average_power(t[until], power[until], in_lock) * 1e3:.3f}")
    runs = {"settling": settling, "transistors": run, "band": top, "code": code, "preset_offset_v": offset}
    if cycles < SPUR_PERIODS:
        print(f"# spur: {cycles} in-lock cycles, {SPUR_PERIODS} needed")
        return runs

    # the spur takes the last whole reference periods of its record, so the record runs a little
    # past the last checked edge to hold all of them
    window = (t >= in_lock) & (t <= checked[-1] + 0.1e-9)
    ripple = measure.tone_amplitude(t[until], vt[until], FREF, in_lock)
    spur = measure.spur_dbc(t[window], (outp - outn)[window], TARGET / 2, FREF, min_periods=SPUR_PERIODS)
    print(f"vtune_ripple_uv = {ripple * 1e6:.3f}")
    print(f"spur_from_ripple_dbc = {20 * np.log10(slope * ripple / (4 * FREF)):.2f}")
    print(f"spur_dbc = {spur:.2f}")
    return runs


def whole_loop(bench):
    top, curve, code, preset = ring_part(bench)
    curve = probe_part(bench, top, preset, curve)
    vtune = float(np.interp(TARGET, curve, CURVE_VOLTS))
    snapshot, next_fb, corrected, slope = warm_part(bench, top, vtune, curve)
    first_ref = next_fb - PHASE_STEP
    delay = 0.1e-9
    stop = first_ref + WHOLE_TIME
    t, waves = bench.transistor_run(control_levels(top, code), corrected, snapshot,
                                    first_ref - delay, stop)
    ref, fb, ckp, ckn, vc1, vt, outp, outn, icc, idd = waves
    ref_edges, fb_edges, ring_edges, walk = check_run(bench, t, (ref, fb, ckp, ckn), first_ref - 0.5e-9,
                                                      2 * LOCK_HOLD)
    settling = judge_settling(ref_edges, fb_edges)
    end = t[-1]
    power = -(bench.vcc * icc + bench.vdd * idd)
    window = t >= end - LOCK_HOLD * PERIOD
    print(f"run: whole transistor loop at N = 32, every block as schematic transistors, "
          f"{WHOLE_TIME * 1e9:.0f} ns from a {PHASE_STEP * 1e9:.1f} ns phase step")
    print(f"locked = {settling['locked']}")
    print_lock_figures(settling)
    print(f"walk_ps = {walk * 1e12:.3f}")
    print(f"power_mw = {measure.average_power(t, power, end - 0.5e-6) * 1e3:.3f}")
    print(f"spur_dbc = {measure.spur_dbc(t[window], (outp - outn)[window], TARGET / 2, FREF):.2f}")
    print(f"vtune_final_v = {float(np.mean(vt[window])):.4f}")


def main():
    folder = Path(env("SIGNOFF_DIR"))
    bench = Bench(folder, float(env("SIGNOFF_VDD")), float(env("SIGNOFF_VCC")))
    write_spiceinit(folder)
    write_kit_cells(folder)
    # KQ_LOOP_WHOLE=1 runs the whole transistor loop instead, which takes hours (make loop-whole)
    if os.environ.get("KQ_LOOP_WHOLE") == "1":
        whole_loop(bench)
    else:
        two_runs(bench)
    for name, seconds in bench.seconds.items():
        print(f"# {name}: {seconds / 60:.2f} CPU minutes")
    print(f"run_minutes = {sum(bench.seconds.values()) / 60:.1f}")
    print(f"cpu_min = {cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        sys.exit(f"loop bench: {error}")
