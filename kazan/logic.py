import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from kazan.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/div_counter.sv", "rtl/lock_detector.sv", "rtl/band_planner.sv", "rtl/pll_ctrl.sv"]
HARNESS = "benches/logic/harness.sv"
RESET_BENCH = "benches/logic/reset_check.sv"
TEST_MODULE = "test_logic"
GAIN = 6880
# the sequencer's BIAS_WAIT in reference cycles, 110 us for the feed filter, 90 us at ss_hot
BIAS_WAIT = 8800
WINDOW = 8192
REFERENCE = 80e6
CODE_RANGE = (1, 63)

# every case of the logic bench, in the order it runs
CONFIRM_WINDOW = 256
# the band-step drift after calibration, in band steps, that the swept relock cases apply
BAND_STEPS = {"0p40": 0.4, "0p50": 0.5, "0p60": 0.6, "0p75": 0.75}
BAND_STEP_CASES = [f"relock_band_step{channel}{'' if label == '0p75' else '_' + label}"
                   for channel in ("", "_2g40") for label in BAND_STEPS]
CASES = [
    "cold_start", "shift_plus_2p5", "shift_minus_2p5", "shift_plus_4p5", "shift_minus_4p5", "tap_settling",
    "railed_and_slip", "sampling_edge_steps", "jitter_skew_sweep", "calibration_fails", "shift_minus_15",
    "crossing_above_top_tap", "illegal_ratio", "channel_change", "enable_dropped", "enable_without_start",
    "bring_up", "slip_account_minus_1", "slip_account_0", "slip_account_plus_1", "confirm_near_tap",
    "cold_start_2g48", "cold_start_2g40", "relock_2g40_to_2g48",
] + BAND_STEP_CASES
BLOCKS_CASES = ["cold_start_2g48", "cold_start_2g40", "relock_2g40_to_2g48"] + BAND_STEP_CASES

# simulated time of one case in reference cycles, beyond which the simulation is taken as hung
CASE_CYCLES = 2_000_000


def plan(counts, calibration_ratio, run_ratio, drift=0.0, margin=0.0):
    """The band choice and pump code that pll_ctrl must reach from its stored tap counts, in floating point.

    Returns the chosen band (None when no band is eligible) and one entry a band with its crossing in tap
    steps from the middle tap, the slope there in counts a tap step, the code and whether it is eligible.
    Drift moves the curves up and margin narrows the outer taps, both in counts of a calibration window.
    """
    if len(counts) != 4 or any(len(row) != 3 for row in counts):
        raise SimulationError(f"tap counts must be four bands of three taps, not {counts!r}")
    target = WINDOW * run_ratio / calibration_ratio - drift
    bands = []
    for band, (low, middle, high) in enumerate(counts):
        linear = (high - low) / 2
        square = (high + low) / 2 - middle
        entry = {"band": band, "crossing": None, "slope": None, "code": None, "eligible": False}
        bands.append(entry)
        if not low - margin >= target >= high + margin:
            continue
        bottom, top = -1.0, 1.0
        for _ in range(60):
            centre = (bottom + top) / 2
            if middle + linear * centre + square * centre * centre - target > 0:
                bottom = centre
            else:
                top = centre
        crossing = bottom
        slope = -(linear + 2 * square * crossing)
        entry["crossing"], entry["slope"] = crossing, slope
        if slope <= 0:
            continue
        code = math.floor(GAIN * run_ratio / (calibration_ratio * slope) + 0.5)
        entry["code"] = code
        entry["eligible"] = CODE_RANGE[0] <= code <= CODE_RANGE[1]
    eligible = [entry for entry in bands if entry["eligible"]]
    chosen = min(eligible, key=lambda entry: (abs(entry["crossing"]), entry["band"]))["band"] if eligible else None
    return chosen, bands


def confirm(counts, calibration_ratio, run_ratio, band, tap, window):
    """What the confirm step does after a 256-cycle window count at the band and tap: the action (keep,
    step or recalibrate), the band, its code (None when a kept band keeps its code) and the tap."""
    drift = (window * (WINDOW // CONFIRM_WINDOW) * run_ratio - counts[band][tap] * calibration_ratio) \
        / calibration_ratio
    margin = (WINDOW // CONFIRM_WINDOW) * run_ratio / calibration_ratio
    _, bands = plan(counts, calibration_ratio, run_ratio, drift, margin)

    def nearest(entry):
        return 0 if entry["crossing"] < -0.5 else 2 if entry["crossing"] > 0.5 else 1

    if bands[band]["eligible"]:
        return {"action": "keep", "band": band, "code": bands[band]["code"] if abs(drift) > margin else None,
                "tap": tap, "drift": drift}
    lower = band + 1 if band < 3 and bands[band + 1]["eligible"] else None
    higher = band - 1 if band > 0 and bands[band - 1]["eligible"] else None
    chosen = lower if lower is not None and (drift >= 0 or higher is None) else higher
    if chosen is None:
        return {"action": "recalibrate", "band": None, "code": None, "tap": None, "drift": drift}
    return {"action": "step", "band": chosen, "code": bands[chosen]["code"], "tap": nearest(bands[chosen]),
            "drift": drift}


def plant_counts(plant, ratio):
    """Counts that an exact 8192-cycle window reads at each band's taps of the plant, at divide ratio."""
    return [[plant.curves[band](plant.taps[band][tap])[0] * WINDOW / (ratio * plant.reference) for tap in range(3)]
            for band in range(4)]


def _tools():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not found on the PATH")


def build(folder):
    """Compile the harness with pll_ctrl for cocotb into folder/build."""
    _tools()
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    log = Path(folder) / "build.log"
    try:
        runner.build(sources=[ROOT / path for path in SOURCES] + [ROOT / HARNESS], hdl_toplevel="logic_harness",
                     build_dir=Path(folder) / "build", build_args=["-g2012"], always=True, log_file=log)
    except (SystemExit, Exception) as error:
        raise SimulationError(f"Icarus could not build the logic harness ({error}), see {log}") from None
    return runner


def run_cases(names, folder, plant_json=None, runner=None):
    """Run the named cocotb cases in one Icarus simulation; returns name -> (passed, message)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = runner or build(folder)
    results = folder / "results.xml"
    if results.exists():
        results.unlink()
    # cocotb hands the simulator this interpreter's own search path
    for path in (str(ROOT), str(ROOT / "benches/logic")):
        if path not in sys.path:
            sys.path.insert(0, path)
    environment = {"LOGIC_FOLDER": str(folder), "LOGIC_CASE_CYCLES": str(CASE_CYCLES)}
    if plant_json is not None:
        environment["LOGIC_PLANT"] = str(Path(plant_json).resolve())
    log = folder / "simulation.log"
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel="logic_harness", test_filter=rf"{TEST_MODULE}\.({'|'.join(names)})$",
                    build_dir=folder / "build", test_dir=folder, results_xml=str(results), extra_env=environment,
                    log_file=log)
    except (SystemExit, Exception) as error:
        if not results.exists():
            raise SimulationError(f"the logic simulation did not run ({error}), see {log}") from None
    return read_results(results, names)


def read_results(path, names):
    """Pass or failure of each named case from cocotb's results file; a missing or hung case raises.

    A skipped case checked nothing, so it counts as a failure."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise SimulationError(f"{path}: {error}") from None
    found = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        failure = next((case.find(tag) for tag in ("failure", "error", "skipped") if case.find(tag) is not None), None)
        message = "" if failure is None else (failure.get("message") or failure.text or failure.tag).strip()
        if failure is not None and failure.tag == "skipped":
            message = f"skipped: {message}" if message != "skipped" else "skipped"
        if "SimTimeoutError" in message or "simulation hung" in message:
            raise SimulationError(f"case {name} ran past its {CASE_CYCLES} reference cycles")
        found[name] = (failure is None, message)
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{path}: no result for {', '.join(missing)}, the simulation stopped")
    return {name: found[name] for name in names}


def run_case(name, plant_json_path, folder):
    """Run one named case of the logic bench around the plant in plant_json_path, in folder."""
    return run_outcomes([name], plant_json_path, folder)[name]


def run_outcomes(names, plant_json_path, folder):
    """Run the named cases of the logic bench in one simulation around the plant in plant_json_path, in
    folder; returns name -> outcome."""
    unknown = [name for name in names if name not in CASES]
    if unknown:
        raise SimulationError(f"no logic case named {unknown[0]}")
    folder = Path(folder)
    results = run_cases(names, folder, plant_json=plant_json_path)
    outcomes = {}
    for name in names:
        passed, message = results[name]
        outcome_path = folder / name / "outcome.json"
        try:
            outcome = json.loads(outcome_path.read_text())
        except (OSError, ValueError) as error:
            raise SimulationError(f"case {name} left no outcome ({error})") from None
        outcome["passed"] = passed and outcome.get("passed", False)
        outcome["message"] = message
        outcome["events"] = [tuple(event) for event in outcome["events"]]
        outcomes[name] = outcome
    return outcomes


def reset_check(folder, root=ROOT):
    """Count the outputs of pll_ctrl that are x or z after reset with every input driven."""
    _tools()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "reset_check.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_check", "-o", str(binary)]
                              + [str(Path(root) / path) for path in SOURCES + [RESET_BENCH]],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise SimulationError(f"Icarus could not build the reset check: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / "reset_check.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise SimulationError(f"the reset check stopped: {ran.stderr.strip()}")
    return read_reset(ran.stdout)


def read_reset(text):
    counts = [line.split("=")[1].strip() for line in text.splitlines() if line.startswith("unknown_outputs =")]
    if len(counts) != 1 or not counts[0].isdigit():
        raise SimulationError("the reset check printed no count of unknown outputs")
    return int(counts[0])


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m kazan.logic")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "build/work/logic/run"))
    parser.add_argument("--case", action="append", help="run only these cases")
    options = parser.parse_args(arguments)
    folder = Path(options.folder).resolve()
    names = options.case or CASES
    try:
        results = run_cases(names, folder)
        unknown = reset_check(folder / "reset")
    except SimulationError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for name in names:
        passed, message = results[name]
        print(f"{name}: {'pass' if passed else 'FAIL ' + message.splitlines()[0] if message else 'FAIL'}")
    bring_up = folder / "bring_up" / "bring_up.txt"
    if bring_up.exists():
        shutil.copy(bring_up, folder / "bring_up.txt")
        print((folder / "bring_up.txt").read_text(), end="")
    print(f"failures = {sum(not passed for passed, _ in results.values())}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
