# ==============================================================================
# test_ci_count.py       Work counts of ngspice runs against known answers
# ==============================================================================

import re
import shutil

import pytest

from benches import ci_count, spicekit

BLOCK = """Total iterations = {iterations}
Transient iterations = {transient}
Circuit Equations = {equations}
Transient timepoints = 3538
Accepted timepoints = 3538
Rejected timepoints = 0
Total analysis time (seconds) = 21.2571
Transient iterations for the last time point = 0
"""


def block(iterations=7651, transient=7345, equations=2388):
    return BLOCK.format(iterations=iterations, transient=transient, equations=equations)


def write(root, path, text):
    path = root / path
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def spicekit_run(root, folder, name, text):
    write(root, f"{folder}/{name}.sp", "deck\n.end\n")
    write(root, f"{folder}/.spiceinit", "set num_threads=1\n")
    return write(root, f"{folder}/{name}.log", text + "\nngspice cpu time 21.50 s\n")


def signoff_deck(root, folder, text):
    write(root, f"{folder}/run.sp", "deck\n.end\n")
    write(root, f"{folder}/run.log.cmd", f"cd {root / folder} && stdbuf -oL ngspice -b run.sp\n")
    return write(root, f"{folder}/run.log", text)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
CONTROL_DECK = "t\nv1 a 0 1\nr1 a 0 1k\n.control\nset wr_vecnames\ntran 1p 1n\n.endc\n.end\n"
CARD_DECK = "t\nv1 a 0 1\nr1 a 0 1k\n.tran 1p 1n\n.meas tran x max v(a)\n.end\n"


def test_counted_control_block_ends_with_rusage():
    lines = spicekit.counted(CONTROL_DECK).split("\n")
    assert lines[lines.index(".endc") - 1] == "rusage all"
    assert spicekit.counted(spicekit.counted(CONTROL_DECK)) == spicekit.counted(CONTROL_DECK)


def test_counted_card_deck_gets_acct_before_end():
    lines = spicekit.counted(CARD_DECK).split("\n")
    assert lines[lines.index(".end") - 1] == ".options acct"
    assert "rusage" not in spicekit.counted(CARD_DECK)


@pytest.mark.parametrize("deck", [
    CARD_DECK.replace(".end\n", ".control\nrun\n.endc\n.end\n"),
    CONTROL_DECK.replace("tran 1p 1n", "tran 1p 1n\nreset\ntran 1p 1n"),
    CONTROL_DECK.replace(".endc", "quit\n.endc"),
    "t\nr1 a 0 1k\n.end\n",
    CONTROL_DECK + ".control\nop\n.endc\n",
], ids=["card-and-run", "reset", "quit", "no-analysis", "two-blocks"])
def test_counted_refuses_decks_that_lose_or_double_counts(deck):
    with pytest.raises(ValueError):
        spicekit.counted(deck)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_card_and_control_forms_count_the_same_work(tmp_path):
    rc = "rc\nv1 in 0 pulse(0 1 1n 1n 1n 5n 10n)\nr1 in out 1k\nc1 out 0 1p\n"
    card = spicekit.run(rc + ".tran 10p 50n\n.meas tran top max v(out)\n.end\n",
                        tmp_path / "card", "rc")
    control = spicekit.run(rc + ".control\ntran 10p 50n\n.endc\n.end\n", tmp_path / "control", "rc")
    counts = ci_count.read_counts(card)
    # two nodes, the source's branch and ground
    assert counts["equations"] == 4
    assert ci_count.work(card) == ci_count.work(control) > 1000
    assert counts["transient"] < counts["iterations"] < 2 * counts["transient"]


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_session_counts_cover_a_paused_and_resumed_run(tmp_path):
    rc = ("rc\nv1 a 0 pwl(0 0 1n 0 1.1n 1)\nr1 a b 1k\nc1 b 0 10f\n"
          ".control\nset wr_vecnames\n.endc\n.end\n")
    with spicekit.Session(rc, tmp_path / "whole", "rc") as session:
        session.command("tran 10p 8n")
    with spicekit.Session(rc, tmp_path / "paused", "rc") as session:
        session.command("stop when time > 3n")
        session.command("tran 10p 8n")
        session.command("delete all")
        session.command("resume")
        with pytest.raises(ValueError):
            session.command("reset")
    whole = ci_count.read_counts((tmp_path / "whole" / "rc.log").read_text())
    paused = ci_count.read_counts((tmp_path / "paused" / "rc.log").read_text())
    assert whole["equations"] == paused["equations"]
    assert 0.9 * whole["accepted"] < paused["accepted"] < 1.1 * whole["accepted"]


# ------------------------------------------------------------------------------
# One log
# ------------------------------------------------------------------------------
def test_work_known_answer():
    assert ci_count.work("Doing analysis\n" + block()) == 7651 * 2388
    counts = ci_count.read_counts(block(iterations=9, transient=7, equations=5))
    assert (counts["iterations"], counts["transient"], counts["equations"]) == (9, 7, 5)
    assert (counts["accepted"], counts["rejected"]) == (3538, 0)


def test_last_block_is_the_whole_run_in_either_order():
    # blocks are cumulative, so the last one counts, whichever is larger
    assert ci_count.work(block(100, 90, 10) + block(300, 280, 10)) == 3000
    assert ci_count.work(block(300, 280, 10) + block(100, 90, 10)) == 1000


@pytest.mark.parametrize("text", [
    "",
    "Total analysis time (seconds) = 1.2\n",
    block().replace("Total iterations = 7651", "Total iterations = 76x1"),
    block().replace("Circuit Equations = 2388", "Circuit Equations = "),
    block().replace("Circuit Equations = 2388", "Circuit Equations = -2388"),
    block().replace("Circuit Equations = 2388\n", ""),
    block().replace("Transient iterations = 7345\n", ""),
    block().replace("Total iterations = 7651\n", ""),
    block(iterations=0, transient=0),
    block() + "Total iterations = 8000\n",
], ids=["empty", "no-counts", "garbled", "blank", "negative", "no-equations",
        "no-transient", "no-total", "zero", "cut-short"])
def test_missing_or_garbled_counts_fail(text):
    with pytest.raises(ci_count.CountError):
        ci_count.work(text)


# ------------------------------------------------------------------------------
# Folders and the limit
# ------------------------------------------------------------------------------
BUDGET = """
[limit]
rate    = 1.0e6
cores   = 2
minutes = 120
aim     = 0.6

[[allowance]]
step     = "signoff's own work"
runs     = "signoff dll"
count    = 1.0e6
measured = "test"

[[allowance]]
step     = "Icarus"
runs     = "logic"
count    = 2.0e6
measured = "test"

[[allowance]]
step     = "pytest"
runs     = "make test"
count    = 5.0e6
measured = "test"
"""


@pytest.fixture
def tree(uncounted_path):
    root = uncounted_path / "signoff"
    # a folder of a configuration that CI did not run
    signoff_deck(root, "dll.sim.pump_hold/spec/pump_hold/tt", "no counts")
    write(root, "dll/spec/loop/tt/command.log", "locked = 1\n")
    write(root, "dll/spec/loop/tt/cpu_minutes.txt", "cpu_minutes = 2\n")
    spicekit_run(root, "dll/spec/loop/tt/open/band0", "open", block(1000, 900, 100))
    spicekit_run(root, "dll/spec/loop/tt/closed", "loop", block(5000, 4900, 200))
    signoff_deck(root, "dll/spec/pump_hold/tt", block(300, 250, 10))
    signoff_deck(root, "dll/faults/fault_circuit_bench/run/spec/pump_wake/tt", block(40, 30, 10))
    write(root, "dll/spec/logic/run/command.log", "logic_failures = 0\n")
    # signoff's own log of a fault, which ran no deck
    write(root, "dll/faults/fault_circuit_bench/run.log", "SIGNOFF FAIL\n")
    write(root, "dll/faults/fault_circuit_bench/run.log.cmd", "signoff run signoff/dll.toml\n")
    tests = uncounted_path / "test"
    spicekit_run(tests, "test_rx0/rx", "rx", block(20, 10, 50))
    budget = write(uncounted_path, "budget.toml", BUDGET)
    return root / "dll", tests, budget


def test_runs_known_answer(tree):
    root, tests, budget = tree
    runs, errors = ci_count.signoff_runs(root)
    assert errors == []
    found = {(part, bench): (count, logs) for part, bench, count, logs in runs.values()}
    assert found == {("dll", "loop"): (1000 * 100 + 5000 * 200, 2),
                     ("dll", "pump_hold"): (3000, 1),
                     ("dll/faults/fault_circuit_bench/run", "pump_wake"): (400, 1),
                     ("dll", "logic"): (0, 0)}
    assert ci_count.tests_work(tests) == (1000, 1, [])


def test_tally_adds_allowances(tree):
    root, tests, budget = tree
    runs, _ = ci_count.signoff_runs(root)
    by_bench, errors = ci_count.tally(runs, 1000, ci_count.load_budget(budget), ["dll"])
    assert errors == []
    assert by_bench[("dll", "loop")] == [1, 1.1e6]
    assert by_bench[("dll", "logic")] == [1, 2.0e6]
    assert by_bench[("make test", "")] == [1, 1000 + 5.0e6]
    assert by_bench[("dll", "signoff's own")] == [1, 1.0e6]
    # a second configuration must state its own allowance
    assert ci_count.tally(runs, 1000, ci_count.load_budget(budget), ["dll", "dll_vcdl"])[1] \
        == ["no allowance for signoff's own work in dll_vcdl"]


def test_limit_known_answer(tree):
    budget = ci_count.load_budget(tree[2])
    # 1e6 a CPU-second on two cores for 120 minutes
    assert ci_count.limit_of(budget) == pytest.approx(1.44e10)


def test_main_passes_under_the_limit_and_prints_the_share(tree, capsys):
    root, tests, budget = tree
    assert ci_count.main([str(root), "--tests", str(tests), "--budget", str(budget)]) == 0
    out = capsys.readouterr().out
    total = 1.1e6 + 3000 + 400 + 2.0e6 + 1000 + 5.0e6 + 1.0e6
    assert f"CI work: {total / 1e6:.0f} M of a limit of 14400 M" in out
    assert f"{100 * total / 1.44e10:.1f}% used, aim 60%" in out
    # CPU by bench, printed beside the work
    assert re.search(r"^dll +loop +1 +1 +0\.0% +2\.0 +2\.0$", out, re.M)


def test_main_fails_over_the_limit(tree, capsys):
    root, tests, budget = tree
    budget.write_text(BUDGET.replace("rate    = 1.0e6", "rate    = 1.0e2"))
    assert ci_count.main([str(root), "--tests", str(tests), "--budget", str(budget)]) == 1
    assert "over the limit" in capsys.readouterr().out


@pytest.mark.parametrize("damage", ["garbled", "missing", "no-allowance", "no-tests"])
def test_main_fails_on_a_run_without_its_count(tree, capsys, damage):
    root, tests, budget = tree
    if damage == "garbled":
        signoff_deck(root, "dll/spec/pump_hold/ss", block().replace("= 2388", "= 23.88"))
    elif damage == "missing":
        spicekit_run(root, "dll/spec/loop/tt/open/band1", "open", "Total analysis time (seconds) = 4\n")
    elif damage == "no-allowance":
        budget.write_text(BUDGET.replace('runs     = "logic"', 'runs     = "flow"'))
    else:
        shutil.rmtree(tests / "test_rx0")
    assert ci_count.main([str(root), "--tests", str(tests), "--budget", str(budget)]) == 1
    assert "CI count: " in capsys.readouterr().out


@pytest.mark.parametrize("old, new", [
    ("rate    = 1.0e6", "rate    = 0"),
    ("aim     = 0.6", "aim     = 1.2"),
    ("[limit]", "[range]"),
    ("count    = 2.0e6", 'count    = "many"'),
    ("count    = 2.0e6", "count    = 0"),
], ids=["zero-rate", "aim-over-one", "no-limit", "garbled-count", "zero-count"])
def test_garbled_budget_fails(tree, old, new):
    budget = tree[2]
    budget.write_text(BUDGET.replace(old, new))
    with pytest.raises(ci_count.CountError):
        ci_count.load_budget(budget)


def test_rates_known_answer(tree):
    root = tree[0]
    runs, _ = ci_count.signoff_runs(root)
    cpu = {("dll", "loop"): [2.0], ("dll", "pump_hold"): [0.5], ("dll", "logic"): [0.01],
           ("dll/faults/fault_circuit_bench/run", "pump_wake"): [0.1]}
    lines = ci_count.rates(runs, cpu).splitlines()
    loop = next(line for line in lines if " loop " in line).split()
    # 1.1e6 over 120 CPU-seconds
    assert loop[-1] == f"{1.1 / 120:.4f}"
    assert next(line for line in lines if " logic " in line).endswith("no ngspice")
    assert lines[-1].split()[-1] == f"{(1.1e6 + 3400) / 1e6 / (120 + 30 + 6):.4f}"


def test_second_run_into_the_same_log_is_refused(uncounted_path):
    spicekit.claim_log(uncounted_path, "deck")
    spicekit.claim_log(uncounted_path, "other")
    with pytest.raises(ValueError):
        spicekit.claim_log(uncounted_path / "sub" / "..", "deck")


def test_committed_budget_reads_and_leaves_room():
    budget = ci_count.load_budget()
    assert budget["cores"] == 2 and budget["minutes"] == 120 and budget["aim"] == 0.6
    runs = {entry["runs"] for entry in budget["allowances"]}
    assert {"logic", "signoff dll", "make test"} <= runs
    assert sum(entry["count"] for entry in budget["allowances"]) < 0.2 * ci_count.limit_of(budget)
