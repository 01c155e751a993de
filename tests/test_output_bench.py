import math
from pathlib import Path

import numpy
import pytest

from kazan.benches.output import differential_swing, fundamental_capacitance, swing_from_table
from kazan.spice import SimulationError

CASES = Path(__file__).parent / "cases"
FREQUENCY = 2.48e9
STEP = 1 / FREQUENCY / 100


def clock(amplitude, cycles=20, frequency=FREQUENCY, common_mode=1.5, small=None):
    time = numpy.arange(int(cycles * 100)) * STEP
    envelope = numpy.full_like(time, amplitude)
    if small is not None:
        # whole cycle number small has half the amplitude
        envelope[(time >= small / FREQUENCY) & (time < (small + 1) / FREQUENCY)] = amplitude / 2
    wave = envelope * numpy.sin(2 * math.pi * frequency * time)
    return time, common_mode + wave / 2, common_mode - wave / 2


def test_sine_swing_is_twice_the_differential_amplitude():
    time, positive, negative = clock(0.4)
    assert differential_swing(time, positive, negative) == pytest.approx(0.8, rel=0.005)


def test_halved_amplitude_reads_half():
    time, positive, negative = clock(0.2)
    assert differential_swing(time, positive, negative) == pytest.approx(0.4, rel=0.005)


@pytest.mark.parametrize("small", [11, 17])
def test_smallest_cycle_is_reported_wherever_it_falls(small):
    time, positive, negative = clock(0.4, small=small)
    assert differential_swing(time, positive, negative) == pytest.approx(0.4, rel=0.05)


def test_swapped_outputs_give_the_same_swing():
    time, positive, negative = clock(0.4)
    assert differential_swing(time, negative, positive) == pytest.approx(0.8, rel=0.005)


def test_common_mode_alone_is_no_swing():
    time, positive, _ = clock(0.4)
    with pytest.raises(SimulationError, match="no differential signal"):
        differential_swing(time, positive, positive)


def test_wrong_frequency_fails():
    time, positive, negative = clock(0.4, frequency=FREQUENCY / 2)
    with pytest.raises(SimulationError, match="crossings|period"):
        differential_swing(time, positive, negative)


def test_not_a_number_fails():
    time, positive, negative = clock(0.4)
    positive[500] = numpy.nan
    with pytest.raises(SimulationError, match="not a number"):
        differential_swing(time, positive, negative)


def test_short_run_fails():
    with pytest.raises(SimulationError, match="shorter"):
        swing_from_table(CASES / "output_short.txt")


def test_garbled_table_fails():
    with pytest.raises(SimulationError):
        swing_from_table(CASES / "output_garbled.txt")


def test_missing_table_fails():
    with pytest.raises(SimulationError, match="not written"):
        swing_from_table(CASES / "output_missing.txt")


def test_input_capacitance_of_a_known_capacitor():
    time = numpy.arange(2000) * STEP
    voltage = 0.65 + 0.5 * numpy.sin(2 * math.pi * FREQUENCY * time)
    current = 20e-15 * 0.5 * 2 * math.pi * FREQUENCY * numpy.cos(2 * math.pi * FREQUENCY * time)
    assert fundamental_capacitance(time, voltage, current) == pytest.approx(20e-15, rel=0.01)
    assert fundamental_capacitance(time, voltage, -current) == pytest.approx(-20e-15, rel=0.01)
