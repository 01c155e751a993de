import argparse
import json
import math
import sys
from pathlib import Path

import numpy

from kazan.benches import preset, vco
from kazan.benches.loop_elements import (REFERENCE, finite, loop_filter, parameters_at, per_code, pulse_gain, pump,
                                           tune_load, with_varactor)
from kazan.logic import BAND_STEP_CASES, GAIN, plan
from kazan.loop import Loop, settle_time
from kazan.plant import BANDS, CODES, Plant
from kazan.spice import SimulationError, cpu_seconds, parse, temperature, temperature_name

CHANNELS = {"2g40": 30, "2g48": 31}


def band_step_label(case):
    """Figure label of a swept band-step case, band_step_2g48 and band_step_2g40 at three quarters of a step."""
    channel = "2g40" if "_2g40" in case else "2g48"
    share = case.removeprefix("relock_band_step").removeprefix("_2g40").removeprefix("_")
    return f"band_step_{share}_{channel}" if share else f"band_step_{channel}"


# each logic case around the corner's plant, with the divide ratio that it ends on
CASES = {"cold_start_2g48": 31, "cold_start_2g40": 30, "relock_2g40_to_2g48": 31} | \
    {case: 30 if "_2g40" in case else 31 for case in BAND_STEP_CASES}
RELOCKS = {"relock_2g40_to_2g48": "relock"} | {case: band_step_label(case) for case in BAND_STEP_CASES}
# the lock criterion's frequency error, which a case's last period must meet
LOCKED = 10e-6
WINDOW = 8192
# the logic's code rule constant, which band_planner holds as its GAIN parameter
CODE_CONSTANT = GAIN
COUNT_ERROR = 1.0
CODE_ERROR = 0.5
CROSSING = 0.85
EXTREMES = vco.EXTREMES
# the preset bench times settling to within 2 mV of the new tap
SETTLED = 2e-3
LEGS_CODE = 37
# passes of runs at the crossings that the temperature cases ask for, two where none leaves the runs
REACH_PASSES = 4


def buffer_settling(sim, taps):
    """First-order time constant of the preset buffer from the preset bench's two tap-to-tap steps."""
    log = Path(sim.folder) / "preset" / "preset.log"
    if not log.exists():
        raise SimulationError(f"{log} was not written, so the preset buffer's settling is unknown")
    result = parse(log, log.parent, 0.0)
    # the step up goes from the low tap to the high one, the step down from the high tap to the middle
    steps = {"settle_step_up_us": taps[2] - taps[0], "settle_step_down_us": taps[2] - taps[1]}
    constants = []
    for name, step in steps.items():
        settle = result[name] * 1e-6
        if not math.isfinite(settle) or settle <= 0 or step <= SETTLED:
            raise SimulationError(f"{log}: {name} is {settle}")
        constants.append(settle / math.log(step / SETTLED))
    return max(constants)


def slope_weights(crossing):
    """Weights of the low, middle and high tap counts in the parabola's slope at the crossing."""
    return numpy.array([crossing - 0.5, -2 * crossing, crossing + 0.5])


def parabola_crossing(counts, target):
    """Crossing of the target by the parabola through the counts at -1, 0 and 1 tap steps."""
    low, middle, high = counts
    linear, square = (high - low) / 2, (high - 2 * middle + low) / 2
    if abs(square) < 1e-12 * abs(linear):
        return (target - middle) / linear
    roots = numpy.roots([square, linear, middle - target])
    real = [root.real for root in roots if abs(root.imag) < 1e-9]
    if not real:
        raise SimulationError(f"the parabola through counts {counts} never reaches {target:.1f}")
    return min(real, key=abs)


def code_rule(counts, target, calibration_ratio, ratio, crossing=None, constant=CODE_CONSTANT):
    """The logic's pump code as a real number, from the parabola's slope at the crossing."""
    crossing = parabola_crossing(counts, target) if crossing is None else crossing
    slope = float(slope_weights(crossing) @ numpy.asarray(counts, float))
    if slope == 0:
        raise SimulationError(f"counts {counts} give no slope at the crossing")
    return constant * ratio / (calibration_ratio * abs(slope)), crossing, slope


def dynamics(parameters):
    loop = Loop(parameters)
    return {"bandwidth": loop.bandwidth(), "margin": loop.phase_margin(), "crossover": loop.crossover()}


def near_extreme(sim, corner, degrees):
    """The bands' runs near their taps and the channels at one temperature, with its simulator and tap table."""
    sim = temperature(sim, degrees)
    table = preset.taps(sim)
    return {"sim": sim, "table": table, "runs": vco.near_runs(sim, corner, table)}


def near_curves(near, degrees):
    """Tuning curves of the four bands through one temperature's runs, their taps and their splines."""
    curves = [vco.curve_of_runs(band, near["runs"][band]) for band in vco.BANDS]
    taps = vco.band_taps(curves, near["table"])
    splines = {curve["band"]: vco.Curve(curve["tune"], curve["frequency"], f"band {curve['band']} at {degrees:g} C")
               for curve in curves}
    return curves, taps, splines


class Asked:
    """A curve that notes each frequency asked of its lock and answers none, so that the temperature cases
    name the crossings they need before the elements at that temperature are known."""

    def __init__(self, curve, degrees, band, asked):
        self.curve, self.degrees, self.band, self.asked = curve, degrees, band, asked

    def frequency(self, tune):
        return self.curve.frequency(tune)

    def lock(self, frequency, reach=0.0):
        self.asked.append((self.degrees, self.band, frequency))
        raise SimulationError("asked")


def asked_locks(found, delay):
    """Temperature, band and frequency of each lock that the temperature cases and the recalibrated cases take."""
    asked = []
    noted = {degrees: found_here | {"curves": {band: Asked(curve, degrees, band, asked)
                                               for band, curve in found_here["curves"].items()}}
             for degrees, found_here in found.items()}
    drift_cases(noted, delay)
    drift_cases(noted, delay, recalibrated_case)
    return asked


def temperature_found(sim, corner, nominal, delay):
    """Each extreme's curves from runs near the taps and the channels, then either side of each crossing
    that a case calibrated at the other extreme locks at, out to the pump's compliance, and the elements."""
    near = {degrees: near_extreme(sim, corner, degrees) for degrees in EXTREMES if degrees != corner.temp}
    for _ in range(REACH_PASSES):
        found = {degrees: nominal if degrees not in near else
                 dict(zip(("taps", "curves"), near_curves(near[degrees], degrees)[1:])) for degrees in EXTREMES}
        added = [vco.reach(near[degrees]["sim"], corner, near[degrees]["runs"], band, frequency)
                 for degrees, band, frequency in asked_locks(found, delay) if degrees in near]
        if not any(added):
            break
    else:
        raise SimulationError(f"the crossings of the temperature cases still moved after {REACH_PASSES} passes of runs")
    return {degrees: extreme(corner, degrees, nominal, near.get(degrees)) for degrees in EXTREMES}


def extreme(corner, degrees, nominal, near):
    """Tuning curves and taps of the four bands, the filter and the pump legs at one temperature of the corner."""
    if degrees == corner.temp:
        # the corner is itself at this extreme, so its own parts serve
        return nominal
    sim = near["sim"]
    swept, taps, curves = near_curves(near, degrees)
    middle = float(numpy.mean([levels[1] for levels in taps.values()]))
    legs = pump(sim, LEGS_CODE, middle, "pump_legs")
    pulsed = pulse_gain(sim, LEGS_CODE, middle, 0.5 * (legs["up"] + legs["down"]))
    band, tune = vco.lock_band(swept, vco.CHANNELS[1], taps)
    elements = with_varactor(loop_filter(sim, middle), tune_load(sim, band, tune))
    found = {"taps": taps, "curves": curves, "elements": elements, "gain": pulsed["gain"],
             "up": per_code(legs["up_legs"]), "down": per_code(legs["down_legs"])}
    keep(Path(sim.folder) / "extreme.json", found, degrees)
    return found


def keep(path, found, degrees):
    """The inputs of one temperature's cases, kept in the run folder for later analysis."""
    saved = {"degrees": degrees, "taps": {str(band): list(levels) for band, levels in found["taps"].items()},
             "curves": {str(band): {"tune": curve.tune.tolist(), "frequency": curve.measured.tolist()}
                        for band, curve in found["curves"].items()},
             "elements": found["elements"], "gain": found["gain"], "up": found["up"], "down": found["down"]}
    Path(path).write_text(json.dumps(saved, indent=1) + "\n")


def tap_counts(found, band, ratio):
    """Counts of an exact 8192-cycle window at the band's three taps."""
    return numpy.array([found["curves"][band].frequency(tap) * WINDOW / (ratio * REFERENCE)
                        for tap in found["taps"][band]])


def parabola(counts, crossing):
    low, middle, high = counts
    return middle + (high - low) / 2 * crossing + ((high + low) / 2 - middle) * crossing ** 2


def coded_cases(counts, after, band, ratio, place, kvco, tune, delay, constant=CODE_CONSTANT, inside=False):
    """Dynamics at the run temperature for codes from counts one count off in the worst directions for
    the weights at place, both ways, and half a code step off either way. With inside set, the slope is
    taken at the crossing moved to the nearer outer tap where it lies beyond it."""
    worst = numpy.sign(slope_weights(place)) * COUNT_ERROR
    cases = []
    for sign in (1, -1):
        crossing = parabola_crossing(counts + sign * worst, WINDOW)
        if inside:
            crossing = min(max(crossing, -1.0), 1.0)
        code, crossing, _ = code_rule(counts + sign * worst, WINDOW, ratio, ratio, crossing, constant)
        for rounding in (CODE_ERROR, -CODE_ERROR):
            if not 1 <= code + rounding <= CODES - 1:
                raise SimulationError(f"band {band}: code {code + rounding:.1f} at {crossing:+.2f} tap steps "
                                      "is out of range")
            up = float(numpy.interp(code + rounding, range(CODES), after["up"]))
            down = float(numpy.interp(code + rounding, range(CODES), after["down"]))
            cases.append(dynamics(parameters_at(kvco, up, down, after["elements"], ratio, delay, after["gain"]))
                         | {"place": crossing, "code": code + rounding, "kvco": kvco, "tune": tune})
    return cases


def scaled(before, band, ratio, place):
    """Scale of the bands that puts the channel's crossing of the band's parabola at place."""
    counts = tap_counts(before, band, ratio)
    if place is None:
        place = parabola_crossing(counts, WINDOW)
    return WINDOW / parabola(counts, place), place


def drift_case(before, after, band, ratio, place, delay, constant=CODE_CONSTANT):
    """Calibrated on before and run on after, with the band scaled so that the channel crosses the
    parabola at place, and the counts one count off in the worst directions and the code half a step off."""
    # a band scaled by 'scale' reads counts and Kvco scaled alike, and crosses the channel at place
    scale, place = scaled(before, band, ratio, place)
    counts = scale * tap_counts(before, band, ratio)
    try:
        tune, kvco = after["curves"][band].lock(ratio * REFERENCE / scale)
    except SimulationError as error:
        # the band no longer reaches the channel inside the pump's compliance, so the loop loses lock
        return [{"lost": str(error), "place": place, "scale": scale}]
    cases = coded_cases(counts, after, band, ratio, place, kvco * scale, tune, delay, constant)
    return [case | {"scale": scale} for case in cases]


def recalibrated_case(before, after, band, ratio, place, delay, constant=CODE_CONSTANT):
    """The drift case with the code recalibrated at the run temperature from the band's three tap counts
    there. A band whose crossing has left its outer taps, or whose code leaves the range, is replaced by
    the rule's choice among all four bands' counts at the run temperature, as a relock would do. Where no
    band is eligible the band in use is kept while it still reaches the channel, coded at its nearer
    outer tap."""
    scale, place = scaled(before, band, ratio, place)
    counts = [scale * tap_counts(after, other, ratio) for other in range(BANDS)]
    chosen, entries = plan([row.tolist() for row in counts], ratio, ratio)
    relocked = not entries[band]["eligible"] and chosen is not None
    kept = not entries[band]["eligible"] and chosen is None
    if relocked:
        band = chosen
    try:
        tune, kvco = after["curves"][band].lock(ratio * REFERENCE / scale)
    except SimulationError as error:
        return [{"lost": str(error), "place": place, "scale": scale}]
    crossing = parabola_crossing(counts[band], WINDOW)
    cases = coded_cases(counts[band], after, band, ratio, crossing, kvco * scale, tune, delay, constant, kept)
    return [case | {"scale": scale, "relocked": relocked, "kept": kept, "run_band": band} for case in cases]


def temperature_cases(sim, corner, delay, nominal):
    """Calibrated at one temperature extreme and run at the other, both ways. At each channel the band is
    the one that the logic's rule picks from the counts at the calibration temperature, with the channel
    crossing where it does and at 0.85 of a tap step either side of the middle tap, the counts one count
    off in the worst directions and the code half a step off."""
    return drift_cases(temperature_found(sim, corner, nominal, delay), delay)


def drift_cases(found, delay, case=drift_case, constant=CODE_CONSTANT):
    cases = []
    for calibration, running in (EXTREMES, EXTREMES[::-1]):
        for label, ratio in CHANNELS.items():
            counts = [tap_counts(found[calibration], band, ratio).tolist() for band in range(BANDS)]
            band, _ = plan(counts, ratio, ratio)
            if band is None:
                raise SimulationError(f"at {calibration:g} C no band takes {label}, so calibration fails")
            for place in (None, -CROSSING, CROSSING):
                for result in case(found[calibration], found[running], band, ratio, place, delay, constant):
                    cases.append(result | {"calibration": calibration, "channel": label, "band": band})
    return cases


def spread(cases):
    """Lowest and highest bandwidth in Hz, the smallest margin and the count of lost cases."""
    held = [case for case in cases if "lost" not in case]
    lost = len(cases) - len(held)
    if not held:
        return None, None, None, lost
    return (min(case["bandwidth"] for case in held), max(case["bandwidth"] for case in held),
            min(case["margin"] for case in held), lost)


def recalibrated_figures(cases, own, held=True):
    """Figures of the recalibrated temperature cases, with the channels and relocks at the corner's own
    temperature beside them in the overall spread, which held false leaves unprinted."""
    # each case that holds lock gives four codes
    figures_here = {"recalibrated_relocks": sum(bool(case.get("relocked")) for case in cases) / 4,
                    "recalibrated_kept_outside": sum(bool(case.get("kept")) for case in cases) / 4,
                    "recalibrated_lock_lost": float(sum("lost" in case for case in cases))}
    low, high, margin, lost = spread(cases + own)
    if low is not None and not lost and held:
        figures_here |= {"bandwidth_recalibrated_min_mhz": low / 1e6, "bandwidth_recalibrated_max_mhz": high / 1e6,
                         "phase_margin_recalibrated_deg": margin}
    return figures_here


def inputs(results, corner):
    try:
        curves = results["vco"]["_curves"]
        band_taps = results["vco"]["_taps"]
        lock = results["vco"]["_lock"]
        taps = results["preset"]["_taps"]
        delay = results["divider"]["divider_delay_ps"] * 1e-12
    except KeyError as missing:
        raise SimulationError(f"the model needs {missing.args[0]} from the block parts at this corner") from None
    taps = [taps.get("low"), taps.get("middle"), taps.get("high")]
    finite({"delay": delay, "lock tune": lock.get("tune"), **{f"tap {index}": tap for index, tap in enumerate(taps)}},
           "model inputs")
    if len({curve.get("band") for curve in curves}) != BANDS:
        raise SimulationError(f"the vco part gave {len(curves)} curves, not one for each of {BANDS} bands")
    return curves, band_taps, lock, taps, delay


def corner_plant(curves, band_taps, settling, legs, elements, delay, corner, gain):
    given = [{"band": curve["band"], "tune": [float(value) for value in curve["tune"]],
              "frequency": [float(value) for value in curve["frequency"]]}
             for curve in sorted(curves, key=lambda curve: curve["band"])]
    missing = [band for band in range(BANDS) if band not in band_taps]
    if missing:
        raise SimulationError(f"the vco part gave no taps for band {missing[0]}")
    taps = [[float(level) for level in band_taps[band]] for band in range(BANDS)]
    # the plant's currents carry the pulse gain, since it steps the charge of each comparison
    up, down = ([gain * current for current in per_code(legs[side])] for side in ("up_legs", "down_legs"))
    return Plant(given, taps, settling, up, down,
                 elements["resistance"], elements["c1"], elements["c2"], delay, reference=REFERENCE, vdd=corner.vdd,
                 corner=corner.name, source="blocks bench at the corner")


def logic_outcomes(plant_path, folder):
    try:
        from kazan.logic import run_outcomes
    except ImportError as error:
        raise SimulationError(f"the control logic's runner is missing ({error})") from None
    outcomes = run_outcomes(list(CASES), str(plant_path), str(folder))
    for name, outcome in outcomes.items():
        for key in ("registers", "passed", "trace", "events"):
            if key not in outcome:
                raise SimulationError(f"logic case {name} gave no {key}")
    return outcomes


def written(registers, case):
    """Band and pump code that the logic wrote, from BAND and PUMP0 to PUMP3."""
    try:
        band = int(registers["BAND"]) & 3
        code = int(registers[f"PUMP{band}"]) & (CODES - 1)
    except (KeyError, TypeError, ValueError) as error:
        raise SimulationError(f"logic case {case} gave no band or pump code ({error})") from None
    if code == 0:
        raise SimulationError(f"logic case {case} wrote pump code 0 for band {band}")
    return band, code


def read_trace(path):
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    try:
        trace = numpy.load(path) if path.suffix == ".npy" else numpy.array(json.loads(path.read_text()), float)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path} is garbled: {error}") from None
    if trace.ndim != 2 or trace.shape[1] != 4 or trace.shape[0] < 2:
        raise SimulationError(f"{path} holds shape {trace.shape}, not time, frequency, phase error and tune")
    return trace


def event_time(events, names, case):
    for moment, what in events:
        if what in names:
            return float(moment)
    raise SimulationError(f"logic case {case} reports none of the events {', '.join(names)}")


def lock_time(trace, start):
    """Seconds from the start until the trace stays within 20 ps and 10 ppm of the channel it ends on."""
    after = trace[trace[:, 0] >= start]
    if after.shape[0] < 2:
        raise SimulationError("the trace ends before the case starts")
    ratio = round(after[-1, 1] / REFERENCE)
    if ratio not in CHANNELS.values():
        raise SimulationError(f"the trace ends at {after[-1, 1] / 1e9:.5g} GHz, on no channel")
    relative = after[:, 1] / (ratio * REFERENCE) - 1
    return settle_time(after[:, 0], relative, after[:, 2]) - start, ratio


def refusal(outcome):
    """Why a case fails its own checks, or None when it passes them."""
    if outcome["passed"]:
        return None
    failed = [what for passed, what in outcome.get("checks", []) if not passed]
    message = (outcome.get("message") or "").strip().splitlines()
    return "failed its own checks: " + ("; ".join(failed) or (message[0] if message else "no check named"))


def final_point(outcome, case, curves, band_taps):
    """Band, code, lock tune, Kvco and divide ratio at the end of a case, or the reason that the case fails
    the part's checks.

    Kvco is the slope of the band's curve at the final tune, scaled to the frequency the case ends on, so
    that a case whose bands drifted is judged on its drifted curve."""
    try:
        band, code = written(outcome["registers"], case)
        trace = read_trace(outcome["trace"])
    except SimulationError as error:
        return None, str(error)
    tune, frequency = float(trace[-1, 3]), float(trace[-1, 1])
    ratio = CASES[case]
    if abs(frequency / (ratio * REFERENCE) - 1) > LOCKED:
        return None, f"ends at {frequency / 1e9:.6g} GHz, not on N {ratio}"
    low, _, high = band_taps[band]
    if not low <= tune <= high:
        return None, f"locks at {tune:.4f} V, outside band {band}'s outer taps {low:.4f} and {high:.4f} V"
    curve = vco.curve_of(curves, band)
    kvco = float(curve.spline(tune, 1)) * frequency / curve.frequency(tune)
    return {"band": band, "code": code, "tune": tune, "kvco": kvco, "ratio": ratio}, None


def figures(sim, corner, results, temperatures=True):
    started = cpu_seconds()
    curves, band_taps, lock, taps, delay = inputs(results, corner)
    settling = buffer_settling(sim, taps)
    # C2 is the filter's own and the varactor's load on tune at the 2.48 GHz lock point
    elements = with_varactor(loop_filter(sim, lock["tune"]), tune_load(sim, lock["band"], lock["tune"]))
    legs = pump(sim, LEGS_CODE, lock["tune"], "pump_legs")
    pulsed = pulse_gain(sim, LEGS_CODE, lock["tune"], 0.5 * (legs["up"] + legs["down"]))
    gain = pulsed["gain"]
    plant = corner_plant(curves, band_taps, settling, legs, elements, delay, corner, gain)
    folder = Path(sim.folder) / "model"
    folder.mkdir(parents=True, exist_ok=True)
    plant.to_json(folder / "plant.json")
    outcomes = logic_outcomes(folder / "plant.json", folder)

    # a case that fails its own checks or the part's leaves its figures and every worst over it unprinted,
    # so that the rows that need them fail as not measured
    problems = []
    refused = {case: refusal(outcome) for case, outcome in outcomes.items()}
    ends = {}
    for case, outcome in outcomes.items():
        end, reason = final_point(outcome, case, curves, band_taps)
        refused[case] = refused[case] or reason
        ends[case] = end
    for case, reason in refused.items():
        if reason:
            problems.append(f"{case} {reason}")

    # channels with the codes that the logic wrote, which the noise part takes even from a refused case
    found, evaluated, chosen, parameters = {}, [], {}, {}
    for label, ratio in CHANNELS.items():
        case = f"cold_start_{label}"
        try:
            band, code = written(outcomes[case]["registers"], case)
            tune, kvco = vco.curve_of(curves, band).lock(ratio * REFERENCE)
        except SimulationError:
            # a refused case may leave no code or no crossing, and the noise part then lacks this channel
            if not refused[case]:
                raise
            continue
        currents = pump(sim, code, tune, f"pump_{label}")
        parameters[label] = parameters_at(kvco, currents["up"], currents["down"], elements, ratio, delay, gain)
        chosen[label] = {"band": band, "code": code, "tune": tune, "kvco": kvco, "currents": currents}
        if refused[case]:
            continue
        figures_here = dynamics(parameters[label])
        evaluated.append(figures_here)
        found |= {f"bandwidth_{label}_mhz": figures_here["bandwidth"] / 1e6,
                  f"phase_margin_{label}_deg": figures_here["margin"],
                  f"crossover_{label}_mhz": figures_here["crossover"] / 1e6,
                  f"pump_code_{label}": float(code), f"lock_band_{label}": float(band),
                  f"kvco_{label}_mhz_per_v": abs(kvco) / 1e6, f"lock_tune_{label}_v": tune}
    channels_held = not any(refused[f"cold_start_{label}"] for label in CHANNELS)
    if channels_held:
        found |= {"bandwidth_channels_min_mhz": min(case["bandwidth"] for case in evaluated) / 1e6,
                  "bandwidth_channels_max_mhz": max(case["bandwidth"] for case in evaluated) / 1e6,
                  "phase_margin_channels_deg": min(case["margin"] for case in evaluated)}

    # each relock at its final band, code and lock point
    for case, label in RELOCKS.items():
        end = ends[case]
        if refused[case]:
            continue
        currents = pump(sim, end["code"], end["tune"], f"pump_{label}")
        relock = dynamics(parameters_at(end["kvco"], currents["up"], currents["down"], elements, end["ratio"], delay,
                                        gain))
        evaluated.append(relock)
        found |= {f"bandwidth_{label}_mhz": relock["bandwidth"] / 1e6, f"phase_margin_{label}_deg": relock["margin"],
                  f"pump_code_{label}": float(end["code"]), f"lock_band_{label}": float(end["band"]),
                  f"kvco_{label}_mhz_per_v": abs(end["kvco"]) / 1e6, f"lock_tune_{label}_v": end["tune"]}
    held = not any(refused.values())

    # a temperature change after calibration, with worst-sign counts, codes and crossings
    # a case that cannot be judged leaves its rows unprinted, so that they fail as not measured
    nominal = {"elements": elements, "gain": gain, "up": per_code(legs["up_legs"]), "down": per_code(legs["down_legs"]),
               "curves": {band: vco.curve_of(curves, band) for band in range(BANDS)}, "taps": band_taps}
    own = list(evaluated)
    keep(folder / "nominal.json", nominal, corner.temp)
    if temperatures:
        found |= temperature_figures(sim, corner, nominal, delay, evaluated, own, held, problems)

    # lock from preset codes, from the plant's traces
    times = {}
    for case, outcome in outcomes.items():
        names = ("relock start",) if case.startswith("relock") else ("calibration done",)
        try:
            trace, start = read_trace(outcome["trace"]), event_time(outcome["events"], names, case)
            times[case], ratio = lock_time(trace, start)
        except SimulationError as error:
            problems.append(f"{case} did not lock: {error}")
            continue
        if not refused[case]:
            found[f"lock_time_{case}_us"] = times[case] * 1e6
        if case == "cold_start_2g40" and not refused[case]:
            found["model_locked_2g40"] = float(ratio == CHANNELS["2g40"])
    if len(times) == len(outcomes) and held:
        found["lock_time_us"] = max(times.values()) * 1e6

    for problem in problems:
        print(f"model: {problem}", file=sys.stderr)
    found |= {
        "loop_filter_r_kohm": elements["resistance"] / 1e3,
        "loop_filter_c1_pf": elements["c1"] * 1e12,
        "loop_filter_c2_pf": elements["filter_c2"] * 1e12,
        "varactor_c2_pf": elements["varactor_c2"] * 1e12,
        "model_c2_pf": elements["c2"] * 1e12,
        "preset_time_constant_us": settling * 1e6,
        "model_cases_refused": float(sum(bool(reason) for reason in refused.values())),
        "pulse_gain": gain,
        "pulse_lock_error_ps": pulsed["lock"] * 1e12,
        "pulse_cpu_s": pulsed["seconds"],
    }
    found["model_cpu_s"] = cpu_seconds() - started
    # for the noise part
    found["_parameters"] = parameters
    found["_chosen"] = chosen
    return found


def temperature_figures(sim, corner, nominal, delay, evaluated, own, held, problems):
    """Figures of the temperature cases, and the worst over them and the cases at the corner's own temperature."""
    found = {}
    try:
        extremes = temperature_found(sim, corner, nominal, delay)
        drift = drift_cases(extremes, delay)
    except SimulationError as error:
        problems.append(f"temperature cases: {error}")
        return found
    for degrees, found_here in extremes.items():
        suffix = temperature_name(degrees).removeprefix("model_")
        found[f"varactor_c2_{suffix}_pf"] = found_here["elements"]["varactor_c2"] * 1e12
        found[f"pulse_gain_{suffix}"] = found_here["gain"]
    kept = [case for case in drift if "lost" not in case]
    lost = [case for case in drift if "lost" in case]
    found["drift_lock_lost"] = float(len(lost))
    for case in lost:
        problems.append(f"calibrated at {case['calibration']:g} C, {case['channel']} at {case['place']:+.2f} tap "
                        f"steps loses lock at the other extreme: {case['lost']}")
    if kept:
        found |= {"bandwidth_drift_min_mhz": min(case["bandwidth"] for case in kept) / 1e6,
                  "bandwidth_drift_max_mhz": max(case["bandwidth"] for case in kept) / 1e6,
                  "phase_margin_drift_deg": min(case["margin"] for case in kept)}
    if not lost and held:
        every = evaluated + kept
        found |= {"bandwidth_min_mhz": min(case["bandwidth"] for case in every) / 1e6,
                  "bandwidth_max_mhz": max(case["bandwidth"] for case in every) / 1e6,
                  "phase_margin_deg": min(case["margin"] for case in every)}

    # the same cases with the code recalibrated at the run temperature, which no row judges
    try:
        recalibrated = drift_cases(extremes, delay, recalibrated_case)
    except SimulationError as error:
        problems.append(f"recalibrated temperature cases: {error}")
    else:
        found |= recalibrated_figures(recalibrated, own, held)
    return found


def corner_figures(sim, corner, results):
    """The model part of the model bench, at the corner's own temperature alone."""
    return figures(sim, corner, results, temperatures=False)


def load_kept(path):
    """Temperature and inputs of the temperature cases from a file that keep() wrote."""
    try:
        saved = json.loads(Path(path).read_text())
        degrees = float(saved["degrees"])
        curves = {int(band): vco.Curve(curve["tune"], curve["frequency"], f"band {band} at {degrees:g} C")
                  for band, curve in saved["curves"].items()}
        taps = {int(band): tuple(float(level) for level in levels) for band, levels in saved["taps"].items()}
        found = {"curves": curves, "taps": taps, "gain": float(saved["gain"]), "up": [float(value) for value in saved["up"]],
                 "down": [float(value) for value in saved["down"]],
                 "elements": {name: float(saved["elements"][name]) for name in ("resistance", "c1", "c2")}}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise SimulationError(f"{path} is missing or garbled ({error})") from None
    if sorted(curves) != list(range(BANDS)) or sorted(taps) != list(range(BANDS)) or \
            any(len(levels) != 3 for levels in taps.values()) or len(found["up"]) != CODES or len(found["down"]) != CODES:
        raise SimulationError(f"{path} does not hold four bands with three taps and {CODES} codes")
    return degrees, found


def channel_cases(nominal, delay, constant=CODE_CONSTANT):
    """Both channels and the relock to 2.48 GHz at the corner's own temperature, with the codes that the
    rule gives on exact counts and the pump legs' currents at them."""
    cases = []
    for calibration, ratio in ((31, 31), (30, 30), (30, 31)):
        counts = [tap_counts(nominal, band, calibration).tolist() for band in range(BANDS)]
        band, entries = plan(counts, calibration, ratio)
        if band is None:
            raise SimulationError(f"no band takes N {ratio} after a calibration at N {calibration}")
        code, _, _ = code_rule(counts[band], WINDOW * ratio / calibration, calibration, ratio, constant=constant)
        code = min(max(math.floor(code + 0.5), 1), CODES - 1)
        tune, kvco = nominal["curves"][band].lock(ratio * REFERENCE)
        cases.append(dynamics(parameters_at(kvco, nominal["up"][code], nominal["down"][code], nominal["elements"],
                                            ratio, delay, nominal["gain"]))
                     | {"band": band, "code": code, "tune": tune, "kvco": kvco})
    return cases


def replay(folder, constant=CODE_CONSTANT):
    """The channels, the temperature cases and the recalibrated cases again, from the inputs that the model
    part kept in a blocks run's folder, for another code constant."""
    folder = Path(folder)
    degrees, nominal = load_kept(folder / "model" / "nominal.json")
    found = {extreme_degrees: nominal if extreme_degrees == degrees else
             load_kept(folder / temperature_name(extreme_degrees) / "extreme.json")[1]
             for extreme_degrees in EXTREMES}
    delay = Plant.from_json(folder / "model" / "plant.json").delay
    return channel_cases(nominal, delay, constant), drift_cases(found, delay, constant=constant), \
        drift_cases(found, delay, recalibrated_case, constant)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m kazan.benches.model")
    parser.add_argument("folder", help="a blocks run's folder at one corner, holding model/nominal.json")
    parser.add_argument("--constant", type=float, default=CODE_CONSTANT)
    options = parser.parse_args(arguments)
    try:
        own, drift, recalibrated = replay(options.folder, options.constant)
    except SimulationError as error:
        print(f"model replay: {error}", file=sys.stderr)
        return 1
    for name, cases in (("own", own), ("drift", drift), ("recalibrated", recalibrated)):
        low, high, margin, lost = spread(cases)
        print(f"{name}_lock_lost = {lost}")
        if low is not None:
            print(f"bandwidth_{name}_min_mhz = {low / 1e6:.6g}")
            print(f"bandwidth_{name}_max_mhz = {high / 1e6:.6g}")
            print(f"phase_margin_{name}_deg = {margin:.6g}")
    low, high, margin, lost = spread(own + drift)
    if low is not None and not lost:
        print(f"bandwidth_min_mhz = {low / 1e6:.6g}\nbandwidth_max_mhz = {high / 1e6:.6g}\nphase_margin_deg = {margin:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
