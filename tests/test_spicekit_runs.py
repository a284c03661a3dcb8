# ==============================================================================
# test_spicekit_runs.py  CPU figure, progress and slots of ngspice runs
# ==============================================================================

import os
import subprocess
import sys
import threading
import time

import pytest

from benches import deck, spicekit

NS = 1e-9


def burn(seconds):
    end = time.process_time() + seconds
    while time.process_time() < end:
        pass


# ------------------------------------------------------------------------------
# CPU figure
# ------------------------------------------------------------------------------

def test_cpu_minutes_counts_own_time_in_minutes():
    before = spicekit.cpu_minutes()
    burn(0.6)
    spent = (spicekit.cpu_minutes() - before) * 60
    assert 0.55 < spent < 0.9


def test_cpu_minutes_counts_waited_children_with_system_time():
    # the child reads /dev/zero for most of its time, which is system time
    child = ("import time\nend = time.process_time() + 0.6\n"
             "f = open('/dev/zero', 'rb', buffering=0)\n"
             "while time.process_time() < end:\n    f.read(1 << 20)\n")
    before = spicekit.cpu_minutes()
    proc = subprocess.Popen([sys.executable, "-c", child])
    _, status, usage = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    spent = (spicekit.cpu_minutes() - before) * 60
    assert usage.ru_stime > 0.1
    assert usage.ru_utime + usage.ru_stime > 0.55
    assert abs(spent - (usage.ru_utime + usage.ru_stime)) < 0.1


def test_cpu_figure_reads_back_as_a_figure(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    spicekit.print_cpu_minutes()
    printed = capsys.readouterr().out
    assert printed.startswith("cpu_minutes = ")
    value = spicekit.measures(printed)["cpu_minutes"]
    assert 0 < value <= spicekit.cpu_minutes() * 1.001


def test_cpu_figure_under_signoff_goes_to_a_file(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    spicekit.print_cpu_minutes()
    assert capsys.readouterr().out == ""
    written = (tmp_path / "cpu_minutes.txt").read_text()
    assert 0 < spicekit.measures(written)["cpu_minutes"] <= spicekit.cpu_minutes() * 1.001


# ------------------------------------------------------------------------------
# Numbers and stop times
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("140n", 140e-9), ("3E-07", 3e-7), ("2.5meg", 2.5e6), ("1m", 1e-3),
    ("20p", 20e-12), ("1.5us", 1.5e-6), ("-4", -4.0), (".5", 0.5),
])
def test_spice_number(text, value):
    assert spicekit.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "n", "1e", "$&t_end", "1.2.3"])
def test_spice_number_garbled_fails(text):
    with pytest.raises(spicekit.ProgressError):
        spicekit.spice_number(text)


def test_card_stop_through_parameters():
    # pump_hold: 40 ns, then 100 periods at 500 MHz, then 2 ns
    text = deck.compose((spicekit.ROOT / "benches" / "pump_hold.sp").read_text(), "tt", 500.0)
    assert spicekit.card_stop(text) == pytest.approx(242e-9, rel=1e-9)
    text = deck.compose((spicekit.ROOT / "benches" / "pump_hold.sp").read_text(), "tt", 400.0)
    assert spicekit.card_stop(text) == pytest.approx(292e-9, rel=1e-9)


def test_card_stop_unknown_or_missing():
    assert spicekit.card_stop("t\n.tran 1p {t_end}\n.end\n") is None
    assert spicekit.card_stop("t\n.param t_end = {floor(3.2)}\n.tran 1p {t_end}\n") is None
    assert spicekit.card_stop("t\n.control\ntran 1p 10n\n.endc\n") is None
    assert spicekit.card_stop("t\n.tran 1p 10n\n") == pytest.approx(10e-9)


def test_progress_deck_echoes_each_control_tran():
    text = ("t\n.tran 1p 5n\n.control\nset wr_vecnames\ntran $&t_step $&t_end 0 $&t_step\n"
            "wrdata a.txt v(a)\n  tran 10p 140n\n.endc\n.end")
    out, stop = spicekit.progress_deck(text)
    lines = out.split("\n")
    assert lines.count("echo tran_stop $&t_end") == 1
    assert lines.count("echo tran_stop 140n") == 1
    assert lines.index("echo tran_stop $&t_end") + 1 == lines.index("tran $&t_step $&t_end 0 $&t_step")
    assert lines.index("echo tran_stop 140n") + 1 == lines.index("  tran 10p 140n")
    assert stop == pytest.approx(5e-9)
    assert len(lines) == len(text.split("\n")) + 2


# ------------------------------------------------------------------------------
# Progress parser
# ------------------------------------------------------------------------------

def progress(stop=None, gap_s=0.0, clock=None):
    shown = []
    p = spicekit.Progress("run", stop, show=shown.append, gap_s=gap_s,
                          clock=clock or (lambda: 0.0))
    return p, shown


def test_progress_known_answer():
    p, shown = progress()
    times = p.feed("tran_stop 2E-07\n Reference value :  5.00000e-08\r"
                   " Reference value :  1.00000e-07\r")
    assert times == [5e-8, 1e-7]
    assert shown == ["run: 50.0 of 200.0 ns (25%) after 0.0 min",
                     "run: 100.0 of 200.0 ns (50%) after 0.0 min"]


def test_progress_value_split_across_reads():
    p, _ = progress(stop=100 * NS)
    assert p.feed(" Reference val") == []
    assert p.feed("ue :  1.2345") == []
    assert p.feed("0e-08\r Refer") == [pytest.approx(1.23450e-8, rel=1e-12)]
    assert p.feed("ence value :  2.00000e-08\n") == [pytest.approx(2e-8, rel=1e-12)]


def test_progress_garbled_value_fails():
    p, _ = progress(stop=100 * NS)
    with pytest.raises(spicekit.ProgressError):
        p.feed(" Reference value :  1.2x3e-08\r")
    p, _ = progress(stop=100 * NS)
    with pytest.raises(spicekit.ProgressError):
        p.feed(" Reference value : \r")
    p, _ = progress()
    with pytest.raises(spicekit.ProgressError):
        p.feed("tran_stop 3q\n")


def test_progress_without_stop_shows_nothing():
    p, shown = progress()
    assert p.feed(" Reference value :  1.00000e+03\r Reference value :  1.00000e+06\r") == [1e3, 1e6]
    p.finish()
    assert shown == []


def test_progress_shows_a_few_dozen_lines_at_most():
    ticks = iter(range(100000))
    p, shown = progress(stop=1e-6, gap_s=20.0, clock=lambda: float(next(ticks)))
    text = "".join(f" Reference value :  {k * 1e-10:.5e}\r" for k in range(10001))
    p.feed(text)
    p.finish()
    # 20 shares of 5% and the closing line
    assert 15 <= len(shown) <= 21
    assert shown[-1].startswith("run: 1000.0 of 1000.0 ns (100%)")


def test_progress_gap_holds_back_lines():
    p, shown = progress(stop=1e-6, gap_s=20.0, clock=lambda: 5.0)
    p.feed("".join(f" Reference value :  {k * 1e-8:.5e}\r" for k in range(101)))
    assert len(shown) == 1 and "(5%)" in shown[0]


def test_progress_new_stop_starts_again():
    p, shown = progress()
    p.feed("tran_stop 100n\n Reference value :  9.00000e-08\r")
    p.feed("tran_stop 1u\n Reference value :  1.00000e-07\r")
    assert shown == ["run: 90.0 of 100.0 ns (90%) after 0.0 min",
                     "run: 100.0 of 1000.0 ns (10%) after 0.0 min"]


# ------------------------------------------------------------------------------
# Slots for side-by-side runs
# ------------------------------------------------------------------------------

def test_free_cores_known_answer():
    assert spicekit.free_cores("5.1 4.0 3.2 3/412 9876\n", cores=8) == 6
    assert spicekit.free_cores("9.0 9.0 9.0 12/412 9876\n", cores=8) == -3


@pytest.mark.parametrize("text", ["", "5.1 4.0 3.2", "5.1 4.0 3.2 x/412 9876"])
def test_free_cores_garbled_fails(text):
    with pytest.raises(ValueError):
        spicekit.free_cores(text, cores=8)


def hold_two(monkeypatch, free):
    monkeypatch.setattr(spicekit, "_core_free", lambda: free >= 1)
    monkeypatch.setattr(spicekit, "_last_start", 0.0)
    first_in, release, second_in = threading.Event(), threading.Event(), threading.Event()

    def first():
        with spicekit.side_by_side():
            first_in.set()
            release.wait(10)

    def second():
        first_in.wait(10)
        with spicekit.side_by_side():
            second_in.set()

    threads = [threading.Thread(target=first), threading.Thread(target=second)]
    for t in threads:
        t.start()
    return threads, release, second_in


def test_second_run_waits_on_a_busy_machine(monkeypatch):
    threads, release, second_in = hold_two(monkeypatch, free=0)
    assert not second_in.wait(2.5)
    release.set()
    assert second_in.wait(5)
    for t in threads:
        t.join(5)


def test_second_run_starts_beside_the_first_on_free_cores(monkeypatch):
    monkeypatch.delenv(spicekit.JOBS_SWITCH, raising=False)
    threads, release, second_in = hold_two(monkeypatch, free=3)
    assert second_in.wait(3.5)
    release.set()
    for t in threads:
        t.join(5)


def test_jobs_cap_holds_the_second_run_on_free_cores(monkeypatch):
    monkeypatch.setenv(spicekit.JOBS_SWITCH, "1")
    threads, release, second_in = hold_two(monkeypatch, free=3)
    assert not second_in.wait(2.5)
    release.set()
    assert second_in.wait(5)
    for t in threads:
        t.join(5)


# ------------------------------------------------------------------------------
# Runs of a stand-in ngspice and of ngspice itself
# ------------------------------------------------------------------------------

FAKE = """#!{python}
import sys, time
for line in open(sys.argv[2]):
    if line.startswith("echo tran_stop"):
        print("tran_stop", line.split()[2])
start = time.process_time()
end = start + {burn}
k = 0
while time.process_time() < end:
    k += 1
    if k % 20000 == 0:
        # simulated time follows the CPU time spent, on a machine of any speed
        done = min(1.0, (time.process_time() - start) / {burn})
        sys.stdout.write(" Reference value :  %.5e\\r" % (done * 1e-7))
        sys.stdout.flush()
sys.stdout.write("*" * {extra} + "\\n")
print("\\nvalue = 4.5")
sys.exit({code})
"""


def fake_ngspice(tmp_path, monkeypatch, burn=0.5, code=0, sleep=0.0, extra=0):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = FAKE.format(python=sys.executable, burn=burn, code=code, extra=extra)
    if sleep:
        script = script.replace("import sys, time\n", f"import sys, time\ntime.sleep({sleep})\n")
    path = folder / "ngspice"
    path.write_text(script)
    path.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


DECK = "t\n.control\ntran 1p 100n\n.endc\n.end\n"


def test_run_logs_its_own_cpu_time(uncounted_path, monkeypatch):
    fake_ngspice(uncounted_path, monkeypatch, burn=0.5)
    monkeypatch.delenv(spicekit.PROGRESS_SWITCH, raising=False)
    log = spicekit.run(DECK, uncounted_path / "run", "fake")
    assert spicekit.measures(log)["value"] == 4.5
    assert "\r" not in log
    written = (uncounted_path / "run" / "fake.log").read_text().splitlines()[-1]
    assert written.startswith("ngspice cpu time ")
    assert 0.45 < float(written.split()[3]) < 0.8
    # no progress switch, so the deck runs as written with its counts
    assert (uncounted_path / "run" / "fake.sp").read_text() == spicekit.counted(DECK)


def test_run_shows_progress_when_switched_on(uncounted_path, monkeypatch, capsys):
    fake_ngspice(uncounted_path, monkeypatch, burn=0.5)
    monkeypatch.setenv(spicekit.PROGRESS_SWITCH, "1")
    spicekit.run(DECK, uncounted_path / "run", "fake")
    shown = [line for line in capsys.readouterr().err.splitlines() if " of 100.0 ns " in line]
    assert 1 <= len(shown) <= 21
    assert "echo tran_stop 100n" in (uncounted_path / "run" / "fake.sp").read_text()


def test_run_reads_on_when_the_display_fails(uncounted_path, monkeypatch, capsys):
    # far more output than a pipe holds, after the display has failed
    fake_ngspice(uncounted_path, monkeypatch, burn=0.3, extra=1 << 20)
    monkeypatch.setenv(spicekit.PROGRESS_SWITCH, "1")

    def broken(self, text):
        raise RuntimeError("display broken")

    monkeypatch.setattr(spicekit.Progress, "feed", broken)
    log = spicekit.run(DECK, uncounted_path / "run", "fake", timeout=60)
    assert spicekit.measures(log)["value"] == 4.5
    assert "progress not shown, display broken" in capsys.readouterr().err


def test_run_failure_and_hang_guard(uncounted_path, monkeypatch):
    fake_ngspice(uncounted_path, monkeypatch, burn=0.1, code=1)
    with pytest.raises(spicekit.SimulationError, match="exited 1"):
        spicekit.run(DECK, uncounted_path / "fail", "fake")


def test_run_hang_guard_is_a_failure(uncounted_path, monkeypatch):
    fake_ngspice(uncounted_path, monkeypatch, burn=0.1, sleep=30)
    started = time.monotonic()
    with pytest.raises(spicekit.SimulationError, match="ran past 1 s"):
        spicekit.run(DECK, uncounted_path / "hang", "fake", timeout=1)
    assert time.monotonic() - started < 10


def test_ngspice_batch_prints_reference_values(tmp_path):
    # ngspice 45 in batch mode writes the running time to stdout about four
    # times a second of CPU; the parser must read what it writes
    text = ("rc\nv1 in 0 pulse(0 1 0 10p 10p 0.5n 1n)\nr1 in out 1k\nc1 out 0 1p\n"
            ".csparam t_end = 80n\n.control\ntran 0.1p $&t_end\n.endc\n.end\n")
    out, stop = spicekit.progress_deck(spicekit.counted(text))
    (tmp_path / "rc.sp").write_text(out)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    proc = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True,
                          timeout=300)
    # kept as spicekit keeps a log, so that CI counts this run too
    (tmp_path / "rc.log").write_bytes(proc.stdout + proc.stderr)
    assert proc.returncode == 0
    p, shown = progress()
    times = p.feed(proc.stdout.decode())
    assert p.stop == pytest.approx(80e-9)
    assert len(times) >= 1
    assert all(0 < t <= 80e-9 for t in times)
    assert times == sorted(times)


def test_bench_package_keeps_numpy_single_threaded():
    env = {k: v for k, v in os.environ.items() if k != "OPENBLAS_NUM_THREADS"}
    child = "import benches, os, numpy; print(os.environ.get('OPENBLAS_NUM_THREADS'))"
    proc = subprocess.run([sys.executable, "-c", child], cwd=spicekit.ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    assert proc.returncode == 0, proc.stderr
    assert proc.stdout.strip() == "1"


# ------------------------------------------------------------------------------
# save_written
# ------------------------------------------------------------------------------

SAVE_DECK = ("title\nr1 a 0 1\n.control\ntran 1p 1n\n"
             "wrdata pins.txt v(b) v(a)\nwrdata wave.txt v(a) i(vmeas) v(xcore.vctrl)\n.endc\n.end\n")


def test_save_written_lists_every_written_vector_once():
    text = spicekit.save_written(SAVE_DECK)
    saves = [line for line in text.splitlines() if line.startswith(".save")]
    assert saves == [".save v(b) v(a) i(vmeas) v(xcore.vctrl)"]
    assert text.index(".save") < text.index(".control")
    assert text.replace(saves[0] + "\n", "") == SAVE_DECK


@pytest.mark.parametrize("deck", [SAVE_DECK.replace("wrdata", "print"),
                                  SAVE_DECK.replace(".control\n", ""),
                                  ".save v(a)\n" + SAVE_DECK],
                         ids=["no-wrdata", "no-control", "already-saved"])
def test_save_written_rejects(deck):
    with pytest.raises(ValueError):
        spicekit.save_written(deck)
