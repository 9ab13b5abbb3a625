#!/usr/bin/env python3
"""Writes a parameter set of the logic bench (tests/cases/model_NAME.json) from the model
bench's block runs (model_params.json in a run folder of the model or loop bench).

The ring's tuning curves, the divider delay, the reset pulse, the offset charge, the preset
levels and the tail filter are taken as measured. Pump, loop filter and tap resistance stay
as planned, 3.125 uA a code with the planned 1 to 2 % slope over vtune, so that the bench's
cases differ in the ring and the presets alone.

    python3 tests/make_logic_cases.py RUN/model_params.json NAME "what the case stands for" \
        "the run that made it"
"""
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from run_model import ModelError, check_params  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
UNIT = 3.125e-6
PUMP_CODES = (16, 32, 63)
PUMP_VTUNES = (0.6, 1.2, 1.8)
UP_SLOPE = (1.01, 1.0, 0.98)
DN_SLOPE = (0.98, 1.0, 1.01)
PLANNED_FILTER = {"r1_ohm": 14000.0, "c1_f": 2.8e-11, "c2_f": 9.3e-13}
PLANNED_TAP_OHM = 1500.0


class CaseError(Exception):
    pass


def case_from(params, what, run):
    """The logic bench's parameter set from a model_params.json's contents."""
    try:
        check_params(params)
    except ModelError as error:
        raise CaseError(f"the block runs: {error}") from None
    ring = params["ring"]
    volts, table = ring["vtune_v"], ring["freq_hz"]
    for band, row in enumerate(table):
        if any(not b > a for a, b in zip(row, row[1:])):
            raise CaseError(f"band {band}: frequency does not rise with vtune")
    preset = {key: float(params["preset"][key]) for key in ("lo_v", "mid_v", "hi_v")}
    preset["tap_ohm"] = PLANNED_TAP_OHM
    source = (f"case of our own, {what}: written by tests/make_logic_cases.py from the model bench's "
              f"block runs (schematic) in {run}; ring curves, divider delay, reset pulse, offset "
              f"charge, preset levels and tail filter as measured there; pump {UNIT * 1e6:.3f} uA a "
              f"code, loop filter and tap resistance as planned.")
    case = {
        "source": source,
        "fref_hz": float(params["fref_hz"]),
        "ring": {"vtune_v": [float(v) for v in volts], "freq_hz": [[float(f) for f in row] for row in table]},
        "divider": {"delay_s": float(params["divider"]["delay_s"])},
        "pfd": {"reset_s": float(params["pfd"]["reset_s"])},
        "pump": {"codes": list(PUMP_CODES), "vtune_v": list(PUMP_VTUNES),
                 "up_a": [[code * UNIT * s for s in UP_SLOPE] for code in PUMP_CODES],
                 "dn_a": [[code * UNIT * s for s in DN_SLOPE] for code in PUMP_CODES],
                 "offset_c": float(params["pump"]["offset_c"])},
        "filter": dict(PLANNED_FILTER),
        "preset": preset,
        "tail": {"bypass_tau_s": [float(t) for t in params["tail"]["bypass_tau_s"]],
                 "corner_hz": float(params["tail"]["corner_hz"])},
    }
    check_params(case)
    return case


def main(argv):
    if len(argv) != 5:
        raise CaseError(__doc__.strip().splitlines()[-2].strip() + " ...")
    source, name, what, run = argv[1:]
    try:
        params = json.loads(Path(source).read_text())
    except (OSError, ValueError) as error:
        raise CaseError(f"{source}: {error}") from None
    target = CASES / f"model_{name}.json"
    target.write_text(json.dumps(case_from(params, what, run), indent=1) + "\n")
    print(f"wrote {target}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except CaseError as error:
        sys.exit(f"make_logic_cases: {error}")
