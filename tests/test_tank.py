from pathlib import Path

import numpy
import pytest

from kazan import tank as tanks
from kazan.benches import prediction
from kazan.spice import SimulationError
from kazan.varactor import Varactor, Waveform

CASES = Path(__file__).parent / "cases"


def constant_device(capacitance=200e-15):
    gate, tune = numpy.linspace(-0.3, 1.8, 8), numpy.array([0.0, 1.8])
    return Varactor(gate, tune, numpy.full((2, 8), capacitance))


def step_device(reverse=False):
    device = Varactor.from_file(CASES / "varactor_step.txt")
    return Varactor(device.gate, device.tune, device.table[::-1] if reverse else device.table)


def test_fit_recovers_parallel_lc():
    frequency = numpy.linspace(2.0e9, 3.0e9, 11)
    omega = 2 * numpy.pi * frequency
    inductance, capacitance = tanks.fit_admittance(frequency, omega * 1.2e-12 - 1 / (omega * 2.5e-9))
    assert inductance / 1e-9 == pytest.approx(2.5, rel=1e-9)
    assert capacitance / 1e-12 == pytest.approx(1.2, rel=1e-9)
    _, halved = tanks.fit_admittance(frequency, omega * 0.6e-12 - 1 / (omega * 2.5e-9))
    assert halved / 1e-12 != pytest.approx(1.2, rel=0.1)


def test_frequency_of_fixed_and_varactor():
    # 1.2 pF fixed and 200 fF a side, 100 fF across, on 2.5 nH: 1 / (2 pi sqrt(2.5 nH 1.3 pF))
    tank = tanks.Tank(2.5e-9, 1.2e-12, constant_device())
    assert tank.frequency(0.9, 0.6, 0.65) == pytest.approx(2.791762e9, rel=1e-6)
    doubled = tanks.Tank(2.5e-9, 1.2e-12, constant_device(), devices=2)
    assert doubled.frequency(0.9, 0.6, 0.65) != pytest.approx(2.791762e9, rel=0.01)


@pytest.mark.parametrize("method", ["small_signal", "step", "fundamental"])
def test_kvco_is_negative(method):
    tune = numpy.array([1.1, 1.2, 1.3])
    amplitude, common_mode = numpy.full(3, 0.3), numpy.full(3, 0.65)
    curve = tanks.Tank(2.5e-9, 1.2e-12, step_device()).tuning(tune, amplitude, common_mode, method)
    assert tanks.kvco(tune, curve) < 0
    swapped = tanks.Tank(2.5e-9, 1.2e-12, step_device(reverse=True)).tuning(tune, amplitude, common_mode, method)
    assert tanks.kvco(tune, swapped) > 0


def test_kvco_slope():
    tune = numpy.linspace(0.3, 1.5, 7)
    assert tanks.kvco(tune, 2.5e9 - 150e6 * tune) == pytest.approx(-150e6, rel=1e-9)
    with pytest.raises(ValueError):
        tanks.kvco(tune[:1], numpy.array([2.5e9]))


def test_harmonics_of_known_waveform():
    time = numpy.linspace(0, 10e-9, 20001)
    theta = 2 * numpy.pi * 2.5e9 * time - 0.7
    voltage = Waveform(0.6, 0.65, ((2, 0.07, 0.4), (3, 0.02, -1.0))).voltage(theta)
    common_mode, amplitude, terms = tanks.harmonics(time, voltage, orders=3)
    assert common_mode == pytest.approx(0.65, abs=1e-5)
    assert amplitude == pytest.approx(0.6, rel=1e-4)
    assert terms[0] == pytest.approx((2, 0.07, 0.4), abs=1e-4)
    assert terms[1] == pytest.approx((3, 0.02, -1.0), abs=1e-3)


def test_harmonics_of_short_waveform_fail():
    time = numpy.linspace(0, 0.3e-9, 50)
    with pytest.raises(SimulationError, match="cycles"):
        tanks.harmonics(time, 0.65 + 0.6 * numpy.cos(2 * numpy.pi * 2.5e9 * time))


def test_varactor_netlist():
    devices = tanks.varactor_devices(CASES / "varactor_pair.sp")
    assert devices == [tanks.Device(160.0, 0.35, 32)]
    with pytest.raises(SimulationError, match="differ"):
        tanks.varactor_devices(CASES / "varactor_unequal.sp")
    with pytest.raises(SimulationError, match="not found"):
        tanks.varactor_devices(CASES / "varactor_missing.sp")


@pytest.mark.parametrize("errors", [{0: 3.0, 1: -7.0, 2: 5.0}, {2: 5.0, 1: -7.0, 0: 3.0}])
def test_worst_band_either_order(errors):
    assert prediction.worst(errors) == (1, 7.0)


def test_worst_band_of_two_in_both_orders():
    assert prediction.worst({0: 4.0, 1: 9.0}) == (1, 9.0)
    assert prediction.worst({0: 9.0, 1: 4.0}) == (0, 9.0)


def test_compare_catches_halved_gain_and_offset():
    tune = numpy.linspace(0.3, 1.5, 7)
    measured = 2.5e9 - 150e6 * tune
    kvco_error, tuning_error = prediction.compare(tune, measured, 2.5e9 - 75e6 * tune)
    assert kvco_error == pytest.approx(50, rel=1e-6)
    kvco_error, tuning_error = prediction.compare(tune, measured, 1.01 * measured)
    assert tuning_error == pytest.approx(1.0, rel=1e-6)
    kvco_error, _ = prediction.compare(tune, measured, 2.5e9 + 150e6 * tune)
    assert kvco_error == pytest.approx(200, rel=1e-6)


def test_measured_curve_must_be_whole():
    good = {"band": 0, "tune": [0.3, 0.9], "frequency": [2.5e9, 2.45e9],
            "amplitude": [0.6, 0.6], "common_mode": [0.65, 0.65]}
    assert len(prediction.measured(good)) == 5
    for key, value in (("frequency", [2.5e9, float("nan")]), ("amplitude", [0.6]), ("common_mode", None)):
        with pytest.raises(SimulationError, match="band 0"):
            prediction.measured({**good, key: value} if value is not None else
                                {name: entry for name, entry in good.items() if name != key})


def test_tank_deck_matches_bench():
    tanks.check_surroundings(CASES / "varactor_tank_deck_good.sp", CASES / "varactor_tank_bench.sp")
    with pytest.raises(SimulationError, match="no longer matches"):
        tanks.check_surroundings(CASES / "varactor_tank_deck_stale.sp", CASES / "varactor_tank_bench.sp")
    with pytest.raises(SimulationError, match="bias_current"):
        tanks.check_surroundings(CASES / "varactor_tank_deck_bias.sp", CASES / "varactor_tank_bench.sp")


def test_tuning_plot_is_written(tmp_path):
    from kazan import plots

    tune = numpy.linspace(0.3, 1.5, 5)
    curves = [{"band": band, "tune": tune, "frequency": 2.5e9 - 0.1e9 * band - 150e6 * tune} for band in range(4)]
    predictions = [{"band": curve["band"], "tune": tune, "fundamental": curve["frequency"],
                    "step": 1.001 * curve["frequency"], "small_signal": 0.999 * curve["frequency"]} for curve in curves]
    path = tmp_path / "tuning.png"
    plots.tuning(curves, predictions, path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("results", [{}, {"vco": {}}, {"vco": {"_curves": []}}])
def test_prediction_without_curves_fails(results):
    with pytest.raises(SimulationError, match="no tuning curves"):
        prediction.figures(None, None, results)
