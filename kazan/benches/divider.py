from concurrent.futures import ThreadPoolExecutor

import numpy

from kazan import measure
from kazan.spice import ROOT, SimulationError

DECK = ROOT / "benches" / "divider.sp"
PROGRAM = 15
CHANNEL = 2.48e9
AMPLITUDE = 0.4
COMMON = 0.65
SETTLE = 5e-9
INTERVALS = 4
SKIPPED = 1
# every period after the first reload starts from the same state, so two show the count and that it repeats
RATIO_INTERVALS = 2
MARGIN = 2.75e9
# the margin is run outright, and only where it fails does one bisection step try half way down to 2.48 GHz:
# the figure shows the margin, not where a fast corner fails
SEARCH_LOW = 2.48e9
SEARCH_STEPS = 1
SOURCE_RESISTANCE = 210
WIRE = 8e-15
INPUT_CYCLES = 20
# CPU limit of one run, about five times its cost at the slowest corner
RUN_SECONDS = 100


def ratio_expected(swallow):
    return 2 * PROGRAM + swallow


def columns(table, stop):
    """Time, tank_p, tank_n, div_clk, source_p, source_n, vco_clk and prescaled from the bench's table."""
    if table.ndim != 2 or table.shape[1] != 8 or table.shape[0] < 100:
        raise SimulationError(f"divider table has shape {table.shape}, not eight columns from time to prescaled")
    if table[-1, 0] < 0.99 * stop:
        raise SimulationError(f"divider run ends at {table[-1, 0]:.4g} s, before {stop:.4g} s")
    return table.T


def edges(table, frequency, vdd, stop):
    """Rising edges of the differential tank input and of div_clk."""
    time, tank_p, tank_n, divided, _, _, _, _ = columns(table, stop)
    fast = measure.crossings(time, tank_p - tank_n, 0.0)
    expected = frequency * (time[-1] - time[0])
    if abs(fast.size - expected) > 2:
        raise SimulationError(f"tank input has {fast.size} rising crossings where {expected:.1f} were driven")
    slow = measure.crossings(time, divided, 0.5 * vdd)
    return fast, slow


def fundamental(time, signal, frequency):
    return numpy.trapezoid(signal * numpy.exp(-2j * numpy.pi * frequency * time), time)


def input_capacitance(table, frequency, stop, cycles=INPUT_CYCLES):
    """Capacitance a side at the fundamental, from the current through each source resistor."""
    time, tank_p, tank_n, _, source_p, source_n, _, _ = columns(table, stop)
    window = time >= time[-1] - cycles / frequency
    if window.sum() < 20 * cycles:
        raise SimulationError(f"only {window.sum()} points in the last {cycles} input cycles")
    time = time[window]
    sides = []
    for tank, source in ((tank_p, source_p), (tank_n, source_n)):
        tank, source = tank[window], source[window]
        current = (source - tank) / SOURCE_RESISTANCE
        admittance = fundamental(time, current, frequency) / fundamental(time, tank, frequency)
        sides.append(admittance.imag / (2 * numpy.pi * frequency) - WIRE)
    return sides


def preceding(earlier, later):
    """For each later edge, the last earlier edge before it."""
    place = numpy.searchsorted(earlier, later) - 1
    if numpy.any(place < 0):
        raise SimulationError("an edge has no edge before it in the stage that drives it")
    return numpy.asarray(earlier)[place]


def latency(table, vdd, stop, skipped=SKIPPED):
    """Mean delay from the tank edge that clocks the prescaler to the div_clk edge it gives."""
    time, tank_p, tank_n, divided, _, _, clock, prescaled = columns(table, stop)
    # the converter inverts, so vco_clk rises after the tank's falling crossing
    tank = measure.crossings(time, tank_p - tank_n, 0.0, rising=False)
    clock = measure.crossings(time, clock, 0.5 * vdd)
    prescaled = measure.crossings(time, prescaled, 0.5 * vdd)
    divided = measure.crossings(time, divided, 0.5 * vdd)[skipped:]
    if divided.size == 0:
        raise SimulationError("div_clk has no edge to time")
    return float(numpy.mean(divided - preceding(tank, preceding(clock, preceding(prescaled, divided)))))


def counts(fast, slow, skipped=SKIPPED):
    """Input cycles in each div_clk period, after the periods that start-up may disturb."""
    slow = numpy.asarray(slow, float)[skipped:]
    if slow.size < 2:
        return numpy.array([], dtype=int)
    return measure.cycle_counts(fast, slow)


def divides(periods, expected, intervals=INTERVALS):
    return len(periods) >= intervals and bool(numpy.all(numpy.asarray(periods) == expected))


def worst(periods, expected):
    """The count farthest from the expected ratio, the larger one on a tie."""
    periods = numpy.asarray(periods, dtype=int)
    if periods.size == 0:
        raise SimulationError("div_clk gave no whole period to count")
    distance = numpy.abs(periods - expected)
    return int(periods[distance == distance.max()].max())


def highest(passes, low, high, steps):
    """Highest frequency at which passes() holds, by bisection from a low that passes."""
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if passes(middle):
            low = middle
        else:
            high = middle
    return low


def stop_time(frequency, intervals=INTERVALS):
    return SETTLE + (intervals + SKIPPED + 1.5) * ratio_expected(1) / frequency


def run(sim, corner, frequency, swallow, intervals=INTERVALS):
    name = f"divider_s{swallow}_{frequency / 1e6:.0f}mhz"
    if intervals != INTERVALS:
        name += f"_{intervals}periods"
    stop = stop_time(frequency, intervals)
    params = {"frequency": f"{frequency:.6g}", "swallow_level": swallow, "amplitude": AMPLITUDE,
              "common": COMMON, "source": SOURCE_RESISTANCE, "settle": f"{SETTLE:.6g}",
              "intervals": intervals + SKIPPED}
    result = sim.run(name, DECK.read_text(), params=params, top=False, seconds=RUN_SECONDS)
    table = result.table("divider.txt")
    fast, slow = edges(table, frequency, corner.vdd, stop)
    return result, table, counts(fast, slow)


def ratio(sim, corner, swallow):
    """Worst count of the shortest run at 2.48 GHz, printed even when it is wrong so that the row judges it."""
    expected = ratio_expected(swallow)
    result, _, periods = run(sim, corner, CHANNEL, swallow, RATIO_INTERVALS)
    # a run sized for 31 cycles holds fewer periods of a longer count, and one wrong period decides
    if len(periods) < RATIO_INTERVALS and numpy.all(periods == expected):
        raise SimulationError(f"div_clk gave {len(periods)} whole periods at {CHANNEL / 1e9:.2f} GHz with "
                              f"s = {swallow}, fewer than the {RATIO_INTERVALS} that decide its ratio")
    found = {f"divide_ratio_s{swallow}": float(worst(periods, expected))}
    if swallow == 0:
        # mc must stay low with s = 0; a pulse that still meets the count is a timing accident
        found["mc_peak_s0_v"] = result["mc_peak_v"]
    return found


def ratios(sim, corner):
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(ratio, sim, corner, swallow) for swallow in (0, 1)]
        return {name: value for future in runs for name, value in future.result().items()}


def channel(sim, corner, swallow):
    """Highest frequency that still divides exactly for one swallow count, searched up from 2.48 GHz."""
    expected = ratio_expected(swallow)
    result, table, periods = run(sim, corner, CHANNEL, swallow)
    if not divides(periods, expected):
        raise SimulationError(f"divider gives {periods.tolist()} at {CHANNEL / 1e9:.2f} GHz "
                              f"with s = {swallow}, so it divides at no frequency of the search")

    def passes(frequency):
        return divides(run(sim, corner, frequency, swallow)[2], expected)

    # near its edge the divider can fail below a frequency that passed, so the search starts from the
    # specification's margin, run outright
    edge = MARGIN if passes(MARGIN) else highest(passes, SEARCH_LOW, MARGIN, SEARCH_STEPS)
    return {f"divider_max_s{swallow}_ghz": edge / 1e9}, result, table


def figures(sim, corner, results):
    # the two searches are independent, so each gets its own ngspice
    with ThreadPoolExecutor(max_workers=2) as pool:
        searches = [pool.submit(channel, sim, corner, swallow) for swallow in (0, 1)]
        (without, _, _), (with_one, result, table) = [search.result() for search in searches]
    found = {**without, **with_one}
    found["divider_max_ghz"] = min(found["divider_max_s0_ghz"], found["divider_max_s1_ghz"])
    found["converter_current_ma"] = result["converter_ma"]
    found["prescaler_current_ma"] = result["prescaler_ma"]
    found["counter_current_ma"] = result["counters_ma"]
    found["divider_delay_ps"] = 1e12 * latency(table, corner.vdd, stop_time(CHANNEL))
    sides = input_capacitance(table, CHANNEL, stop_time(CHANNEL))
    found["converter_input_p_ff"], found["converter_input_n_ff"] = (1e15 * side for side in sides)
    return found


def delay(sim, corner):
    """Mean delay from the tank edge to the div_clk edge it gives, divider bench at 2.48 GHz with s = 1."""
    _, table, _ = run(sim, corner, CHANNEL, 1)
    return latency(table, corner.vdd, stop_time(CHANNEL))


def delay_figures(sim, corner, results):
    """The divider part of the model bench, one divider run for the delay."""
    return {"divider_delay_ps": delay(sim, corner) * 1e12}
