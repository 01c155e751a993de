import argparse
import csv
import json
import math
import pickle
import re
import sys
import tomllib
from pathlib import Path

import numpy

from kazan import plots

CORNERS = ["tt", "ss_hot", "ff_cold"]
TAPS = ["low", "middle", "high"]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
NOT_RUN = "not measured: the flow has not run"

# where each row's figure comes from
SOURCES = {
    "band_low": "schematic, extracted prescaler", "band_high": "schematic, extracted prescaler",
    "band_overlap": "schematic, extracted prescaler", "lock_tt": "schematic, extracted prescaler",
    "lock_corners": "schematic, extracted prescaler", "lock_2g40": "model with the control logic",
    "bandwidth_low": "model", "bandwidth_high": "model", "phase_margin": "model", "jitter": "model",
    "jitter_stretch": "model", "lock_time": "model with the control logic", "spur": "schematic",
    "static_phase_error": "schematic", "static_phase_error_mismatch": "schematic", "power": "schematic, extracted prescaler",
    "model_kvco": "schematic, extracted prescaler", "model_step": "schematic, extracted prescaler",
    "kvco_prediction": "schematic, extracted prescaler", "tuning_prediction": "schematic, extracted prescaler",
    "divider_margin": "schematic, extracted prescaler", "output_swing": "schematic", "logic_bench": "logic simulation",
    "logic_reset": "logic simulation", "lock_slip": "logic simulation", "flow_route": "flow", "flow_setup_slow": "flow", "flow_hold_slow": "flow",
    "flow_setup_fast": "flow", "flow_hold_fast": "flow", "bias_temperature_pump": "schematic",
    "bias_temperature_vco": "schematic", "kvco_temperature_drift": "schematic", "divide_ratio_30": "schematic, extracted prescaler",
    "divide_ratio_31": "schematic, extracted prescaler", "hold_charge": "schematic",
    "static_phase_error_ends": "schematic", "static_phase_error_ends_mismatch": "schematic",
    "release_step": "schematic", "pump_current": "schematic", "prescaler_max_input": "extracted layout",
    "bandwidth_channels_low": "model with the control logic", "bandwidth_channels_high": "model with the control logic",
}

# supply current of each block as the blocks bench prints it
BLOCK_CURRENTS = [("vco", "oscillator core"), ("output", "CML output buffer"), ("converter", "CML to CMOS converter"),
                  ("prescaler", "prescaler (extracted layout)"), ("counter", "program and swallow counters")]

# the noise part names the 2.48 GHz sources without a prefix and both totals and pushings by their channel
JITTER_CHANNELS = {"2.40 GHz": {"prefix": "2g40_", "tag": "2g40"}, "2.48 GHz": {"prefix": "", "tag": "2g48"}}
VCO_DEVICES = ["core", "tank", "feed", "bias", "varactor", "loads"]


def rss(read, names):
    return math.sqrt(sum(read(name) ** 2 for name in names))


JITTER_ROWS = [
    ("oscillator devices", "0.3", lambda read: f"{rss(read, [f'jitter_{{prefix}}vco_{part}_ps' for part in VCO_DEVICES]):.3g}"),
    ("feed and bias flicker through the pushing", "0.2", lambda read: f"{read('jitter_{prefix}vco_pushing_ps'):.3g}"),
    ("pump and bias", "0.6", lambda read: f"{read('jitter_{prefix}pump_ps'):.3g}"),
    ("filter resistor", "0.35", lambda read: f"{read('jitter_{prefix}resistor_ps'):.3g}"),
    ("divider and PFD", "0.3", lambda read: f"{read('jitter_{prefix}divider_ps'):.3g}"),
    ("total", "1.5", lambda read: f"{read('jitter_{tag}_ps'):.3g}"),
    ("pushing (MHz/mA)", "", lambda read: f"{read('vco_pushing_{tag}_mhz_per_ma'):+.3g}"),
]

STATES = {0: "IDLE", 1: "BIAS", 2: "CAL_SETTLE", 3: "CAL_COUNT", 4: "PLAN", 5: "HOLD_SETTLE", 6: "CONFIRM",
          7: "RELEASE", 8: "TRACK", 9: "FAILED", 10: "CONFIRM_PLAN"}


class DatasheetError(RuntimeError):
    pass


def read_figures(path):
    """The figures that a command bench printed as 'name = value'."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        found = FIGURE.match(line)
        if not found:
            continue
        try:
            figures[found[1]] = float(found[2])
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: {found[1]} is not a number: {found[2]!r}") from None
    if not figures:
        raise DatasheetError(f"{path} holds no figure")
    return figures


def need(figures, name, source):
    if name not in figures:
        raise DatasheetError(f"{source} has no figure {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise DatasheetError(f"{source}: {name} is not finite")
    return value


def read_values(path):
    """values.csv of a signoff run: row name to a list of (where, value, unit, netlist)."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    values = {}
    with path.open(newline="") as file:
        reader = csv.DictReader(file)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path} has the columns {reader.fieldnames}")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: row {line['row']} at {line['where']} is not a number") from None
            values.setdefault(line["row"], []).append((line["where"], value, line["unit"], line["netlist"]))
    if not values:
        raise DatasheetError(f"{path} holds no row")
    return values


def read_json(path):
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None


def read_tuning(path):
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    try:
        saved = pickle.loads(path.read_bytes())
    except Exception as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from None
    if not isinstance(saved, dict) or not {"curves", "predictions", "corner"} <= set(saved):
        raise DatasheetError(f"{path} holds no curves and predictions")
    return saved


def load_specs(configuration):
    """Spec rows of a configuration and its included limits, with the corners' supplies."""
    configuration = Path(configuration)
    text = tomllib.loads(configuration.read_text())
    specs, corners = list(text.get("spec", [])), {corner["name"]: corner for corner in text.get("corner", [])}
    if "include" in text:
        included, included_corners = load_specs(Path(text["include"]))
        specs = included + specs
        corners = included_corners | corners
    return specs, corners


# text helpers

def header(source):
    return f".. generated by python -m kazan.datasheet from {source}, not edited by hand\n\n"


def list_table(title, columns, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [columns] + rows:
        for index, cell in enumerate(row):
            lines.append((("   * - " if index == 0 else "     - ") + str(cell)).rstrip())
    return "\n".join(lines) + "\n\n"


def number(value, digits=4):
    return f"{value:.{digits}g}"


# tuning

def tuning_plots(runs, out):
    written = []
    for corner in CORNERS:
        folder = runs / "spec" / "blocks" / corner
        saved = read_tuning(folder / "tuning.pickle")
        path = out / f"tuning_{corner}.png"
        plots.tuning(saved["curves"], saved["predictions"], path, saved["corner"],
                     run=f"blocks bench, {folder}", size=(6.0, 4.0), dpi=80)
        written.append(path)
    return written


def predicted_slopes(saved):
    """Slope of the large-signal prediction at each band's taps, in MHz/V."""
    slopes = {}
    predicted = {prediction["band"]: prediction for prediction in saved["predictions"]}
    for curve in saved["curves"]:
        prediction = predicted.get(curve["band"])
        if prediction is None or "taps" not in curve:
            continue
        tune, frequency = numpy.asarray(prediction["tune"]), numpy.asarray(prediction["fundamental"])
        order = numpy.argsort(tune)
        gradient = numpy.gradient(frequency[order], tune[order])
        slopes[curve["band"]] = [float(numpy.interp(tap, tune[order], gradient)) / 1e6 for tap in curve["taps"]]
    return slopes


def kvco_table(runs):
    text = header(f"{runs}/spec/blocks/<corner>/command.log and tuning.pickle")
    text += ("Each cell gives the tap voltage and the simulated Kvco there (VCO bench, schematic), with the slope of\n"
             "the large-signal prediction at the same tap (model) in brackets.\n\n")
    for corner in CORNERS:
        folder = runs / "spec" / "blocks" / corner
        figures = read_figures(folder / "command.log")
        predicted = predicted_slopes(read_tuning(folder / "tuning.pickle"))
        rows = []
        for band in range(4):
            row = [str(band)]
            for index, tap in enumerate(TAPS):
                voltage = need(figures, f"tap_band{band}_{tap}_v", folder)
                slope = need(figures, f"slope_band{band}_{tap}_mhz_per_v", folder)
                model = f" ({predicted[band][index]:.0f})" if band in predicted else ""
                row.append(f"{voltage:.3f} V, {slope:.0f}{model}")
            rows.append(row)
        lock = f"lock at 2.48 GHz in band {need(figures, 'lock_band', folder):.0f} at {need(figures, 'lock_tune_v', folder):.3f} V"
        text += list_table(f"Kvco in MHz/V at {corner}, {lock}, blocks bench run {folder}",
                           ["band", "low tap", "middle tap", "high tap"], rows, [10, 30, 30, 30])
    return text


# power

def power_table(runs, supplies):
    text = header(f"{runs}/spec/blocks/<corner>/command.log and {runs}/spec/loop/<corner>/command.log")
    currents, totals = {}, {}
    for corner in CORNERS:
        blocks = runs / "spec" / "blocks" / corner
        figures = read_figures(blocks / "command.log")
        currents[corner] = {name: need(figures, f"{name}_current_ma", blocks) for name, _ in BLOCK_CURRENTS}
        loop = runs / "spec" / "loop" / corner
        totals[corner] = need(read_figures(loop / "command.log"), "power_mw", loop)
    rows = []
    for name, label in BLOCK_CURRENTS:
        rows.append([label] + [f"{currents[corner][name] * supplies[corner]:.2f}" for corner in CORNERS])
    rest = [totals[corner] - sum(currents[corner].values()) * supplies[corner] for corner in CORNERS]
    rows.append(["bias, PFD, pump and preset (the whole deck less the rows above)"] + [f"{value:.2f}" for value in rest])
    rows.append(["whole transistor deck in lock at 2.48 GHz"] + [f"{totals[corner]:.2f}" for corner in CORNERS])
    supplies_text = ", ".join(f"{supplies[corner]:g} V at {corner}" for corner in CORNERS)
    text += list_table(f"Power in mW at {supplies_text} (schematic, blocks and loop benches)",
                       ["block"] + CORNERS, rows, [46, 18, 18, 18])
    return text


# static phase error and spur

def static_phase_error_table(runs, values):
    text = header(f"{runs}/spec/values.csv")
    rows = []
    for corner in CORNERS:
        rows.append([corner, figure_at(values, "static_phase_error", corner),
                     figure_at(values, "static_phase_error_ends", corner)])
    conditions = ("pump code 40 from an ideal 10 µA reference, ``ref_in`` from the pad source (pump bench with "
                  "``tune`` held at about 1.0 V, pump_ends bench with ``tune`` held at the low and the high tap, "
                  "schematic)")
    columns = ["``tune`` at about 1.0 V", "at the worse outer tap"]
    text += list_table(f"Static phase error magnitude in ps before any trim, {conditions}",
                       ["corner", *columns], rows, [20, 40, 40])
    samples = []
    for index in range(1, 11):
        where = f"tt sample {index}"
        samples.append([str(index), figure_at(values, "static_phase_error_mismatch", where),
                        figure_at(values, "static_phase_error_ends_mismatch", where)])
    text += list_table(f"Static phase error magnitude in ps at tt with fixed-seed device mismatch, {conditions}",
                       ["sample", *columns], samples, [20, 40, 40])
    return text


def figure_at(values, row, where):
    for at, value, unit, _ in values.get(row, []):
        if at == where:
            return f"{value:.2f}"
    raise DatasheetError(f"values.csv has no {row} at {where}")


def spur_table(runs):
    text = header(f"{runs}/spec/blocks/<corner>/command.log")
    rows = []
    for corner in CORNERS:
        folder = runs / "spec" / "blocks" / corner
        figures = read_figures(folder / "command.log")
        rows.append([corner, f"{need(figures, 'spur_dbc', folder):.1f}", f"{need(figures, 'tune_ripple_uv', folder):.2f}"])
    text += list_table("Reference spur at 80 MHz offset (pump part of the blocks bench, schematic, with the simulated Kvco)",
                       ["corner", "spur (dBc)", "ripple on tune (µV)"], rows, [30, 35, 35])
    return text


# jitter

def jitter_table(runs):
    text = header(f"{runs}/spec/blocks/<corner>/phase_noise.json")
    saved = {}
    for corner in CORNERS:
        path = runs / "spec" / "blocks" / corner / "phase_noise.json"
        saved[corner] = read_json(path)
        if "figures" not in saved[corner]:
            raise DatasheetError(f"{path} holds no figures")
    columns = [(corner, channel) for corner in CORNERS for channel in JITTER_CHANNELS]
    rows = []
    for label, budget, value in JITTER_ROWS:
        row = [label, budget]
        for corner, channel in columns:
            figures = saved[corner]["figures"]
            row.append(value(lambda name: need(figures, name.format(**JITTER_CHANNELS[channel]),
                                               f"phase_noise.json at {corner}")))
        rows.append(row)
    text += list_table("Integrated jitter in ps rms from 10 kHz to 40 MHz by source, at each corner and channel, an "
                       "estimate from simulated sensitivities and device noise (noise part of the blocks bench, "
                       "schematic shaped by the model)",
                       ["source", "budget"] + [f"{corner}, {channel}" for corner, channel in columns], rows,
                       [22, 8] + [70 // len(columns)] * len(columns))
    return text


# loop

LOOP_FIGURES = [("lock_band_{channel}", "band", "{:.0f}"), ("pump_code_{channel}", "pump code", "{:.0f}"),
                ("bandwidth_{channel}_mhz", "bandwidth (MHz)", "{:.3f}"),
                ("phase_margin_{channel}_deg", "phase margin (°)", "{:.1f}"),
                ("lock_time_cold_start_{channel}_us", "cold start lock time from the end of calibration (µs)", "{:.2f}")]


def loop_table(runs):
    text = header(f"{runs}/spec/blocks/<corner>/command.log")
    rows = []
    figures = {}
    for corner in CORNERS:
        folder = runs / "spec" / "blocks" / corner
        figures[corner] = (read_figures(folder / "command.log"), folder)
    for channel, frequency in (("2g40", "2.40 GHz"), ("2g48", "2.48 GHz")):
        for name, label, form in LOOP_FIGURES:
            key = name.format(channel=channel)
            rows.append([f"{frequency}, {label}"] + [form.format(need(found, key, folder))
                                                     for found, folder in figures.values()])
    for name, label, form in (("loop_filter_r_kohm", "filter R (kΩ)", "{:.2f}"), ("loop_filter_c1_pf", "filter C1 (pF)", "{:.1f}"),
                              ("loop_filter_c2_pf", "filter C2 (pF)", "{:.2f}")):
        rows.append([label] + [form.format(need(found, name, folder)) for found, folder in figures.values()])
    text += list_table("Loop at each corner's own temperature (model part of the blocks bench, pll_ctrl in cocotb "
                       "around the plant at the corner's parameters, filter values from the schematic's corner)",
                       ["figure"] + CORNERS, rows, [46, 18, 18, 18])
    return text


# results

ITEM_STATUSES = {"pass", "fail", "error"}
WHERE = re.compile(r"\) at (.+?)(?:; \d+ values from .*)?$")
FLAG = re.compile(r"(^|_)locked(_|$)")


def read_report(folder, name):
    """Verdict, figures and spec check of the report.json that a signoff run of configuration name wrote."""
    path = Path(folder) / "report.json"
    report = read_json(path)
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise DatasheetError(f"{path} holds no checks")
    if report.get("name") != name:
        raise DatasheetError(f"{path} is a report of {report.get('name')!r}, not of {name}")
    if not isinstance(report.get("verdict"), str) or not isinstance(report.get("figures"), dict):
        raise DatasheetError(f"{path} has no verdict or no figures")
    spec = report["checks"].get("spec")
    if spec is None:
        not_run = ", ".join(report.get("not_run") or []) or "none"
        raise DatasheetError(f"{path} has no spec check (not run: {not_run}), so it judged no row")
    items = spec.get("items") if isinstance(spec, dict) else None
    if not isinstance(items, list) or not all(isinstance(item, dict) and isinstance(item.get("name"), str)
                                              and item.get("status") in ITEM_STATUSES
                                              and isinstance(item.get("text"), str) for item in items):
        raise DatasheetError(f"{path}: the spec check's items are garbled")
    notes = spec.get("notes", [])
    if not isinstance(notes, list) or not all(isinstance(note, str) for note in notes):
        raise DatasheetError(f"{path}: the spec check's notes are garbled")
    return {"path": path, "verdict": report["verdict"], "figures": report["figures"],
            "items": {item["name"]: item for item in items}, "notes": notes}


def judged(spec, report):
    """Status, figure and place of one row as signoff judged it."""
    name = spec["name"]
    if spec.get("stretch"):
        prefix = f"stretch row {name}, "
        note = next((note[len(prefix):] for note in report["notes"] if note.startswith(prefix)), None)
        if note is None:
            raise DatasheetError(f"{report['path']} has no note on the stretch row {name}")
        status, _, text = note.partition(": ")
        return f"{status}, stretch", text, None
    item = report["items"].get(f"{name}/schematic") or report["items"].get(name)
    if item is None:
        broken = report["items"].get("run")
        if broken is not None and broken["status"] == "error":
            return "not judged, the spec check could not run", broken["text"], None
        raise DatasheetError(f"{report['path']} has no item for the row {name}")
    status = "met" if item["status"] == "pass" else "missed" if has_figure(report, name) else "not measured"
    if item["name"].endswith("/schematic"):
        status += " on the schematic"
    if "pending" in item:
        status += ", out of reach" if item.get("may_stand") else ", pending"
    return status, item["text"], item


def has_figure(report, name):
    return f"spec.{name}" in report["figures"] or f"spec.{name}.schematic" in report["figures"]


def figure_text(spec, report, text):
    """The row's worst figure as signoff recorded it, or signoff's reason where it took none."""
    name = spec["name"]
    value = report["figures"].get(f"spec.{name}", report["figures"].get(f"spec.{name}.schematic"))
    if value is None:
        return "not measured: " + text.split("; see ")[0]
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{report['path']}: the figure spec.{name} is not a number")
    if FLAG.search(spec["figure"].split(".", 1)[1]):
        return "locked" if value >= 1 else "not locked"
    return f"{value:.4g}{unit_text(spec)}"


def join(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def unit_text(spec):
    unit = spec.get("unit", "").replace("us", "µs")
    return unit if unit == "%" else f" {unit}" if unit else ""


def limit_text(spec):
    unit = unit_text(spec)
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"exactly {low:g}{unit}" if low == high else f"within {low:g} and {high:g}{unit}"
    return f"at most {high:g}{unit}" if high is not None else f"at least {low:g}{unit}"


def results_table(configurations):
    """One row a spec row of each configuration, with the verdict and figure of that configuration's report."""
    reports = [report for _, report in configurations]
    text = header(" and ".join(str(report["path"]) for report in reports) + ", and the limits of the configurations")
    text += "Signoff's verdict: " + join([f"{report['verdict']} in {report['path']}" for report in reports]) + ".\n\n"
    rows = []
    for specs, report in configurations:
        for spec in specs:
            name = spec["name"]
            if name not in SOURCES:
                raise DatasheetError(f"row {name} has no source in kazan.datasheet.SOURCES")
            status, reason, item = judged(spec, report)
            figure = figure_text(spec, report, reason) if item is not None or spec.get("stretch") else reason
            found = WHERE.search(reason) if has_figure(report, name) else None
            rows.append([name, limit_text(spec), figure, found[1] if found else "", SOURCES[name], status])
    text += list_table("Results as signoff judged them, the worst of tt, ss_hot and ff_cold or of the mismatch samples",
                       ["row", "limit", "worst figure", "where", "from", "status"], rows, [22, 14, 22, 14, 16, 12])
    return text


# areas

DEVICE = re.compile(r"^\s*x\S*\s.*?\b(sky130_fd_pr__\w+)\b(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"\b(w|l|nf|m|mult)\s*=\s*([0-9.eE+-]+)", re.IGNORECASE)
TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.IGNORECASE)
RESISTOR_WIDTH = {"sky130_fd_pr__res_high_po_0p35": 0.35, "sky130_fd_pr__res_high_po_0p69": 0.69,
                  "sky130_fd_pr__res_high_po_1p41": 1.41, "sky130_fd_pr__res_high_po_2p85": 2.85,
                  "sky130_fd_pr__res_high_po_5p73": 5.73, "sky130_fd_pr__res_xhigh_po_0p35": 0.35}


def device_area(path):
    """Gate area of the transistors and body area of the MIM capacitors and resistors of one netlist, in µm².

    The netlists give w as the total width over nf fingers (ad and as are counted so), so the gate
    area is w·l, not w·l·nf."""
    areas = {"transistor": 0.0, "capacitor": 0.0, "resistor": 0.0}
    counts = {"transistor": 0, "capacitor": 0, "resistor": 0}
    lines = Path(path).read_text().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        if line.lstrip().startswith("*"):
            continue
        found = DEVICE.match(line)
        if not found:
            continue
        model = found[1].lower()
        parameters = {key.lower(): float(value) for key, value in PARAMETER.findall(found[2])}
        copies = parameters.get("m", 1.0) * parameters.get("mult", 1.0)
        if TRANSISTOR.fullmatch(model):
            kind, area = "transistor", require(parameters, "w", line) * require(parameters, "l", line)
        elif "cap_mim" in model:
            kind, area = "capacitor", require(parameters, "w", line) * require(parameters, "l", line)
        elif "res_" in model:
            width = RESISTOR_WIDTH.get(model) or require(parameters, "w", line)
            kind, area = "resistor", width * require(parameters, "l", line)
        else:
            raise DatasheetError(f"{path}: no area rule for {model}")
        areas[kind] += area * copies
        counts[kind] += int(copies)
    return areas, counts


def require(parameters, name, line):
    if name not in parameters:
        raise DatasheetError(f"device line without {name}: {line.strip()}")
    return parameters[name]


def flow_area(flow):
    """Cell area and utilisation of pll_ctrl from the flow's final metrics, or None where the flow has not run."""
    flow = Path(flow)
    reports = sorted(flow.glob("**/6_report.json")) + sorted(flow.glob("**/metrics.json"))
    if not reports:
        return None
    metrics = read_json(reports[0])
    if isinstance(metrics, list):
        merged = {}
        for part in metrics:
            merged.update(part)
        metrics = merged
    area = metrics.get("finish__design__instance__area")
    utilisation = metrics.get("finish__design__instance__utilization")
    if not isinstance(area, (int, float)):
        raise DatasheetError(f"{reports[0]} has no finish__design__instance__area")
    return {"area": float(area), "utilisation": utilisation, "report": reports[0]}


def areas_table(analog, prescaler, flow):
    text = header(f"{analog}/*.sp, {prescaler}/report.json and the flow's report")
    rows = []
    totals = {"transistor": 0.0, "capacitor": 0.0, "resistor": 0.0}
    for path in sorted(Path(analog).glob("*.sp")):
        if path.stem == "pll":
            continue
        areas, counts = device_area(path)
        for kind in totals:
            totals[kind] += areas[kind]
        if not any(counts.values()):
            rows.append([path.stem, "no kit device", "", "", ""])
            continue
        rows.append([path.stem] + [f"{areas[kind]:.1f} ({counts[kind]})" if counts[kind] else ""
                                   for kind in totals] + [f"{sum(areas.values()):.1f}"])
    rows.append(["all blocks"] + [f"{totals[kind]:.1f}" for kind in totals] + [f"{sum(totals.values()):.1f}"])
    text += list_table("Device area from the netlists in µm², not a layout: transistor gate area w·l, MIM and "
                       "resistor body, with the count of devices in brackets",
                       ["block", "transistors", "MIM capacitors", "resistors", "sum"], rows, [24, 19, 19, 19, 19])
    report = read_json(Path(prescaler) / "report.json")
    area = report.get("figures", {}).get("prescaler.area_um2")
    if not isinstance(area, (int, float)):
        raise DatasheetError(f"{prescaler}/report.json has no prescaler.area_um2")
    drawn = [["prescaler", f"{area:.2f}", f"drawn cell from its layout (prescaler.area_um2, {prescaler})"]]
    # the flow's report fills this row once build/flow holds it
    if flow is None:
        drawn.append(["pll_ctrl", NOT_RUN, "standard-cell area from the OpenROAD flow"])
    else:
        utilisation = flow["utilisation"]
        share = f", utilisation {utilisation * 100:.1f}%" if isinstance(utilisation, (int, float)) else ""
        drawn.append(["pll_ctrl", f"{flow['area']:.1f}", f"standard-cell area from the OpenROAD flow{share} ({flow['report']})"])
    text += list_table("Drawn and placed areas in µm²", ["block", "area", "source"], drawn, [20, 30, 50])
    return text


# bring-up sequence

def read_bring_up(path):
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} is missing; run the logic bench")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].split()[:2] == ["time_us", "access"]:
        raise DatasheetError(f"{path} has no header")
    steps = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            if len(fields) == 6 and fields[1] == "wait" and fields[5] == "cycles":
                steps.append((float(fields[0]), "wait", None, None, int(fields[4])))
            elif len(fields) == 5 and fields[1] in ("read", "write"):
                steps.append((float(fields[0]), fields[1], fields[2], int(fields[3], 16), int(fields[4], 16)))
            else:
                raise ValueError
        except ValueError:
            raise DatasheetError(f"{path}, line {number} is garbled: {line!r}") from None
    if not steps:
        raise DatasheetError(f"{path} holds no access")
    return steps


def meaning(access, register, value):
    if register == "CTRL" and access == "write":
        bits = [name for bit, name in ((0, "enable"), (1, "cold start"), (2, "relock")) if value >> bit & 1]
        return f"N {value >> 8 & 0x3F}, " + (", ".join(bits) if bits else "disable")
    if register == "STATUS":
        flags = [name for bit, name in ((0, "locked"), (1, "lock lost"), (2, "calibration failed"), (3, "ERR"),
                                        (4, "calibrated"), (5, "band stepped")) if value >> bit & 1]
        return f"state {STATES.get(value >> 8 & 0xF, value >> 8 & 0xF)}" + "".join(f", {flag}" for flag in flags)
    if register == "BAND":
        return f"band {value & 0x3}" + (", override" if value & 0x10 else "")
    if register.startswith("PUMP"):
        return f"pump code {value & 0x3F}"
    if register == "CAL_SELECT":
        return f"band {value >> 4 & 0x3}, {TAPS[value & 0x3] if value & 0x3 < 3 else 'no'} tap"
    if register in ("CAL", "COUNT"):
        return f"count {value & 0x3FFF}"
    return ""


def bring_up_rows(steps):
    """One row a step, with a poll of STATUS that repeats one value and one wait folded into one row."""
    rows, index = [], 0
    while index < len(steps):
        time, access, register, address, value = steps[index]
        if access == "wait":
            rows.append([f"{time:.3f}", "wait", "", "", f"{value} cycles", ""])
            index += 1
            continue
        repeats = 0
        while (index + 2 * repeats + 1 < len(steps) and steps[index + 2 * repeats + 1][1] == "wait"
               and index + 2 * repeats + 2 < len(steps)
               and steps[index + 2 * repeats + 2][1:] == (access, register, address, value)):
            repeats += 1
        if access == "read" and repeats:
            cycles = steps[index + 1][4]
            rows.append([f"{time:.3f}", "read", register, f"{address:#x}", f"{value:#06x}",
                         f"{meaning(access, register, value)}, read {repeats + 1} times, waiting {cycles} cycles after each"])
            index += 2 * repeats + 1
            if index < len(steps) and steps[index][1] == "wait":
                index += 1
            continue
        rows.append([f"{time:.3f}", access, register, f"{address:#x}", f"{value:#06x}", meaning(access, register, value)])
        index += 1
    return rows


def bring_up_table(path):
    text = header(str(path))
    text += list_table("Register bring-up sequence as the bring_up case of the logic bench runs it",
                       ["time (µs)", "access", "register", "address", "value", "meaning"],
                       bring_up_rows(read_bring_up(path)), [11, 8, 13, 9, 10, 49])
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kazan.datasheet")
    parser.add_argument("--runs", required=True, help="a signoff run folder of signoff/pll.toml")
    parser.add_argument("--prescaler", required=True, help="a signoff run folder of signoff/prescaler.toml")
    parser.add_argument("--logic", default="build/signoff/pll/spec/logic/tt",
                        help="a logic bench run folder that holds bring_up.txt")
    parser.add_argument("--flow", default="build/flow", help="the flow's output folder, if it has run")
    parser.add_argument("--analog", default="analog")
    parser.add_argument("--out", default="doc/datasheet")
    arguments = parser.parse_args(argv)
    runs, prescaler, out = Path(arguments.runs), Path(arguments.prescaler), Path(arguments.out)
    try:
        for folder in (runs / "spec", prescaler, Path(arguments.logic)):
            if not folder.is_dir():
                raise DatasheetError(f"run folder {folder} is missing")
        specs, corners = load_specs("signoff/pll.toml")
        prescaler_specs, _ = load_specs("signoff/prescaler.toml")
        supplies = {name: corners[name]["vdd"] for name in CORNERS}
        configurations = [(specs, read_report(runs, "pll")), (prescaler_specs, read_report(prescaler, "prescaler"))]
        values = read_values(runs / "spec" / "values.csv")
        flow = flow_area(arguments.flow)
        tables = {
            "kvco.rst": kvco_table(runs),
            "power.rst": power_table(runs, supplies),
            "loop.rst": loop_table(runs),
            "static_phase_error.rst": static_phase_error_table(runs, values),
            "spur.rst": spur_table(runs),
            "jitter.rst": jitter_table(runs),
            "results.rst": results_table(configurations),
            "areas.rst": areas_table(arguments.analog, prescaler, flow),
            "bring_up.rst": bring_up_table(Path(arguments.logic) / "bring_up.txt"),
        }
        out.mkdir(parents=True, exist_ok=True)
        written = tuning_plots(runs, out)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for name, text in tables.items():
        (out / name).write_text(text)
        written.append(out / name)
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
