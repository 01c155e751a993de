from concurrent.futures import ThreadPoolExecutor

import numpy

from kazan import measure
from kazan.spice import ROOT, SimulationError

DECK = ROOT / "benches" / "prescaler.sp"
AMPLITUDE = 0.4
COMMON = 0.65
SOURCE_RESISTANCE = 210
SETTLE = 2e-9
PERIODS = 10
# whole periods after settling that must all show the ratio, a few fewer than the run holds
MINIMUM_PERIODS = 8
LOWEST = 2.4e9
STEP = 0.2e9
HIGHEST = 8.0e9
REFINE_STEPS = 4
MARGIN = 2.75e9
# CPU limit of one run, about five times its cost at the slowest corner
RUN_SECONDS = 30


def columns(table, stop):
    """Time, tank_p, tank_n, vco_clk and prescaled from the bench's table."""
    if table.ndim != 2 or table.shape[1] != 5 or table.shape[0] < 100:
        raise SimulationError(f"prescaler table has shape {table.shape}, not five columns from time to prescaled")
    if table[-1, 0] < 0.99 * stop:
        raise SimulationError(f"prescaler run ends at {table[-1, 0]:.4g} s, before {stop:.4g} s")
    return table.T


def stop_time(frequency):
    return SETTLE + (PERIODS + 1) * 3 / frequency


def counts(table, frequency, vdd):
    """Tank cycles in each prescaled period after the settling time, and whether the converter kept every one."""
    time, tank_p, tank_n, clock, prescaled = columns(table, stop_time(frequency))
    tank = measure.crossings(time, tank_p - tank_n, 0.0)
    expected = frequency * (time[-1] - time[0])
    if abs(tank.size - expected) > 2:
        raise SimulationError(f"tank input has {tank.size} rising crossings where {expected:.1f} were driven")
    after = time >= SETTLE
    clock_edges = measure.crossings(time[after], clock[after], 0.5 * vdd)
    tank_edges = tank[tank >= SETTLE]
    # the converter must pass every tank cycle, or the search measures the converter and not the prescaler
    if abs(clock_edges.size - tank_edges.size) > 1:
        raise SimulationError(f"the converter gives {clock_edges.size} clock edges for {tank_edges.size} tank "
                              f"cycles at {frequency / 1e9:.3f} GHz, so the bench cannot judge the prescaler there")
    slow = measure.crossings(time[after], prescaled[after], 0.5 * vdd)
    if slow.size < 2:
        return numpy.array([], dtype=int)
    return measure.cycle_counts(tank, slow)


def run(sim, corner, frequency, mc):
    name = f"prescaler_mc{mc}_{frequency / 1e6:.0f}mhz"
    params = {"frequency": f"{frequency:.6g}", "mc_level": mc, "amplitude": AMPLITUDE, "common": COMMON,
              "source": SOURCE_RESISTANCE, "settle": f"{SETTLE:.6g}", "periods": PERIODS}
    result = sim.run(name, DECK.read_text(), params=params, top=False, seconds=RUN_SECONDS)
    return result, counts(result.table("prescaler.txt"), frequency, corner.vdd)


def divides(periods, ratio):
    return len(periods) >= MINIMUM_PERIODS and bool(numpy.all(numpy.asarray(periods) == ratio))


def highest(sim, corner, mc):
    """Highest frequency of an upward sweep below which every step divides exactly, refined by bisection."""
    ratio = 2 + mc

    def passes(frequency):
        return divides(run(sim, corner, frequency, mc)[1], ratio)

    low = LOWEST
    if not passes(low):
        raise SimulationError(f"the prescaler does not divide by {ratio} with mc = {mc} even at {low / 1e9:.2f} GHz")
    high = low + STEP
    while passes(high):
        low, high = high, high + STEP
        if high > HIGHEST:
            raise SimulationError(f"the prescaler still divides by {ratio} at {HIGHEST / 1e9:.1f} GHz, the sweep's end")
    for _ in range(REFINE_STEPS):
        middle = 0.5 * (low + high)
        if passes(middle):
            low = middle
        else:
            high = middle
    return low


def figures(sim, corner, results):
    # the two sweeps are independent, so each gets its own ngspice
    with ThreadPoolExecutor(max_workers=2) as pool:
        sweeps = {mc: pool.submit(highest, sim, corner, mc) for mc in (0, 1)}
        edges = {mc: sweep.result() for mc, sweep in sweeps.items()}
    result, _ = run(sim, corner, MARGIN, 1)
    return {"max_input_div2_ghz": edges[0] / 1e9, "max_input_div3_ghz": edges[1] / 1e9,
            "max_input_ghz": min(edges.values()) / 1e9, "current_ma": result["prescaler_ma"]}
