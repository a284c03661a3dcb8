# ==============================================================================
# test_cpu_table.py      CPU table of a signoff run against known answers
# ==============================================================================

import pytest

from benches import cpu_table


def write(root, path, text):
    path = root / path
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


@pytest.fixture
def run_folder(tmp_path):
    write(tmp_path, "dll/spec/loop/tt/command.log", "locked = 1\n")
    write(tmp_path, "dll/spec/loop/tt/cpu_minutes.txt", "cpu_minutes = 20.5\n")
    write(tmp_path, "dll/spec/loop/ss/command.log", "locked = 1\ncpu_minutes = 18\n")
    # a deck of a command bench is in the bench's own figure already
    write(tmp_path, "dll/spec/loop/ss/open/band0/open.log", "Total analysis time (seconds) = 60\n")
    write(tmp_path, "dll/spec/pump_hold/tt/run.log", "x\nTotal analysis time (seconds) = 120\n")
    write(tmp_path, "dll/spec/pump_hold/ss/run.log", "Total analysis time (seconds) = 30\n")
    write(tmp_path, "dll/faults/fault_circuit_model/spec/model/tt/command.log", "cpu_minutes = 7\n")
    write(tmp_path, "dll/spec/checker/tt.s1/command.log", "lead_window_ps = 100\n")
    write(tmp_path, "dll/spec/checker/tt.s2/command.log", "cpu_minutes = 1\ncpu_minutes = 2\n")
    write(tmp_path, "dll/spec/checker/tt.s3/command.log", "cpu_minutes = 1.25\n")
    # the file, where there is one, is read and not the log
    write(tmp_path, "dll/spec/checker/tt.s4/command.log", "cpu_minutes = 9\n")
    write(tmp_path, "dll/spec/checker/tt.s4/cpu_minutes.txt", "cpu_minutes = 0.5\n")
    return tmp_path


def test_collect_known_answer(run_folder):
    runs, missing = cpu_table.collect(run_folder)
    assert runs[("dll", "loop")] == [18.0, 20.5]
    assert runs[("dll", "pump_hold")] == [0.5, 2.0]
    assert runs[("dll/faults/fault_circuit_model", "model")] == [7.0]
    assert runs[("dll", "checker")] == [1.25, 0.5]
    assert sorted(p.parent.name for p in missing) == ["tt.s1", "tt.s2"]
    assert len(runs) == 4


def test_table_orders_by_cpu_and_lists_misses(run_folder):
    text = cpu_table.table(*cpu_table.collect(run_folder))
    lines = text.splitlines()
    assert lines[1].split() == ["dll", "loop", "2", "38.5", "20.5"]
    assert lines[2].split()[:2] == ["dll/faults/fault_circuit_model", "model"]
    assert lines[5].split() == ["all", "benches", "7", "49.8"]
    assert sum(line.startswith("no CPU figure") for line in lines) == 2


def test_table_order_does_not_follow_the_input():
    runs = {("a", "small"): [1.0], ("a", "large"): [3.0, 4.0]}
    for order in (runs, dict(reversed(list(runs.items())))):
        lines = cpu_table.table(order, []).splitlines()
        assert lines[1].split()[1] == "large" and lines[2].split()[1] == "small"


def test_group_needs_a_bench_under_spec(tmp_path):
    assert cpu_table.group(tmp_path / "dll/spec/range/ff/command.log", tmp_path) == ("dll", "range")
    with pytest.raises(cpu_table.TableError):
        cpu_table.group(tmp_path / "dll/spec/command.log", tmp_path)
    with pytest.raises(cpu_table.TableError):
        cpu_table.group(tmp_path / "dll/other/range/command.log", tmp_path)


def test_empty_run_fails(tmp_path, capsys):
    with pytest.raises(cpu_table.TableError):
        cpu_table.main([str(tmp_path)])
