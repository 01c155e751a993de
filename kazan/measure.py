import numpy

from kazan.spice import SimulationError


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level in one direction, by linear interpolation."""
    time, signal = numpy.asarray(time, float), numpy.asarray(signal, float)
    if time.shape != signal.shape or time.size < 2:
        raise SimulationError("a waveform needs matching time and value columns of two points or more")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(signal))):
        raise SimulationError("a waveform holds a value that is not a number")
    if numpy.any(numpy.diff(time) < 0):
        raise SimulationError("a waveform's time column runs backwards")
    above = signal >= level
    index = numpy.flatnonzero(above[1:] & ~above[:-1]) if rising else numpy.flatnonzero(~above[1:] & above[:-1])
    before, after = signal[index], signal[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def pulse_widths(time, signal, level):
    """Start and width of each high pulse that begins and ends inside the run."""
    rising, falling = crossings(time, signal, level), crossings(time, signal, level, rising=False)
    ends = numpy.searchsorted(falling, rising, side="right")
    whole = ends < falling.size
    return rising[whole], falling[ends[whole]] - rising[whole]


def phase_errors(reference_edges, divided_edges):
    """For each reference edge, the nearest divided edge's time less the reference edge's."""
    reference_edges, divided_edges = numpy.asarray(reference_edges, float), numpy.asarray(divided_edges, float)
    if reference_edges.size == 0 or divided_edges.size == 0:
        raise SimulationError("no edges to compare")
    place = numpy.clip(numpy.searchsorted(divided_edges, reference_edges), 1, divided_edges.size - 1)
    left, right = divided_edges[place - 1], divided_edges[place]
    nearest = numpy.where(numpy.abs(left - reference_edges) <= numpy.abs(right - reference_edges), left, right)
    if divided_edges.size == 1:
        nearest = numpy.full_like(reference_edges, divided_edges[0])
    return nearest - reference_edges


def cycle_counts(fast_edges, slow_edges):
    """Number of fast edges in each interval between successive slow edges."""
    fast_edges, slow_edges = numpy.asarray(fast_edges, float), numpy.asarray(slow_edges, float)
    if slow_edges.size < 2:
        raise SimulationError("fewer than two divided edges")
    return numpy.diff(numpy.searchsorted(fast_edges, slow_edges))


def frequency(edges, start=None, stop=None):
    """Mean frequency of the edges that fall inside the window."""
    edges = numpy.asarray(edges, float)
    if edges.ndim != 1 or not numpy.all(numpy.isfinite(edges)) or numpy.any(numpy.diff(edges) <= 0):
        raise SimulationError("edge times are garbled: not a rising list of numbers")
    chosen = edges[(edges >= (start if start is not None else -numpy.inf)) & (edges <= (stop if stop is not None else numpy.inf))]
    if chosen.size < 3:
        raise SimulationError("fewer than three edges in the window")
    return (chosen.size - 1) / (chosen[-1] - chosen[0])


def steady(errors, cycles=40, window=20e-12, drift=3e-12):
    """Whether the last cycles of a phase error trace lie inside the window with the last half's mean
    within the drift of the half before."""
    errors = numpy.asarray(errors, float)
    if errors.ndim != 1 or errors.size < cycles:
        raise SimulationError(f"fewer than {cycles} phase errors")
    if not numpy.all(numpy.isfinite(errors)):
        raise SimulationError("a phase error is not a number")
    last = errors[-cycles:]
    half = cycles // 2
    change = float(numpy.mean(last[half:]) - numpy.mean(last[:half]))
    inside = bool(numpy.all(numpy.abs(last) < window))
    return {"inside": inside, "settled": abs(change) <= drift, "mean_change": change,
            "phase_error_max": float(numpy.max(numpy.abs(last))), "phase_error_mean": float(numpy.mean(last))}


def lock(reference_edges, divided_edges, fast_edges, ratio, cycles=40, window=20e-12, drift=3e-12):
    """Phase error, its drift and the count over the last cycles of reference.

    The loop is locked when every phase error lies inside the window, every period holds the ratio,
    and the mean of the last half of the cycles lies within the drift of the half before."""
    reference_edges = numpy.asarray(reference_edges, float)
    divided_edges = numpy.asarray(divided_edges, float)
    if reference_edges.size < cycles + 1 or divided_edges.size < cycles + 1:
        raise SimulationError(f"fewer than {cycles + 1} reference or divided edges")
    # a reference edge after the run's last divided edge has no partner yet
    period = numpy.median(numpy.diff(reference_edges))
    reference_edges = reference_edges[reference_edges <= divided_edges[-1] + period / 2]
    if reference_edges.size < cycles:
        raise SimulationError(f"fewer than {cycles} reference edges with a divided edge beside them")
    errors = phase_errors(reference_edges[-cycles:], divided_edges)
    counts = cycle_counts(fast_edges, divided_edges[-cycles - 1:])
    verdict = steady(errors, cycles, window, drift)
    counted = bool(numpy.all(counts == ratio))
    locked = verdict["inside"] and verdict["settled"] and counted
    return verdict | {"locked": locked, "counted": counted, "counts": counts, "errors": errors}
