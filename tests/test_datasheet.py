import json
import math
import re
from pathlib import Path

import pytest

from kazan import datasheet, versions
from kazan.datasheet import DatasheetError

CASES = Path(__file__).parent / "cases"


def test_figures_read():
    figures = datasheet.read_figures(CASES / "datasheet_command.log")
    assert figures == {"spur_dbc": -101.94, "tune_ripple_uv": 4.61088, "bandwidth_min_mhz": 0.614934}


def test_garbled_figure_fails():
    with pytest.raises(DatasheetError, match="tune_ripple_uv"):
        datasheet.read_figures(CASES / "datasheet_command_garbled.log")


def test_missing_log_fails():
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_figures(CASES / "datasheet_absent.log")


def test_figure_not_found_fails():
    with pytest.raises(DatasheetError, match="no figure power_mw"):
        datasheet.need(datasheet.read_figures(CASES / "datasheet_command.log"), "power_mw", "case")


def test_values_read():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert ("tt", 3.861596) in [(where, value) for where, value, _, _ in values["static_phase_error"]]
    assert datasheet.figure_at(values, "hold_charge", "tt") == "-0.40"


def test_garbled_values_fail():
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_values(CASES / "datasheet_values_garbled.csv")


REPORT_SPECS = [
    {"name": "band_low", "figure": "blocks.band_low_ghz", "max": 2.38, "unit": "GHz"},
    {"name": "lock_corners", "figure": "loop.locked", "min": 1},
    {"name": "lock_time", "figure": "blocks.lock_time_us", "max": 20, "unit": "us"},
    {"name": "bandwidth_low", "figure": "blocks.bandwidth_min_mhz", "min": 0.7, "unit": "MHz"},
    {"name": "static_phase_error", "figure": "pump.static_phase_error_ps", "max": 30, "unit": "ps"},
    {"name": "static_phase_error_ends", "figure": "pump_ends.static_phase_error_ends_ps", "max": 30, "unit": "ps"},
    {"name": "jitter_stretch", "figure": "blocks.jitter_ps", "max": 1.2, "unit": "ps rms", "stretch": True},
]


def result_rows():
    report = datasheet.read_report(CASES / "datasheet_report", "pll")
    text = datasheet.results_table([(REPORT_SPECS, report)])
    assert "Signoff's verdict: FAIL in " in text
    cells, fields = {}, None
    for line in text.splitlines():
        if line.startswith("   * -"):
            fields = [line[6:].strip()]
            cells[fields[0]] = fields
        elif line.startswith("     -") and fields is not None:
            fields.append(line[6:].strip())
    del cells["row"]
    return {name: fields[1:] for name, fields in cells.items()}


def test_missing_corner_is_not_measured():
    limit, figure, where, source, status = result_rows()["band_low"]
    assert status == "not measured"
    assert figure.startswith("not measured: 1 of 3 runs gave no value: at ff_cold")
    assert "see build" not in figure and where == ""


def test_refused_figure_is_not_judged_met():
    limit, figure, where, source, status = result_rows()["static_phase_error_ends"]
    assert status == "not measured"
    assert "by its sign alone" in figure and "-55.02" in figure


def test_lock_time_keeps_its_figure_in_microseconds():
    rows = result_rows()
    assert rows["lock_time"] == ["at most 20 µs", "18.85 µs", "ss_hot", "model with the control logic", "met"]
    assert rows["lock_corners"][1:3] == ["locked", "tt"]


def test_pending_miss_and_stretch_rows():
    rows = result_rows()
    assert rows["bandwidth_low"][1:3] == ["0.6149 MHz", "tt"] and rows["bandwidth_low"][4] == "missed, pending"
    assert rows["static_phase_error"][1:3] == ["13.35 ps", "ss_hot"] and rows["static_phase_error"][4] == "met"
    assert rows["jitter_stretch"][1:3] == ["0.9772 ps rms", "ss_hot"] and rows["jitter_stretch"][4] == "met, stretch"


def test_row_without_an_item_fails():
    report = datasheet.read_report(CASES / "datasheet_report", "pll")
    with pytest.raises(DatasheetError, match="no item for the row hold_charge"):
        datasheet.results_table([([{"name": "hold_charge", "figure": "pump_hold.hold_charge_fc", "min": -1, "max": 1}],
                                  report)])


def test_missing_garbled_partial_and_foreign_reports_fail():
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_report(CASES / "datasheet_absent_run", "pll")
    with pytest.raises(DatasheetError, match="garbled"):
        datasheet.read_report(CASES / "datasheet_report_garbled", "pll")
    with pytest.raises(DatasheetError, match="no spec check"):
        datasheet.read_report(CASES / "datasheet_report_partial", "pll")
    with pytest.raises(DatasheetError, match="not of prescaler"):
        datasheet.read_report(CASES / "datasheet_report", "prescaler")
    with pytest.raises(DatasheetError, match="not JSON"):
        datasheet.read_report(CASES / "datasheet_report_truncated", "pll")


def test_device_area():
    areas, counts = datasheet.device_area(CASES / "datasheet_analog" / "sample.sp")
    assert areas["transistor"] == pytest.approx(4 * 0.5 + 2 * 0.15 * 3)
    assert areas["capacitor"] == pytest.approx(100)
    assert areas["resistor"] == pytest.approx(0.35 * 20 + 1.41 * 10)
    assert counts == {"transistor": 4, "capacitor": 1, "resistor": 2}


def test_device_without_rule_fails():
    with pytest.raises(DatasheetError, match="no area rule"):
        datasheet.device_area(CASES / "datasheet_devices_unknown.sp")


def test_areas_without_flow():
    text = datasheet.areas_table(CASES / "datasheet_analog", CASES / "datasheet_prescaler", datasheet.flow_area(CASES / "datasheet_absent_flow"))
    assert text.startswith(".. generated by python -m kazan.datasheet")
    assert "180.19" in text
    assert "pll_ctrl\n     - not measured: the flow has not run" in text


def test_areas_from_flow():
    flow = datasheet.flow_area(CASES / "datasheet_flow")
    assert flow["area"] == 4210.5
    text = datasheet.areas_table(CASES / "datasheet_analog", CASES / "datasheet_prescaler", flow)
    assert "pll_ctrl\n     - 4210.5" in text and "utilisation 42.0%" in text


def test_flow_report_without_area_fails():
    with pytest.raises(DatasheetError, match="finish__design__instance__area"):
        datasheet.flow_area(CASES / "datasheet_flow_garbled")


def test_bring_up_folds_polls():
    rows = datasheet.bring_up_rows(datasheet.read_bring_up(CASES / "datasheet_bring_up.txt"))
    assert [row[1] for row in rows] == ["read", "write", "write", "read", "read", "write", "read", "write", "wait"]
    assert rows[1][5] == "N 31, enable"
    assert rows[2][5] == "N 31, enable, cold start"
    assert rows[3][5] == "state CAL_COUNT, read 3 times, waiting 4096 cycles after each"
    assert rows[4][5] == "state TRACK, locked, calibrated"
    assert rows[5][5] == "band 1, high tap"
    assert rows[8][4] == "2000 cycles"


def test_garbled_bring_up_fails():
    with pytest.raises(DatasheetError, match="line 3"):
        datasheet.read_bring_up(CASES / "datasheet_bring_up_garbled.txt")


def test_missing_run_folder_exits_non_zero(tmp_path):
    code = datasheet.main(["--runs", str(tmp_path / "none"), "--prescaler", str(CASES / "datasheet_prescaler"),
                           "--logic", str(CASES), "--out", str(tmp_path / "out")])
    assert code == 1
    assert not (tmp_path / "out").exists()


def test_checksum_is_in_path_order(tmp_path):
    (tmp_path / "b.spice").write_text("b\n")
    (tmp_path / "a").mkdir()
    (tmp_path / "a" / "c.spice").write_text("c\n")
    first, count = versions.folder_checksum(tmp_path)
    (tmp_path / "a" / "c.spice").write_text("c changed\n")
    second, _ = versions.folder_checksum(tmp_path)
    assert count == 2 and first != second


def test_row_without_source_fails():
    report = datasheet.read_report(CASES / "datasheet_report", "pll")
    with pytest.raises(DatasheetError, match="no source"):
        datasheet.results_table([([{"name": "new_row", "figure": "pump.new_ps", "max": 1}], report)])


def test_garbled_report_stops_the_generator(tmp_path, capsys):
    runs = tmp_path / "runs"
    (runs / "spec").mkdir(parents=True)
    (runs / "report.json").write_text((CASES / "datasheet_report_garbled" / "report.json").read_text())
    code = datasheet.main(["--runs", str(runs), "--prescaler", str(CASES / "datasheet_prescaler"),
                           "--logic", str(CASES), "--out", str(tmp_path / "out")])
    assert code == 1
    assert "the spec check's items are garbled" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_every_row_of_the_configurations_has_a_source():
    specs, _ = datasheet.load_specs("signoff/pll.toml")
    prescaler, _ = datasheet.load_specs("signoff/prescaler.toml")
    assert [spec["name"] for spec in specs + prescaler if spec["name"] not in datasheet.SOURCES] == []


def noise_runs(folder, drop=None):
    names = ["jitter_{prefix}pump_ps", "jitter_{prefix}resistor_ps", "jitter_{prefix}divider_ps",
             "jitter_{prefix}vco_pushing_ps"] + [f"jitter_{{prefix}}vco_{part}_ps" for part in datasheet.VCO_DEVICES]
    for number, corner in enumerate(datasheet.CORNERS):
        figures = {}
        for channel in datasheet.JITTER_CHANNELS.values():
            figures |= {name.format(**channel): 0.1 * (number + 1) for name in names}
            figures[f"jitter_{channel['tag']}_ps"] = 1.0 + number + (0.5 if channel["tag"] == "2g40" else 0.0)
            figures[f"vco_pushing_{channel['tag']}_mhz_per_ma"] = -2.0 * (number + 1)
        figures.pop(drop, None)
        path = folder / "spec" / "blocks" / corner / "phase_noise.json"
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps({"figures": figures}))
    return folder


def table_rows(text):
    """Cells of each row of a generated list-table, the header included."""
    return [[cell.strip() for cell in re.split(r"\n     -(?: |(?=\n)|$)", row)] for row in text.split("\n   * - ")[1:]]


def test_jitter_table_gives_every_corner_and_channel_with_the_pushing(tmp_path):
    rows = {row[0]: row[1:] for row in table_rows(datasheet.jitter_table(noise_runs(tmp_path)))}
    assert rows["source"][1:] == [f"{corner}, {channel}" for corner in datasheet.CORNERS
                                  for channel in ("2.40 GHz", "2.48 GHz")]
    assert rows["total"] == ["1.5", "1.5", "1", "2.5", "2", "3.5", "3"]
    assert rows["oscillator devices"][1] == f"{0.1 * math.sqrt(len(datasheet.VCO_DEVICES)):.3g}"
    assert rows["pushing (MHz/mA)"][1:] == ["-2", "-2", "-4", "-4", "-6", "-6"]


def test_jitter_table_without_a_channel_s_pushing_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.jitter_table(noise_runs(tmp_path, drop="jitter_2g40_vco_pushing_ps"))
