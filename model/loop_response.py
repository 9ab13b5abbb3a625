#!/usr/bin/env python3
"""Bandwidth, jitter peaking and lock time of the closed loop from a model trace."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from run_model import ModelError, Trace, parse_trace  # noqa: E402

# cycles before the step that set the baseline, and the least after it
BASELINE_CYCLES = 32
MIN_RESPONSE_CYCLES = 256


def step_response(trace):
    """Per-cycle response of the feedback edge to the reference phase step, as a fraction of the step.

    Each reference edge is paired with the feedback edge nearest to it. The offset between them,
    less its mean over the cycles before the step, divided by the step, is the output phase
    response to a unit step at the reference. Returns (period_s, response).
    """
    if trace.phase_step is None:
        raise ModelError("trace has no phase step")
    step_at_ns, size_ns = trace.phase_step
    if size_ns == 0:
        raise ModelError("phase step of zero size")
    ref = np.asarray(trace.ref_ns, float)
    fb = np.asarray(trace.fb_ns, float)
    first = int(np.searchsorted(ref, step_at_ns - 1e-6))
    if first >= len(ref) or abs(ref[first] - step_at_ns) > 1e-3:
        raise ModelError("the stepped reference edge is not in the trace")
    if first < BASELINE_CYCLES + 2:
        raise ModelError("too few reference cycles before the phase step")
    if len(ref) - first < MIN_RESPONSE_CYCLES:
        raise ModelError(f"{len(ref) - first} reference cycles after the phase step, "
                         f"{MIN_RESPONSE_CYCLES} needed")

    periods = np.diff(ref[first - BASELINE_CYCLES:first])
    period = float(np.mean(periods))
    if np.ptp(periods) > 1e-3 * period:
        raise ModelError("reference period not steady before the step")
    after = np.diff(ref[first:])
    if np.ptp(after) > 1e-3 * period or abs(np.mean(after) - period) > 1e-3 * period:
        raise ModelError("reference period not steady after the step")
    if abs((ref[first] - ref[first - 1]) - (period + size_ns)) > 1e-3 * period:
        raise ModelError("stepped reference edge is not one period plus the step after the last")

    pick = np.searchsorted(fb, ref)
    pick = np.clip(pick, 1, len(fb) - 1)
    nearer = np.where(np.abs(fb[pick - 1] - ref) <= np.abs(fb[pick] - ref), pick - 1, pick)
    offset = fb[nearer] - ref
    window = slice(first - BASELINE_CYCLES, len(ref))
    if np.any(np.abs(offset[window]) > 0.5 * period):
        raise ModelError("a feedback edge is more than half a period from its reference edge")
    if len(np.unique(nearer[window])) != len(ref[window]):
        raise ModelError("feedback edges missing around the phase step")

    # offset of the fb edge from where the unstepped reference edge would be
    shifted = offset.copy()
    shifted[first:] += size_ns
    baseline = shifted[first - BASELINE_CYCLES:first]
    if np.ptp(baseline) > 0.02 * abs(size_ns):
        raise ModelError("the loop was not settled before the phase step")
    response = (shifted[first:] - np.mean(baseline)) / size_ns
    return period * 1e-9, response


def transfer(period_s, response, frequencies_hz):
    """Closed-loop transfer at the given frequencies from the unit step response.

    The differences of the sampled step response are the loop's impulse response at the reference
    rate, so their transform is the reference-to-output phase transfer as the sampled loop sees it.
    """
    impulse = np.diff(np.concatenate(([0.0], response)))
    n = np.arange(len(impulse))
    phases = np.exp(-2j * np.pi * np.outer(frequencies_hz, n) * period_s)
    return phases @ impulse


def bandwidth_and_peaking(trace, points=4000):
    period_s, response = step_response(trace)
    tail = response[-len(response) // 8:]
    if abs(np.mean(tail) - 1.0) > 0.02 or np.ptp(tail) > 0.02:
        raise ModelError(f"step response has not settled by the end of the trace "
                         f"(last eighth {tail.min():.4f} to {tail.max():.4f})")
    nyquist = 0.5 / period_s
    frequencies = np.linspace(0.0, nyquist, points + 1)
    gain = np.abs(transfer(period_s, response, frequencies))
    gain = gain / gain[0]
    peak = int(np.argmax(gain))
    peaking_db = 20 * math.log10(gain[peak])
    below = np.nonzero(gain[peak:] < 1 / math.sqrt(2))[0]
    if len(below) == 0:
        raise ModelError("closed-loop gain never falls 3 dB below its low-frequency value")
    upper = peak + int(below[0])
    lower = upper - 1
    # refine the crossing by bisection on the transform itself
    f_low, f_high = frequencies[lower], frequencies[upper]
    for _ in range(40):
        middle = 0.5 * (f_low + f_high)
        g = abs(transfer(period_s, response, [middle])[0]) / abs(transfer(period_s, response, [0.0])[0])
        if g >= 1 / math.sqrt(2):
            f_low = middle
        else:
            f_high = middle
    return 0.5 * (f_low + f_high) / 1e6, peaking_db


def lock_time_us(trace):
    lock = trace.lock_ns()
    if lock is None:
        raise ModelError("the trace never shows lock")
    if math.isnan(trace.start_ns) or lock < trace.start_ns:
        raise ModelError("the trace has no start before its lock")
    return (lock - trace.start_ns) / 1e3


def analyse(trace):
    if not isinstance(trace, Trace):
        trace = parse_trace(trace)
    bandwidth, peaking = bandwidth_and_peaking(trace)
    return {"bandwidth_mhz": bandwidth, "peaking_db": peaking, "lock_time_us": lock_time_us(trace)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace", help="trace file written by kq_pll_model")
    args = parser.parse_args()
    for name, value in analyse(args.trace).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
