import math

import numpy
import pytest

from kazan.benches import model
from kazan.spice import SimulationError

FREQUENCY = numpy.geomspace(1e3, 1e9, 61)


def admittance_table(resistance=13.4e3, c1=72e-12, c2=5.2e-12, parallel=None):
    omega = 2 * math.pi * FREQUENCY
    admittance = 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * resistance * c1)
    if parallel is not None:
        admittance += 1 / parallel
    return numpy.column_stack([FREQUENCY, admittance.real, admittance.imag])


def test_filter_elements_of_a_known_network():
    elements = model.filter_elements(admittance_table())
    assert elements["resistance"] == pytest.approx(13.4e3, rel=1e-6)
    assert elements["c1"] == pytest.approx(72e-12, rel=1e-6)
    assert elements["c2"] == pytest.approx(5.2e-12, rel=1e-6)
    # capacitors swapped in size are told apart
    swapped = model.filter_elements(admittance_table(c1=5.2e-12, c2=72e-12))
    assert swapped["c2"] == pytest.approx(72e-12, rel=1e-4)
    halved = model.filter_elements(admittance_table(resistance=6.7e3))
    assert halved["resistance"] == pytest.approx(6.7e3, rel=1e-6)


def test_filter_that_is_not_the_network_fails():
    with pytest.raises(SimulationError, match="does not fit"):
        model.filter_elements(admittance_table(parallel=1e6))


@pytest.mark.parametrize("table", [numpy.zeros((5, 3)), numpy.zeros((61, 2)), admittance_table() * numpy.nan])
def test_garbled_filter_table_fails(table):
    with pytest.raises(SimulationError):
        model.filter_elements(table)


def test_per_code_sums_the_legs():
    legs = [1.1, 2.4, 5.2, 10.3, 20.6, 41.0]
    currents = model.per_code(legs)
    assert currents[0] == 0
    assert currents[37] == pytest.approx(41.0 + 5.2 + 1.1)
    assert currents[63] == pytest.approx(sum(legs))


def line_counts(slope=-132.1, middle=8192.0, bend=0.0):
    return [middle - slope + bend, middle, middle + slope + bend]


def test_code_rule_at_the_design_point():
    code, crossing, slope = model.code_rule(line_counts(), 8192, 31, 31)
    assert crossing == pytest.approx(0)
    assert slope == pytest.approx(-132.1)
    assert code == pytest.approx(37.2, rel=1e-3)
    # scaled to the other channel after a calibration at 31
    assert model.code_rule(line_counts(), 8192 * 30 / 31, 31, 30)[0] == pytest.approx(37.2 * 30 / 31, rel=1e-3)
    # a halved slope doubles the code
    assert model.code_rule(line_counts(-66.05), 8192, 31, 31)[0] == pytest.approx(74.4, rel=1e-3)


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


def test_tune_at_steps_by_each_side():
    taps = [0.80, 1.02, 1.20]
    assert model.tune_at(taps, 0.85) == pytest.approx(1.02 + 0.85 * 0.18)
    assert model.tune_at(taps, -0.85) == pytest.approx(1.02 - 0.85 * 0.22)


def test_curve_lock_point_and_slope():
    tune = numpy.linspace(0.3, 1.5, 13)
    frequency = 2.6e9 - 100e6 * (tune - 0.3) - 50e6 * (tune - 0.3) ** 2
    curve = model.Curve(tune, frequency, "band 1")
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
    results = {"vco": {"_curves": [], "_lock": {"tune": 1.0}}, "preset": {"_taps": {"low": 0.8, "middle": 1.0,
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
    cold = model.temperature(Simulator(folder=tmp_path, header=header, netlist=netlist), -40.0)
    assert ".temp -40\n" in cold.header.read_text()
    assert ".temp 27" not in cold.header.read_text()
    assert cold.folder != tmp_path
    header.write_text("* tt\n.param vdd=1.8\n")
    with pytest.raises(SimulationError, match="no temperature"):
        model.temperature(Simulator(folder=tmp_path, header=header, netlist=netlist), 125.0)
