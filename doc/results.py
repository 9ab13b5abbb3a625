#!/usr/bin/env python3
"""Results tables of the README and the datasheet, written from the values of a sign-off run."""
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ff_cold")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")

# which run of a bench gives each figure, where a bench holds more than one
RUNS = {
    "loop.locked": "loop bench, settling run and transistor run",
    "loop.static_phase_error_ps": "loop bench, settling run",
    "loop.trim_code": "loop bench, kq_ctrl in the model on its block runs",
    "loop.power_mw": "loop bench, transistor run",
    "loop.spur_dbc": "loop bench, transistor run",
    "loop.count_right": "loop bench, transistor run",
    "loop.correction_right": "loop bench, transistor run",
    "loop.model_error_pct": "loop bench, model against both runs",
    "model.bandwidth_mhz": "model bench, model fitted to block runs",
    "model.peaking_db": "model bench, model fitted to block runs",
    "model.lock_time_us": "model bench, model fitted to block runs",
    "model.rj_ps": "model bench, estimate from .noise and impulse sensitivity",
}

README_BEGIN = "<!-- results:begin -->"
README_END = "<!-- results:end -->"
SHEET_BEGIN = ".. results:begin"
SHEET_END = ".. results:end"
BLOCKS_BEGIN = ".. blocks:begin"
BLOCKS_END = ".. blocks:end"


class ResultsError(Exception):
    pass


def read_rows(config):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    rows = []
    seen = set()

    def load(path):
        if path in seen:
            raise ResultsError(f"{path} is included twice")
        seen.add(path)
        if not path.is_file():
            raise ResultsError(f"no configuration at {path}")
        data = tomllib.loads(path.read_text())
        for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
            load(Path(include))
        for row in data.get("spec", []):
            if "name" not in row or "figure" not in row:
                raise ResultsError(f"{path}: a [[spec]] row lacks its name or figure")
            rows.append(row)

    load(Path(config))
    return rows


def read_values(path):
    """(row, corner) -> (value, netlist) from a values.csv of signoff."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"no values at {path}: run signoff first")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ResultsError(f"{path}: not a values table of signoff (columns {reader.fieldnames})")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path}: value {line['value']!r} of row {line['row']} is no number") from None
            corner = line["where"].split()[0] if line["where"] else ""
            if not line["row"] or not corner:
                raise ResultsError(f"{path}: a line lacks its row or corner: {line}")
            # a row printed several times at a corner (once per band pair) keeps every value
            values.setdefault((line["row"], corner), []).append((value, line["netlist"]))
    return values


def worst(row, found):
    """The value of a row at a corner that lies furthest on the wrong side of its limits. A row
    with both limits is judged against each, so one value past the upper limit is not hidden by
    a lower one."""
    def beyond(entry):
        value = entry[0]
        if math.isnan(value):
            return math.inf
        return max(row.get("min", -math.inf) - value, value - row.get("max", math.inf))
    return max(found, key=beyond)


def read_pending(path):
    keys = set()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            keys.add(words[0])
    return keys


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f"at least {row['min']}{unit}"
    if "max" in row:
        return f"at most {row['max']}{unit}"
    raise ResultsError(f"row {row['name']} has no limit")


def meets(row, value):
    if math.isnan(value):
        return False
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    return True


def number(value):
    if math.isnan(value):
        return "nan"
    magnitude = abs(value)
    if magnitude == 0 or 0.01 <= magnitude < 1e5:
        return f"{value:.4g}"
    return f"{value:.3e}"


def run_of(row):
    figure = row["figure"]
    if figure in RUNS:
        return RUNS[figure]
    return f"{figure.split('.')[0]} bench"


def row_table(config_name, rows, values, pending):
    """Lines of a Markdown table: a row a line, a cell a corner."""
    lines = ["| row | limit | " + " | ".join(CORNERS) + " | run | status |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row in rows:
        corners = row.get("corners", list(CORNERS))
        cells, states, netlists = [], [], set()
        for corner in CORNERS:
            if corner not in corners:
                cells.append("")
                continue
            found = values.get((row["name"], corner))
            if found is None:
                cells.append("not measured")
                states.append(False)
                continue
            value, netlist = worst(row, found)
            netlists.add(netlist)
            good = meets(row, value)
            states.append(good)
            cells.append(number(value) if good else f"**{number(value)}**")
        listed = f"{config_name}:spec:{row['name']}" in pending
        if states and all(states):
            status = "met"
        elif row.get("stretch"):
            status = "stretch, missed"
        else:
            status = "missed, listed open" if listed else "missed"
        run = run_of(row) + (f", {'/'.join(sorted(netlists))}" if netlists else "")
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + f" | {run} | {status} |")
    return lines


def read_figures(log):
    """`name = number` lines of a run log; a later value of a name joins the earlier ones."""
    figures = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        figures.setdefault(match.group(1), []).append(value)
    return figures


LOGS = ("run.log", "post.log", "command.log")


def folder_figures(folder):
    """Figures of one bench run: the deck's, the post script's or the command's log."""
    logs = [Path(folder) / name for name in LOGS if (Path(folder) / name).is_file()]
    if not logs:
        raise ResultsError(f"no run log in {folder}")
    figures = {}
    for log in logs:
        for name, values in read_figures(log).items():
            figures.setdefault(name, []).extend(values)
    return figures


def figure_table(folder_of, selection, failed=lambda bench, corner: False):
    """Lines of a Markdown table of printed figures, by bench and corner; folder_of(bench, corner) is a
    run folder, and a run that failed(bench, corner) shows no figure, since what it printed can't be trusted."""
    lines = ["| bench | figure | " + " | ".join(CORNERS) + " |",
             "|---|---|" + "---|" * len(CORNERS)]
    for bench, names in selection.items():
        figures = {corner: {} if failed(bench, corner) else folder_figures(folder_of(bench, corner))
                   for corner in CORNERS}
        for corner in CORNERS:
            if failed(bench, corner):
                figures[corner] = {name: None for name in names}
        for name in names:
            # a figure printed at no corner is a wrong name; one missing at some corners is shown
            if not any(figures[corner].get(name) or failed(bench, corner) for corner in CORNERS):
                raise ResultsError(f"the {bench} runs print no {name} at any corner")
            cells = ["run failed" if failed(bench, corner)
                     else ", ".join(number(v) for v in figures[corner][name]) if figures[corner].get(name)
                     else "not printed" for corner in CORNERS]
            lines.append(f"| {bench} | {name} | " + " | ".join(cells) + " |")
    return lines


def block_log(blocks):
    """Run folders of make blocks, one --out folder a bench and corner."""
    return lambda bench, corner: Path(blocks) / bench / corner / "spec" / bench / corner


def block_failed(blocks):
    """make blocks marks a failed run with BENCH/CORNER.failed."""
    return lambda bench, corner: (Path(blocks) / bench / f"{corner}.failed").exists()


def run_log(run, config):
    """Run folders of a whole sign-off run of one configuration."""
    return lambda bench, corner: Path(run) / config / "spec" / bench / corner


def rst_table(markdown):
    """A Markdown pipe table as an RST list-table."""
    body = [line for line in markdown if not line.startswith("|---")]
    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in body]
    out = [".. list-table::", "   :header-rows: 1", ""]
    for cells in rows:
        first = True
        for cell in cells:
            out.append(f"   {'* -' if first else '  -'} {cell}".rstrip())
            first = False
    return out


def replace_between(text, begin, end, lines, path):
    start = text.find(begin)
    stop = text.find(end)
    if start < 0 or stop < start:
        raise ResultsError(f"{path} lacks the markers {begin} and {end}")
    return text[:start + len(begin)] + "\n" + "\n".join(lines) + "\n" + text[stop:]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff",
                        help="folder of the sign-off run, one subfolder a configuration")
    parser.add_argument("--run-name", default="signoff run of this commit")
    parser.add_argument("--blocks", default=None, help="folder of make blocks; the block table is left out without it")
    parser.add_argument("--blocks-run", default=None, help="name of the make blocks run, for the block table")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
    parser.add_argument("--configs", nargs="+", default=["signoff/kilquad.toml"])
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--ci-time", default=None, help="wall_min, cpu_min and cores of the CI run, as name = value")
    args = parser.parse_args(argv)

    pending = read_pending(args.pending)
    tables = []
    for config in args.configs:
        name = Path(config).stem
        rows = read_rows(config)
        values = read_values(Path(args.run) / name / "spec" / "values.csv")
        tables.append((name, row_table(name, rows, values, pending)))

    note = (f"Written by doc/results.py (make results) from {args.run_name}: each configuration's "
            "spec/values.csv, the worst value of each row at each corner. A bold value misses its limit.")
    readme_lines = [note, ""]
    if args.ci_time:
        times = {name: values[-1] for name, values in read_figures(args.ci_time).items()}
        missing = {"wall_min", "cpu_min", "cores"} - set(times)
        if missing:
            raise ResultsError(f"{args.ci_time} lacks {', '.join(sorted(missing))}")
        readme_lines += [f"That CI run (.ci/run) took {times['wall_min']:.1f} minutes on {times['cores']:.0f} cores "
                         f"and {times['cpu_min']:.1f} CPU-minutes in all.", ""]
    sheet_lines = [note, ""]
    for name, table in tables:
        readme_lines += [f"Configuration {name}:", ""] + table + [""]
        sheet_lines += [f"Configuration {name}:", ""] + rst_table(table) + [""]
    loop = figure_table(run_log(args.run, "kilquad"), RUN_FIGURES)
    sheet_lines += [f"Figures printed by the benches of {args.run_name} (schematic), rows or not:", ""]
    sheet_lines += rst_table(loop) + [""]

    readme = Path(args.readme)
    readme.write_text(replace_between(readme.read_text(), README_BEGIN, README_END, readme_lines, readme))
    sheet = Path(args.datasheet)
    text = replace_between(sheet.read_text(), SHEET_BEGIN, SHEET_END, sheet_lines, sheet)
    if args.blocks:
        blocks = figure_table(block_log(args.blocks), BLOCK_FIGURES, block_failed(args.blocks))
        run = args.blocks_run or f"make blocks in {args.blocks}"
        block_lines = [f"Written by doc/results.py from the block benches of {run} (schematic).", ""]
        block_lines += rst_table(blocks)
        text = replace_between(text, BLOCKS_BEGIN, BLOCKS_END, block_lines, sheet)
    sheet.write_text(text)
    print(f"results: {readme} and {sheet} written from {args.run}")


# printed figures for the datasheet, by bench
RUN_FIGURES = {
    "loop": ["curve_band", "vtune_preset_v", "code_n24", "code_n32", "pump_code", "settling_locked",
             "logic_locked", "logic_lock_ns", "settle_ns", "signed_phase_error_ps", "drift_ps", "walk_ps",
             "ring_cycles_min", "ring_cycles_max", "ref_rise_ps", "fb_rise_ps", "power_mw", "spur_dbc",
             "model_error_settling_pct", "model_error_transistors_pct", "run_minutes", "cpu_min"],
    "model": ["r1_kohm", "c1_pf", "c2_pf", "pfd_reset_ps", "divider_delay_ps", "pump_offset_fc",
              "preset_tap_ohm"]
             + [f"{name}_n{ratio}{tail}" for ratio in (24, 28, 32)
                for name, tail in (("band", ""), ("code", ""), ("vtune", "_v"), ("kvco", "_low_mhz_v"),
                                   ("bandwidth", "_low_mhz"), ("peaking", "_low_db"), ("kvco", "_high_mhz_v"),
                                   ("bandwidth", "_high_mhz"), ("peaking", "_high_db"), ("lock_time", "_low_us"))]
             + [f"rj_ps_n{ratio}" for ratio in (24, 28, 32)]
             + ["jitter_cpu_min", "run_minutes", "cpu_min"],
    "ring": ["run_minutes", "cpu_min", "curve_band", "step_mhz", "fine_range_steps", "kvco_max_mhz_v",
             "kvco_slope_ratio_min", "kvco_slope_ratio_max", "kvco_n24_mhz_v",
             "trim_code_n24", "kvco_n32_mhz_v", "trim_code_n32", "swing_mv", "duty_error_pct"],
    "charge": ["zero_offset_worst_ps"],
    "band_dac": ["step_ua", "step_error_pct"],
    "band_settle": ["bypass_tau_ns_b0", "bypass_tau_ns_b15", "open_corner_khz", "remaining_pct"],
    "vpreset": ["dv_error_pct", "settle_ns"],
    "dividers": ["f_top_ghz", "fmax_div2_ghz", "fmax_cml2cmos_ghz", "fmax_tspc_ghz"],
    "stress": ["worst_ratio", "devices_over", "cpu_min"],
}

# printed figures of the block benches, by bench, for the datasheet's block table
BLOCK_FIGURES = {
    "qdiv_block": ["iq_error_deg", "power_mw"],
    "outbuf_block": ["swing_mv", "duty_pct", "delay_ps", "power_mw"],
    "cml2cmos_block": ["fmax_ghz", "power_mw"],
    "tspc_block": ["fmax_div8_ghz", "fmax_ghz"],
    "pfd_block": ["reset_pulse_ps", "static_offset_ps"],
    "charge_block": ["zero_offset_ps", "icp_ua"],
    "cp_block": ["mismatch_pct", "icp32_ua"],
    "bias_block": ["ib_ua"],
}


if __name__ == "__main__":
    try:
        main()
    except ResultsError as error:
        sys.exit(f"results: {error}")
