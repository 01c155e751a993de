import math

import numpy

from kazan.spice import ROOT, SimulationError, read_table

DECK = ROOT / "benches" / "output.sp"
FREQUENCY = 2.48e9
CYCLES = 10
SOURCE_RESISTANCE = 210.0

# the tank's own range, used until the vco bench has a lock point
TANK_RANGE = [(0.4, 0.6), (0.4, 0.7), (0.7, 0.6), (0.7, 0.7)]


def differential_swing(time, positive, negative, frequency=FREQUENCY, cycles=CYCLES):
    """Smallest peak-to-peak of positive - negative over each of the last whole cycles."""
    time, positive, negative = (numpy.asarray(array, dtype=float) for array in (time, positive, negative))
    if not (time.shape == positive.shape == negative.shape) or time.ndim != 1:
        raise SimulationError("swing: the waveforms differ in length")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(positive))
            and numpy.all(numpy.isfinite(negative))):
        raise SimulationError("swing: the waveform holds a value that is not a number")
    if numpy.any(numpy.diff(time) <= 0):
        raise SimulationError("swing: time does not rise")
    period = 1 / frequency
    if time[-1] - time[0] < (cycles + 1) * period:
        raise SimulationError(f"swing: the run is shorter than {cycles + 1} cycles")

    window = time >= time[-1] - (cycles + 1) * period
    time, difference = time[window], (positive - negative)[window]
    centred = difference - difference.mean()
    if numpy.ptp(centred) < 1e-6:
        raise SimulationError("swing: there is no differential signal")

    # rising crossings of the centred difference, interpolated
    rising = numpy.flatnonzero((centred[:-1] < 0) & (centred[1:] >= 0))
    edges = time[rising] - centred[rising] * (time[rising + 1] - time[rising]) / (centred[rising + 1] - centred[rising])
    if len(edges) < cycles:
        raise SimulationError(f"swing: {len(edges)} rising crossings where {cycles} cycles were expected")
    measured = numpy.diff(edges).mean()
    if abs(measured - period) > 0.05 * period:
        raise SimulationError(f"swing: the period is {measured * 1e12:.1f} ps, not {period * 1e12:.1f} ps")

    swings = []
    for start, end in zip(rising[:-1], rising[1:]):
        cycle = difference[start:end + 1]
        swings.append(cycle.max() - cycle.min())
    return float(min(swings))


def fundamental_capacitance(time, voltage, current, frequency=FREQUENCY, cycles=CYCLES):
    """Capacitance seen at the input from the fundamental of its current against its voltage."""
    time, voltage, current = (numpy.asarray(array, dtype=float) for array in (time, voltage, current))
    period = 1 / frequency
    if time[-1] - time[0] < cycles * period:
        raise SimulationError(f"input: the run is shorter than {cycles} cycles")
    window = time >= time[-1] - cycles * period
    time, voltage, current = time[window], voltage[window], current[window]
    if not (numpy.all(numpy.isfinite(voltage)) and numpy.all(numpy.isfinite(current))):
        raise SimulationError("input: the waveform holds a value that is not a number")
    phasor = numpy.exp(-2j * math.pi * frequency * time)
    voltage_1 = numpy.trapezoid(voltage * phasor, time)
    current_1 = numpy.trapezoid(current * phasor, time)
    if abs(voltage_1) == 0:
        raise SimulationError("input: there is no signal at the fundamental")
    return float((current_1 / voltage_1).imag / (2 * math.pi * frequency))


def swing_from_table(path, frequency=FREQUENCY, cycles=CYCLES):
    data = read_table(path)
    if data.shape[1] < 3:
        raise SimulationError(f"{path} has {data.shape[1]} columns, not time, clk_out_p and clk_out_n")
    return differential_swing(data[:, 0], data[:, 1], data[:, 2], frequency, cycles)


def stimuli(results):
    lock = results.get("vco", {}).get("_lock")
    if lock is None:
        return TANK_RANGE
    return [(float(lock["amplitude"]), float(lock["common_mode"]))]


def figures(sim, corner, results):
    deck = DECK.read_text()
    swings, capacitances, large, currents, off = [], [], [], [], []
    for index, (amplitude, common_mode) in enumerate(stimuli(results)):
        result = sim.run(f"output_{index}", deck, top=False, seconds=30, params={
            "amplitude": amplitude, "common_mode": common_mode, "source_resistance": SOURCE_RESISTANCE})
        table = result.table("output_swing.txt")
        if table.shape[1] < 5:
            raise SimulationError(f"{result.folder / 'output_swing.txt'} has {table.shape[1]} columns, not 5")
        swings.append(differential_swing(table[:, 0], table[:, 1], table[:, 2]))
        large.append(fundamental_capacitance(table[:, 0], table[:, 3], table[:, 4]) * 1e15)
        capacitances.append(result["output_input_ff"])
        currents.append(result["output_current_ma"])
        off.append(result["output_off_ua"])
    values = {"output_swing_vpp": min(swings), "output_input_ff": max(capacitances),
              "output_input_large_ff": max(large),
              "output_current_ma": max(currents), "output_off_ua": max(off)}
    for name, value in values.items():
        if not math.isfinite(value):
            raise SimulationError(f"output: {name} is not a number")
    return values
