import argparse
import hashlib
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

from kazan.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build/flow"
STAGE = "sky130hd/pll_ctrl/base"
SOURCES = ["flow/config.mk", "flow/constraint.sdc", "flow/run.sh", "flow/padding.tcl", "flow/corner_slack.tcl",
           "rtl/pll_ctrl.sv", "rtl/band_planner.sv", "rtl/div_counter.sv", "rtl/lock_detector.sv"]
CORNERS = ["slow", "fast"]
CHECKS = ["setup", "hold"]

# the flow took 23 minutes on two cores of a shared machine at commit ee3b6e4
FLOW_TIMEOUT = 3600
STOP_WAIT = 30
STAMP = "sources.sha256"


def paths(folder):
    folder = Path(folder)
    return {
        "route": folder / "logs" / STAGE / "5_2_route.json",
        "final": folder / "logs" / STAGE / "6_report.json",
        "corners": folder / "reports" / STAGE / "6_finish_corners.rpt",
        "odb": folder / "results" / STAGE / "6_final.odb",
    }


def sources_digest():
    """SHA-256 over the names and contents of the flow's sources."""
    digest = hashlib.sha256()
    for source in SOURCES:
        digest.update(source.encode() + b"\0" + (ROOT / source).read_bytes() + b"\0")
    return digest.hexdigest()


def stale(folder):
    """True when a final output is missing or the sources differ from those that the flow started from."""
    # A source edited while the flow ran is older than the outputs, so times cannot tell.
    stamp = Path(folder) / STAMP
    if not stamp.exists() or not all(path.exists() for path in paths(folder).values()):
        return True
    return stamp.read_text().strip() != sources_digest()


def stop_group(process):
    """Stop the process group that process leads, and kill it when it outlasts STOP_WAIT seconds."""
    try:
        os.killpg(process.pid, signal.SIGTERM)
        process.wait(timeout=STOP_WAIT)
    except ProcessLookupError:
        pass
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
    process.wait()


def run_flow(folder):
    """Run the stock flow from a clean work folder, with its log in flow.log there."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / STAMP).write_text(sources_digest() + "\n")
    log = folder / "flow.log"
    with open(log, "w") as handle:
        process = subprocess.Popen([str(ROOT / "flow/run.sh")], cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                                   env={**os.environ, "FLOW_WORK": str(folder)}, start_new_session=True)
        try:
            returncode = process.wait(timeout=FLOW_TIMEOUT)
        except subprocess.TimeoutExpired:
            # make leaves its tools running unless the whole group is stopped
            stop_group(process)
            raise SimulationError(f"the flow ran past {FLOW_TIMEOUT} s, see {log}") from None
    if returncode != 0:
        raise SimulationError(f"the flow failed with exit code {returncode}, see {log}")


def _number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise SimulationError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SimulationError(f"{where}: {text!r} is not a finite number")
    return value


def read_metrics(path):
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: {error}") from None
    if not isinstance(metrics, dict):
        raise SimulationError(f"{path}: not a metrics record")
    return metrics


def read_route_violations(path):
    """Violations that the detailed router left, from its metrics record."""
    metrics = read_metrics(path)
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise SimulationError(f"{path}: no {key}")
    value = _number(metrics[key], f"{path} {key}")
    if value < 0 or value != int(value):
        raise SimulationError(f"{path}: {key} is {metrics[key]!r}, not a count")
    return int(value)


def read_corner_slacks(path):
    """Worst setup and hold slack at each corner, the least over the path groups of the final report."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SimulationError(f"{path}: {error}") from None
    groups = {}
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or set(line) == {"-"} or re.fullmatch(r"Group\s+Slack", line):
            continue
        heading = re.fullmatch(r"corner (\S+) (setup|hold)", line)
        if heading:
            section = f"{heading.group(2)}_slack_{heading.group(1)}_ns"
            if section in groups:
                raise SimulationError(f"{path}:{number}: {section} twice")
            groups[section] = {}
            continue
        row = re.fullmatch(r"(\S.*?)\s+(\S+)", line)
        if row is None or section is None:
            raise SimulationError(f"{path}:{number}: unread line {line!r}")
        groups[section][row.group(1)] = _number(row.group(2), f"{path}:{number}")
    wanted = [f"{check}_slack_{corner}_ns" for corner in CORNERS for check in CHECKS]
    missing = [name for name in wanted if not groups.get(name)]
    if missing:
        raise SimulationError(f"{path}: no path group under {', '.join(missing)}")
    return {name: min(groups[name].values()) for name in wanted}


def read_design(path):
    """Cell and flip-flop counts, cell and core area and utilisation of the finished block."""
    metrics = read_metrics(path)
    keys = {"cells": "finish__design__instance__count__stdcell",
            "flip_flops": "finish__design__instance__count__class:sequential_cell",
            "core_area_um2": "finish__design__core__area",
            "cell_area_um2": "finish__design__instance__area__stdcell",
            "utilisation": "finish__design__instance__utilization"}
    missing = [key for key in keys.values() if key not in metrics]
    if missing:
        raise SimulationError(f"{path}: no {', '.join(missing)}")
    design = {name: _number(metrics[key], f"{path} {key}") for name, key in keys.items()}
    for name in ("cells", "flip_flops"):
        if design[name] < 0 or design[name] != int(design[name]):
            raise SimulationError(f"{path}: {keys[name]} is {metrics[keys[name]]!r}, not a count")
    return design


def figures(folder):
    files = paths(folder)
    result = {"route_violations": read_route_violations(files["route"])}
    result.update(read_corner_slacks(files["corners"]))
    design = read_design(files["final"])
    result["cells"] = int(design["cells"])
    result["flip_flops"] = int(design["flip_flops"])
    result["cell_area_um2"] = design["cell_area_um2"]
    result["core_area_um2"] = design["core_area_um2"]
    result["utilisation_pct"] = 100 * design["utilisation"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="pll_ctrl through the stock OpenROAD flow on sky130hd")
    parser.add_argument("--folder", type=Path, help="read a finished flow's work folder and run nothing")
    arguments = parser.parse_args(argv)
    try:
        folder = arguments.folder
        if folder is None:
            folder = FOLDER
            if stale(folder):
                run_flow(folder)
        for name, value in figures(folder).items():
            print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
