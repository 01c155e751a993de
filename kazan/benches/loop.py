import argparse
import dataclasses
import json
import math
import os
import sys
from pathlib import Path

import numpy

from kazan import measure
from kazan.benches.divider import delay as divider_delay
from kazan.logic import GAIN
from kazan.spice import ROOT, Corner, SimulationError, Simulator, read_table

DECK = ROOT / "benches" / "loop.sp"
BEHAVIOURAL = ROOT / "benches" / "behavioural"
SETTLING_STAND_INS = BEHAVIOURAL / "settling" / "oscillator_divider.sp"
# the start state of the transistor divider, whose nodes the stand-ins lack
DIVIDER_STATE = ".include $ROOT/benches/initial/pll_divider.sp"
REFERENCE = 80e6
PERIOD = 1 / REFERENCE
RATIO = 31
TARGET = RATIO * REFERENCE
PHASE_STEP = 100e-12
SHORTEST = 3e-6
LONGEST = 20e-6
STEP = 8e-12
# the stand-ins put breakpoints on every edge, so a longer step between them loses nothing
SETTLING_STEP = 100e-12
# the preset holds tune until the tank's amplitude has settled
RELEASE = 30e-9
CLEAR_AT = 1e-9
# at ngspice's default of 1e-3 each step leaves the varactors' charge up to about a millivolt off, and under the
# tank's swing that adds up to tens of nA of false current into tune, which held the whole deck 26 ps off at ss_hot
WHOLE_RELTOL = 1e-4

# code rule of the control logic
CALIBRATION_CYCLES = 8192
CALIBRATION_RATIO = 31
CODE_CONSTANT = GAIN
PUMP_CODES = 63

# preset from open-loop runs of the whole deck
PRESET_TOLERANCE = 2e-4
PRESET_TARGET = 2e-5
PRESET_RUNS = 6
PRESET_SETTLE = 20e-9
PRESET_PERIODS = 3
KVCO_STEP = 0.02

CHECK_CYCLES = 10
# past the last reference edge, room for its divided edge at the largest phase error of the check runs
CHECK_TAIL = 1.25e-9
# the stand-in oscillator shows its cycles over the lock reader's 40 cycles and a few before
COUNTED_CYCLES = 42
GAIN_MARGIN = 0.8
STAND_IN_DELAY = 10e-12
SPICE_INIT = "SPICE_USERINIT_DIR"

# CPU limits, about five times each run's cost at its slowest corner, so that a stalled run fails in minutes
START_SECONDS = 60
OPEN_LOOP_SECONDS = 180
SETTLE_START_SECONDS = 60
SETTLE_SECONDS = 600
CHECK_SECONDS = 360


def slope_counts(kvco, tap_step, ratio=CALIBRATION_RATIO):
    """Counts per tap step that an 8192-cycle calibration window sees for this local gain."""
    return abs(kvco) * tap_step * CALIBRATION_CYCLES / (ratio * REFERENCE)


def pump_code(kvco, tap_step, ratio=RATIO):
    slope = slope_counts(kvco, tap_step)
    if not math.isfinite(slope) or slope <= 0:
        raise SimulationError(f"a slope of {slope:.4g} counts per tap step gives no pump code")
    code = round(CODE_CONSTANT * ratio / (CALIBRATION_RATIO * slope))
    if code > PUMP_CODES:
        raise SimulationError(f"the lock point needs pump code {code}, above {PUMP_CODES}, so the logic would refuse it")
    return max(1, code)


def settings(band, code, tune):
    params = {"tune_start": f"{tune:.6f}", "swallow": 1, "band1": band >> 1, "band0": band & 1}
    return params | {f"code{bit}": (code >> bit) & 1 for bit in range(6)}


def edges(table, corner):
    if table.ndim != 2 or table.shape[1] != 7:
        raise SimulationError(f"loop table has shape {table.shape}, not seven columns from time to dn")
    time, reference, divided, tank = table[:, 0], table[:, 1], table[:, 2], table[:, 3]
    middle = corner.vdd / 2
    return (measure.crossings(time, reference, middle), measure.crossings(time, divided, middle),
            measure.crossings(time, tank, 0.0))


def dn_set_early(table, corner):
    """Whether dn stood up, and up down, at CLEAR_AT: the state that a lone reference edge must clear."""
    early = table[numpy.searchsorted(table[:, 0], CLEAR_AT), :]
    return bool(early[6] > corner.vdd / 2 and early[5] < corner.vdd / 2)


def deck_text(stand_ins=False):
    """The loop deck, less the divider's start state where the stand-ins replace the divider."""
    text = DECK.read_text()
    if not stand_ins:
        return text
    lines = text.splitlines()
    if DIVIDER_STATE not in lines:
        raise SimulationError(f"{DECK} lacks the line '{DIVIDER_STATE}' that the stand-ins must leave out")
    return "\n".join(line for line in lines if line != DIVIDER_STATE) + "\n"


def start_state(sim, corner, base, tune):
    """First div_clk edge of the whole deck with the reference held low, and whether dn stood up before it."""
    params = base | {"tune_start": f"{tune:.6f}", "ref_delay": "1", "release": "1", "stop": f"{PRESET_SETTLE:g}",
                     "step": f"{STEP:g}", "power_from": "0"}
    run = sim.run("start", deck_text(), params, seconds=START_SECONDS)
    table = run.table("loop.dat")
    _, divided, _ = edges(table, corner)
    if divided.size == 0:
        raise SimulationError(f"{run.log}: div_clk never rose in the first {PRESET_SETTLE * 1e9:.3g} ns")
    if divided[0] < CLEAR_AT + 3e-9:
        raise SimulationError(f"{run.log}: div_clk rose at {divided[0] * 1e9:.3g} ns, too early to clear the pfd")
    return {"first": float(divided[0]), "clear": dn_set_early(table, corner), "seconds": run.seconds,
            "points": run.points}


def preset_edge(first):
    """Index of the first div_clk edge at or after PRESET_SETTLE, the edges a reference period apart from the first."""
    return max(0, math.ceil((PRESET_SETTLE - first) / PERIOD))


def open_loop(sim, corner, base, start, tune, name):
    """The whole deck with tune held at one voltage, the reference in phase with div_clk: its frequency.

    With the reference held low dn stays up, and the pump's current through the hold switch would move tune."""
    first = preset_edge(start["first"])
    stop = start["first"] + (first + PRESET_PERIODS + 0.25) * PERIOD
    params = base | {"tune_start": f"{tune:.6f}", "ref_delay": f"{start['first'] - 50e-12:.6e}", "release": "1",
                     "stop": f"{stop:.6g}", "step": f"{STEP:g}", "power_from": f"{PRESET_SETTLE:g}"}
    if start["clear"]:
        params["clear_delay"] = f"{CLEAR_AT:g}"
    run = sim.run(name, deck_text(), params, seconds=OPEN_LOOP_SECONDS)
    table = run.table("loop.dat")
    _, divided, tank = edges(table, corner)
    settled = divided[first:first + PRESET_PERIODS + 1]
    if settled.size < PRESET_PERIODS + 1 or settled[0] < PRESET_SETTLE - PERIOD / 4:
        raise SimulationError(f"{run.log}: {settled.size} div_clk edges from {PRESET_SETTLE * 1e9:.3g} ns, "
                              f"fewer than {PRESET_PERIODS + 1}")
    counts = measure.cycle_counts(tank, settled)
    if not numpy.all(counts == RATIO):
        raise SimulationError(f"{run.log}: tank cycles a div_clk period are {counts.tolist()}, not {RATIO}")
    frequency = RATIO * (settled.size - 1) / (settled[-1] - settled[0])
    return {"tune": tune, "frequency": frequency, "seconds": run.seconds, "points": run.points, "name": name}


def secant(first, second, target=TARGET):
    if first["frequency"] == second["frequency"]:
        raise SimulationError(f"the deck gives {first['frequency'] / 1e9:.6g} GHz at both {first['tune']:.4f} V "
                              f"and {second['tune']:.4f} V")
    slope = (second["frequency"] - first["frequency"]) / (second["tune"] - first["tune"])
    return second["tune"] - (second["frequency"] - target) / slope


def deck_kvco(points, tune):
    """Slope of the deck's frequency against tune at the preset, from the open-loop runs near it."""
    tunes = numpy.array([point["tune"] for point in points])
    frequencies = numpy.array([point["frequency"] for point in points])
    near = numpy.abs(tunes - tune) <= 2.5 * KVCO_STEP
    distinct = numpy.unique(numpy.round(tunes[near], 3))
    if distinct.size < 2:
        raise SimulationError("the open-loop runs give no two tunes near the preset")
    degree = 2 if distinct.size >= 3 else 1
    fit = numpy.polyfit(tunes[near] - tune, frequencies[near], degree)
    return float(fit[-2])


def preset(sim, corner, base, lock, compliance):
    """Secant steps on open-loop runs of the whole deck from the VCO bench's lock point to 2.48 GHz."""
    low, high = compliance
    start = start_state(sim, corner, base, lock["tune"])
    points = [open_loop(sim, corner, base, start, lock["tune"] - KVCO_STEP, "preset_0"),
              open_loop(sim, corner, base, start, lock["tune"] + KVCO_STEP, "preset_1")]
    for number in range(2, 2 + PRESET_RUNS):
        ranked = sorted(points, key=lambda point: abs(point["frequency"] - TARGET))
        tune = min(max(secant(ranked[1], ranked[0]), low), high)
        points.append(open_loop(sim, corner, base, start, tune, f"preset_{number}"))
        if abs(points[-1]["frequency"] / TARGET - 1) <= PRESET_TARGET:
            break
    found = points[-1]
    error = found["frequency"] / TARGET - 1
    if abs(error) > PRESET_TOLERANCE:
        raise SimulationError(f"{found['name']}: the deck is {error * 1e6:.4g} ppm from {TARGET / 1e9:.4g} GHz "
                              f"after {len(points)} open-loop runs")
    kvco = deck_kvco(points, found["tune"])
    if kvco >= 0:
        raise SimulationError(f"the deck's Kvco at {found['tune']:.4f} V is {kvco / 1e6:.4g} MHz/V, not negative")
    return found | {"first": start["first"], "clear": start["clear"], "error": error, "kvco": kvco,
                    "runs": len(points), "cpu": start["seconds"] + sum(point["seconds"] for point in points),
                    "steps": start["points"] + sum(point["points"] for point in points)}


def stand_in_latency(table, corner):
    """The same delay read off a settling run's own tank and div_clk."""
    time = table[:, 0]
    tank = measure.crossings(time, table[:, 3], 0.0, rising=False)
    divided = measure.crossings(time, table[:, 2], corner.vdd / 2)
    if divided.size == 0:
        raise SimulationError("the stand-in divider gave no div_clk edge")
    place = numpy.searchsorted(tank, divided) - 1
    if numpy.any(place < 0):
        raise SimulationError("a div_clk edge of the stand-ins has no tank edge before it")
    return float(numpy.mean(divided - tank[place]))


def slower(parameters, factor=GAIN_MARGIN):
    return dataclasses.replace(parameters, kvco=parameters.kvco * factor)


def settling_cycles(parameters, phase=PHASE_STEP, frequency=0.0, shortest=SHORTEST, longest=LONGEST):
    """Reference cycles after the release until the model with its gain 20% low passes the whole lock test."""
    from kazan.loop import Loop

    least = max(math.ceil(shortest / PERIOD - 1e-6), 40)
    most = math.ceil(longest / PERIOD)
    errors = Loop(slower(parameters)).response(phase, frequency, most)
    for cycles in range(least, most + 1):
        verdict = measure.steady(errors[:cycles])
        if verdict["inside"] and verdict["settled"]:
            return cycles
    raise SimulationError(f"the model with its gain {1 - GAIN_MARGIN:.0%} low does not lock within "
                          f"{longest * 1e6:.3g} us")


def reference_edges(first, stop, phase=PHASE_STEP):
    """Reference delay for a phase error at the first divided edge, and the edges after release."""
    # the reference crosses mid-supply half its 100 ps edge after the pulse begins
    delay = first - phase - 50e-12
    start = delay + 50e-12
    count = math.ceil((RELEASE - start) / PERIOD)
    return delay, start + count * PERIOD


def closed_loop(sim, corner, base, tune, start, cycles, name, before=(), step=STEP, seconds=CHECK_SECONDS, extra=None,
                phase=PHASE_STEP, reltol=None, tail=PERIOD / 2):
    """The loop from the preset with a phase error, held until RELEASE, for that many reference cycles after it."""
    delay, released = reference_edges(start["first"], RELEASE, phase)
    stop = released + (cycles - 1) * PERIOD + tail
    params = base | {"tune_start": f"{tune:.6f}", "release": f"{RELEASE:g}", "ref_delay": f"{delay:.6e}",
                     "stop": f"{stop:.6e}", "step": f"{step:g}", "power_from": f"{stop - CHECK_CYCLES * PERIOD:.6e}"}
    if start["clear"]:
        params["clear_delay"] = f"{CLEAR_AT:g}"
    params |= extra or {}
    text = deck_text(stand_ins=bool(before))
    if reltol is not None:
        text = text.rstrip() + f"\n.option reltol={reltol:g}\n"
    run = sim.run(name, text, params, before=before, seconds=seconds)
    if not run.points:
        raise SimulationError(f"{run.log}: ngspice gave no count of time steps")
    return run, run.table("loop.dat"), released


def settle_verdict(table, corner):
    reference, divided, tank = edges(table, corner)
    return measure.lock(reference, divided, tank, RATIO)


def stand_in_settings(found, parameters, load):
    """The stand-in oscillator fitted at the lock point, with the varactor's load on tune that the deck carries."""
    if not math.isfinite(load) or load <= 0:
        raise SimulationError(f"a varactor load of {load!r} F gives the stand-in oscillator no capacitance on tune")
    return {"osc_f0": f"{TARGET:.9g}", "osc_v0": f"{found['tune']:.6f}", "osc_kvco": f"{parameters.kvco:.6g}",
            "osc_load": f"{load:.6g}", "divider_delay": f"{STAND_IN_DELAY:g}"}


def settling_run(sim, corner, base, found, parameters, delay, load):
    """The loop with the stand-in oscillator and divider fitted at the lock point, for the model's settling time."""
    stand_in = stand_in_settings(found, parameters, load)
    before = [SETTLING_STAND_INS]

    # start state and the stand-ins' own delay
    params = base | stand_in | {"tune_start": f"{found['tune']:.6f}", "ref_delay": "1", "release": "1",
                                "stop": f"{RELEASE:g}", "step": f"{SETTLING_STEP:g}", "power_from": "0"}
    run = sim.run("settle_start", deck_text(stand_ins=True), params, before=before, seconds=SETTLE_START_SECONDS)
    start_seconds, start_steps = run.seconds, run.points
    table = run.table("loop.dat")
    own = stand_in_latency(table, corner)
    fitted = STAND_IN_DELAY + delay - own
    if fitted <= 0:
        raise SimulationError(f"the stand-ins' own delay {own * 1e12:.4g} ps exceeds the divider's {delay * 1e12:.4g} ps")
    _, divided, _ = edges(table, corner)
    if divided.size == 0:
        raise SimulationError(f"{run.log}: the stand-in divider gave no div_clk edge")
    start = {"first": float(divided[0]) + fitted - STAND_IN_DELAY, "clear": dn_set_early(table, corner)}
    stand_in["divider_delay"] = f"{fitted:.6g}"

    cycles = settling_cycles(parameters)
    _, released = reference_edges(start["first"], RELEASE)
    stand_in["tank_from"] = f"{released + (cycles - COUNTED_CYCLES) * PERIOD:.6e}"
    run, table, _ = closed_loop(sim, corner, base, found["tune"], start, cycles, "settle", before, SETTLING_STEP,
                                seconds=SETTLE_SECONDS, extra=stand_in)
    verdict = settle_verdict(table, corner)
    return {"verdict": verdict, "run": run, "table": table, "cycles": cycles, "seconds": start_seconds + run.seconds,
            "steps": start_steps + run.points, "stand_in_delay": fitted}


def check_cycles(sim, corner, base, found, name, phase):
    """Phase errors and counts over ten reference cycles of the whole deck from the preset."""
    run, table, released = closed_loop(sim, corner, base, found["tune"], found, CHECK_CYCLES + 1, name, phase=phase,
                                       tail=CHECK_TAIL)
    reference, divided, tank = edges(table, corner)
    reference = reference[(reference >= released - PERIOD / 4) & (reference <= divided[-1] + PERIOD / 2)]
    if reference.size < CHECK_CYCLES + 1:
        raise SimulationError(f"{run.log}: {reference.size} reference edges after the release, "
                              f"fewer than {CHECK_CYCLES + 1}")
    reference = reference[:CHECK_CYCLES + 1]
    errors = measure.phase_errors(reference, divided)
    periods = divided[(divided >= reference[0] - PERIOD / 2) & (divided <= reference[-1] + PERIOD / 2)]
    counts = measure.cycle_counts(tank, periods)
    counted = counts.size >= CHECK_CYCLES and bool(numpy.all(counts == RATIO))
    return {"run": run, "table": table, "errors": errors, "counts": counts, "counted": counted}


def step_of(stepped, held):
    """The response to the phase step alone, and whether it turns back towards lock."""
    # the deck holds a static phase error and the preset's frequency error in both runs, and the model has neither
    step = stepped - held
    correction = step[0] - step[-1]
    turned = bool(numpy.sign(correction) == numpy.sign(step[0]) and abs(step[-1]) < abs(step[0]))
    return step, correction, turned


def check_run(sim, corner, base, found, parameters):
    """Ten reference cycles of the whole deck from the preset with and without a phase step: count, sign, power
    and the model's response to the same step."""
    from kazan.loop import Loop

    stepped = check_cycles(sim, corner, base, found, "check", PHASE_STEP)
    held = check_cycles(sim, corner, base, found, "check_lock", 0.0)
    step, correction, turned = step_of(stepped["errors"], held["errors"])
    model = Loop(parameters).response(phase=step[0], cycles=CHECK_CYCLES + 1)
    expected = model[0] - model[-1]
    if expected == 0:
        raise SimulationError("the model makes no correction in ten cycles")
    return {"stepped": stepped, "held": held, "step": step, "model": model, "counted": stepped["counted"]
            and held["counted"], "turned": turned, "correction": correction, "expected": expected,
            "power": held["run"]["supply_avg_ma"] * corner.vdd,
            "seconds": stepped["run"].seconds + held["run"].seconds,
            "steps": stepped["run"].points + held["run"].points}


def model_parameters(sim, kvco, tune, code, delay, load):
    """The loop model's parameters as the model part of the blocks bench measures them, with the pump's
    currents and pulse gain at the code and the filter's elements at the lock point, the varactor's load
    joining C2. Returns them with the pulse deck's reading."""
    from kazan.benches import loop_elements

    currents = loop_elements.pump(sim, code, tune, "pump")
    pulsed = loop_elements.pulse_gain(sim, code, tune, 0.5 * (currents["up"] + currents["down"]))
    elements = loop_elements.with_varactor(loop_elements.loop_filter(sim, tune), load)
    return loop_elements.parameters_at(kvco, currents["up"], currents["down"], elements, RATIO, delay, pulsed["gain"]), pulsed


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def figures(sim, corner, results):
    from kazan.benches import loop_elements, vco

    blocks = results.get("vco", {})
    lock, curves, taps = blocks.get("_lock"), blocks.get("_curves"), blocks.get("_taps")
    if lock is None or curves is None or taps is None:
        raise SimulationError("the loop needs the vco part's curves, taps and lock point")
    low, _, high = taps[lock["band"]]
    tap_step = (high - low) / 2
    _, kvco = vco.curve_of(curves, lock["band"]).lock(TARGET)
    code = pump_code(kvco, tap_step)
    base = settings(lock["band"], code, lock["tune"])

    found = preset(sim, corner, base, lock, vco.compliance(corner))
    delay = divider_delay(sim, corner)
    # one tune load run at the preset serves the model and the stand-in oscillator alike
    load = loop_elements.tune_load(sim, lock["band"], found["tune"])
    parameters, pulsed = model_parameters(sim, kvco, found["tune"], code, delay, load)
    settled = settling_run(sim, corner, base, found, parameters, delay, load)
    check = check_run(sim, corner, base, found, parameters)

    verdict = settled["verdict"]
    locked = verdict["locked"] and check["counted"] and check["turned"]
    whole_cycles = settling_cycles(parameters, frequency=found["error"] * TARGET)
    save(sim.folder / "loop.json", corner, lock["band"], code, tap_step, found, parameters, whole_cycles, load)
    steps = found["steps"] + settled["steps"] + check["steps"] + pulsed["steps"]
    print(f"c2: run 'tune_load' at band {lock['band']} and {found['tune']:.5f} V, varactor {load * 1e12:.4g} pF on tune "
          f"beside the filter's {(parameters.c2 - load) * 1e12:.4g} pF, in the model and the stand-in oscillator")
    print(f"settle: run 'settle', stand-in oscillator and divider fitted at {corner.name}, transistor pfd, pump, "
          f"filter, preset and bias, {settled['cycles']} reference cycles after the release, last phase errors in ps "
          f"{numpy.round(verdict['errors'][-4:] * 1e12, 1).tolist()}")
    for name, run in (("check", check["stepped"]), ("check_lock", check["held"])):
        print(f"{name}: run '{name}', whole transistor deck, {CHECK_CYCLES} reference cycles from the preset, "
              f"phase errors in ps {numpy.round(run['errors'] * 1e12, 1).tolist()}, counts {run['counts'].tolist()}")
    print(f"step: runs 'check' less 'check_lock', phase errors in ps {numpy.round(check['step'] * 1e12, 1).tolist()}, "
          f"model {numpy.round(check['model'] * 1e12, 1).tolist()}")
    print(f"preset: runs 'start' and 'preset_0' to 'preset_{found['runs'] - 1}', whole transistor deck with tune held, "
          f"{found['tune']:.5f} V gives {found['frequency'] / 1e9:.7f} GHz")
    return {
        "locked": float(locked),
        "settle_locked": float(verdict["locked"]),
        "settle_phase_error_ps": verdict["phase_error_max"] * 1e12,
        "settle_mean_change_ps": verdict["mean_change"] * 1e12,
        "settle_stop_us": settled["cycles"] * PERIOD * 1e6,
        "settle_time_steps": float(settled["steps"]),
        "settle_cpu_s": settled["seconds"],
        "settle_divider_delay_ps": delay * 1e12,
        "preset_error_ppm": found["error"] * 1e6,
        "preset_tune_v": found["tune"],
        "preset_runs": float(found["runs"]),
        "preset_time_steps": float(found["steps"]),
        "preset_cpu_s": found["cpu"],
        "preset_kvco_mhz_per_v": abs(found["kvco"]) / 1e6,
        "model_kvco_mhz_per_v": abs(parameters.kvco) / 1e6,
        "model_c2_pf": parameters.c2 * 1e12,
        "model_varactor_c2_pf": load * 1e12,
        "model_filter_c2_pf": (parameters.c2 - load) * 1e12,
        "model_up_ua": parameters.up_current * 1e6,
        "model_down_ua": parameters.down_current * 1e6,
        "loop_pump_code": float(code),
        "loop_tap_step_v": tap_step,
        "check_count_ok": float(check["counted"]),
        "check_sign_ok": float(check["turned"]),
        "check_start_error_ps": check["stepped"]["errors"][0] * 1e12,
        "check_lock_error_ps": float(numpy.mean(check["held"]["errors"])) * 1e12,
        "check_step_ps": check["step"][0] * 1e12,
        "check_correction_ps": check["correction"] * 1e12,
        "check_model_correction_ps": check["expected"] * 1e12,
        "check_time_steps": float(check["steps"]),
        "check_cpu_s": check["seconds"],
        "pulse_current_ua": pulsed["current"] * 1e6,
        "pulse_current_ratio": parameters.pulse_gain,
        "pulse_lock_error_ps": pulsed["lock"] * 1e12,
        "pulse_cpu_s": pulsed["seconds"],
        "power_mw": check["power"],
        "kvco_error_pct": 100 * abs(parameters.kvco - found["kvco"]) / abs(found["kvco"]),
        "step_error_pct": 100 * abs(check["correction"] - check["expected"]) / abs(check["expected"]),
        "whole_stop_us": whole_cycles * PERIOD * 1e6,
        "loop_time_steps": float(steps),
        "loop_cpu_s": cpu_seconds(),
    }


def save(path, corner, band, code, tap_step, found, parameters, whole_cycles, load):
    """What the whole-deck settling run needs, kept in the bench's run folder."""
    saved = {"corner": dataclasses.asdict(corner), "band": band, "code": code, "tap_step": tap_step, "varactor_c2": load,
             "preset": {name: found[name] for name in ("tune", "frequency", "error", "first", "clear", "kvco")},
             "parameters": dataclasses.asdict(parameters), "cycles": whole_cycles,
             "spice_init": os.environ.get(SPICE_INIT, "")}
    Path(path).write_text(json.dumps(saved, indent=1))


def spice_init(folder, saved):
    """The ngspice start-up folder that the bench ran with, beside the run folder that signoff wrote."""
    # without its .spiceinit ngspice checks the kit's binned models, and a few fail at ss_hot
    given = saved.get("spice_init") or folder.parents[2] / "spice"
    if not (Path(given) / ".spiceinit").exists():
        raise SimulationError(f"{given} holds no .spiceinit, so the run would not match the loop bench")
    return str(Path(given).resolve())


def saved_run(folder):
    """The run folder, the loop bench's saved state in it and its corner."""
    folder = Path(folder)
    source = folder / "loop.json"
    if not source.exists():
        raise SimulationError(f"{source} was not written: run the loop bench at this corner first")
    saved = json.loads(source.read_text())
    return folder, saved, Corner(**saved["corner"])


def whole_settle(folder, minutes=240):
    """The whole transistor deck from the preset with a phase error until the slow model has locked."""
    folder, saved, corner = saved_run(folder)
    os.environ[SPICE_INIT] = spice_init(folder, saved)
    sim = Simulator(folder, folder / "header.spice", folder / "cells.spice")
    found = saved["preset"]
    base = settings(saved["band"], saved["code"], found["tune"])
    run, table, _ = closed_loop(sim, corner, base, found["tune"], found, saved["cycles"], "whole", seconds=minutes * 60,
                                reltol=WHOLE_RELTOL)
    verdict = settle_verdict(table, corner)
    result = {
        "whole_locked": float(verdict["locked"]),
        "whole_phase_error_ps": verdict["phase_error_max"] * 1e12,
        "whole_phase_error_mean_ps": verdict["phase_error_mean"] * 1e12,
        "whole_mean_change_ps": verdict["mean_change"] * 1e12,
        "whole_count_ok": float(verdict["counted"]),
        "whole_stop_us": saved["cycles"] * PERIOD * 1e6,
        "whole_reltol": WHOLE_RELTOL,
        "whole_time_steps": float(run.points),
        "whole_cpu_s": run.seconds,
    }
    lines = [f"{name} = {value:.6g}" for name, value in result.items()]
    (folder / "whole" / "figures.txt").write_text("\n".join(lines) + "\n")
    return result, verdict


def plot(table, path, vdd=1.8, title=None):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    time = table[:, 0]
    reference, divided = measure.crossings(time, table[:, 1], vdd / 2), measure.crossings(time, table[:, 2], vdd / 2)
    reference = reference[(reference > RELEASE) & (reference <= divided[-1])]
    errors = measure.phase_errors(reference, divided)
    figure, axes = pyplot.subplots(4, 1, figsize=(6.4, 7.2), constrained_layout=True)
    if title:
        figure.suptitle(title, fontsize=9)
    settling_axes(axes[:2], table, reference, errors)
    for column, name in ((5, "up"), (6, "dn")):
        starts, widths = measure.pulse_widths(time, table[:, column], vdd / 2)
        axes[2].semilogy(starts * 1e6, widths * 1e12, ".", markersize=2, label=name)
    axes[2].set_ylabel("width at vdd/2 (ps)")
    axes[2].legend(loc="upper right")
    for axis in axes[:3]:
        axis.set_xlabel("time (us)")
    last = divided[-1]
    window = (time > last - 2e-9) & (time < last + 1e-9)
    axes[3].plot((time[window] - last) * 1e9, table[window, 1], label="ref_in")
    axes[3].plot((time[window] - last) * 1e9, table[window, 2], label="div_clk")
    axes[3].set_xlabel("time from the last div_clk edge (ns)")
    axes[3].set_ylabel("V")
    axes[3].legend(loc="upper left")
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def settling_axes(axes, table, reference, errors):
    """tune's mean and the phase error at each reference edge after the release."""
    time = table[:, 0]
    # tune carries the tank's second harmonic through the varactors, so it is shown as its mean over each reference cycle
    cumulative = numpy.concatenate([[0], numpy.cumsum(numpy.diff(time) * (table[1:, 4] + table[:-1, 4]) / 2)])
    mean = numpy.diff(numpy.interp(reference, time, cumulative)) / numpy.diff(reference)
    axes[0].plot(reference[1:] * 1e6, mean, linewidth=0.8)
    axes[0].ticklabel_format(axis="y", useOffset=False)
    axes[0].set_ylabel("tune mean (V)")
    axes[1].plot(reference * 1e6, errors * 1e12, ".", markersize=2)
    axes[1].axhspan(-20, 20, color="0.9")
    axes[1].set_ylabel("div - ref (ps)")


def check_errors(table, corner, first, phase):
    """Phase error at each of the check run's reference edges from the release, as check_cycles reads them."""
    reference, divided, _ = edges(table, corner)
    _, released = reference_edges(first, RELEASE, phase)
    reference = reference[(reference >= released - PERIOD / 4) & (reference <= divided[-1] + PERIOD / 2)]
    if reference.size < CHECK_CYCLES + 1:
        raise SimulationError(f"{reference.size} reference edges after the release, fewer than {CHECK_CYCLES + 1}")
    return measure.phase_errors(reference[:CHECK_CYCLES + 1], divided)


def plot_bench(folder, path):
    """The loop bench's own runs at one corner: the settling run and the whole deck's ten cycles against the model."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    from kazan.loop import Loop, Parameters

    folder, saved, corner = saved_run(folder)
    settle = read_table(folder / "settle" / "loop.dat")
    reference, divided, _ = edges(settle, corner)
    reference = reference[(reference > RELEASE) & (reference <= divided[-1])]
    errors = measure.phase_errors(reference, divided)
    first = saved["preset"]["first"]
    stepped = check_errors(read_table(folder / "check" / "loop.dat"), corner, first, PHASE_STEP)
    held = check_errors(read_table(folder / "check_lock" / "loop.dat"), corner, first, 0.0)
    step, _, _ = step_of(stepped, held)
    model = Loop(Parameters(**saved["parameters"])).response(phase=step[0], cycles=CHECK_CYCLES + 1)

    figure, axes = pyplot.subplots(3, 1, figsize=(6.4, 6.4), constrained_layout=True)
    figure.suptitle(f"loop bench at {corner.name} (schematic, extracted prescaler), band {saved['band']}, "
                    f"code {saved['code']}, preset {saved['preset']['tune']:.4f} V", fontsize=9)
    settling_axes(axes[:2], settle, reference, errors)
    axes[0].set_title("run 'settle': stand-in oscillator and divider, transistor PFD, pump, filter, preset and bias",
                      fontsize=8)
    for axis in axes[:2]:
        axis.set_xlabel("time (us)")
    cycles = numpy.arange(CHECK_CYCLES + 1)
    axes[2].plot(cycles, stepped * 1e12, "o-", markersize=3, linewidth=0.8, label=f"'check', {PHASE_STEP * 1e12:.0f} ps step")
    axes[2].plot(cycles, held * 1e12, "s-", markersize=3, linewidth=0.8, label="'check_lock', no step")
    axes[2].plot(cycles, step * 1e12, "^-", markersize=3, linewidth=0.8, label="difference")
    axes[2].plot(cycles, model * 1e12, "k--", linewidth=0.8, label="model")
    axes[2].set_title("whole transistor deck from the preset, ten reference cycles", fontsize=8)
    axes[2].set_xlabel("reference cycle after the release")
    axes[2].set_ylabel("div - ref (ps)")
    axes[2].legend(fontsize=7)
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def plot_whole(folder, path):
    folder = Path(folder)
    saved = json.loads((folder / "loop.json").read_text())
    corner = saved["corner"]
    title = (f"whole transistor deck at {corner['name']} (schematic), from the preset with "
             f"{PHASE_STEP * 1e12:.0f} ps, run 'whole'")
    plot(read_table(folder / "whole" / "loop.dat"), path, corner["vdd"], title)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kazan.benches.loop")
    parser.add_argument("--settle", metavar="FOLDER", help="run the whole deck to settling from a loop bench's run folder")
    parser.add_argument("--plot", nargs=2, metavar=("FOLDER", "PNG"), help="plot a whole-deck settling run and stop")
    parser.add_argument("--plot-bench", nargs=2, metavar=("FOLDER", "PNG"),
                        help="plot a loop bench run's settling run and whole-deck cycles and stop")
    arguments = parser.parse_args(argv)
    try:
        if arguments.plot:
            plot_whole(*arguments.plot)
            return 0
        if arguments.plot_bench:
            plot_bench(*arguments.plot_bench)
            return 0
        if arguments.settle:
            result, verdict = whole_settle(arguments.settle)
            for name, value in result.items():
                print(f"{name} = {value:.6g}")
            print("last phase errors in ps:", " ".join(map(str, numpy.round(verdict["errors"][-8:] * 1e12, 1))))
            return 0
    except SimulationError as error:
        print(f"failed: {error}", file=sys.stderr)
        return 1
    parser.print_usage(sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
