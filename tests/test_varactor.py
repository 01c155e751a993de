from pathlib import Path

import numpy
import pytest

from kazan.spice import SimulationError
from kazan.varactor import METHODS, Varactor

CASES = Path(__file__).parent / "cases"
FEMTO = 1e-15


def step_device(scale=1.0, reverse=False):
    """Step from 10 fF to 2 fF at gate = tune - 0.7 V, on tune 1.1, 1.2 and 1.3 V."""
    device = Varactor.from_file(CASES / "varactor_step.txt")
    table = device.table[::-1] if reverse else device.table
    return Varactor(device.gate, device.tune, scale * table)


# Ceff for a step at v_step, cos(theta0) = (v_step - Vcm) / A:
# small-signal average cmin + (cmax - cmin) (1 - theta0 / pi)
# fundamental cmin + (cmax - cmin) (1 - theta0 / pi + sin(2 theta0) / (2 pi))
STEP_CASES = [
    # tune, amplitude, small-signal average, fundamental (fF), common mode 0.65 V
    (1.2, 0.3, 4.66667, 3.56401),
    (1.3, 0.5, 5.74494, 5.49158),
]


@pytest.mark.parametrize("tune, amplitude, average, fundamental", STEP_CASES)
def test_step_matches_closed_form(tune, amplitude, average, fundamental):
    device = step_device()
    assert device.small_signal(tune, amplitude, 0.65) / FEMTO == pytest.approx(average, rel=2e-3)
    assert device.step(tune, amplitude, 0.65) / FEMTO == pytest.approx(fundamental, rel=1e-4)
    assert device.fundamental(tune, amplitude, 0.65) / FEMTO == pytest.approx(fundamental, rel=2e-3)


@pytest.mark.parametrize("method", METHODS)
def test_halved_capacitance_is_caught(method):
    tune, amplitude, average, fundamental = STEP_CASES[0]
    expected = average if method == "small_signal" else fundamental
    value = step_device(scale=0.5).effective(method, tune, amplitude, 0.65) / FEMTO
    assert value != pytest.approx(expected, rel=0.1)


def unequal_device(reverse=False):
    """Rows of the step case with their own plateaus, 10 to 2, 12 to 3 and 14 to 4 fF on tune 1.1 to 1.3 V."""
    device = step_device()
    high, low = numpy.array([10.0, 12.0, 14.0]), numpy.array([2.0, 3.0, 4.0])
    if reverse:
        high, low = high[::-1], low[::-1]
    stepped = device.table > 5 * FEMTO
    table = numpy.where(stepped, high[:, None], low[:, None]) * FEMTO
    return Varactor(device.gate, device.tune, table)


# step at 0.5 V on the 1.2 V row, so cos(theta0) = -0.5 and the factor is 1/3 - sin(60 deg) / (2 pi)
UNEQUAL_MIDDLE_ROW = 3.0 + 9.0 * (1 / 3 - numpy.sqrt(3) / 4 / numpy.pi)


@pytest.mark.parametrize("reverse", [False, True])
def test_step_takes_the_plateaus_of_its_own_row(reverse):
    device = unequal_device(reverse)
    assert device.step(1.2, 0.3, 0.65) / FEMTO == pytest.approx(UNEQUAL_MIDDLE_ROW, rel=1e-6)
    for tune in (1.1, 1.2, 1.3):
        assert device.step(tune, 0.3, 0.65) / FEMTO == pytest.approx(device.fundamental(tune, 0.3, 0.65) / FEMTO,
                                                                    rel=2e-3)
    lowest = 2.0 if not reverse else 4.0
    assert device.step(1.1, 0.1, 0.65) / FEMTO == pytest.approx(lowest, rel=1e-9)


@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("amplitude", [0.0, -0.3])
def test_amplitude_that_is_not_positive_fails(method, amplitude):
    with pytest.raises(SimulationError, match="amplitude"):
        step_device().effective(method, 1.2, amplitude, 0.65)


def test_swing_beyond_step_gives_plateau():
    device = step_device()
    assert device.fundamental(1.2, 0.1, 0.65) / FEMTO == pytest.approx(2.0, rel=1e-3)
    assert device.step(1.2, 0.1, 0.3) / FEMTO == pytest.approx(10.0, rel=1e-6)


@pytest.mark.parametrize("method", METHODS)
def test_capacitance_rises_with_tune(method):
    values = [step_device().effective(method, tune, 0.3, 0.65) for tune in (1.1, 1.2, 1.3)]
    assert values[0] < values[1] < values[2]
    swapped = [step_device(reverse=True).effective(method, tune, 0.3, 0.65) for tune in (1.1, 1.2, 1.3)]
    assert not swapped[0] < swapped[1] < swapped[2]


def test_constant_capacitance_ignores_swing_and_harmonics():
    gate, tune = numpy.linspace(-0.3, 1.8, 8), numpy.array([0.0, 1.8])
    device = Varactor(gate, tune, numpy.full((2, 8), 7e-15))
    harmonics = [(2, 0.1, 0.3), (3, 0.05, 1.0)]
    assert device.fundamental(0.9, 0.6, 0.65, harmonics) / FEMTO == pytest.approx(7.0, rel=1e-9)


def test_swing_outside_sweep_fails():
    with pytest.raises(ValueError, match="gate swing"):
        step_device().fundamental(1.2, 1.2, 0.65)
    with pytest.raises(ValueError, match="tune"):
        step_device().fundamental(1.5, 0.3, 0.65)


@pytest.mark.parametrize("name, message", [
    ("varactor_missing.txt", "not written"),
    ("varactor_garbled.txt", "garbled"),
    ("varactor_truncated.txt", "grid"),
])
def test_bad_sweep_fails(name, message):
    with pytest.raises(SimulationError, match=message):
        Varactor.from_file(CASES / name)


def test_charge_current_agrees_with_fourier_form():
    device = Varactor.from_file(CASES / "varactor_step.txt")
    plain = device.fundamental(1.2, 0.3, 0.65)
    through_current = device.fundamental(1.2, 0.3, 0.65, harmonics=[(2, 0.0, 0.0)])
    assert through_current / FEMTO == pytest.approx(plain / FEMTO, rel=1e-9)
    with_second = device.fundamental(1.2, 0.3, 0.65, harmonics=[(2, 0.05, 0.0)])
    assert with_second / FEMTO != pytest.approx(plain / FEMTO, rel=1e-3)
