import numpy
import pytest

from kazan.benches import prescaler
from kazan.spice import Corner, SimulationError

TT = Corner("tt", "tt", 1.8, 27)


def waveform(frequency, ratio, points=40, dropped=()):
    """Tank sine, the converter's clock, and a prescaled output rising every ratio input cycles."""
    stop = prescaler.stop_time(frequency)
    time = numpy.arange(int(stop * frequency * points) + points) / (points * frequency)
    tank = 0.4 * numpy.sin(2 * numpy.pi * frequency * time)
    cycle = numpy.floor(time * frequency).astype(int)
    # the converter inverts, so its clock is high in the tank's negative half
    clock = numpy.where(numpy.mod(time * frequency, 1.0) >= 0.5, 1.8, 0.0)
    for missing in dropped:
        clock[cycle == missing] = 0.0
    # prescaled rises 0.3 of a cycle after the tank edge that clocks it
    late = numpy.floor(time * frequency - 0.3).astype(int)
    prescaled = numpy.where(numpy.mod(late, ratio) == 0, 1.8, 0.0)
    return numpy.column_stack([time, 0.65 + tank, 0.65 - tank, clock, prescaled])


def test_divide_by_two_and_three_are_counted():
    for ratio in (2, 3):
        periods = prescaler.counts(waveform(3e9, ratio), 3e9, 1.8)
        assert set(periods.tolist()) == {ratio}
        assert prescaler.divides(periods, ratio)
        assert not prescaler.divides(periods, 5 - ratio)


def test_a_slipped_period_fails():
    periods = numpy.array([3] * 9 + [4])
    assert not prescaler.divides(periods, 3)
    assert not prescaler.divides([3] * (prescaler.MINIMUM_PERIODS - 1), 3)


def test_dropped_converter_cycles_are_refused():
    table = waveform(3e9, 2, dropped=(20, 30, 40))
    with pytest.raises(SimulationError, match="converter"):
        prescaler.counts(table, 3e9, 1.8)


def test_truncated_and_garbled_tables_fail():
    table = waveform(3e9, 2)
    with pytest.raises(SimulationError, match="ends at"):
        prescaler.counts(table[: len(table) // 2], 3e9, 1.8)
    with pytest.raises(SimulationError, match="five columns"):
        prescaler.counts(table[:, :4], 3e9, 1.8)
    with pytest.raises(SimulationError, match="rising crossings"):
        prescaler.counts(table[:, [0, 3, 3, 1, 4]], 3e9, 1.8)


def test_sweep_stops_at_the_first_failure(monkeypatch):
    edge = 3.33e9
    monkeypatch.setattr(prescaler, "run", lambda sim, corner, frequency, mc:
                        (None, numpy.array([2 + mc] * 10 if frequency <= edge else [2 + mc] * 5 + [4] * 5)))
    found = prescaler.highest(None, TT, 1)
    assert edge - 0.2e9 / 2 ** prescaler.REFINE_STEPS < found <= edge


def test_sweep_that_never_divides_fails(monkeypatch):
    monkeypatch.setattr(prescaler, "run", lambda sim, corner, frequency, mc: (None, numpy.array([4] * 10)))
    with pytest.raises(SimulationError, match="does not divide"):
        prescaler.highest(None, TT, 0)
