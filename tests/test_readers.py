import math

import numpy
import pytest

from kazan import measure
from kazan.benches import pump
from kazan.spice import SimulationError


def clock(frequency, duty=0.5, cycles=40, points=200):
    time = numpy.arange(cycles * points) / (points * frequency)
    return time, numpy.where(numpy.mod(time * frequency, 1.0) < duty, 1.8, 0.0)


def test_frequency_reader_recovers_a_known_clock_on_either_edge():
    time, wave = clock(2.48e9, duty=0.3)
    rising = measure.crossings(time, wave, 0.9)
    falling = measure.crossings(time, wave, 0.9, rising=False)
    assert measure.frequency(rising) == pytest.approx(2.48e9, rel=1e-6)
    assert measure.frequency(falling) == pytest.approx(2.48e9, rel=1e-6)
    # a swapped edge moves every crossing by the high time
    assert falling[falling > rising[0]][0] - rising[0] == pytest.approx(0.3 / 2.48e9, rel=1e-2)


def test_frequency_reader_catches_half_the_rate_and_keeps_to_its_window():
    time, wave = clock(1.24e9)
    edges = measure.crossings(time, wave, 0.9)
    assert measure.frequency(edges) == pytest.approx(1.24e9, rel=1e-6)
    assert measure.frequency(edges, start=edges[10], stop=edges[20]) == pytest.approx(1.24e9, rel=1e-6)


def test_frequency_reader_fails_on_garbled_or_missing_edges():
    edges = numpy.arange(10) / 2.48e9
    broken = edges.copy()
    broken[4] = numpy.nan
    with pytest.raises(SimulationError):
        measure.frequency(broken)
    with pytest.raises(SimulationError):
        measure.frequency(edges[::-1])
    with pytest.raises(SimulationError):
        measure.frequency(edges[:2])
    with pytest.raises(SimulationError):
        measure.frequency(edges, start=1.0)


def ripple(amplitude, frequency=80e6, periods=20, points=400):
    time = numpy.arange(periods * points) / (points * frequency)
    return time, 1.0 + amplitude * numpy.cos(2 * math.pi * frequency * time + 0.7)


def test_spur_reader_recovers_a_known_ripple_and_a_halved_one():
    time, tune = ripple(1e-3)
    found = pump.ripple_amplitude(time, tune, 80e6)
    assert found == pytest.approx(1e-3, rel=1e-3)
    # beta = Kvco A / f_ref, each sideband beta / 2
    assert pump.spur_dbc(found, 300e6) == pytest.approx(20 * math.log10(300e6 * 1e-3 / 80e6 / 2), abs=0.01)
    time, tune = ripple(0.5e-3)
    assert pump.spur_dbc(pump.ripple_amplitude(time, tune, 80e6), 300e6) == pytest.approx(
        pump.spur_dbc(found, 300e6) - 6.02, abs=0.02)


def test_spur_reader_reads_the_reference_line_only():
    time, tune = ripple(1e-3, frequency=160e6, periods=40)
    assert pump.ripple_amplitude(time, tune, 80e6) < 1e-6


def test_spur_reader_fails_on_garbled_or_short_input():
    time, tune = ripple(1e-3)
    broken = tune.copy()
    broken[10] = numpy.inf
    with pytest.raises(SimulationError):
        pump.ripple_amplitude(time, broken, 80e6)
    with pytest.raises(SimulationError):
        pump.ripple_amplitude(time[:100], tune[:100], 80e6)
    with pytest.raises(SimulationError):
        pump.spur_dbc(0.0, 300e6)
