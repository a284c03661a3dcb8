# ==============================================================================
# test_spicekit_session.py  ngspice driven command by command
# ==============================================================================

import re
import shutil

import pytest

from benches import spicekit

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")

RC = """RC behind a PWL source
v1 a 0 pwl(0 0 1n 0 1.1n 1 1.5n 1 1.6n 0)
r1 a b 1k
c1 b 0 10f
.control
set wr_singlescale
set wr_vecnames
.endc
.end
"""


def test_session_pauses_reads_alters_and_resumes(tmp_path):
    with spicekit.Session(RC, tmp_path, "rc") as session:
        session.command("stop when time > 2.3n")
        session.command("tran 10p 8n")
        now, level = session.values("time[length(time)-1]", "v(b)[length(time)-1]")
        assert 2.3e-9 <= now < 2.4e-9
        assert abs(level) < 1e-6
        # a second pulse, added while paused, 1 ns later than it would have been
        session.command("alter @v1[pwl] = [ 0 0 2n 0 5n 0 5.1n 1 5.5n 1 5.6n 0 ]")
        session.command("delete all")
        session.command("resume")
        out = session.command("meas tran rise2 when v(a)=0.5 rise=2")
        session.command("wrdata rc.dat v(b)")
    assert float(re.search(r"rise2\s*=\s*(\S+)", out).group(1)) == pytest.approx(5.05e-9, abs=1e-15)
    log = (tmp_path / "rc.log").read_text()
    assert "-> resume" in log and re.search(r"ngspice cpu time [\d.]+ s\n$", log)
    assert session.cpu_s > 0
    wave = spicekit.read_wrdata(tmp_path / "rc.dat", ["b"])
    assert wave["time"][-1] >= 8e-9


def test_session_fault_in_a_command_raises(tmp_path):
    with spicekit.Session(RC, tmp_path, "rc") as session:
        session.command("tran 10p 3n")
        with pytest.raises(spicekit.SimulationError):
            session.command("alter @v1[pwl] = [ 0 0 2n 1 1n 0 ]")
    assert session.closed


def test_session_values_garbled_fails(tmp_path):
    with spicekit.Session(RC, tmp_path, "rc") as session:
        session.command("tran 10p 3n")
        with pytest.raises(spicekit.SimulationError):
            session.values("time[length(time)-1]", "nosuchvector")


def test_session_time_out_kills_the_run(uncounted_path):
    deck = RC.replace("c1 b 0 10f", "c1 b 0 10f\nr2 b 0 1meg")
    session = spicekit.Session(deck, uncounted_path, "rc", timeout=2)
    with pytest.raises(spicekit.SimulationError):
        session.command("tran 0.01f 100u")
    assert session.closed


def test_session_command_with_a_newline_refused(uncounted_path):
    # the session runs no analysis, so its counts are zero
    with spicekit.Session(RC, uncounted_path, "rc") as session:
        with pytest.raises(ValueError):
            session.command("print 1\nquit")
