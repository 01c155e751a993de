from pathlib import Path

import numpy
import pytest

from kazan.benches import divider
from kazan.spice import Corner, Result, SimulationError, read_table

CASES = Path(__file__).parent / "cases"
TT = Corner("tt", "tt", 1.8, 27)


def waveform(frequency, ratios, points=40, settle=2, extra_edge=None):
    """Tank sine and a div_clk that rises after each of the given numbers of input cycles."""
    cycles = settle + sum(ratios) + 3
    time = numpy.arange(cycles * points + 1) / (points * frequency)
    tank = 0.8 * numpy.sin(2 * numpy.pi * frequency * time)
    starts = settle + numpy.concatenate([[0], numpy.cumsum(ratios)])
    rises = list((starts + 0.3) / frequency)
    if extra_edge is not None:
        rises.append(extra_edge / frequency)
    rises = numpy.sort(rises)
    high = numpy.zeros_like(time, dtype=bool)
    for rise in rises:
        high |= (time >= rise) & (time < rise + 0.25 / frequency)
    source = 0.65 + 0.5 * tank
    phase = numpy.mod(time * frequency, 2.0)
    clock = numpy.where(numpy.mod(phase, 1.0) < 0.5, 0.0, 1.8)
    prescaled = numpy.where(phase < 1.0, 0.0, 1.8)
    return numpy.column_stack([time, source, 1.3 - source, numpy.where(high, 1.8, 0.0), source, 1.3 - source,
                               clock, prescaled])


def measured(table, frequency):
    fast, slow = divider.edges(table, frequency, 1.8, table[-1, 0])
    return divider.counts(fast, slow, skipped=0)


def test_known_edge_train_counts_thirty_one():
    periods = measured(waveform(2.48e9, [31] * 5), 2.48e9)
    assert list(periods) == [31] * 5
    assert divider.divides(periods, 31)
    assert not divider.divides(periods, 30)
    assert divider.worst(periods, 31) == 31


def test_extra_cycle_and_extra_edge_are_caught():
    slipped = measured(waveform(2.48e9, [30, 30, 31, 30, 30]), 2.48e9)
    assert list(slipped) == [30, 30, 31, 30, 30]
    assert not divider.divides(slipped, 30)
    assert divider.worst(slipped, 30) == 31
    glitched = measured(waveform(2.48e9, [30] * 5, extra_edge=2 + 45.6), 2.48e9)
    assert not divider.divides(glitched, 30)
    assert divider.worst(glitched, 30) == 15


def test_swapped_columns_fail():
    table = waveform(2.48e9, [31] * 5)[:, [0, 3, 2, 1, 4, 5, 6, 7]]
    with pytest.raises(SimulationError, match="rising crossings"):
        divider.edges(table, 2.48e9, 1.8, table[-1, 0])


def test_worst_count_in_either_order():
    assert divider.worst([30, 30, 31], 30) == 31
    assert divider.worst([31, 30, 30], 30) == 31
    assert divider.worst([29, 30, 32], 30) == 32
    assert divider.worst([32, 30, 29], 30) == 32
    assert divider.worst([29, 31], 30) == 31
    assert divider.worst([31, 29], 30) == 31
    with pytest.raises(SimulationError):
        divider.worst([], 30)


def test_too_few_periods_do_not_pass():
    assert not divider.divides([30, 30], 30)
    assert not divider.divides([], 30)


def test_garbled_and_truncated_tables_fail():
    with pytest.raises(SimulationError, match="garbled"):
        read_table(CASES / "divider_garbled.txt")
    truncated = read_table(CASES / "divider_truncated.txt")
    with pytest.raises(SimulationError, match="ends at"):
        divider.edges(truncated, 1e9, 1.8, 10e-9)
    with pytest.raises(SimulationError, match="shape"):
        divider.edges(truncated[:, :3], 1e9, 1.8, truncated[-1, 0])


def driven(frequency, capacitance_p, capacitance_n, resistance=210, points=64, cycles=30):
    """Tank nodes behind the source resistors when each side carries only a capacitance."""
    time = numpy.arange(cycles * points + 1) / (points * frequency)
    omega = 2 * numpy.pi * frequency
    columns = [time]
    for sign, capacitance in ((1, capacitance_p), (-1, capacitance_n)):
        response = 1 / (1 + 1j * omega * resistance * (capacitance + divider.WIRE))
        columns.append(0.65 + sign * 0.4 * abs(response) * numpy.sin(omega * time + numpy.angle(response)))
    columns.append(numpy.zeros_like(time))
    columns += [0.65 + 0.4 * numpy.sin(omega * time), 0.65 - 0.4 * numpy.sin(omega * time)]
    columns += [numpy.zeros_like(time)] * 2
    return numpy.column_stack(columns)


def test_input_capacitance_of_known_sides():
    sides = divider.input_capacitance(driven(2.48e9, 10e-15, 14e-15), 2.48e9, 0.0)
    assert sides == pytest.approx([10e-15, 14e-15], rel=0.02)
    swapped = divider.input_capacitance(driven(2.48e9, 14e-15, 10e-15), 2.48e9, 0.0)
    assert swapped == pytest.approx([14e-15, 10e-15], rel=0.02)
    halved = divider.input_capacitance(driven(2.48e9, 5e-15, 7e-15), 2.48e9, 0.0)
    assert halved == pytest.approx([5e-15, 7e-15], rel=0.04)


def test_input_capacitance_needs_enough_cycles():
    with pytest.raises(SimulationError, match="points"):
        divider.input_capacitance(driven(2.48e9, 10e-15, 10e-15, points=8), 2.48e9, 0.0)


def chain(frequency, converter, prescaler, counter, ratio=31, periods=4, points=100):
    """Tank, vco_clk, prescaled and div_clk with known stage delays after the tank's falling crossing."""
    cycles = ratio * periods + 4
    time = numpy.arange(cycles * points + 1) / (points * frequency)
    tank = 0.4 * numpy.sin(2 * numpy.pi * frequency * time)
    falls = (numpy.arange(cycles) + 0.5) / frequency

    def pulses(rises, width):
        high = numpy.zeros_like(time, dtype=bool)
        for rise in rises:
            high |= (time >= rise) & (time < rise + width)
        return numpy.where(high, 1.8, 0.0)

    clock = falls + converter
    prescaled = clock[::2] + prescaler
    divided = prescaled[::15] + counter
    return numpy.column_stack([time, 0.65 + tank, 0.65 - tank, pulses(divided, 0.5e-9), 0.65 + tank, 0.65 - tank,
                               pulses(clock, 0.4 / frequency), pulses(prescaled, 0.8 / frequency)])


def test_latency_adds_the_stage_delays():
    table = chain(2.48e9, 100e-12, 150e-12, 300e-12)
    assert divider.latency(table, 1.8, 0.0, skipped=0) == pytest.approx(550e-12, abs=2e-12)
    halved = chain(2.48e9, 50e-12, 75e-12, 150e-12)
    assert divider.latency(halved, 1.8, 0.0, skipped=0) == pytest.approx(275e-12, abs=2e-12)


def test_latency_needs_every_stage():
    table = chain(2.48e9, 100e-12, 150e-12, 300e-12)
    table[:, 6] = 0.0
    with pytest.raises(SimulationError, match="no edge before"):
        divider.latency(table, 1.8, 0.0, skipped=0)


def test_bisection_stays_below_the_edge():
    tried = []

    def passes(frequency):
        tried.append(frequency)
        return frequency < 3.1e9

    found = divider.highest(passes, 2.48e9, 5.5e9, 6)
    assert len(tried) == 6
    assert 3.1e9 - (5.5e9 - 2.48e9) / 2 ** 6 <= found < 3.1e9


class Divider:
    """Stands in for the simulator with a divider that holds its ratio up to a top frequency."""

    def __init__(self, folder, top, ratio, gap=None, periods=None):
        self.folder, self.top, self.ratio, self.gap, self.periods = Path(folder), top, ratio, gap, periods
        self.names = []

    def run(self, name, text, params=None, top=True, seconds=None):
        self.names.append(name)
        frequency, swallow = float(params["frequency"]), int(params["swallow_level"])
        holds = frequency <= self.top and not (self.gap and self.gap[0] <= frequency <= self.gap[1])
        ratio = self.ratio(swallow) if holds else 2 * divider.PROGRAM - 1
        periods = self.periods or int(params["intervals"]) + 1
        table = waveform(frequency, [ratio] * periods, settle=int(divider.SETTLE * frequency) + 1)
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        numpy.savetxt(folder / "divider.txt", table)
        values = {"converter_ma": 0.7, "prescaler_ma": 0.2, "counters_ma": 0.4, "mc_peak_v": 1.8 * swallow}
        return Result(values, folder, folder / "run.log", 0.0)


def test_figures_of_a_good_divider(tmp_path, monkeypatch):
    monkeypatch.setattr(divider, "stop_time", lambda frequency, intervals=0: 0.0)
    bench = Divider(tmp_path, 3.3e9, lambda swallow: 30 + swallow)
    found = divider.figures(bench, TT, {})
    assert "divide_ratio_s0" not in found and "divide_ratio_s1" not in found
    # a divider that passes the margin reads the margin, with no search above it
    assert found["divider_max_ghz"] == pytest.approx(2.75)
    assert found["converter_current_ma"] == pytest.approx(0.7)
    # each swallow count: the run at 2.48 GHz and the margin outright
    assert sorted(bench.names) == sorted(f"divider_s{swallow}_{megahertz}mhz" for swallow in (0, 1)
                                         for megahertz in (2480, 2750))


def test_divider_failing_at_the_margin_reads_below_it(tmp_path, monkeypatch):
    monkeypatch.setattr(divider, "stop_time", lambda frequency, intervals=0: 0.0)
    found = divider.figures(Divider(tmp_path, 2.7e9, lambda swallow: 30 + swallow), TT, {})
    assert found["divider_max_ghz"] == pytest.approx(2.615)
    found = divider.figures(Divider(tmp_path, 2.85e9, lambda swallow: 30 + swallow), TT, {})
    assert found["divider_max_ghz"] == pytest.approx(2.75)


def test_swallow_that_leaks_one_cycle_fails_at_s0(tmp_path, monkeypatch):
    monkeypatch.setattr(divider, "stop_time", lambda frequency, intervals=0: 0.0)
    with pytest.raises(SimulationError, match=r"\[31, 31"):
        divider.figures(Divider(tmp_path, 3.3e9, lambda swallow: 31), TT, {})


def test_failure_below_the_edge_found_is_caught(tmp_path, monkeypatch):
    monkeypatch.setattr(divider, "stop_time", lambda frequency, intervals=0: 0.0)
    found = divider.figures(Divider(tmp_path, 3.3e9, lambda swallow: 30 + swallow, gap=(2.7e9, 2.8e9)), TT, {})
    assert found["divider_max_ghz"] == pytest.approx(2.615)
    # more steps below the margin still never read above a failure there
    monkeypatch.setattr(divider, "SEARCH_STEPS", 3)
    found = divider.figures(Divider(tmp_path, 3.3e9, lambda swallow: 30 + swallow, gap=(2.7e9, 2.8e9)), TT, {})
    assert found["divider_max_ghz"] < divider.MARGIN / 1e9


def test_ratios_of_a_good_divider_from_short_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(divider, "stop_time", lambda frequency, intervals=0: 0.0)
    bench = Divider(tmp_path, 3.3e9, lambda swallow: 30 + swallow)
    found = divider.ratios(bench, TT)
    assert found["divide_ratio_s0"] == 30 and found["divide_ratio_s1"] == 31
    assert found["mc_peak_s0_v"] == 0.0
    assert sorted(bench.names) == ["divider_s0_2480mhz_2periods", "divider_s1_2480mhz_2periods"]


@pytest.mark.parametrize("ratio, expected", [(lambda swallow: 31, (31, 31)), (lambda swallow: 30, (30, 30)),
                                             (lambda swallow: 31 - swallow, (31, 30))])
def test_wrong_ratio_is_printed_not_raised(tmp_path, monkeypatch, ratio, expected):
    monkeypatch.setattr(divider, "stop_time", lambda frequency, intervals=0: 0.0)
    found = divider.ratios(Divider(tmp_path, 3.3e9, ratio), TT)
    assert (found["divide_ratio_s0"], found["divide_ratio_s1"]) == expected


def test_one_long_period_decides_but_one_right_period_does_not(tmp_path, monkeypatch):
    monkeypatch.setattr(divider, "stop_time", lambda frequency, intervals=0: 0.0)
    found = divider.ratios(Divider(tmp_path, 3.3e9, lambda swallow: 45, periods=2), TT)
    assert found["divide_ratio_s0"] == 45 and found["divide_ratio_s1"] == 45
    with pytest.raises(SimulationError, match="fewer than"):
        divider.ratios(Divider(tmp_path, 3.3e9, lambda swallow: 30 + swallow, periods=2), TT)
    with pytest.raises(SimulationError, match="gave 0 whole periods"):
        divider.ratios(Divider(tmp_path, 3.3e9, lambda swallow: 30 + swallow, periods=1), TT)
