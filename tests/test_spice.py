import os
import sys
from pathlib import Path

import pytest

from kazan.spice import SimulationError, Simulator, parse

CASES = Path(__file__).parent / "cases"


def test_values_with_and_without_a_window():
    result = parse(CASES / "spice_good.log", CASES, 0.0)
    assert result["supply_avg_ma"] == pytest.approx(0.27)
    assert result["f_ghz"] == pytest.approx(2.48)
    with pytest.raises(SimulationError, match="no value"):
        result["power_mw"]


def test_failed_measure_fails_unless_allowed():
    with pytest.raises(SimulationError, match="t_edge"):
        parse(CASES / "spice_failed_measure.log", CASES, 0.0)
    assert parse(CASES / "spice_failed_measure.log", CASES, 0.0, may_fail=("t_edge",)).failed == ["t_edge"]


def test_error_in_the_log_fails():
    with pytest.raises(SimulationError, match="timestep too small"):
        parse(CASES / "spice_error.log", CASES, 0.0)


def test_overrides_follow_the_deck_defaults(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    deck = Simulator(tmp_path, header, netlist).deck(
        "title\n.param stop=3u\nv1 a 0 1\n.control\ntran 1n $&stop\n.endc\n.end\n", {"stop": "40n"}, top=False)
    lines = deck.splitlines()
    assert lines[0] == "title"
    assert lines.index(".param stop=40n") > lines.index(".param stop=3u")
    assert lines.index(".param stop=40n") < lines.index(".control")
    assert lines[-1] == ".end"


def test_missing_header_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SimulationError, match="SIGNOFF_HEADER"):
        Simulator(tmp_path)


def test_child_cpu_is_counted_for_its_own_thread(tmp_path):
    import threading

    from kazan import spice

    burn = [sys.executable, "-c", "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.3: pass"]
    counted = {}

    def run(name):
        before = spice.cpu_seconds()
        with open(tmp_path / f"{name}.log", "w") as stream:
            ended = spice._run_counted(burn, tmp_path, stream, 60)
        counted[name] = (ended.seconds, spice.cpu_seconds() - before)

    threads = [threading.Thread(target=run, args=(name,)) for name in ("one", "two")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    for seconds, spent in counted.values():
        assert 0.25 < seconds < 0.6
        assert seconds <= spent < seconds + 0.3


def test_child_past_its_limit_is_stopped(tmp_path):
    from kazan import spice

    with open(tmp_path / "slow.log", "w") as stream:
        ended = spice._run_counted([sys.executable, "-c", "while True: pass"], tmp_path, stream, 1)
    assert ended.timed_out and 0.9 < ended.seconds < 3


@pytest.fixture
def stub(monkeypatch, tmp_path):
    """A Simulator whose ngspice is the stub under tests/cases."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    program = bin_folder / "ngspice"
    program.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{CASES / "spice_stub.py"}" "$@"\n')
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return Simulator(tmp_path / "runs", header, netlist)


def test_stub_run_reads_its_values(stub):
    result = stub.run("good", "good\n.end\n", top=False, seconds=30)
    assert result["f_ghz"] == pytest.approx(2.48)
    assert "of CPU against a limit of 30 s" in result.log.read_text()


def test_transient_operating_point_fails_the_deck_at_once(stub):
    import time

    start = time.monotonic()
    with pytest.raises(SimulationError, match=r"fallback\.sp found no operating point.*Transient op started"):
        stub.run("fallback", "fallback\n.end\n", top=False, seconds=120)
    # the stub burns 60 s of CPU after the note, so only the runner's watch stops it this soon
    assert time.monotonic() - start < 10


def test_nonzero_exit_fails_even_with_values(stub):
    with pytest.raises(SimulationError, match="exited with status 3"):
        stub.run("exit", "exit\n.end\n", top=False, seconds=30)


def test_death_by_signal_fails_even_with_values(stub):
    with pytest.raises(SimulationError, match="died by signal SIGSEGV"):
        stub.run("signal", "signal\n.end\n", top=False, seconds=30)


def test_cpu_limit_in_seconds_stops_the_run(stub):
    with pytest.raises(SimulationError, match="after 2 s of its own CPU time"):
        stub.run("slow", "slow\n.end\n", top=False, seconds=2)
