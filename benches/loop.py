#!/usr/bin/env python3
"""Loop bench: the corner's own ring runs, a settling run and a run on transistors alone."""
import os
import subprocess
import sys
import time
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
PHASE_STEP = 0.3e-9
UNIT_CURRENT = 3.125e-6
TRIM_CONSTANT = 1.25e3          # Icp * Kvco / N in A/(V s)
LOCK_TOLERANCE = 10e-12
LOCK_HOLD = 32
SWEEP_VOLTS = (0.6, 0.9, 1.2, 1.5, 1.8)
RING_RUN = 7e-9
SETTLE_TIME = 1.2e-6
SIGN_OFFSET = 50e-12
CHECK_CYCLES = 17
WHOLE_TIME = 1.3e-6

# A noiseless run stays at the balanced point of the symmetric ring, so 2 fC into one output
# starts it as noise would. An .ic on the ring instead stops the operating point.
KICK = "ikick 0 {node} pulse(0 100u 20p 10p 10p 10p 1)"

BIAS_PORTS = "en ib_ring ib_qdiv ib_div2 ib_load ib_outi ib_outq ib_c2c iref_cp iref_pre vdd vcc vss"
CLOCK_BIAS = ("ib_ring", "ib_qdiv", "ib_div2", "ib_load", "ib_outi", "ib_outq", "ib_c2c")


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


def run_deck(folder, name, text, limit_s):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=limit_s)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {limit_s} s") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    bad = [line.strip() for line in output.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()]
    if done.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed ({done.returncode}): {' | '.join(bad[:3])}; see {log}")


# Deck pieces

def header(title):
    # rshunt puts 1 Gohm from every node to ground: the whole loop's operating point runs into
    # NaN in an HBT's self-heating node without it, and 1 nA at 1 V moves nothing we measure
    return [f"* {title}",
            f".include {env('SIGNOFF_HEADER')}",
            f".include {env('SIGNOFF_NETLIST')}",
            f".include {env('SIGNOFF_DIR')}/kit_cells.spice",
            f".include {ROOT / 'spice/kq_pll.sp'}",
            ".options method=trap rshunt=1e9",
            "vvdd vdd 0 {vdd}",
            "vvcc vcc 0 {vcc}",
            "vvdd_drive vdd_drive 0 {vdd}",
            "vvcc_sampler vcc_sampler 0 {vcc}",
            "vvss vss 0 0"]


def bit_drivers(levels, switch_on=None):
    """Control bits through kit buffers; bits listed in switch_on rise there from 0."""
    lines = []
    for name, level in levels.items():
        if switch_on is not None and name.startswith("code"):
            source = f"{name}_source"
            lines.append(f"v{source} {source} 0 pwl(0 0 {switch_on:.6e} 0 {switch_on + 50e-12:.6e} "
                         f"{{vdd*{level}}})")
            lines.append(f"xbuf_{name} {name} {source} vdd_drive vss sg13g2_buf_1")
        else:
            lines.append(f"xbuf_{name} {name} {'vdd_drive' if level else 'vss'} vdd_drive vss sg13g2_buf_1")
    return lines


def reference(first_edge):
    """125 MHz through 50 ohm into a kit buffer; quiet when first_edge is None."""
    if first_edge is None:
        lines = ["vref_source ref_source 0 0"]
    else:
        lines = [f"vref_source ref_source 0 pulse(0 {{vdd}} {first_edge:.6e} 50p 50p 3.95n 8n)"]
    return lines + ["rref_source ref_source ref_in 50",
                    "xbuf_ref ref ref_in vdd_drive vss sg13g2_buf_2",
                    "cref_wire ref vss 10f"]


def samplers(prefix=""):
    lines = []
    for side in ("i", "q"):
        lines += [f"cwire_{side}p {prefix}out{side}p vss 100f",
                  f"cwire_{side}n {prefix}out{side}n vss 100f",
                  f"isampler_{side} vcc_sampler ib_sampler_{side} 100u",
                  f"rsampler_{side} vcc_sampler ib_sampler_{side} 1meg",
                  f"xsampler_{side} {prefix}out{side}p {prefix}out{side}n ib_sampler_{side} vcc_sampler vss "
                  "kq_sampler_in"]
    return lines


def control(saves, stop, max_step, output="waves.txt"):
    return [".control",
            "set num_threads=1",
            f"save {' '.join(saves)}",
            f"tran {max_step:.3e} {stop:.6e} 0 {max_step:.3e}",
            f"wrdata {output} {' '.join(saves)}",
            ".endc",
            ".end"]


def control_levels(band, code):
    levels = {"en": 1, "lo": 0, "mid": 0, "hi": 0, "s0": 0, "s1": 1}
    levels.update({f"b{k}": (band >> k) & 1 for k in range(4)})
    levels.update({f"code{k}": (code >> k) & 1 for k in range(6)})
    return levels


# The runs

class Bench:
    def __init__(self, folder, vdd, vcc):
        self.folder = folder
        self.vdd = vdd
        self.vcc = vcc
        self.seconds = {}

    def simulate(self, name, lines, columns, limit_s):
        start = time.monotonic()
        run_deck(self.folder, name, "\n".join(lines) + "\n", limit_s)
        self.seconds[name] = time.monotonic() - start
        waves = self.folder / "waves.txt"
        result = measure.read_wrdata(waves, columns)
        waves.rename(self.folder / f"{name}.txt")
        return result

    def ring_deck(self, title, points):
        """Bias, ring and quadrature divider with its loads, vtune forced; one run for each point."""
        lines = header(title)
        lines.append(".param vt=1.2 bit0=0 bit1=0 bit2=0 bit3=0")
        lines += bit_drivers({"en": 1})
        for bit in range(4):
            lines += [f"vb{bit}_source b{bit}_source 0 {{vdd*bit{bit}}}",
                      f"xbuf_b{bit} b{bit} b{bit}_source vdd_drive vss sg13g2_buf_1"]
        lines += ["vforce force 0 {vt}", "rforce force vtune 10", "cvtune vtune vss 25f",
                  f"xbias {BIAS_PORTS} kq_bias",
                  "rcp_standin iref_cp vss 20k", "rpre_standin iref_pre vss 10k",
                  "rconv_standin ib_c2c vss 10k",
                  "xring vtune b0 b1 b2 b3 en ib_ring ckp ckn vdd vcc vss kq_ring",
                  "cr_ckp ckp vss 4f", "cr_ckn ckn vss 4f",
                  "xqdiv ckp ckn ip in qp qn ib_qdiv vcc vss kq_qdiv",
                  "xbuf_i ip in outip outin ib_outi vcc vss kq_outbuf",
                  "xbuf_q qp qn outqp outqn ib_outq vcc vss kq_outbuf",
                  "xdiv2 ip in d2p d2n ib_div2 vcc vss kq_div2",
                  "xload qp qn ib_load vcc vss kq_div2_load",
                  KICK.format(node="ckp")]
        for node in ("ip", "in", "qp", "qn"):
            lines.append(f"cr_{node} {node} vss 8f")
        for node in ("outip", "outin", "outqp", "outqn"):
            lines.append(f"cw_{node} {node} vss 100f")
        lines += ["cr_d2p d2p vss 5f", "cr_d2n d2n vss 5f", ".control", "set num_threads=1",
                  "save v(ckp) v(ckn)"]
        for index, (band, volts) in enumerate(points):
            lines += [f"alterparam vt = {volts}"]
            lines += [f"alterparam bit{bit} = {(band >> bit) & 1}" for bit in range(4)]
            lines += ["reset", f"tran 5p {RING_RUN:.3e} 0 5p",
                      f"wrdata {title}_{index}.txt v(ckp) v(ckn)", "destroy all"]
        return lines + [".endc", ".end"]

    def ring_points(self, name, points):
        """Ring frequency at each (band, vtune) point, each from its own operating point."""
        start = time.monotonic()
        run_deck(self.folder, name, "\n".join(self.ring_deck(name, points)) + "\n", 3600)
        self.seconds[name] = time.monotonic() - start
        freqs = []
        for index in range(len(points)):
            t, (p, n) = measure.read_wrdata(self.folder / f"{name}_{index}.txt", 2)
            window = t > RING_RUN / 2
            freqs.append(measure.frequency(t[window], (p - n)[window]))
        return np.array(freqs)

    def preset(self):
        """Band nearest the target at 1.2 V by a binary search, then its tuning curve."""
        at_mid = {}

        def probe(band):
            if band not in at_mid:
                at_mid[band] = float(self.ring_points(f"ring_band{band}", [(band, 1.2)])[0])
            return at_mid[band]

        low, high = 0, 15
        while high - low > 1:
            middle = (low + high) // 2
            if probe(middle) <= TARGET:
                low = middle
            else:
                high = middle
        band = min((low, high), key=lambda b: abs(probe(b) - TARGET))
        volts = np.array(SWEEP_VOLTS)
        curve = self.ring_points("ring_curve", [(band, v) for v in volts])
        if not np.all(np.diff(curve) > 0):
            raise BenchError(f"band {band}: frequency does not rise with vtune: {curve / 1e9}")
        if not curve[0] < TARGET < curve[-1]:
            raise BenchError(f"band {band} does not reach {TARGET / 1e9} GHz: {curve / 1e9}")
        vtune = float(np.interp(TARGET, curve, volts))
        segment = min(max(int(np.searchsorted(volts, vtune)) - 1, 0), len(volts) - 2)
        kvco = float((curve[segment + 1] - curve[segment]) / (volts[segment + 1] - volts[segment]))
        trimmed = int(round(TRIM_CONSTANT * RATIO / kvco / UNIT_CURRENT))
        return band, volts, curve, vtune, kvco, trimmed

    def settling(self, volts, curve, vtune, code):
        """Detector, shifters, pump, filter, preset and bias on transistors; ring and dividers fitted."""
        lines = header("settling run: transistors with a fitted oscillator and divider")
        levels = {name: value for name, value in control_levels(0, code).items()
                  if name.startswith(("code", "lo", "mid", "hi", "en"))}
        first_ref = 2e-9
        lines += bit_drivers(levels, switch_on=first_ref + 4e-9)
        lines += reference(first_ref)
        lines.append(f"xbias {BIAS_PORTS} kq_bias")
        lines += [f"r{name}_standin {name} vss 10k" for name in CLOCK_BIAS]
        lines.append("xcharge ref fb code0 code1 code2 code3 code4 code5 lo mid hi iref_cp iref_pre "
                     "vtune vdd vcc vss kq_charge")
        lines.append("cvtune vtune vss 25f")

        # oscillator and divide-by-32 as one phase integrator, fitted to this corner's ring
        table = ", ".join(f"{v:.3f}, {f:.6e}" for v, f in zip(volts, curve))
        first_fb = first_ref + 25e-12 + PHASE_STEP
        lines += [f".param tfirst={first_fb - PERIOD:.6e}",
                  "* the phase node holds the deviation of the divided clock in cycles",
                  f"bring 0 phase i=(pwl(v(vtune), {table}) - {TARGET:.6e}) / {RATIO}",
                  "cphase phase 0 1",
                  f"bdivider fb_source 0 v={self.vdd / 2} + {self.vdd / 2}*tanh(sin(2*pi*({FREF:.6e}*"
                  "(time - tfirst) + v(phase)))/0.0178)",
                  "rdivider fb_source fb_in 50",
                  "xbuf_fb fb fb_in vdd_drive vss sg13g2_buf_2",
                  "cfb_wire fb vss 6f",
                  f".ic v(vtune)={vtune:.4f} v(xcharge.vc1)={vtune:.4f} v(phase)=0"]
        saves = ["v(ref)", "v(fb)", "v(vtune)"]
        return self.simulate("settling", lines + control(saves, SETTLE_TIME, 25e-12), 3, 3 * 3600)

    def transistor_deck(self, name, levels, vtune, ref_first, switch_on, stop, saves):
        lines = header(name)
        lines += bit_drivers(levels, switch_on=switch_on)
        lines += reference(ref_first)
        lines.append("xpll ref en b0 b1 b2 b3 code0 code1 code2 code3 code4 code5 lo mid hi s0 s1 "
                     "outip outin outqp outqn vtune vdd vcc vss kq_pll")
        lines += samplers()
        lines.append(f".ic v(vtune)={vtune:.4f} v(xpll.xcharge.vc1)={vtune:.4f}")
        lines.append(KICK.format(node="xpll.xclock.ckp"))
        return lines + control(saves, stop, 5e-12)

    def feedback_edges(self, levels, vtune, stop):
        """Feedback edges with the pump off and the reference quiet."""
        lines = self.transistor_deck("feedback edges, pump off", levels, vtune, None, stop + 1e-6, stop,
                                     ["v(xpll.fb)"])
        t, (fb,) = self.simulate("edges", lines, 1, 3600)
        edges = measure.crossings(t, fb, self.vdd / 2, "rise")
        if edges.size < 2:
            raise BenchError(f"{edges.size} feedback edges within {stop * 1e9:.0f} ns of start")
        return edges

    def reference_delay(self):
        """Delay of the reference driver into a flip-flop clock, from source mid-swing."""
        lines = header("reference driver delay")
        lines += reference(2e-9)
        lines.append("xref_load ref_q ref_qn ref vdd_drive vdd_drive vdd_drive vss sg13g2_dfrbp_1")
        t, (ref,) = self.simulate("reference", lines + control(["v(ref)"], 6e-9, 5e-12), 1, 600)
        edges = measure.crossings(t, ref, self.vdd / 2, "rise")
        if edges.size == 0:
            raise BenchError("the reference driver never switched")
        return float(edges[0] - 2.025e-9)


# Figures

def legal_code(trimmed):
    """The pump code the loop runs with. A trimmed code outside 16 to 63 is what the logic flags as
    trim_err; the bench prints it as trim_code and runs on at the nearest legal code."""
    return min(max(trimmed, 16), 63)


def lock_figures(t, ref, fb, vdd):
    ref_edges = measure.crossings(t, ref, vdd / 2, "rise")
    fb_edges = measure.crossings(t, fb, vdd / 2, "rise")
    times, offsets = measure.edge_pairs(ref_edges, fb_edges, times=True)
    locked, held_from = measure.lock_state(offsets, PERIOD, LOCK_TOLERANCE, LOCK_HOLD)
    error = measure.static_phase_error(ref_edges, fb_edges, LOCK_HOLD)
    settle = times[held_from] - ref_edges[0] if locked else float("nan")
    return locked, error, offsets[0], settle


def two_runs(bench):
    band, volts, curve, vtune, kvco, trimmed = bench.preset()
    code = legal_code(trimmed)
    print(f"preset from this corner's ring sweeps: band {band}, vtune {vtune:.3f} V, "
          f"Kvco {kvco / 1e6:.0f} MHz/V, pump code {code}")
    print(f"band = {band}")
    print(f"trim_code = {trimmed}")
    print(f"vtune_preset_v = {vtune:.4f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.1f}")
    print(f"pump_code = {code}")

    # settling run
    t, (ref, fb, vt) = bench.settling(volts, curve, vtune, code)
    locked, error, initial, settle = lock_figures(t, ref, fb, bench.vdd)
    final = float(np.mean(vt[t >= t[-1] - 64e-9]))
    print("run: settling run, detector, shifters, pump, filter, preset and bias as schematic "
          "transistors, oscillator and dividers behavioural and fitted to this corner's ring sweep, "
          f"N = 32, {SETTLE_TIME * 1e9:.0f} ns from a {PHASE_STEP * 1e9:.1f} ns phase step")
    print(f"locked = {locked}")
    print(f"static_phase_error_ps = {abs(error) * 1e12:.3f}")
    print(f"signed_phase_error_ps = {error * 1e12:.3f}")
    print(f"initial_error_ps = {initial * 1e12:.1f}")
    if locked:
        print(f"settle_ns = {settle * 1e9:.0f}")
    print(f"vtune_settled_v = {final:.4f}")

    # transistors alone, started in lock
    levels = control_levels(band, code)
    delay = bench.reference_delay()
    edges = bench.feedback_edges(levels, final, 30e-9)
    start = edges[edges > 12e-9][0] if np.any(edges > 12e-9) else edges[-1]
    first_ref = start - (error + SIGN_OFFSET) - delay - 25e-12
    while first_ref > 2e-9 + PERIOD:
        first_ref -= PERIOD
    switch_on = start - PERIOD / 2
    stop = start + CHECK_CYCLES * PERIOD + 1e-9
    saves = ["v(ref)", "v(xpll.fb)", "v(xpll.xclock.ckp)", "v(xpll.xclock.ckn)", "v(xpll.xcharge.vc1)",
             "v(outip)", "v(outin)", "i(vvcc)", "i(vvdd)"]
    lines = bench.transistor_deck("transistors alone, started in lock", levels, final, first_ref,
                                  switch_on, stop, saves)
    t, (ref, fb, ckp, ckn, vc1, outp, outn, icc, idd) = bench.simulate("transistors", lines, 9, 3 * 3600)
    window = t >= start - 1e-9
    fb_edges = measure.crossings(t[window], fb[window], bench.vdd / 2, "rise")
    ring_edges = measure.crossings(t[window], (ckp - ckn)[window], 0.0, "rise")
    counts = [int(np.sum((ring_edges >= a) & (ring_edges < b))) for a, b in zip(fb_edges[:-1], fb_edges[1:])]
    if len(counts) < 10:
        raise BenchError(f"only {len(counts)} reference cycles in the transistor run")
    ref_edges = measure.crossings(t, ref, bench.vdd / 2, "rise")
    offsets = measure.edge_pairs(ref_edges[ref_edges > start - 2e-9], fb_edges, min_pairs=10)
    drift = float(np.interp(fb_edges[-1], t, vc1) - np.interp(fb_edges[0], t, vc1))
    power = -(bench.vcc * icc + bench.vdd * idd)
    spur_window = t >= fb_edges[0]
    print(f"run: transistors alone, every block as schematic transistors, started in lock at "
          f"{final:.4f} V with the feedback {SIGN_OFFSET * 1e12:.0f} ps behind its settled offset, "
          f"{len(counts)} reference cycles")
    print(f"ring_cycles_min = {min(counts)}")
    print(f"ring_cycles_max = {max(counts)}")
    print(f"count_right = {int(all(c == RATIO for c in counts))}")
    print(f"vc1_change_mv = {drift * 1e3:.4f}")
    # a feedback edge behind the reference (positive offset) must raise vc1, and the reverse
    mean_offset = float(np.mean(offsets))
    print(f"offset_mean_ps = {mean_offset * 1e12:.2f}")
    print(f"correction_right = {int(drift * mean_offset > 0)}")
    print(f"power_mw = {measure.average_power(t, power, fb_edges[0]) * 1e3:.3f}")
    print(f"spur_dbc = {measure.spur_dbc(t[spur_window], (outp - outn)[spur_window], TARGET / 2, FREF):.2f}")


def whole_loop(bench):
    band, volts, curve, vtune, kvco, trimmed = bench.preset()
    code = legal_code(trimmed)
    print(f"preset from this corner's ring sweeps: band {band}, vtune {vtune:.3f} V, "
          f"Kvco {kvco / 1e6:.0f} MHz/V, pump code {code}")
    print(f"trim_code = {trimmed}")
    levels = control_levels(band, code)
    delay = bench.reference_delay()
    edges = bench.feedback_edges(levels, vtune, 30e-9)
    start = edges[edges > 12e-9][0] if np.any(edges > 12e-9) else edges[-1]
    first_ref = start - PHASE_STEP - delay - 25e-12
    while first_ref > 2e-9 + PERIOD:
        first_ref -= PERIOD
    saves = ["v(ref)", "v(xpll.fb)", "v(vtune)", "v(outip)", "v(outin)", "i(vvcc)", "i(vvdd)"]
    lines = bench.transistor_deck("whole transistor loop", levels, vtune, first_ref, start - PERIOD / 2,
                                  start + WHOLE_TIME, saves)
    t, (ref, fb, vt, outp, outn, icc, idd) = bench.simulate("whole", lines, 7, 6 * 3600)
    keep = t >= start - 1e-9
    locked, error, initial, settle = lock_figures(t[keep], ref[keep], fb[keep], bench.vdd)
    end = t[-1]
    power = -(bench.vcc * icc + bench.vdd * idd)
    spur_window = t >= end - 256e-9
    print(f"run: whole transistor loop at N = 32, every block as schematic transistors, "
          f"{WHOLE_TIME * 1e9:.0f} ns from a {PHASE_STEP * 1e9:.1f} ns phase step")
    print(f"locked = {locked}")
    print(f"static_phase_error_ps = {abs(error) * 1e12:.3f}")
    print(f"signed_phase_error_ps = {error * 1e12:.3f}")
    print(f"initial_error_ps = {initial * 1e12:.1f}")
    if locked:
        print(f"settle_ns = {settle * 1e9:.0f}")
    print(f"power_mw = {measure.average_power(t, power, end - 0.5e-6) * 1e3:.3f}")
    print(f"spur_dbc = {measure.spur_dbc(t[spur_window], (outp - outn)[spur_window], TARGET / 2, FREF):.2f}")
    print(f"vtune_final_v = {float(np.mean(vt[t >= end - 64e-9])):.4f}")


def main():
    # KQ_LOOP_WHOLE=1 runs the whole transistor loop instead, which takes hours (make loop-whole)
    whole = os.environ.get("KQ_LOOP_WHOLE") == "1"
    folder = Path(env("SIGNOFF_DIR"))
    bench = Bench(folder, float(env("SIGNOFF_VDD")), float(env("SIGNOFF_VCC")))
    write_spiceinit(folder)
    write_kit_cells(folder)
    if whole:
        whole_loop(bench)
    else:
        two_runs(bench)
    minutes = sum(bench.seconds.values()) / 60
    print(f"run_minutes = {minutes:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        sys.exit(f"loop bench: {error}")
