#!/usr/bin/env python3
"""Device stress bench: every device of every leaf block against the kit's guaranteed ratings."""
import csv
import os
import resource
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CONFIG = ROOT / "signoff/kilquad.toml"
TOP_DECK = ROOT / "spice/kq_pll.sp"

# Ratings in volts. lv MOS: the model cards' stated drain-source maximum and 1.6 V across any pair.
# npn13G2: the process specification's minimum BVCEO (section 3.1) wherever the base sees a high
# impedance, and its minimum BVEBO. npn13G2V: minimum BVCEO of section 3.3; we hold its reverse
# Vbe to the npn13G2 figure because no separate minimum is given for it.
LV_VDS = 1.5
LV_PAIR = 1.6
HV_VDS = 3.0
HV_VGS = 3.0
NPN_VCE = 1.4
NPN_VCE_LOW_IMPEDANCE = 2.0
NPN_VEB = 1.0
NPNV_VCE = 2.2

DEVICE_KINDS = {
    "sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv",
    "sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv",
    "npn13g2": "npn", "npn13g2v": "npnv",
}
TERMINALS = {"lv": ("d", "g", "s", "b"), "hv": ("d", "g", "s", "b"),
             "npn": ("c", "b", "e", "sub"), "npnv": ("c", "b", "e", "sub")}
PASSIVES = {"rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim"}
GROUND = {"0", "gnd"}
SUPPLIES = {"vdd", "vcc"}

# Switching pairs whose base is driven from a low impedance, with the emitter followers that drive
# it. They may reach 2.0 V only at instants when their own current times the followers' 1/gm,
# both from the run, is at most LOW_IMPEDANCE_DROP. Before the bias starts the followers carry
# nothing, so the base is high impedance there and the pair is held to 1.4 V.
LOW_IMPEDANCE = {
    **{("kq_outbuf", f"xqa{k}"): ("xqf1", "xqf2", "xqf3", "xqf4") for k in range(1, 5)},
    **{("kq_outbuf", f"xqb{k}"): ("xqf5", "xqf6", "xqf7", "xqf8") for k in range(1, 5)},
    ("kq_cml2cmos", "xqa"): ("xqf1",),
    ("kq_cml2cmos", "xqb"): ("xqf2",),
    **{("kq_qdiv", name): ("xqf1", "xqf2", "xqf3", "xqf4") for name in ("xqm5", "xqm6", "xqs7", "xqs8")},
    **{("kq_qdiv", name): ("xqf5", "xqf6", "xqf7", "xqf8") for name in ("xqm7", "xqm8", "xqs5", "xqs6")},
    **{("kq_div2", name): ("xqf1",) for name in ("xqm5", "xqs6")},
    **{("kq_div2", name): ("xqf2",) for name in ("xqm6", "xqs5")},
}
# In the kit's npn13G2 model at 1 mA (hbt_bcs, -40 C) the collector current doubles at 1.83 V
# with the base current held, at 2.31 V through 1 kohm and at 2.61 V through 100 ohm, so the
# 2.0 V allowance holds only while Ic times the base source resistance stays under 0.1 V.
LOW_IMPEDANCE_DROP = 0.1
BOLTZMANN_OVER_Q = 8.617333e-5

# HBTs held off by a power-down clamp, each with the clamps that tie its base and its emitter
# to ground, which the design keeps under 1 kohm in all. At a sample where its collector
# current is under HELD_OFF_AMPS and every clamp's gate is at least CLAMP_GATE above its
# source, such a device may see the supply: no current flows to be multiplied, and the card's
# vbc_max is 5.1 V. Each entry maps (block, device) to its clamps, for example
# ("kq_ring", "xqtr"): ("xmcd", "xmcer"). None is listed while kq_ring has no power-down.
HELD_OFF = {}
HELD_OFF_AMPS = 1e-6
CLAMP_GATE = 1.8

# The charge cases start from zero like the power-up case, because their operating point fails
# at tt and ss_hot (NaN in the npn13G2 self-heating limiter). The supplies ramp in RAMP, the bias
# has settled by 0.8 us at tt, and each case begins at WARM. Only the case itself is judged.
RAMP = 0.5e-6
WARM = 1.1e-6
WARM_STEP = 2e-9


class StressError(Exception):
    pass


# Netlist reading

@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    bare: list = field(default_factory=list)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_instance(line):
    """Name, nodes and subcircuit of an X line; parameters are dropped."""
    words = line.lower().split()
    head = []
    for word in words[1:]:
        if "=" in word:
            break
        head.append(word)
    if len(head) < 2:
        raise StressError(f"cannot read instance line: {line!r}")
    return words[0], head[:-1], head[-1]


def read_subcircuits(text, into=None):
    library = {} if into is None else into
    current = None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise StressError(f".subckt {words[1]} opens inside {current.name}")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1], ports)
        elif words[0] == ".ends":
            if current is None:
                raise StressError(".ends with no .subckt open")
            library.setdefault(current.name, current)
            current = None
        elif current is not None:
            if words[0][0] == "x":
                current.instances.append(split_instance(line))
            elif words[0][0] in "mqdj":
                current.bare.append(words[0])
    if current is not None:
        raise StressError(f".subckt {current.name} is never closed")
    return library


@dataclass
class Device:
    path: str
    kind: str
    block: str
    nodes: dict


def flatten(top_instances, library, blocks):
    """Every rated device below the given top-level X lines, with its terminals as top-level nodes."""
    devices = []

    def expand(path, cell, mapping, block):
        if cell not in library:
            raise StressError(f"{path}: no subcircuit named {cell}")
        if library[cell].bare:
            raise StressError(f"{path}: {library[cell].bare[0]} is a bare device with no kit rating")
        for name, nodes, child in library[cell].instances:
            child_path = f"{path}.{name}"
            mapped = [node if node in GROUND else mapping.get(node, f"{path}.{node}") for node in nodes]
            mapped = ["0" if node in GROUND else node for node in mapped]
            visit(child_path, nodes=mapped, cell=child, block=block)

    def visit(path, nodes, cell, block):
        if cell in DEVICE_KINDS:
            kind = DEVICE_KINDS[cell]
            if len(nodes) != 4:
                raise StressError(f"{path}: {cell} with {len(nodes)} terminals, 4 expected")
            if block is None:
                raise StressError(f"{path}: {cell} outside every leaf block")
            devices.append(Device(path, kind, block, dict(zip(TERMINALS[kind], nodes))))
            return
        if cell in PASSIVES:
            return
        if cell not in library:
            raise StressError(f"{path}: no subcircuit or rated device named {cell}")
        ports = library[cell].ports
        if len(ports) != len(nodes):
            raise StressError(f"{path}: {cell} has {len(ports)} ports, {len(nodes)} connected")
        expand(path, cell, dict(zip(ports, nodes)), cell if cell in blocks else block)

    for line in top_instances:
        name, nodes, cell = split_instance(line)
        visit(name, ["0" if node in GROUND else node for node in nodes], cell, cell if cell in blocks else None)
    return devices


def covered_blocks(top_instances, library, blocks):
    """Leaf blocks instantiated below the given X lines, rated devices or not."""
    seen = set()

    def walk(cell):
        if cell in blocks:
            seen.add(cell)
        for _, _, child in library.get(cell, Subcircuit(cell, [])).instances:
            walk(child)

    for line in top_instances:
        walk(split_instance(line)[2])
    return seen


def is_bipolar(device):
    return device.kind in ("npn", "npnv")


def is_follower(device):
    """A bipolar device that is not diode-connected. Its collector may sit on a supply or behind a
    small resistor that keeps its Vce down."""
    return is_bipolar(device) and device.nodes["c"] != device.nodes["b"]


def followers(devices):
    """Emitter followers: bipolar devices with the emitter on the base of another bipolar device.
    Maps each such base node to the followers on it."""
    bases = {device.nodes["b"] for device in devices if is_bipolar(device)}
    driven = {}
    for device in devices:
        if is_follower(device) and device.nodes["e"] in bases:
            driven.setdefault(device.nodes["e"], []).append(device.path)
    return driven


def current_name(device, terminal="e"):
    """ngspice vector of the emitter (or collector) current of a kit bipolar instance."""
    model = "npn13g2v" if device.kind == "npnv" else "npn13g2"
    return f"@q.{device.path}.q{model}[i{terminal}]"


# Waveforms

def read_raw(path):
    """Time and node voltages from an ngspice raw file (binary or ASCII, real, one plot)."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path}: no raw file")
    data = path.read_bytes()
    names, points, count, body, binary = [], None, None, None, None
    offset = 0
    while offset < len(data):
        end = data.find(b"\n", offset)
        if end < 0:
            break
        line = data[offset:end].decode("ascii", errors="replace").strip()
        offset = end + 1
        key = line.split(":", 1)[0].lower()
        if key == "flags" and "complex" in line.lower():
            raise StressError(f"{path}: complex data")
        elif key in ("no. variables", "no. points"):
            try:
                number = int(line.split(":", 1)[1])
            except ValueError:
                raise StressError(f"{path}: garbled header line {line!r}") from None
            if key == "no. variables":
                count = number
            else:
                points = number
        elif key == "variables":
            if count is None:
                raise StressError(f"{path}: variables listed before their count")
            for _ in range(count):
                end = data.find(b"\n", offset)
                if end < 0:
                    raise StressError(f"{path}: variable list ends early")
                words = data[offset:end].decode("ascii").split()
                offset = end + 1
                if len(words) < 3:
                    raise StressError(f"{path}: garbled variable line {words}")
                names.append(words[1].lower())
        elif key in ("binary", "values"):
            body, binary = data[offset:], key == "binary"
            break
    if body is None or count is None or points is None or len(names) != count:
        raise StressError(f"{path}: not an ngspice raw file")
    if binary:
        if len(body) < 8 * count * points:
            raise StressError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")
        table = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    else:
        words = body.decode("ascii", errors="replace").split()
        values = []
        try:
            for point in range(points):
                start = point * (count + 1)
                if int(words[start]) != point:
                    raise StressError(f"{path}: point {point} out of order")
                values.append([float(word) for word in words[start + 1:start + 1 + count]])
        except (IndexError, ValueError):
            raise StressError(f"{path}: garbled or short ASCII data") from None
        table = np.array(values)
    if points < 2 or not np.all(np.isfinite(table)):
        raise StressError(f"{path}: fewer than two points or a value that is not finite")
    if names[0] != "time" or np.any(np.diff(table[:, 0]) < 0):
        raise StressError(f"{path}: first vector is not a rising time")
    waves = {}
    for column, name in enumerate(names[1:], start=1):
        if name.startswith(("v(", "i(")) and name.endswith(")"):
            name = name[2:-1]
        waves[name] = table[:, column]
    return table[:, 0], waves


def after(t, waves, start):
    """The part of a run from start on."""
    keep = t >= start
    if np.count_nonzero(keep) < 2:
        raise StressError(f"fewer than two points after {start * 1e9:.1f} ns")
    return t[keep], {name: wave[keep] for name, wave in waves.items()}


def node_wave(waves, node, length):
    if node == "0":
        return np.zeros(length)
    if node not in waves:
        raise StressError(f"node {node} was not saved")
    return waves[node]


# Ratings

@dataclass
class Stress:
    ratio: float
    pair: str
    volts: float
    limit: float
    base_ohm: float = None
    base_drop: float = None
    held_off: bool = False


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (celsius + 273.15)


def base_resistance(driver_currents, celsius):
    """1/gm of the followers on a base, sample by sample, from their summed emitter current."""
    total = np.sum(np.abs(np.asarray(driver_currents, dtype=float)), axis=0)
    if total.ndim != 1:
        raise StressError("driver currents must be one waveform per follower")
    with np.errstate(divide="ignore"):
        return np.where(total > 0, thermal_voltage(celsius) / np.maximum(total, 1e-30), np.inf)


def time_average(t, wave):
    if t.size < 2 or t[-1] <= t[0]:
        raise StressError("no time span to average over")
    return float(np.sum(0.5 * (wave[1:] + wave[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def device_stress(kind, volts, base_ohm=None, collector_amps=None, held_off=None, supply=None):
    """Worst terminal pair of one device; volts maps terminal letters to waveforms. base_ohm, for a
    listed pair, is its base source resistance and collector_amps its own current (each one value
    or one per sample). held_off marks the samples where a clamped HBT is held off, and there its
    Vce is judged against supply."""
    def peak(a, b):
        return float(np.max(volts[a] - volts[b]))

    def both(a, b):
        return max(peak(a, b), peak(b, a))

    checks = []
    base_at_peak = None
    drop_at_peak = None
    held_at_peak = False
    if kind == "lv":
        checks.append(("vds", both("d", "s"), LV_VDS))
        for i, a in enumerate(TERMINALS["lv"]):
            for b in TERMINALS["lv"][i + 1:]:
                checks.append((f"v{a}{b}", both(a, b), LV_PAIR))
    elif kind == "hv":
        checks += [("vds", both("d", "s"), HV_VDS), ("vgs", both("g", "s"), HV_VGS)]
    elif kind in ("npn", "npnv") and held_off is not None:
        if base_ohm is not None:
            raise StressError("a held-off device cannot also be a listed pair")
        if supply is None:
            raise StressError("a held-off device needs the supply to be judged against")
        vce = np.asarray(volts["c"] - volts["e"], dtype=float)
        held = np.broadcast_to(np.asarray(held_off, dtype=bool), vce.shape)
        rating = NPNV_VCE if kind == "npnv" else NPN_VCE
        limits = np.where(held, np.broadcast_to(np.asarray(supply, dtype=float), vce.shape), rating)
        if np.any(limits <= 0):
            raise StressError("a held-off device is judged against a supply that is not up")
        at = int(np.argmax(vce / limits))
        checks += [("vce", float(vce[at]), float(limits[at])), ("veb", peak("e", "b"), NPN_VEB)]
        held_at_peak = bool(held[at])
    elif kind == "npnv":
        checks += [("vce", peak("c", "e"), NPNV_VCE), ("veb", peak("e", "b"), NPN_VEB)]
    elif kind == "npn":
        vce = np.asarray(volts["c"] - volts["e"], dtype=float)
        if base_ohm is None:
            checks.append(("vce", float(np.max(vce)), NPN_VCE))
        else:
            if collector_amps is None:
                raise StressError("a listed pair needs its own current to be judged")
            ohms = np.broadcast_to(np.asarray(base_ohm, dtype=float), vce.shape)
            amps = np.abs(np.broadcast_to(np.asarray(collector_amps, dtype=float), vce.shape))
            if not np.all(np.isfinite(amps)):
                raise StressError("a listed pair's current is not a number")
            with np.errstate(invalid="ignore"):
                drops = np.where(amps > 0, ohms * amps, 0.0)
            drops = np.where(np.isnan(drops), np.inf, drops)
            limits = np.where(drops <= LOW_IMPEDANCE_DROP, NPN_VCE_LOW_IMPEDANCE, NPN_VCE)
            at = int(np.argmax(vce / limits))
            checks.append(("vce", float(vce[at]), float(limits[at])))
            base_at_peak = float(ohms[at])
            drop_at_peak = float(drops[at])
        checks.append(("veb", peak("e", "b"), NPN_VEB))
    else:
        raise StressError(f"no rating for device kind {kind}")
    name, value, limit = max(checks, key=lambda check: check[1] / check[2])
    if name != "vce":
        base_at_peak = drop_at_peak = None
        held_at_peak = False
    return Stress(value / limit, name, value, limit, base_at_peak, drop_at_peak, held_at_peak)


def held_off_samples(waves, size, collector, clamps):
    """Samples where a clamped HBT is held off: its collector current under HELD_OFF_AMPS and
    every clamp's gate at least CLAMP_GATE above its source."""
    if collector not in waves:
        raise StressError(f"collector current {collector} was not saved")
    held = np.abs(waves[collector]) < HELD_OFF_AMPS
    for clamp in clamps:
        gate = node_wave(waves, clamp.nodes["g"], size) - node_wave(waves, clamp.nodes["s"], size)
        held &= gate >= CLAMP_GATE
    return held


def judge(devices, waves, t, low_impedance, celsius=25.0, per_sample=True, held_off=None):
    """Per device, its worst Stress; low_impedance maps listed paths to their followers' currents
    and held_off clamped paths to their collector current and clamp devices. Where the clocks
    run, a follower's current swings with the signal, so per_sample=False takes its bias from
    the mean current over the run instead."""
    held_off = held_off or {}
    result = {}
    for device in devices:
        volts = {terminal: node_wave(waves, node, t.size) for terminal, node in device.nodes.items()}
        if device.path in held_off:
            collector, clamps = held_off[device.path]
            held = held_off_samples(waves, t.size, collector, clamps)
            result[device.path] = device_stress(device.kind, volts, held_off=held,
                                                supply=node_wave(waves, "vcc", t.size))
            continue
        ohms = amps = None
        if device.path in low_impedance:
            currents = [node_wave(waves, name, t.size) for name in low_impedance[device.path]]
            amps = node_wave(waves, current_name(device), t.size)
            if not per_sample:
                currents = [np.full(t.size, time_average(t, current)) for current in currents]
                amps = np.full(t.size, time_average(t, amps))
            ohms = base_resistance(currents, celsius)
        result[device.path] = device_stress(device.kind, volts, ohms, amps)
    return result


def keep_worst(table, stresses, label):
    """Merge one case's stresses into table, which maps each path to its worst (Stress, case)."""
    for path, stress in stresses.items():
        if path not in table or stress.ratio > table[path][0].ratio:
            table[path] = (stress, label)


def worst(stresses):
    if not stresses:
        raise StressError("no device was judged")
    path = max(stresses, key=lambda key: stresses[key].ratio)
    return path, stresses[path]


# Decks

def env(name):
    value = os.environ.get(name)
    if not value:
        raise StressError(f"{name} is not set; the stress bench runs under signoff")
    return value


BIAS = ("xbias en ib_ring ib_qdiv ib_div2 ib_load ib_outi ib_outq ib_c2c iref_cp iref_pre "
        "vdd vcc 0 kq_bias")
CHARGE = ("xcharge ref fb_pfd code0 code1 code2 code3 code4 code5 lo mid hi iref_cp iref_pre vtune "
          "vdd vcc 0 kq_charge")
# The bench holds the tail filter's bypass open.
CLOCK_HAS_BYPASS = True
CLOCK = ("xclock vtune b0 b1 b2 b3 ring_en " + ("0 " if CLOCK_HAS_BYPASS else "")
         + "s0 s1 ib_ring ib_qdiv ib_div2 ib_load ib_outi ib_outq "
         "ib_c2c fb outip outin outqp outqn vdd vcc 0 kq_clock")
SAMPLERS = [f"xsampler_{side} out{side}p out{side}n ib_sampler_{side} vcc 0 kq_sampler_in" for side in "iq"]

# route loads of the kq_pll top level
ROUTES = {"ib_ring": 15e-15, "ib_qdiv": 12e-15, "ib_div2": 12e-15, "ib_load": 12e-15,
          "ib_outi": 15e-15, "ib_outq": 15e-15, "ib_c2c": 12e-15, "iref_cp": 10e-15,
          "iref_pre": 10e-15, "vtune": 25e-15, "fb": 6e-15}
CLOCK_OUTPUTS = ("ib_ring", "ib_qdiv", "ib_div2", "ib_load", "ib_outi", "ib_outq", "ib_c2c")
CHARGE_OUTPUTS = ("iref_cp", "iref_pre")

# Resistors in place of the diode inputs of the blocks that a group leaves out, sized to each
# input's voltage at tt (0.79 V for the ring, 0.94 to 0.99 V for the others at 100 uA, 0.84 V at
# 25 uA for the pump and 0.83 V at 100 uA for the preset).
BIAS_STAND_INS = {"ib_ring": 7.9e3, "ib_qdiv": 9.5e3, "ib_div2": 9.5e3, "ib_load": 9.5e3,
                  "ib_outi": 9.5e3, "ib_outq": 9.5e3, "ib_c2c": 9.5e3,
                  "iref_cp": 34e3, "iref_pre": 8.2e3}


@dataclass
class Group:
    instances: list
    outputs: tuple
    extra: list


GROUPS = {
    "chain": Group([BIAS, CHARGE, CLOCK, *SAMPLERS], CLOCK_OUTPUTS + CHARGE_OUTPUTS,
                   ["rfb_wire fb fb_pfd 1"]),
    # the detector's flip-flop clock pin stands in for kq_pfd on fb
    "clock": Group([BIAS, CLOCK, *SAMPLERS], CLOCK_OUTPUTS, ["cpfd_fb fb 0 2f"]),
    # the V-to-I gates stand in for kq_ring on vtune
    "charge": Group([BIAS, CHARGE], CHARGE_OUTPUTS, ["cring_vtune vtune 0 50f"]),
}


def group_lines(group):
    nets = {word for line in group.instances for word in line.split()}
    lines = [f"cr_{net} {net} 0 {farads * 1e15:g}f" for net, farads in ROUTES.items() if net in nets]
    lines += [f"rstand_{net} {net} 0 {ohms:g}" for net, ohms in BIAS_STAND_INS.items()
              if net not in group.outputs]
    if any(line.startswith("xsampler") for line in group.instances):
        for side in "iq":
            lines += [f"cwire_{side}p out{side}p 0 100f", f"cwire_{side}n out{side}n 0 100f",
                      f"isampler_{side} vcc ib_sampler_{side} 100u",
                      f"rsampler_{side} vcc ib_sampler_{side} 1meg"]
    return lines + group.extra


def buffered(name, source):
    return [f"v{name}_source {name}_source 0 {source}",
            f"x{name}_buffer {name} {name}_source vdd_drive 0 sg13g2_buf_1"]


def held(node, source, release):
    """A source that holds a node through the operating point and lets go at the start."""
    tag = node.replace(".", "_")
    return [f"vhold_{tag} hold_{tag} 0 {source}",
            f"shold_{tag} hold_{tag} {node} release_{tag} 0 hold_switch",
            f"vrelease_{tag} release_{tag} 0 pwl(0 1 {release:g} 1 {release + 10e-12:g} 0)"]


@dataclass
class Case:
    name: str
    group: str
    lines: list
    stop: float
    step: float
    points: int
    from_zero: bool = False
    warm: float = 0.0
    levels: list = field(default_factory=list)
    swings: list = field(default_factory=list)
    moves: list = field(default_factory=list)
    options: str = ""


def chain_lines(vdd, vcc, en):
    """The whole chain with the ring disabled, from supply and en waveforms."""
    lines = [f"vvdd vdd 0 {vdd}", f"vvcc vcc 0 {vcc}", f"vvdd_drive vdd_drive 0 {vdd}"]
    lines += buffered("en", en)
    lines += buffered("ring_en", "0")
    for bit in range(6):
        lines += buffered(f"code{bit}", "{vdd}")
    for bit in range(4):
        lines += buffered(f"b{bit}", "{vdd}")
    lines += buffered("s0", "0") + buffered("s1", "{vdd}")
    lines += buffered("lo", "0") + buffered("mid", "{vdd}") + buffered("hi", "0")
    lines += ["vref_source ref_source 0 0",
              "rref_source ref_source ref_in 50",
              "xref_buffer ref ref_in vdd_drive 0 sg13g2_buf_2",
              # vtune held at the top of its swing, standing in for a charged filter
              "vvtune vtune_source 0 pwl(0 0 0.5u 1.8)",
              "rvtune vtune_source vtune 100"]
    return lines


def power_case():
    """Supplies ramped together from zero and en toggled."""
    lines = chain_lines("pwl(0 0 0.5u {vdd})", "pwl(0 0 0.5u {vcc})",
                        "pwl(0 {vdd} 1.3u {vdd} 1.3001u 0 1.6u 0 1.6001u {vdd})")
    levels = [("xbias.nb", 1.25e-6, 0.5, None), ("xbias.nb", 1.55e-6, None, 0.2),
              ("xbias.nb", 2.15e-6, 0.5, None)]
    # trtol=1 and 1 ns, because with the default the 2 ns steps run over the converter's first edge
    # after the bias restarts, and the TSPC's dynamic nodes then print 1.53 V that 0.25 ns steps do
    # not show. With trtol=1 at 2 ns the ff_cold run stopped in a sampler tail at the same edge.
    return Case("power", "chain", lines, 2.2e-6, 1e-9, 5000, from_zero=True, levels=levels,
                options="trtol=1")


def steady_supplies():
    lines = ["vvdd vdd 0 {vdd}", "vvcc vcc 0 {vcc}", "vvdd_drive vdd_drive 0 {vdd}"]
    return lines + buffered("en", "{vdd}")


def warm_supplies():
    lines = [f"vvdd vdd 0 pwl(0 0 {RAMP:g} {{vdd}})", f"vvcc vcc 0 pwl(0 0 {RAMP:g} {{vcc}})",
             f"vvdd_drive vdd_drive 0 pwl(0 0 {RAMP:g} {{vdd}})"]
    return lines + buffered("en", "{vdd}")


def pwl_from(start, *points):
    """A pwl held at its first value until start, then given in ns after it."""
    text = " ".join(f"{start + nanoseconds * 1e-9:.6g} {value}" for nanoseconds, value in points)
    return f"pwl(0 {points[0][1]} {text})"


def step_grid(start, stop, step):
    # breakpoints every step from start on, so the step limit holds there while the warm-up runs
    # at the coarse limit
    times = np.arange(start, stop + step / 2, step)
    corners = " ".join(f"{time:.6g} {0 if index % 2 else 1e-3}" for index, time in enumerate(times))
    return [f"vgrid step_grid 0 pwl(0 0 {corners})", "rgrid step_grid 0 1meg"]


def ring_case(band, vtune):
    """Ring, dividers, buffers and samplers at one band and one end of vtune, the ring started and
    stopped by its own en."""
    lines = steady_supplies()
    lines += buffered("ring_en", "pwl(0 0 0.2n 0 0.25n {vdd} 4n {vdd} 4.05n 0)")
    for bit in range(4):
        lines += buffered(f"b{bit}", "{vdd}" if (band >> bit) & 1 else "0")
    lines += buffered("s0", "0") + buffered("s1", "{vdd}")
    lines += [# vtune held at one end of its swing, standing in for the filter and pump
              f"vvtune vtune_source 0 {vtune}",
              "rvtune vtune_source vtune 100",
              # 10 fC into one ring output once its tails are on starts the symmetric ring, which
              # can stay balanced after a 2 fC kick during the en edge
              "ikick 0 xclock.ckp pulse(0 100u 0.6n 10p 10p 90p 1)"]
    levels = [("xbias.nb", 0.0, 0.5, None)]
    swings = [("xclock.ckp", "xclock.ckn", 2e-9, 3.9e-9, 0.1)]
    # 2.5 ps, because at 5 ps the step collapses in kq_bias's start-up sense as the ring starts at band 15 at
    # ff_cold
    return Case(f"band{band}", "clock", lines, 4.6e-9, 2.5e-12, 6000, levels=levels, swings=swings)


def pump_case(band, vtune, preset):
    """Detector, shifters, pump at code 63, filter and preset, with vtune at one end of its swing and
    the preset on at the far tap: a wide UP pulse, a wide DN pulse, then the preset moved to mid."""
    lines = warm_supplies() + step_grid(WARM - 0.1e-9, WARM + 6e-9, 25e-12)
    for bit in range(6):
        lines += buffered(f"code{bit}", "{vdd}")
    lines += buffered(preset, pwl_from(WARM, (0, "{vdd}"), (5.3, "{vdd}"), (5.35, 0)))
    lines += buffered("mid", pwl_from(WARM, (0, 0), (5.3, 0), (5.35, "{vdd}")))
    lines += buffered("hi" if preset == "lo" else "lo", "0")
    ref = pwl_from(WARM, (0, 0), (1.5, 0), (1.55, "{vdd}"), (3.2, "{vdd}"), (3.25, 0), (5, 0), (5.05, "{vdd}"))
    feedback = pwl_from(WARM, (0, 0), (2.7, 0), (2.75, "{vdd}"), (3.6, "{vdd}"), (3.65, 0), (3.8, 0),
                          (3.85, "{vdd}"))
    lines += [f"vref_source ref_source 0 {ref}",
              "rref_source ref_source ref_in 50",
              "xref_buffer ref ref_in vdd_drive 0 sg13g2_buf_2",
              f"vfb_source fb_source 0 {feedback}",
              "rfb_source fb_source fb_in 50",
              "xfb_buffer fb_pfd fb_in vdd_drive 0 sg13g2_buf_2",
              ".model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13"]
    # vtune and vc1 float behind the tri-stated pump, so a bench source holds them at the case's
    # end through the warm-up and lets go 1 ns into the case, the instant the preset switches to
    # the far tap
    hold = f"pwl(0 0 {RAMP:g} {vtune})"
    lines += held("vtune", hold, WARM + 1e-9) + held("xcharge.vc1", hold, WARM + 1e-9)
    toward = 0.05 if preset == "hi" else -0.05
    levels = [("xbias.nb", WARM, 0.5, None), ("vtune", WARM + 0.95e-9, vtune - 0.02, vtune + 0.02),
              ("xcharge.up", WARM + 2.2e-9, 0.6, None), ("xcharge.dn", WARM + 2.2e-9, None, 0.3),
              ("xcharge.dn", WARM + 4.5e-9, 0.6, None), ("xcharge.up", WARM + 4.5e-9, None, 0.3)]
    moves = [("vtune", WARM + 1.0e-9, WARM + 5.3e-9, toward)]
    return Case(f"band{band}", "charge", lines, WARM + 6.0e-9, 25e-12, 4000, from_zero=True, warm=WARM,
                levels=levels, moves=moves)


def standby_case():
    """en held low while vcc comes up before vdd, then drops and returns with vdd up."""
    lines = chain_lines("pwl(0 0 0.5u 0 0.9u {vdd})",
                        "pwl(0 0 0.4u {vcc} 1.2u {vcc} 1.6u 0 1.7u 0 2.1u {vcc})", "0")
    levels = [("xbias.nb", 1.0e-6, None, 0.2), ("xbias.nb", 2.15e-6, None, 0.2)]
    return Case("standby", "chain", lines, 2.2e-6, 1e-9, 5000, from_zero=True, levels=levels,
                options="trtol=1")


def vcc_only_case():
    """vcc up with vdd at 0 and every switch off, held until the off nodes have settled."""
    lines = chain_lines("0", "pwl(0 0 0.4u {vcc})", "0")
    levels = [("xbias.nb", 1.1e-6, None, 0.2), ("vdd", 1.1e-6, None, 0.01), ("vcc", 1.1e-6, 2.0, None)]
    return Case("vcc_only", "chain", lines, 1.2e-6, 1e-9, 3000, from_zero=True, levels=levels,
                options="trtol=1")


def cases():
    return [power_case(), standby_case(), vcc_only_case(), ring_case(0, 0.6), pump_case(0, 0.6, "hi"),
            ring_case(15, 1.8), pump_case(15, 1.8, "lo")]


def global_ties(text):
    """Ties for the nets that the netlist declares global, as xschem's vdd and gnd symbols do. Every
    vss inside a block is then one global net apart from the bench's ground, so it is tied to 0."""
    ties = []
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] != ".global":
            continue
        for net in words[1:]:
            if net == "vss":
                ties.append("vglobal_vss vss 0 0")
            elif net not in SUPPLIES:
                raise StressError(f"the netlist declares {net} global, and the bench has no net for it")
    return sorted(set(ties))


def write_spiceinit(folder):
    lines = ["set num_threads=1"]
    lines += [f"osdi '{path}'" for path in sorted((PDK / "libs.tech/ngspice/osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def kit_cells(folder):
    """The kit's standard cells, less those that the sign-off netlist already defines."""
    defined = set(read_subcircuits(Path(env("SIGNOFF_NETLIST")).read_text()))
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


def deck(case, saves, raw, ties=()):
    group = GROUPS[case.group]
    return "\n".join([f"* stress bench, {case.name} on the {case.group} group",
                      f".include {env('SIGNOFF_HEADER')}",
                      f".include {env('SIGNOFF_NETLIST')}",
                      ".include kit_cells.spice",
                      f".include {TOP_DECK}",
                      # gear, because trap rings on the small inner nodes of the kit's cells and
                      # prints peaks that are not there
                      f".options method=gear rshunt=1e9 {case.options}".rstrip(),
                      *group.instances, *group_lines(group), *ties, *case.lines,
                      ".control",
                      "set num_threads=1",
                      f"save {' '.join(sorted(saves))}",
                      f"stop after {case.points}",
                      f"tran {case.step:.3e} {case.stop:.6e} 0 {WARM_STEP if case.warm else case.step:.3e}"
                      f"{' uic' if case.from_zero else ''}",
                      f"write {raw}",
                      ".endc",
                      ".end"]) + "\n"


def run_ngspice(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    bad = [line.strip() for line in output.splitlines()
           if line.lower().startswith(("error", "fatal")) or "aborted" in line.lower()]
    if done.returncode != 0 or bad:
        raise StressError(f"{name}: ngspice failed ({done.returncode}): {' | '.join(bad[:3])}")


def check_case(name, t, waves, levels, swings, moves=(), stop=None):
    if stop is not None and t[-1] < stop * (1 - 1e-6):
        raise StressError(f"{name}: stopped at {t[-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns, out of time points")
    for node, at, low, high in levels:
        value = float(np.interp(at, t, node_wave(waves, node, t.size)))
        if (low is not None and value < low) or (high is not None and value > high):
            raise StressError(f"{name}: {node} is {value:.3f} V at {at * 1e9:.2f} ns, outside the "
                              "state the case needs")
    for plus, minus, start, end, least in swings:
        window = (t >= start) & (t <= end)
        difference = node_wave(waves, plus, t.size)[window] - node_wave(waves, minus, t.size)[window]
        if difference.size < 2 or np.ptp(difference) < least:
            raise StressError(f"{name}: the ring did not run ({plus} swing under {least} V)")
    for node, start, end, change in moves:
        wave = node_wave(waves, node, t.size)
        moved = float(np.interp(end, t, wave) - np.interp(start, t, wave))
        if moved * np.sign(change) < abs(change):
            raise StressError(f"{name}: {node} moved {moved * 1e3:.0f} mV from {start * 1e9:.2f} to "
                              f"{end * 1e9:.2f} ns, {change * 1e3:+.0f} mV or more expected")


def leaf_blocks():
    with CONFIG.open("rb") as handle:
        return {cell.lower() for cell in tomllib.load(handle)["library"]["cells"]}


def low_impedance_paths(devices):
    """Listed devices by their full paths, each with the current vectors of its followers. A listed
    device that no block holds, or whose named followers do not drive its base, is an error."""
    by_path = {device.path: device for device in devices}
    paths = {}
    for (block, inner), drivers in LOW_IMPEDANCE.items():
        found = [device for device in devices if device.block == block and device.path.endswith("." + inner)]
        if not found:
            raise StressError(f"listed device {block} {inner} is not in the netlist")
        for device in found:
            prefix = device.path[:-len(inner)]
            driver_paths = [prefix + driver for driver in drivers]
            for driver in driver_paths:
                follower = by_path.get(driver)
                if follower is None or not is_follower(follower) or follower.nodes["e"] != device.nodes["b"]:
                    raise StressError(f"listed device {device.path}: {driver} is not a follower on its base")
            paths[device.path] = [current_name(by_path[driver]) for driver in driver_paths]
    return paths


def held_off_paths(devices):
    """Held-off devices by their full paths, each with its collector current vector and its clamp
    devices. The clamps must tie the device's base and emitter to ground between them; a listed
    device or clamp that the netlist does not hold is an error."""
    by_path = {device.path: device for device in devices}
    paths = {}
    for (block, inner), clamp_names in HELD_OFF.items():
        found = [device for device in devices if device.block == block and device.path.endswith("." + inner)]
        if not found:
            raise StressError(f"held-off device {block} {inner} is not in the netlist")
        for device in found:
            if not is_bipolar(device):
                raise StressError(f"held-off device {device.path} is not an HBT")
            prefix = device.path[:-len(inner)]
            clamps = []
            tied = {"0"}
            for name in clamp_names:
                clamp = by_path.get(prefix + name)
                if clamp is None or clamp.kind not in ("lv", "hv"):
                    raise StressError(f"held-off device {device.path}: clamp {prefix + name} is not a MOS device")
                ends = {clamp.nodes["d"], clamp.nodes["s"]}
                if "0" not in ends:
                    raise StressError(f"held-off device {device.path}: clamp {clamp.path} does not reach ground")
                tied |= ends
                clamps.append(clamp)
            for terminal in ("b", "e"):
                if device.nodes[terminal] not in tied:
                    raise StressError(f"held-off device {device.path}: no clamp on its "
                                      f"{'base' if terminal == 'b' else 'emitter'}")
            paths[device.path] = (current_name(device, "c"), clamps)
    return paths


def held_off_peaks(t, waves, held_off, by_path):
    """Per clamped path, its highest Vce over the samples where it is held off, or None."""
    peaks = {}
    for path, (collector, clamps) in held_off.items():
        held = held_off_samples(waves, t.size, collector, clamps)
        device = by_path[path]
        vce = node_wave(waves, device.nodes["c"], t.size) - node_wave(waves, device.nodes["e"], t.size)
        peaks[path] = float(np.max(vce[held])) if np.any(held) else None
    return peaks


def describe_base(device, stress, driven, base_ohms):
    if not is_bipolar(device) or stress.pair != "vce":
        return "base n/a"
    if stress.held_off:
        return "held off by its clamps, judged against vcc"
    if stress.base_ohm is not None:
        side = "low" if stress.base_drop <= LOW_IMPEDANCE_DROP else "high"
        return (f"base {side} impedance, {stress.base_ohm:.0f} ohm and Ic x R {stress.base_drop:.3f} V "
                f"at the peak (listed)")
    drivers = driven.get(device.nodes["b"])
    if not drivers:
        return "base high impedance (no follower on it)"
    ohms = base_ohms.get(device.nodes["b"])
    text = f"{ohms:.0f} ohm" if ohms is not None else "current not seen"
    return f"base driven by follower {' '.join(drivers)}, {text} mean, not listed"


def main():
    folder = Path(env("SIGNOFF_DIR"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    celsius = float(env("SIGNOFF_TEMP"))
    blocks = leaf_blocks()
    library = read_subcircuits(Path(env("SIGNOFF_NETLIST")).read_text())
    read_subcircuits(TOP_DECK.read_text(), into=library)
    read_subcircuits(STDCELLS.read_text(), into=library)

    all_cases = cases()
    whole = GROUPS["chain"].instances
    missing = blocks - covered_blocks(whole, library, blocks)
    if missing:
        raise StressError(f"blocks not in the bench: {' '.join(sorted(missing))}")
    devices = flatten(whole, library, blocks)
    by_path = {device.path: device for device in devices}
    listed = low_impedance_paths(devices)
    clamped = held_off_paths(devices)
    driven = followers(devices)

    ties = global_ties(Path(env("SIGNOFF_NETLIST")).read_text())
    if ties:
        print("note: the netlist declares vss global, so the bench ties it to ground")
    write_spiceinit(folder)
    kit_cells(folder)
    worst_by_device = {}
    held_peaks = {}
    base_ohms = {}
    total = 0.0
    for case in all_cases:
        group_devices = flatten(GROUPS[case.group].instances, library, blocks)
        nodes = {node for device in group_devices for node in device.nodes.values()} - {"0"}
        extra = ({node for node, *_ in case.levels} | {node for swing in case.swings for node in swing[:2]}
                 | {node for node, *_ in case.moves})
        paths = {device.path for device in group_devices}
        probes = {current_name(by_path[path]) for drivers in driven.values() for path in drivers if path in paths}
        probes |= {current_name(by_path[path]) for path in listed if path in paths}
        probes |= {collector for path, (collector, _) in clamped.items() if path in paths}
        saves = {f"v({node})" for node in nodes | extra} | probes
        label = f"{case.name}_{case.group}"
        start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        run_ngspice(folder, label, deck(case, saves, f"{label}.raw", ties))
        t, waves = read_raw(folder / f"{label}.raw")
        check_case(label, t, waves, case.levels, case.swings, case.moves, case.stop)
        if case.warm:
            t, waves = after(t, waves, case.warm)
        group_listed = {path: drivers for path, drivers in listed.items() if path in paths}
        group_clamped = {path: value for path, value in clamped.items() if path in paths}
        powering = case.from_zero and not case.warm
        label_case = f"{case.name} ({case.group})"
        keep_worst(worst_by_device, judge(group_devices, waves, t, group_listed, celsius, powering,
                                          group_clamped), label_case)
        for path, peak in held_off_peaks(t, waves, group_clamped, by_path).items():
            if peak is not None and (path not in held_peaks or peak > held_peaks[path][0]):
                held_peaks[path] = (peak, label_case)
        if not powering:
            for node, drivers in driven.items():
                names = [current_name(by_path[driver]) for driver in drivers]
                if all(name in waves for name in names):
                    mean = [np.full(2, time_average(t, waves[name])) for name in names]
                    ohms = float(base_resistance(mean, celsius)[0])
                    base_ohms[node] = max(ohms, base_ohms.get(node, 0.0))
        (folder / f"{label}.raw").unlink()
        seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start
        total += seconds
        print(f"case {case.name} on the {case.group} group: {t.size} points of at most {case.points}, "
              f"{seconds:.1f} CPU seconds")

    unjudged = set(by_path) - set(worst_by_device)
    if unjudged:
        raise StressError(f"{len(unjudged)} devices in no case, {sorted(unjudged)[0]} first")

    with (folder / "stress.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["block", "device", "ratio", "pair", "volts", "limit", "case", "corner", "base"])
        for path, (stress, case) in sorted(worst_by_device.items()):
            writer.writerow([by_path[path].block, path, f"{stress.ratio:.4f}", stress.pair,
                             f"{stress.volts:.4f}", stress.limit, case, corner,
                             describe_base(by_path[path], stress, driven, base_ohms)])

    print(f"{'block':14} {'device':34} {'ratio':>6} {'pair':5} {'volts':>6} {'limit':>5} case")
    for block in sorted(blocks):
        inside = {path: value for path, value in worst_by_device.items() if by_path[path].block == block}
        if not inside:
            print(f"{block:14} no rated device")
            continue
        path, (stress, case) = max(inside.items(), key=lambda item: item[1][0].ratio)
        print(f"{block:14} {path:34} {stress.ratio:6.3f} {stress.pair:5} {stress.volts:6.3f} "
              f"{stress.limit:5.2f} {case}")
    over = sorted(((value[0].ratio, path, value) for path, value in worst_by_device.items()
                   if value[0].ratio > 1), reverse=True)
    for ratio, path, (stress, case) in over:
        print(f"over rating: {by_path[path].block} {path} {stress.pair} {stress.volts:.3f} V "
              f"against {stress.limit} V, ratio {ratio:.3f}, case {case}, corner {corner}, "
              f"{describe_base(by_path[path], stress, driven, base_ohms)}")
    for path, drivers in sorted(listed.items()):
        stress, case = worst_by_device[path]
        ohms = base_ohms.get(by_path[path].nodes["b"])
        if ohms is None:
            raise StressError(f"listed device {path}: no running case saw its followers' current")
        print(f"listed low-impedance base: {path} from {len(drivers)} follower(s), "
              f"{ohms:.0f} ohm mean in the running cases, {stress.pair} {stress.volts:.3f} V of "
              f"{stress.limit} V in {case}")

    for path in sorted(clamped):
        if path in held_peaks:
            peak, case = held_peaks[path]
            print(f"held off by a clamp: {path} up to {peak:.3f} V Vce against vcc in {case}")
        else:
            print(f"held off by a clamp: {path} never held off in any case")

    path, (stress, case) = max(worst_by_device.items(), key=lambda item: item[1][0].ratio)
    print(f"worst device: {by_path[path].block} {path} {stress.pair} {stress.volts:.3f} V "
          f"against {stress.limit} V in case {case}")
    print(f"cpu_seconds = {total:.1f}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_min = {sum(u.ru_utime + u.ru_stime for u in usage) / 60:.2f}")
    print(f"devices_judged = {len(worst_by_device)}")
    print(f"devices_over = {len(over)}")
    print(f"worst_ratio = {stress.ratio:.4f}")


if __name__ == "__main__":
    try:
        main()
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
