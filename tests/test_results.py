import math
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import results  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def table(pending=()):
    rows = results.read_rows(CASES / "results_config.toml")
    values = results.read_values(CASES / "values_two_rows.csv")
    return results.row_table("kq", rows, values, set(pending))


def test_values_by_row_and_corner():
    values = results.read_values(CASES / "values_two_rows.csv")
    assert values[("ring_top", "ss_hot")] == [(3.9, "schematic")]
    assert values[("power", "tt")] == [(48.5, "schematic")]
    assert ("power", "ss_hot") not in values


def test_miss_is_bold_and_named():
    lines = table()
    ring = next(line for line in lines if line.startswith("| ring_top"))
    assert "| 5.2 | **3.9** | 6.1 |" in ring
    assert ring.endswith("| missed |")


def test_listed_miss_says_so():
    ring = next(line for line in table(["kq:spec:ring_top"]) if line.startswith("| ring_top"))
    assert ring.endswith("| missed, listed open |")


def test_row_at_one_corner_leaves_others_blank():
    power = next(line for line in table() if line.startswith("| power"))
    assert "| at most 75 mW | 48.5 |  |  |" in power
    assert power.endswith("| met |")
    assert "transistor run" in power


def test_limits_both_ways():
    assert results.meets({"min": 4.0}, 4.1) and not results.meets({"min": 4.0}, 3.9)
    assert results.meets({"max": 75}, 74) and not results.meets({"max": 75}, 76)
    assert not results.meets({"max": 75}, float("nan"))


def test_missing_values_fail(tmp_path):
    with pytest.raises(results.ResultsError, match="no values"):
        results.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("case", ["values_text_value.csv", "values_no_columns.csv"])
def test_garbled_values_fail(case):
    with pytest.raises(results.ResultsError):
        results.read_values(CASES / case)


def test_several_values_at_one_corner_give_the_worst(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nx,tt,2,,schematic\nx,tt,1,,schematic\n")
    found = results.read_values(path)[("x", "tt")]
    assert results.worst({"min": 0}, found) == (1.0, "schematic")
    assert results.worst({"max": 9}, found) == (2.0, "schematic")
    assert results.worst({"min": 0}, list(reversed(found))) == (1.0, "schematic")


def test_worst_of_a_row_with_both_limits():
    found = [(17.0, "schematic"), (70.0, "schematic")]
    row = {"min": 16, "max": 63}
    assert results.worst(row, found) == (70.0, "schematic")
    assert results.worst(row, list(reversed(found))) == (70.0, "schematic")
    found = [(15.0, "schematic"), (40.0, "schematic")]
    assert results.worst(row, found) == (15.0, "schematic")
    assert results.worst(row, list(reversed(found))) == (15.0, "schematic")
    found = [(20.0, "schematic"), (float("nan"), "schematic")]
    assert math.isnan(results.worst(row, found)[0])
    assert math.isnan(results.worst(row, list(reversed(found)))[0])


def test_markers_replaced_and_required(tmp_path):
    text = "head\n<!-- results:begin -->\nold\n<!-- results:end -->\ntail\n"
    out = results.replace_between(text, results.README_BEGIN, results.README_END, ["new"], "x")
    assert out == "head\n<!-- results:begin -->\nnew\n<!-- results:end -->\ntail\n"
    with pytest.raises(results.ResultsError, match="markers"):
        results.replace_between("no markers", results.README_BEGIN, results.README_END, ["new"], "x")


def test_block_figures_from_logs(tmp_path):
    for corner, value in zip(results.CORNERS, ("1.5", "2.5", "3.5")):
        log = tmp_path / "pfd_block" / corner / "spec" / "pfd_block" / corner / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"noise line\nreset_ps = {value}\nother = x\n")
    lines = results.figure_table(results.block_log(tmp_path), {"pfd_block": ["reset_ps"]})
    assert lines[-1] == "| pfd_block | reset_ps | 1.5 | 2.5 | 3.5 |"
    with pytest.raises(results.ResultsError, match="print no"):
        results.figure_table(results.block_log(tmp_path), {"pfd_block": ["width_ps"]})
    log.write_text("width_ps = 4\n")
    lines = results.figure_table(results.block_log(tmp_path), {"pfd_block": ["width_ps", "reset_ps"]})
    assert lines[-2] == "| pfd_block | width_ps | not printed | not printed | 4 |"
    assert lines[-1] == "| pfd_block | reset_ps | 1.5 | 2.5 | not printed |"
    shutil.rmtree(tmp_path / "pfd_block" / "ff_cold")
    with pytest.raises(results.ResultsError, match="no run log"):
        results.figure_table(results.block_log(tmp_path), {"pfd_block": ["reset_ps"]})


def test_post_and_command_logs_join_the_deck_log(tmp_path):
    (tmp_path / "run.log").write_text("step_ua = 26.0\n")
    (tmp_path / "post.log").write_text("zero_offset_max_ps = 9.2\n")
    (tmp_path / "command.log").write_text("trim_code = 17\ntrim_code = 22\n")
    figures = results.folder_figures(tmp_path)
    assert figures["step_ua"] == [26.0]
    assert figures["zero_offset_max_ps"] == [9.2]
    assert figures["trim_code"] == [17.0, 22.0]


def printed_names(deck):
    """Names a deck prints as figures, by echo "name = ..." or print."""
    names = set()
    for line in deck.read_text().splitlines():
        words = line.split()
        if words[:1] == ["echo"] and len(words) > 2 and words[2] == "=":
            names.add(words[1].strip('"'))
        elif words[:1] == ["print"]:
            names.update(words[1:])
    return names


def test_selected_figures_are_printed_by_their_decks():
    benches = Path(__file__).resolve().parents[1] / "benches"
    selection = dict(results.BLOCK_FIGURES, vpreset=results.RUN_FIGURES["vpreset"])
    for bench, names in selection.items():
        missing = set(names) - printed_names(benches / f"{bench}.sp")
        assert not missing, f"{bench} prints no {missing}"


def test_printed_names_miss_a_wrong_name(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text('echo "reset_pulse_ps = $&reset"\nprint mismatch_pct icp32_ua\necho net_ps $&net_ps\n')
    assert printed_names(deck) == {"reset_pulse_ps", "mismatch_pct", "icp32_ua"}


def test_block_table_in_make_blocks_layout(tmp_path):
    for number, corner in enumerate(results.CORNERS):
        for bench, names in results.BLOCK_FIGURES.items():
            log = tmp_path / bench / corner / "spec" / bench / corner / "run.log"
            log.parent.mkdir(parents=True)
            lines = [f"{name} = {number + 1}.5" for name in names if name != "ib_ua"]
            if bench == "bias_block":
                lines += ["at -40 C:", f"ib_ua = {90 + number}", "at 25 C:", f"ib_ua = {100 + number}",
                          "at 125 C:", f"ib_ua = {116 + number}"]
            log.write_text("\n".join(lines) + "\n")
    table = results.figure_table(results.block_log(tmp_path), results.BLOCK_FIGURES)
    assert len(table) == 2 + sum(len(names) for names in results.BLOCK_FIGURES.values())
    assert "| pfd_block | reset_pulse_ps | 1.5 | 2.5 | 3.5 |" in table
    assert "| bias_block | ib_ua | 90, 100, 116 | 91, 101, 117 | 92, 102, 118 |" in table
    rst = results.rst_table(table)
    assert rst[:3] == [".. list-table::", "   :header-rows: 1", ""]
    (tmp_path / "cp_block" / "ss_hot" / "spec" / "cp_block" / "ss_hot" / "run.log").unlink()
    with pytest.raises(results.ResultsError, match="no run log"):
        results.figure_table(results.block_log(tmp_path), results.BLOCK_FIGURES)


def test_failed_block_run_shows_no_figure(tmp_path):
    for corner, value in zip(results.CORNERS, ("1.5", "0", "3.5")):
        log = tmp_path / "cml2cmos_block" / corner / "spec" / "cml2cmos_block" / corner / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"fmax_ghz = {value}\n")
    (tmp_path / "cml2cmos_block" / "ss_hot.failed").write_text("see log\n")
    lines = results.figure_table(results.block_log(tmp_path), {"cml2cmos_block": ["fmax_ghz"]},
                                 results.block_failed(tmp_path))
    assert lines[-1] == "| cml2cmos_block | fmax_ghz | 1.5 | run failed | 3.5 |"
