"""Loop response from model traces: known second-order loops, and traces that must fail."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import loop_response  # noqa: E402
from run_model import ModelError, parse_trace  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD_NS = 8.0


def type2_step(t, wn, zeta):
    """Unit step response of (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    a = zeta * wn
    if zeta < 1:
        wd = wn * math.sqrt(1 - zeta ** 2)
        return 1 - np.exp(-a * t) * (np.cos(wd * t) - a / wd * np.sin(wd * t))
    wd = wn * math.sqrt(zeta ** 2 - 1)
    return 1 - np.exp(-a * t) * (np.cosh(wd * t) - a / wd * np.sinh(wd * t))


def type2_bandwidth_hz(wn, zeta):
    a = 1 + 2 * zeta ** 2
    return wn * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)


def type2_peaking_db(wn, zeta):
    wp = wn / (2 * zeta) * math.sqrt(math.sqrt(1 + 8 * zeta ** 2) - 1)
    h = (wn ** 2 + 2j * zeta * wn * wp) / (wn ** 2 - wp ** 2 + 2j * zeta * wn * wp)
    return 20 * math.log10(abs(h))


def write_trace(path, response, step_ns=0.1, before=64, offset_ns=0.012, lock_ns=17000.0,
                start_ns=100.0, sign=1.0):
    """A trace whose fb edges follow the given per-cycle response to a reference step."""
    lines = ["H fref_hz 1.25e8", f"W {start_ns:.6f}",
             "S 36.000000 0 0 0 0 0 0 0 0 0 000 2 1",
             f"S {lock_ns:.6f} 1 0 0 0 0 0 7 22 1 000 2 0"]
    first = int(lock_ns / PERIOD_NS) + 10
    total = first + before + len(response)
    edges = []
    for k in range(1, total):
        ref = k * PERIOD_NS
        fb = ref + offset_ns
        if k >= first + before:
            ref += step_ns
            fb += sign * step_ns * response[k - first - before]
        edges.append((fb, f"F {fb:.6f}"))
        edges.append((ref, f"R {ref:.6f} 1.200000000"))
        if k == first + before:
            edges.append((ref, f"P {ref:.6f} {step_ns:.6f}"))
    lines += [text for _, text in sorted(edges, key=lambda item: item[0])]
    lines.append(f"E {total * PERIOD_NS:.6f} 0")
    Path(path).write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("bandwidth_mhz, zeta", [(4.0, 0.9), (2.0, 0.6), (5.0, 1.3)])
def test_type2_loop(tmp_path, bandwidth_mhz, zeta):
    wn = bandwidth_mhz * 1e6 / type2_bandwidth_hz(1.0, zeta)
    assert type2_bandwidth_hz(wn, zeta) == pytest.approx(bandwidth_mhz * 1e6)
    t = np.arange(1500) * PERIOD_NS * 1e-9
    trace = write_trace(tmp_path / "trace.txt", type2_step(t, wn, zeta))
    result = loop_response.analyse(trace)
    assert result["bandwidth_mhz"] == pytest.approx(bandwidth_mhz, rel=0.02)
    assert result["peaking_db"] == pytest.approx(type2_peaking_db(wn, zeta), abs=0.05)
    assert result["lock_time_us"] == pytest.approx(16.9)


def test_peaking_known_values():
    assert type2_peaking_db(1.0, 0.707) == pytest.approx(2.09, abs=0.02)
    assert type2_peaking_db(1.0, 1.0) == pytest.approx(1.25, abs=0.02)


def test_reversed_response_fails(tmp_path):
    t = np.arange(1500) * PERIOD_NS * 1e-9
    trace = write_trace(tmp_path / "trace.txt", type2_step(t, 2 * math.pi * 1.6e6, 0.9), sign=-1.0)
    with pytest.raises(ModelError):
        loop_response.analyse(trace)


def test_unsettled_response_fails(tmp_path):
    t = np.arange(300) * PERIOD_NS * 1e-9
    trace = write_trace(tmp_path / "trace.txt", type2_step(t, 2 * math.pi * 0.1e6, 0.9))
    with pytest.raises(ModelError):
        loop_response.analyse(trace)


def test_short_response_fails(tmp_path):
    t = np.arange(100) * PERIOD_NS * 1e-9
    trace = write_trace(tmp_path / "trace.txt", type2_step(t, 2 * math.pi * 1.6e6, 0.9))
    with pytest.raises(ModelError):
        loop_response.analyse(trace)


def test_no_phase_step_fails(tmp_path):
    t = np.arange(1500) * PERIOD_NS * 1e-9
    path = write_trace(tmp_path / "trace.txt", type2_step(t, 2 * math.pi * 1.6e6, 0.9))
    text = "\n".join(line for line in path.read_text().splitlines() if not line.startswith("P "))
    path.write_text(text + "\n")
    with pytest.raises(ModelError):
        loop_response.analyse(path)


@pytest.mark.parametrize("name", ["model_trace_garbled.txt", "model_trace_short.txt",
                                  "model_trace_unfinished.txt", "no_such_trace.txt"])
def test_bad_traces_fail(name):
    with pytest.raises(ModelError):
        parse_trace(CASES / name)
