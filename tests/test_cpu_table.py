import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import cpu_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_known_runs_and_totals():
    found = cpu_table.collect(CASES / "cpu_runs")
    assert found[("kilquad/spec/ring", "tt")] == pytest.approx(4.42)
    assert found[("kilquad/spec/ring", "ss_hot")] == pytest.approx(9.5)
    assert found[("kilquad/faults/filter_r1_unit/run/spec/model", "tt")] == pytest.approx(6.25)
    assert found[("kilquad/spec/charge", "tt")] is None
    lines = cpu_table.table(found)
    assert lines[-3] == "| all printed | 9.5 | 13.2 | 22.7 |"
    assert "| kilquad/spec/charge |  | not printed | 0.0 |" in lines


def test_last_value_of_a_log_counts(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("cpu_min = 1.0\ncpu_min = 3.5\n")
    assert cpu_table.read_cpu(log) == 3.5


@pytest.mark.parametrize("text", ["cpu_min = fast\n", "cpu_min = -2\n", "cpu_min = nan\n"])
def test_garbled_value_fails(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(cpu_table.TableError):
        cpu_table.read_cpu(log)


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(cpu_table.TableError):
        cpu_table.collect(tmp_path / "absent")
    with pytest.raises(cpu_table.TableError):
        cpu_table.collect(tmp_path)


def test_a_bench_s_own_run_folders_belong_to_its_corner():
    # the model bench's block runs sit inside its corner folder; its own cpu_min counts them
    found = cpu_table.collect(CASES / "cpu_runs")
    assert found[("kilquad/spec/model", "tt")] == pytest.approx(2.5)
    assert not [key for key in found if "model/tt" in key[0]]
    assert len(found) == 5


def test_a_fault_s_own_log_above_its_bench_runs_is_no_run():
    # the fault's run.log prints no cpu_min, and the model bench's run below it does
    found = cpu_table.collect(CASES / "cpu_runs")
    assert ("kilquad/faults", "filter_r1_unit") not in found
    assert found[("kilquad/faults/filter_r1_unit/run/spec/model", "tt")] == pytest.approx(6.25)


def test_signoff_s_own_log_above_the_corners_is_no_run(tmp_path):
    (tmp_path / "kilquad" / "spec" / "ring" / "tt").mkdir(parents=True)
    (tmp_path / "kilquad" / "spec" / "run.log").write_text("cpu_min = 4\n")
    (tmp_path / "kilquad" / "command.log").write_text("cpu_min = 9\n")
    (tmp_path / "kilquad" / "spec" / "ring" / "tt" / "command.log").write_text("cpu_min = 1.5\n")
    assert cpu_table.collect(tmp_path) == {("kilquad/spec/ring", "tt"): 1.5}
