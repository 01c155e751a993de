import os
import shutil
import time
from pathlib import Path

import pytest

from kazan import flow
from kazan.spice import SimulationError

CASES = Path(__file__).parent / "cases"


def test_corner_report_gives_the_least_slack_of_each_section():
    slacks = flow.read_corner_slacks(CASES / "flow_corners_good.rpt")
    assert slacks == {"setup_slack_slow_ns": 0.412, "hold_slack_slow_ns": 0.1427,
                      "setup_slack_fast_ns": 4.8825, "hold_slack_fast_ns": -0.0472}


def test_corner_report_without_the_fast_corner_fails():
    with pytest.raises(SimulationError, match="setup_slack_fast_ns, hold_slack_fast_ns"):
        flow.read_corner_slacks(CASES / "flow_corners_missing.rpt")


def test_corner_report_with_a_garbled_number_fails():
    with pytest.raises(SimulationError, match="not a number"):
        flow.read_corner_slacks(CASES / "flow_corners_garbled.rpt")


def test_missing_report_fails(tmp_path):
    with pytest.raises(SimulationError):
        flow.read_corner_slacks(tmp_path / "6_finish_corners.rpt")
    with pytest.raises(SimulationError):
        flow.read_route_violations(tmp_path / "5_2_route.json")


def test_route_violations_are_read_as_a_count():
    assert flow.read_route_violations(CASES / "flow_route_good.json") == 0
    with pytest.raises(SimulationError, match="not a number"):
        flow.read_route_violations(CASES / "flow_route_garbled.json")


def test_design_figures_need_every_key():
    design = flow.read_design(CASES / "flow_final_good.json")
    assert design["cells"] == 21480
    assert design["flip_flops"] == 1118
    assert design["utilisation"] == pytest.approx(0.3402)
    with pytest.raises(SimulationError, match="finish__design__instance__area__stdcell"):
        flow.read_design(CASES / "flow_final_missing.json")


def test_flip_flops_are_read_as_a_count():
    with pytest.raises(SimulationError, match="sequential_cell"):
        flow.read_design(CASES / "flow_final_no_flops.json")
    with pytest.raises(SimulationError, match="not a number"):
        flow.read_design(CASES / "flow_final_garbled.json")
    with pytest.raises(SimulationError, match="not a count"):
        flow.read_design(CASES / "flow_final_fraction.json")


def place(folder, corners, route, final):
    files = flow.paths(folder)
    for key, case in (("corners", corners), ("route", route), ("final", final)):
        files[key].parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, files[key])


def test_bench_prints_figures_from_a_given_folder(tmp_path, capsys):
    place(tmp_path, "flow_corners_good.rpt", "flow_route_good.json", "flow_final_good.json")
    assert flow.main(["--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    for line in ("route_violations = 0", "setup_slack_slow_ns = 0.412", "hold_slack_fast_ns = -0.0472",
                 "utilisation_pct = 34.02", "cells = 21480", "flip_flops = 1118", "cell_area_um2 = 212000",
                 "core_area_um2 = 240000"):
        assert line in printed.splitlines()


def test_bench_fails_on_a_garbled_or_missing_report(tmp_path, capsys):
    place(tmp_path, "flow_corners_good.rpt", "flow_route_garbled.json", "flow_final_good.json")
    assert flow.main(["--folder", str(tmp_path)]) != 0
    place(tmp_path, "flow_corners_good.rpt", "flow_route_good.json", "flow_final_garbled.json")
    assert flow.main(["--folder", str(tmp_path)]) != 0
    place(tmp_path, "flow_corners_good.rpt", "flow_route_good.json", "flow_final_no_flops.json")
    assert flow.main(["--folder", str(tmp_path)]) != 0
    assert flow.main(["--folder", str(tmp_path / "none")]) != 0
    assert "=" not in capsys.readouterr().out


def stand_in_flow(root, script):
    """A project under root with every source of the flow, whose flow/run.sh runs script."""
    for source in flow.SOURCES:
        (root / source).parent.mkdir(parents=True, exist_ok=True)
        (root / source).write_text(f"{source}\n")
    run = root / "flow/run.sh"
    run.write_text("#!/bin/sh\n" + script)
    run.chmod(0o755)


def gone(pid):
    try:
        with open(f"/proc/{pid}/stat") as handle:
            return handle.read().split(") ")[1].startswith("Z")
    except FileNotFoundError:
        return True


def test_flow_past_its_time_is_stopped_with_its_children(tmp_path, monkeypatch):
    stand_in_flow(tmp_path, 'sleep 60 &\necho $! > "$FLOW_WORK/child"\nwait\n')
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    monkeypatch.setattr(flow, "FLOW_TIMEOUT", 1)
    work = tmp_path / "work"
    with pytest.raises(SimulationError, match="ran past 1 s"):
        flow.run_flow(work)
    child = int((work / "child").read_text())
    for _ in range(50):
        if gone(child):
            break
        time.sleep(0.1)
    assert gone(child)


def test_flow_that_ignores_the_stop_is_killed(tmp_path, monkeypatch):
    stand_in_flow(tmp_path, "trap '' TERM\nwhile :; do sleep 0.1; done\n")
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    monkeypatch.setattr(flow, "FLOW_TIMEOUT", 1)
    monkeypatch.setattr(flow, "STOP_WAIT", 1)
    with pytest.raises(SimulationError, match="ran past"):
        flow.run_flow(tmp_path / "work")


def test_failed_flow_gives_its_exit_code_and_a_clean_folder(tmp_path, monkeypatch):
    stand_in_flow(tmp_path, 'echo routed > "$FLOW_WORK/old"\nexit 3\n')
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    work = tmp_path / "work"
    work.mkdir()
    (work / "stale").write_text("")
    with pytest.raises(SimulationError, match="exit code 3"):
        flow.run_flow(work)
    assert not (work / "stale").exists()
    assert (work / "flow.log").exists()


def finished_flow(root, folder):
    stand_in_flow(root, "exit 0\n")
    place(folder, "flow_corners_good.rpt", "flow_route_good.json", "flow_final_good.json")
    flow.paths(folder)["odb"].parent.mkdir(parents=True)
    flow.paths(folder)["odb"].write_text("")


def test_flow_is_stale_without_its_stamp_or_an_output(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    folder = tmp_path / "work"
    finished_flow(tmp_path, folder)
    assert flow.stale(folder)
    (folder / flow.STAMP).write_text(flow.sources_digest() + "\n")
    assert not flow.stale(folder)
    flow.paths(folder)["odb"].unlink(missing_ok=True)
    assert flow.stale(folder)


def test_source_edited_while_the_flow_ran_makes_it_stale(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    folder = tmp_path / "work"
    finished_flow(tmp_path, folder)
    (folder / flow.STAMP).write_text(flow.sources_digest() + "\n")
    (tmp_path / "rtl/band_planner.sv").write_text("module band_planner; endmodule\n")
    for path in flow.paths(folder).values():
        os.utime(path)
    assert flow.stale(folder)


def test_flow_writes_the_stamp_of_the_sources_it_started_from(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    stand_in_flow(tmp_path, 'echo "module band_planner; endmodule" > rtl/band_planner.sv\n')
    flow.run_flow(tmp_path / "work")
    assert (tmp_path / "work" / flow.STAMP).read_text().strip() != flow.sources_digest()
