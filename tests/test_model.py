import json
import math
import types
from pathlib import Path

import numpy
import pytest

from kazan.benches import loop_elements, model, vco
from kazan.spice import Corner, SimulationError, parse, temperature

CASES = Path(__file__).parent / "cases"

FREQUENCY = numpy.geomspace(1e3, 1e9, 61)

# the tt lock point of the 400 um varactor, its counts a 0.2 V tap step and the filter with its load
DESIGN_KVCO = -430e6
TAP_STEP = 0.2
DESIGN_SLOPE = abs(DESIGN_KVCO) * TAP_STEP * model.WINDOW / (31 * model.REFERENCE)
DESIGN_FILTER = {"resistance": 8.04e3, "c1": 120.6e-12, "c2": 6.8e-12 + 1.8e-12}


def admittance_table(resistance=13.4e3, c1=72e-12, c2=5.2e-12, parallel=None):
    omega = 2 * math.pi * FREQUENCY
    admittance = 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * resistance * c1)
    if parallel is not None:
        admittance += 1 / parallel
    return numpy.column_stack([FREQUENCY, admittance.real, admittance.imag])


def test_filter_elements_of_a_known_network():
    elements = loop_elements.filter_elements(admittance_table())
    assert elements["resistance"] == pytest.approx(13.4e3, rel=1e-6)
    assert elements["c1"] == pytest.approx(72e-12, rel=1e-6)
    assert elements["c2"] == pytest.approx(5.2e-12, rel=1e-6)
    # capacitors swapped in size are told apart
    swapped = loop_elements.filter_elements(admittance_table(c1=5.2e-12, c2=72e-12))
    assert swapped["c2"] == pytest.approx(72e-12, rel=1e-4)
    halved = loop_elements.filter_elements(admittance_table(resistance=6.7e3))
    assert halved["resistance"] == pytest.approx(6.7e3, rel=1e-6)


def test_filter_that_is_not_the_network_fails():
    with pytest.raises(SimulationError, match="does not fit"):
        loop_elements.filter_elements(admittance_table(parallel=1e6))


@pytest.mark.parametrize("table", [numpy.zeros((5, 3)), numpy.zeros((61, 2)), admittance_table() * numpy.nan])
def test_garbled_filter_table_fails(table):
    with pytest.raises(SimulationError):
        loop_elements.filter_elements(table)


def test_tune_load_of_a_known_run():
    result = parse(CASES / "tune_load_good.log", CASES, 0.0)
    assert loop_elements.load_of(result.values, "tune load") == pytest.approx(1.707977e-12, rel=1e-6)


@pytest.mark.parametrize("log, message", [("tune_load_garbled.log", "printed no"),
                                          ("tune_load_unsettled.log", "had not settled")])
def test_garbled_tune_load_fails(log, message):
    result = parse(CASES / log, CASES, 0.0)
    with pytest.raises(SimulationError, match=message):
        loop_elements.load_of(result.values, log)


@pytest.mark.parametrize("name, value, message", [("load_pf", math.nan, "not a number"),
                                                  ("load_pf", 12.0, "outside"),
                                                  ("amplitude_v", 0.0, "does not oscillate")])
def test_tune_load_out_of_reason_fails(name, value, message):
    values = parse(CASES / "tune_load_good.log", CASES, 0.0).values | {name: value}
    with pytest.raises(SimulationError, match=message):
        loop_elements.load_of(values, "tune load")


def test_varactor_load_joins_c2():
    elements = loop_elements.with_varactor({"resistance": 13.4e3, "c1": 72e-12, "c2": 3.6e-12}, 1.7e-12)
    assert elements["c2"] == pytest.approx(5.3e-12)
    assert elements["filter_c2"] == pytest.approx(3.6e-12)
    assert elements["varactor_c2"] == pytest.approx(1.7e-12)
    assert elements["c1"] == 72e-12


def test_per_code_sums_the_legs():
    legs = [1.1, 2.4, 5.2, 10.3, 20.6, 41.0]
    currents = loop_elements.per_code(legs)
    assert currents[0] == 0
    assert currents[37] == pytest.approx(41.0 + 5.2 + 1.1)
    assert currents[63] == pytest.approx(sum(legs))


def line_counts(slope=-DESIGN_SLOPE, middle=8192.0, bend=0.0):
    return [middle - slope + bend, middle, middle + slope + bend]


def test_code_rule_at_the_design_point():
    design = model.CODE_CONSTANT / DESIGN_SLOPE
    code, crossing, slope = model.code_rule(line_counts(), 8192, 31, 31)
    assert crossing == pytest.approx(0)
    assert slope == pytest.approx(-DESIGN_SLOPE)
    assert code == pytest.approx(design, rel=1e-3)
    # scaled to the other channel after a calibration at 31
    assert model.code_rule(line_counts(), 8192 * 30 / 31, 31, 30)[0] == pytest.approx(design * 30 / 31, rel=1e-3)
    # a halved slope doubles the code
    assert model.code_rule(line_counts(-DESIGN_SLOPE / 2), 8192, 31, 31)[0] == pytest.approx(2 * design, rel=1e-3)


def test_parabola_slope_at_the_crossing():
    # counts 8400, 8192, 7920: the parabola is steeper towards the high tap
    counts = [8400.0, 8192.0, 7920.0]
    target = 8000.0
    crossing = model.parabola_crossing(counts, target)
    linear, square = (counts[2] - counts[0]) / 2, (counts[2] - 2 * counts[1] + counts[0]) / 2
    assert 8192 + linear * crossing + square * crossing ** 2 == pytest.approx(target)
    _, _, slope = model.code_rule(counts, target, 31, 31)
    assert slope == pytest.approx(linear + 2 * square * crossing)
    assert abs(slope) > abs(linear)
    # the weights of the three counts give the same slope
    assert model.slope_weights(crossing) @ numpy.array(counts) == pytest.approx(slope)


def test_curve_lock_point_and_slope():
    tune = numpy.linspace(0.3, 1.5, 13)
    frequency = 2.6e9 - 100e6 * (tune - 0.3) - 50e6 * (tune - 0.3) ** 2
    curve = vco.Curve(tune, frequency, "band 1")
    target = 2.6e9 - 100e6 * 0.8 - 50e6 * 0.64
    found, slope = curve.lock(target)
    assert found == pytest.approx(1.1, abs=1e-6)
    assert slope == pytest.approx(-100e6 - 100e6 * 0.8, rel=1e-4)
    with pytest.raises(SimulationError, match="outside"):
        curve.lock(2.7e9)
    # a short reach beyond the runs extends the curve
    assert curve.lock(frequency[-1] - 1e6, reach=0.1)[0] > 1.5


def trace(ratio=31, settle=400, periods=1200, start=0):
    time = numpy.arange(periods) * 12.5e-9
    frequency = numpy.full(periods, ratio * 80e6)
    frequency[:settle] *= 1 + 1e-3
    phase = numpy.where(numpy.arange(periods) < settle + 100, 100e-12, 2e-12)
    tune = numpy.ones(periods)
    return numpy.column_stack([time, frequency, phase, tune])


def test_lock_time_from_a_trace():
    duration, ratio = model.lock_time(trace(), 0.0)
    assert ratio == 31
    assert duration == pytest.approx(500 * 12.5e-9)
    later, ratio = model.lock_time(trace(30), 200 * 12.5e-9)
    assert ratio == 30
    assert later == pytest.approx(300 * 12.5e-9)


def test_lock_time_fails_off_channel_or_unsettled():
    with pytest.raises(SimulationError, match="no channel"):
        model.lock_time(trace(29), 0.0)
    unsettled = trace()
    unsettled[-1, 2] = 30e-12
    with pytest.raises(SimulationError, match="outside"):
        model.lock_time(unsettled, 0.0)


def test_trace_files(tmp_path):
    numpy.save(tmp_path / "trace.npy", trace())
    assert model.read_trace(tmp_path / "trace.npy").shape == (1200, 4)
    (tmp_path / "trace.json").write_text("[[0, 2.48e9, 0, 1], [1.25e-8, 2.48e9, 0]]")
    with pytest.raises(SimulationError):
        model.read_trace(tmp_path / "trace.json")
    with pytest.raises(SimulationError, match="not written"):
        model.read_trace(tmp_path / "missing.npy")


def test_written_band_and_code():
    registers = {"BAND": 2, "PUMP0": 40, "PUMP1": 41, "PUMP2": 37, "PUMP3": 50}
    assert model.written(registers, "case") == (2, 37)
    with pytest.raises(SimulationError, match="no band"):
        model.written({"BAND": 1}, "case")
    with pytest.raises(SimulationError, match="code 0"):
        model.written(registers | {"PUMP2": 0}, "case")


def test_missing_block_figure_fails():
    results = {"vco": {"_curves": [], "_taps": {}, "_lock": {"tune": 1.0}}, "preset": {"_taps": {"low": 0.8, "middle": 1.0,
                                                                                    "high": 1.2}}}
    with pytest.raises(SimulationError, match="divider"):
        model.inputs(results, None)
    results["divider"] = {"divider_delay_ps": float("nan")}
    with pytest.raises(SimulationError, match="delay"):
        model.inputs(results, None)


def test_temperature_rewrites_the_header(tmp_path):
    from kazan.spice import Simulator

    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n.include models.spice\n.temp 27\n.param vdd=1.8\n")
    netlist.write_text("* cells\n")
    cold = temperature(Simulator(folder=tmp_path, header=header, netlist=netlist), -40.0)
    assert ".temp -40\n" in cold.header.read_text()
    assert ".temp 27" not in cold.header.read_text()
    assert cold.folder != tmp_path
    header.write_text("* tt\n.param vdd=1.8\n")
    with pytest.raises(SimulationError, match="no temperature"):
        temperature(Simulator(folder=tmp_path, header=header, netlist=netlist), 125.0)


def linear_found(slope=DESIGN_KVCO, middle_frequency=2.48e9, taps=(0.8, 1.0, 1.2)):
    tune = numpy.linspace(0.3, 1.5, 13)
    curve = vco.Curve(tune, middle_frequency + slope * (tune - taps[1]), "band 1")
    return {"curves": {1: curve}, "taps": {1: taps}, "up": [code * 1.25e-6 for code in range(64)],
            "down": [code * 1.25e-6 for code in range(64)],
            "elements": dict(DESIGN_FILTER), "gain": 1.0}


def test_drift_case_at_the_design_point():
    # a pulse gain of 1.25, near the low end of the 1.27 to 1.40 that the pulse deck reads over the corners
    cases = model.drift_case(linear_found(), linear_found() | {"gain": 1.25}, 1, 31, None, 0.0)
    assert len(cases) == 4
    # one count off on each outer tap and the code half a step either way
    codes = sorted(case["code"] for case in cases)
    assert codes[0] == pytest.approx(model.CODE_CONSTANT / (DESIGN_SLOPE + 1) - 0.5, rel=1e-3)
    assert codes[-1] == pytest.approx(model.CODE_CONSTANT / (DESIGN_SLOPE - 1) + 0.5, rel=1e-3)
    assert all(case["place"] == pytest.approx(0, abs=1e-3) for case in cases)
    bandwidths = [case["bandwidth"] for case in cases]
    assert 0.9e6 < min(bandwidths) < max(bandwidths) < 1.0e6


def test_drift_case_at_a_crossing_off_the_middle():
    cases = model.drift_case(linear_found(), linear_found(), 1, 31, 0.85, 0.0)
    assert all(case["place"] == pytest.approx(0.85, abs=0.01) for case in cases)
    # weights of 1.35, 1.7 and 0.35 at 0.85 tap steps move the slope by 3.4 counts either way
    codes = sorted(case["code"] for case in cases)
    scale = cases[0]["scale"]
    constant = model.CODE_CONSTANT
    assert codes[-1] - codes[0] == pytest.approx(constant / (DESIGN_SLOPE * scale - 3.4)
                                                 - constant / (DESIGN_SLOPE * scale + 3.4) + 1, rel=0.01)


def test_drift_case_takes_the_pulse_gain_at_the_run_temperature():
    calibrated = model.drift_case(linear_found(), linear_found(), 1, 31, None, 0.0)
    pulsed = model.drift_case(linear_found(), linear_found() | {"gain": 1.2}, 1, 31, None, 0.0)
    ratio = max(case["bandwidth"] for case in pulsed) / max(case["bandwidth"] for case in calibrated)
    assert 1.1 < ratio < 1.25
    assert [case["code"] for case in pulsed] == [case["code"] for case in calibrated]


class Charged(dict):
    seconds, points = 7.0, 0


class PulseDeck:
    """Stands in for the simulator: the pulse deck's charge a cycle for a pump of this current against the phase
    error, with its gain falling by bend over each 100 ps past the lock point."""

    def __init__(self, current, lock=-35e-12, bend=0.0):
        self.current, self.lock, self.bend, self.runs = current, lock, bend, []

    def run(self, name, text, params, top=True, seconds=None):
        assert "charge_fc" in text and not top
        self.runs.append((name, params))
        error = float(params["error"]) - self.lock
        return Charged(charge_fc=-self.current * error * (1 - self.bend * error / 100e-12) * 1e15)


def test_pulse_gain_reads_the_charge_from_the_lock_point_over_the_step():
    # a pump that gives 1.2 times its DC current of 40 uA to short pulses
    deck = PulseDeck(48e-6)
    pulsed = loop_elements.pulse_gain(deck, 29, 1.17, 40e-6)
    assert pulsed["gain"] == pytest.approx(1.2, rel=1e-6)
    assert pulsed["lock"] == pytest.approx(-35e-12, rel=1e-6)
    assert pulsed["seconds"] == pytest.approx(21.0)
    names, params = zip(*deck.runs)
    assert len(set(names)) == 3
    assert [params[0][f"code{bit}"] for bit in range(6)] == [1, 0, 1, 1, 1, 0]
    assert (params[0]["cycles"], params[0]["settle"]) == (5, 2)
    assert float(params[2]["error"]) == pytest.approx(-35e-12 + loop_elements.PULSE_STEP, rel=1e-6)
    # a gain that falls with the pulse's width is read as its secant over the step from the lock point
    bent = loop_elements.pulse_gain(PulseDeck(48e-6, bend=0.1), 29, 1.17, 40e-6)
    assert bent["lock"] == pytest.approx(-35e-12, abs=0.5e-12)
    assert bent["gain"] == pytest.approx(1.2 * 0.9, rel=0.01)


def test_pulse_gain_of_a_pump_that_sources_for_a_late_divider_fails():
    with pytest.raises(SimulationError, match="does not fall"):
        loop_elements.pulse_gain(PulseDeck(-48e-6), 29, 1.17, 40e-6)
    with pytest.raises(SimulationError, match="DC pump current"):
        loop_elements.pulse_gain(PulseDeck(48e-6), 29, 1.17, 0.0)


def test_drift_case_sees_the_gain_move_after_calibration():
    calibrated = model.drift_case(linear_found(), linear_found(), 1, 31, None, 0.0)
    steeper = model.drift_case(linear_found(), linear_found(slope=1.3 * DESIGN_KVCO), 1, 31, None, 0.0)
    ratio = max(case["bandwidth"] for case in steeper) / max(case["bandwidth"] for case in calibrated)
    assert 1.2 < ratio < 1.35
    # a calibration on a flat curve asks for a code beyond the range
    with pytest.raises(SimulationError, match="out of range"):
        model.drift_case(linear_found(slope=-20e6), linear_found(), 1, 31, None, 0.0)


BAND_STEP = 1.09


def four_bands(offset=0.0):
    """Four linear bands 9% and so about 0.48 V of tune apart, 2.48 GHz at band 1's middle tap, the curves
    moved along tune by offset."""
    tune = numpy.linspace(0.3, 1.5, 13)
    taps = (0.8, 1.0, 1.2)
    curves = {band: vco.Curve(tune, 2.48e9 * BAND_STEP ** (1 - band) + DESIGN_KVCO * (tune - 1.0 - offset), f"band {band}")
              for band in range(4)}
    found = linear_found()
    return found | {"curves": curves, "taps": {band: taps for band in range(4)}}


def test_temperature_cases_take_the_rule_s_band_and_report_a_lost_lock(monkeypatch):
    class Corner:
        temp = 27.0

    found = {-40.0: four_bands(), 125.0: four_bands()}
    monkeypatch.setattr(model, "temperature_found", lambda sim, corner, nominal, delay: found)
    cases = model.temperature_cases(None, Corner(), 0.0, None)
    # both ways, two channels, three crossings, four cases each
    assert len(cases) == 2 * 2 * 3 * 4
    assert {case["band"] for case in cases if case["channel"] == "2g48"} == {1}
    assert all("lost" not in case for case in cases)
    # curves 0.6 V higher at the other extreme: band 1 no longer reaches 2.48 GHz there, and a calibration
    # there takes band 2
    found[125.0] = four_bands(offset=0.6)
    cases = model.temperature_cases(None, Corner(), 0.0, None)
    assert any("lost" in case and case["calibration"] == -40.0 and case["channel"] == "2g48" for case in cases)
    assert {case["band"] for case in cases if case["channel"] == "2g48" and case["calibration"] == 125.0} == {2}


def test_recalibrated_case_reads_the_gain_at_the_run_temperature():
    # calibrated on curves of the design's Kvco and run on curves 1.3 times as steep through the same middle points
    tune = numpy.linspace(0.3, 1.5, 13)
    steeper = four_bands() | {"curves": {band: vco.Curve(tune, 2.48e9 * BAND_STEP ** (1 - band)
                                                           + 1.3 * DESIGN_KVCO * (tune - 1.0),
                                                           f"band {band}") for band in range(4)}}
    calibrated = model.drift_case(four_bands(), four_bands(), 1, 31, None, 0.0)
    drifted = model.drift_case(four_bands(), steeper, 1, 31, None, 0.0)
    recalibrated = model.recalibrated_case(four_bands(), steeper, 1, 31, None, 0.0)
    assert all(not case["relocked"] and case["run_band"] == 1 for case in recalibrated)
    assert max(case["bandwidth"] for case in drifted) / max(case["bandwidth"] for case in calibrated) > 1.2
    assert max(case["bandwidth"] for case in recalibrated) == pytest.approx(
        max(case["bandwidth"] for case in calibrated), rel=0.02)


def test_recalibrated_case_relocks_when_the_crossing_leaves_the_taps():
    # 0.6 V higher at the run temperature, band 1 reaches 2.48 GHz only above its top tap
    cases = model.recalibrated_case(four_bands(), four_bands(offset=0.6), 1, 31, None, 0.0)
    assert all(case["relocked"] and case["run_band"] == 2 for case in cases)
    assert all(0.8 < case["tune"] < 1.2 for case in cases)
    # nothing eligible anywhere: the case has lost lock
    assert "lost" in model.recalibrated_case(four_bands(), four_bands(offset=3.0), 1, 31, None, 0.0)[0]


def test_recalibrated_case_keeps_a_band_beyond_its_taps_when_none_is_eligible():
    # 0.25 V higher, band 1 reaches 2.48 GHz at 1.25 V above its top tap and no other band crosses
    # between its taps, so band 1 stays and is coded at its top tap
    cases = model.recalibrated_case(four_bands(), four_bands(offset=0.25), 1, 31, None, 0.0)
    calibrated = model.drift_case(four_bands(), four_bands(), 1, 31, None, 0.0)
    assert all(case["kept"] and not case["relocked"] and case["run_band"] == 1 for case in cases)
    assert all(case["tune"] == pytest.approx(1.25, abs=1e-3) for case in cases)
    assert all(case["place"] == 1.0 for case in cases)
    assert max(case["bandwidth"] for case in cases) == pytest.approx(
        max(case["bandwidth"] for case in calibrated), rel=0.05)


def test_spread_takes_the_worst_of_each_in_either_order():
    cases = [{"bandwidth": 0.8e6, "margin": 61.0}, {"bandwidth": 1.2e6, "margin": 57.0}, {"lost": "rails"}]
    assert model.spread(cases) == (0.8e6, 1.2e6, 57.0, 1)
    assert model.spread(cases[::-1]) == (0.8e6, 1.2e6, 57.0, 1)
    assert model.spread([{"lost": "rails"}]) == (None, None, None, 1)


def test_kept_inputs_round_trip_and_garbled_fail(tmp_path):
    found = four_bands()
    model.keep(tmp_path / "kept.json", found, -40.0)
    degrees, again = model.load_kept(tmp_path / "kept.json")
    assert degrees == -40.0
    assert again["taps"] == found["taps"]
    assert again["curves"][2].frequency(1.1) == pytest.approx(found["curves"][2].frequency(1.1))
    (tmp_path / "kept.json").write_text((tmp_path / "kept.json").read_text().replace('"2"', '"7"', 1))
    with pytest.raises(SimulationError, match="four bands"):
        model.load_kept(tmp_path / "kept.json")
    with pytest.raises(SimulationError, match="garbled"):
        model.load_kept(tmp_path / "missing.json")


OUTCOMES = Path(__file__).parent / "cases" / "model_outcomes.json"
ELEMENTS = {"resistance": 13.4e3, "c1": 72e-12, "c2": 5.2e-12}
VARACTOR_LOAD = 1.6e-12


def middle_frequency(band):
    """Bands of -200 MHz/V whose middle taps sit at 2.56, 2.48, 2.40 and 2.32 GHz."""
    return 2.56e9 - 80e6 * band


def corner_results():
    tune = numpy.linspace(0.3, 1.6, 13)
    curves = [{"band": band, "tune": tune, "frequency": middle_frequency(band) - 200e6 * (tune - 1.2),
               "common_mode": numpy.full(13, 0.63)} for band in range(4)]
    return {"vco": {"_curves": curves, "_taps": {band: (1.0, 1.2, 1.4) for band in range(4)},
                    "_lock": {"band": 1, "tune": 1.2}},
            "preset": {"_taps": {"low": 1.0, "middle": 1.2, "high": 1.4}},
            "divider": {"divider_delay_ps": 600.0}}


def outcomes_from_cases(folder, changes=None):
    """Logic outcomes built from the stored cases, each with a trace that settles on its channel at its tune."""
    outcomes = {}
    for case, given in json.loads(OUTCOMES.read_text()).items():
        given = given | (changes or {}).get(case, {})
        ratio = model.CASES[case]
        end = ratio * 80e6 if "frequency" not in given else given["frequency"]
        periods = 2000
        frequency = numpy.full(periods, end)
        frequency[:400] *= 1 + 1e-3
        phase = numpy.where(numpy.arange(periods) < 500, 100e-12, 2e-12)
        trace = numpy.column_stack([numpy.arange(periods) * 12.5e-9, frequency, phase, numpy.full(periods, given["tune"])])
        path = Path(folder) / f"{case}.npy"
        numpy.save(path, trace)
        registers = {"BAND": given["band"]} | {f"PUMP{band}": given["code"] for band in range(4)}
        outcomes[case] = {"registers": registers, "passed": given.get("passed", True), "events": [(0.0, given["start"])],
                          "trace": str(path if given.get("trace", True) else Path(folder) / "missing.npy"),
                          "checks": [(given.get("passed", True), given["check"])], "message": ""}
    return outcomes


@pytest.fixture
def stand_ins(monkeypatch, tmp_path):
    """The model part with its decks and the logic replaced by known answers, returning a run of figures."""
    def pump(sim, code, tune, name):
        legs = [1.25e-6 * 2 ** bit for bit in range(6)]
        return {"up": 1.25e-6 * code, "down": 1.25e-6 * code, "up_legs": legs, "down_legs": legs}

    monkeypatch.setattr(model, "buffer_settling", lambda sim, taps: 28e-9)
    # the drawn C2 and the varactor's load make the 5.2 pF of the elements that the cases were set for
    drawn = dict(ELEMENTS) | {"c2": ELEMENTS["c2"] - VARACTOR_LOAD}
    monkeypatch.setattr(model, "loop_filter", lambda sim, tune, name="loop_filter": dict(drawn))
    monkeypatch.setattr(model, "tune_load", lambda sim, band, tune, name="tune_load": VARACTOR_LOAD)
    monkeypatch.setattr(model, "pump", pump)

    def run(changes=None, gain=1.0):
        outcomes = outcomes_from_cases(tmp_path, changes)
        monkeypatch.setattr(model, "logic_outcomes", lambda plant, folder: outcomes)
        monkeypatch.setattr(model, "pulse_gain", lambda sim, code, tune, current, name="pulse":
                            {"gain": gain, "current": gain * current, "lock": -35e-12, "seconds": 21.0, "steps": 0})
        sim = types.SimpleNamespace(folder=tmp_path)
        return model.figures(sim, Corner("tt", "tt", 1.8, 27.0), corner_results(), temperatures=False)
    return run


WORSTS = ("bandwidth_channels_min_mhz", "bandwidth_channels_max_mhz", "lock_time_us")


def test_every_case_passing_gives_every_figure(stand_ins):
    found = stand_ins()
    assert found["model_cases_refused"] == 0
    for label in ("2g48", "2g40", "relock", "band_step_2g48", "band_step_2g40"):
        assert 0.85 < found[f"bandwidth_{label}_mhz"] < 1.0
    assert all(name in found for name in WORSTS)
    assert found["model_locked_2g40"] == 1
    # the band step is judged on its drifted curve, at its own band, code and lock point
    assert found["kvco_band_step_2g48_mhz_per_v"] == pytest.approx(200 * 1.0247934, rel=1e-4)
    assert found["lock_band_band_step_2g48"] == 2
    assert found["lock_tune_band_step_2g48_v"] == pytest.approx(1.1)
    assert found["lock_time_relock_band_step_us"] == pytest.approx(500 * 12.5e-3)
    assert found["model_c2_pf"] == pytest.approx(5.2)
    assert found["loop_filter_c2_pf"] == pytest.approx(3.6)
    assert found["varactor_c2_pf"] == pytest.approx(1.6)


def test_the_pulse_gain_raises_every_case_and_the_plant_s_currents(stand_ins, tmp_path):
    plain = stand_ins()
    plant = json.loads((tmp_path / "model" / "plant.json").read_text())
    pulsed = stand_ins(gain=1.2)
    raised = json.loads((tmp_path / "model" / "plant.json").read_text())
    assert pulsed["pulse_gain"] == 1.2 and plain["pulse_gain"] == 1.0
    for label in ("2g48", "2g40", "relock", "band_step_2g48", "band_step_2g40"):
        assert 1.1 < pulsed[f"bandwidth_{label}_mhz"] / plain[f"bandwidth_{label}_mhz"] < 1.25
    assert numpy.allclose(raised["up_currents"], 1.2 * numpy.array(plant["up_currents"]))
    assert numpy.allclose(raised["down_currents"], 1.2 * numpy.array(plant["down_currents"]))
    assert pulsed["_parameters"]["2g48"].pulse_gain == 1.2


def test_a_failed_band_step_leaves_its_figures_and_the_worsts_over_it_unprinted(stand_ins, capsys):
    found = stand_ins({"relock_band_step": {"passed": False,
                                            "check": "after the band step: code 44 against 37.9 (+16.1%, within 11%)"}})
    assert found["model_cases_refused"] == 1
    assert not [name for name in found if "band_step_2g48" in name or name == "lock_time_relock_band_step_us"]
    assert "lock_time_us" not in found
    # the channels do not take a worst over the band step
    assert found["bandwidth_channels_min_mhz"] > 0.85
    assert found["model_locked_2g40"] == 1
    assert "relock_band_step failed its own checks: after the band step: code 44" in capsys.readouterr().err


def test_a_failed_cold_start_leaves_the_channel_figures_unprinted(stand_ins):
    found = stand_ins({"cold_start_2g40": {"passed": False, "check": "cold start at 2.40 GHz: lock reported"}})
    assert not [name for name in found if name.endswith(("_2g40_mhz", "_2g40_deg", "_2g40_v", "_2g40_mhz_per_v",
                                                            "cold_start_2g40_us")) and "band_step" not in name]
    assert "pump_code_2g40" not in found
    assert not [name for name in WORSTS if name in found]
    assert "model_locked_2g40" not in found
    # the noise part still takes the band and code that the logic wrote
    assert found["_chosen"]["2g40"]["code"] == 37


@pytest.mark.parametrize("changes, reason", [
    ({"tune": 0.95}, "outside band 2's outer taps"),
    ({"frequency": 2.481e9}, "not on N 31"),
    ({"trace": False}, "was not written"),
])
def test_the_part_refuses_a_case_that_passed_but_ends_wrong(stand_ins, capsys, changes, reason):
    found = stand_ins({"relock_band_step": changes})
    assert found["model_cases_refused"] == 1
    assert "bandwidth_band_step_2g48_mhz" not in found
    assert "lock_time_us" not in found
    assert reason in capsys.readouterr().err


def test_temperature_extreme_adds_the_varactor_load_at_its_lock_point(monkeypatch, tmp_path):
    tune = numpy.linspace(0.3, 1.5, 13)
    runs = {band: [(level, {"frequency": 2.48e9 * 1.04 ** (1 - band) - 200e6 * (level - 1.0), "amplitude": 0.6,
                            "common_mode": 0.63, "current": 4e-3, "waveform": None}) for level in tune]
            for band in range(4)}
    near = {"sim": types.SimpleNamespace(folder=tmp_path), "table": None, "runs": runs}
    loads = []

    def tune_load(sim, band, level, name="tune_load"):
        loads.append((band, level))
        return 1.6e-12

    legs = [1.25e-6 * 2 ** bit for bit in range(6)]
    monkeypatch.setattr(model.vco, "band_taps", lambda curves, table: {band: (0.8, 1.0, 1.2) for band in range(4)})
    monkeypatch.setattr(model, "pump", lambda sim, code, level, name: {"up": 46e-6, "down": 46e-6,
                                                                        "up_legs": legs, "down_legs": legs})
    monkeypatch.setattr(model, "pulse_gain", lambda sim, code, level, current, name="pulse":
                        {"gain": 1.2, "current": 1.2 * current, "lock": -35e-12, "seconds": 21.0, "steps": 0})
    monkeypatch.setattr(model, "loop_filter", lambda sim, level, name="loop_filter": dict(ELEMENTS) | {"c2": 3.4e-12})
    monkeypatch.setattr(model, "tune_load", tune_load)
    found = model.extreme(Corner("tt", "tt", 1.8, 27.0), 125.0, None, near)
    # 2.48 GHz crosses band 1 at its middle tap
    assert loads == [(1, pytest.approx(1.0))]
    assert found["elements"]["c2"] == pytest.approx(5.0e-12)
    assert model.load_kept(tmp_path / "extreme.json")[1]["elements"]["c2"] == pytest.approx(5.0e-12)
    assert found["gain"] == model.load_kept(tmp_path / "extreme.json")[1]["gain"] == 1.2
