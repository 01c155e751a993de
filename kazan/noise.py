import math
import re
from pathlib import Path

import numpy

from kazan.loop import Loop
from kazan.measure import crossings, frequency, pulse_widths
from kazan.spice import ROOT, SimulationError, read_table

BOLTZMANN = 1.380649e-23
LOW, HIGH = 10e3, 40e6
GRID_POINTS = 400
ISF_DECK = ROOT / "benches" / "vco_isf.sp"
VCO_NOISE_DECK = ROOT / "benches" / "vco_noise.sp"
PUMP_NOISE_DECK = ROOT / "benches" / "pump_noise.sp"
DIVIDER_NOISE_DECK = ROOT / "benches" / "divider_noise.sp"
DIVIDER_EDGES_DECK = ROOT / "benches" / "divider_edges.sp"
KICK = 10e-15
PHASES = 24
HARMONICS = 5
ANGLES = 16
LINEARITY_LIMIT = 0.1
# each window of the feed step holds this many cycles, and its drift stays within a share of the
# step's change or within the resolution, whichever is wider
STEP_CYCLES = 16
SETTLED_SHARE = 0.05
# 0.1 MHz/mA
PUSHING_RESOLUTION = 1e8
SIDES = ("p", "n", "sum")
# device paths of the vco deck, by the source that the estimate reports
VCO_SOURCES = {
    "core": r"xvco\.xcross",
    "feed": r"xvco\.x(feed|diode|flat|filter)",
    "varactor": r"xvaractor\.",
    "bias": r"xbias\.",
    "tank": r"x(coil|bank)\.",
    "loads": r"x(buffer|converter)\.",
}
# these reach the tank through the feed current at ctap, whose slow part moves the frequency
# through the amplitude and the varactors as well as through the held cycle, thermal noise at the
# offsets too, such as the feed filter's resistor below its corner
FED = ("feed", "bias")
DIVIDER_NODES = 24
# a point of the divider noise deck's grid, which starts there
HOLD_FREQUENCY = 1e9
# the edges deck's reference source rises in 200 ps
REFERENCE_RISE = 200e-12


def read_raw(path):
    """Vectors of an ngspice ascii raw file of real values."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    text = path.read_text(errors="replace")
    head, marker, body = text.partition("Values:")
    variables = re.search(r"No\. Variables:\s*(\d+)", head)
    points = re.search(r"No\. Points:\s*(\d+)", head)
    if not marker or not variables or not points or "Flags: real" not in head:
        raise SimulationError(f"{path} is not an ascii raw file of real values")
    count, rows = int(variables[1]), int(points[1])
    listing = re.split(r"(?m)^Variables:", head, maxsplit=1)
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", listing[-1], re.M) if len(listing) == 2 else []
    if len(names) != count:
        raise SimulationError(f"{path} is garbled: {len(names)} names for {count} variables")
    words = body.split()
    if len(words) != rows * (count + 1):
        raise SimulationError(f"{path} is garbled: {len(words)} values for {rows} points of {count}")
    try:
        values = numpy.array(words, float).reshape(rows, count + 1)
    except ValueError as error:
        raise SimulationError(f"{path} is garbled: {error}") from None
    if numpy.any(values[:, 0] != numpy.arange(rows)) or not numpy.all(numpy.isfinite(values)):
        raise SimulationError(f"{path} is garbled: a point is out of order or not a number")
    return {name.lower(): values[:, index + 1] for index, name in enumerate(names)}


def loglog(frequency_grid, values, at):
    """Spectrum interpolated on log frequency and log density, zero where it is zero."""
    values = numpy.asarray(values, float)
    floor = numpy.maximum(values, 1e-300)
    return numpy.where(numpy.interp(numpy.log(at), numpy.log(frequency_grid), values) > 0,
                       numpy.exp(numpy.interp(numpy.log(at), numpy.log(frequency_grid), numpy.log(floor))), 0.0)


# impulse sensitivity

def cycle_harmonics(time, difference, tank, orders=HARMONICS):
    """Common mode and harmonics of tank_p with the angle zero at the differential rising crossing."""
    edges = crossings(time, difference, 0.0)
    cycles = edges.size - 1
    if cycles < 4:
        raise SimulationError("the tank waveform holds fewer than four whole cycles")
    samples = 256 * cycles
    grid = numpy.linspace(edges[0], edges[-1], samples, endpoint=False)
    spectrum = numpy.fft.rfft(numpy.interp(grid, time, tank)) / samples
    terms = [2 * spectrum[order * cycles] for order in range(1, orders + 1)]
    return float(spectrum[0].real), [(float(abs(term)), float(numpy.angle(term))) for term in terms]


def kick_shifts(time, kicked, reference, kick_times, end=None):
    """Phase (rad) of the kicked run against the unkicked one gained across each kick, and the kick's angle.

    The shift of each kick is read at the last crossing before the next, after the tank's amplitude
    has relaxed, so the amplitude's own share of the phase is counted. The last kick's is read at the
    last crossing before end, where the run's own stimulus begins, or else at the run's last crossing."""
    late = crossings(time, kicked, 0.0)
    early = crossings(time, reference, 0.0)
    if abs(late.size - early.size) > 1 or early.size < 8:
        raise SimulationError(f"the kicked run crossed {late.size} times and the unkicked one {early.size}")
    count = min(late.size, early.size)
    late, early = late[:count], early[:count]
    period = numpy.diff(early)
    phase = -2 * math.pi * (late - early)[1:] / period
    middle = early[1:]
    kick_times = numpy.asarray(kick_times, float)
    if kick_times[0] <= middle[0] or kick_times[-1] >= middle[-1]:
        raise SimulationError("a kick lies outside the crossings of the run")
    if end is not None and not kick_times[-1] < end <= middle[-1]:
        raise SimulationError(f"the kicks' readings end at {end * 1e9:.4g} ns, outside the last kick and the run's last crossing")
    bounds = numpy.append(kick_times, middle[-1] + 1e-15 if end is None else end)
    angles, shifts = [], []
    for index, moment in enumerate(kick_times):
        before = numpy.flatnonzero(middle < moment)[-1]
        after = numpy.flatnonzero(middle < bounds[index + 1])[-1]
        if after - before < 3:
            raise SimulationError("the kicks lie fewer than three cycles apart")
        angles.append(2 * math.pi * ((moment - middle[before]) / period[before] % 1.0))
        shifts.append(phase[after] - phase[before])
    return numpy.array(angles), numpy.array(shifts)


def feed_pushing(time, signal, step_start, before, settle, after, step):
    """Signed change of the frequency per ampere of a feed current step (Hz/A), read within one run.

    The frequency is the mean over a window of length before that closes at the step and over one of
    length after that opens settle after it. The change between the halves of the window after, and
    that of the window before carried on to the window after, must stay within a share of the step's
    change, so a run that still drifts before the step or has not settled after it fails instead of
    giving a figure."""
    if not step:
        raise SimulationError("the feed step is zero")
    time = numpy.asarray(time, float)
    edges = crossings(time, signal, 0.0)
    windows = {"before": (step_start - before, step_start), "after": (step_start + settle, step_start + settle + after)}
    read = {}
    for side, (start, stop) in windows.items():
        if start < time[0] or stop > time[-1]:
            raise SimulationError(f"the window {side} the feed step, {start * 1e9:.4g} to {stop * 1e9:.4g} ns, "
                                  f"lies outside the run's {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns")
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < STEP_CYCLES + 1:
            raise SimulationError(f"the window {side} the feed step holds {max(inside.size - 1, 0)} cycles, "
                                  f"fewer than {STEP_CYCLES}: lengthen step_{side}")
        middle = 0.5 * (start + stop)
        read[side] = (frequency(inside), frequency(inside, stop=middle), frequency(inside, start=middle))
    before, after = read["before"][0], read["after"][0]
    tolerance = max(SETTLED_SHARE * abs(after - before), PUSHING_RESOLUTION * abs(step))
    # a drift before the step runs on under the step, from one window's middle to the other's
    _, first, second = read["before"]
    carried = (second - first) * (before / 2 + settle + after / 2) / (before / 2)
    if abs(carried) > tolerance:
        raise SimulationError(f"the oscillator still drifts before the feed step: its frequency moves {second - first:+.4g} Hz "
                              f"across the window before it, {carried:+.4g} Hz by the window after, more than {tolerance:.4g} Hz")
    _, first, second = read["after"]
    if abs(second - first) > tolerance:
        raise SimulationError(f"the feed step has not settled within {settle * 1e9:.4g} ns: the frequency moves {second - first:+.4g} Hz "
                              f"across the window after it, more than {tolerance:.4g} Hz")
    return {"pushing": (after - before) / step, "before": before, "after": after}


class Isf:
    """Phase gained per coulomb into tank_p, rad/C, as a Fourier series in the angle from the
    differential rising crossing; tank_n's is the same half a cycle later."""

    def __init__(self, angles, sensitivity, orders=HARMONICS):
        angles, sensitivity = numpy.asarray(angles, float), numpy.asarray(sensitivity, float)
        if angles.size < 2 * orders + 2 or angles.shape != sensitivity.shape:
            raise SimulationError(f"{angles.size} kicks are too few for {orders} harmonics")
        if not numpy.all(numpy.isfinite(sensitivity)):
            raise SimulationError("a kick's phase is not a number")
        self.orders = orders
        basis = self._basis(angles)
        self.coefficients, *_ = numpy.linalg.lstsq(basis, sensitivity, rcond=None)
        self.residual = float(numpy.sqrt(numpy.mean((basis @ self.coefficients - sensitivity) ** 2)))

    def _basis(self, angles):
        angles = numpy.asarray(angles, float)
        columns = [numpy.ones_like(angles)]
        for order in range(1, self.orders + 1):
            columns += [numpy.cos(order * angles), numpy.sin(order * angles)]
        return numpy.stack(columns, axis=-1)

    def __call__(self, angles):
        return self._basis(angles) @ self.coefficients

    def opposite(self, angles):
        return self(numpy.asarray(angles, float) + math.pi)

    @property
    def rms(self):
        return float(math.sqrt(self.coefficients[0] ** 2 + 0.5 * numpy.sum(self.coefficients[1:] ** 2)))


def isf_run(sim, band, tune, period, step, name="vco_isf"):
    """The kicked and unkicked transients of the vco at one band and tune, both with the feed step."""
    params = {"band": band, "tune": f"{tune:.6g}", "period": f"{period:.6g}", "feed_step": f"{step:.6g}"}
    runs = {}
    # only the unkicked run runs on through the feed step's windows
    for label, kick, pushing in (("kicked", KICK, 0), ("unkicked", 0.0, 1)):
        result = sim.run(f"{name}_{label}", ISF_DECK.read_text(),
                         params=params | {"kick": f"{kick:.6g}", "pushing": pushing}, top=False, seconds=180)
        table = result.table("isf.txt")
        if table.shape[1] != 3:
            raise SimulationError(f"{result.folder / 'isf.txt'} holds {table.shape[1]} columns, not time, difference and tank_p")
        runs[label] = (result, table)
    return runs


def isf_of(runs, step):
    (kicked, wave), (unkicked, still) = runs["kicked"], runs["unkicked"]
    timing = {key: unkicked[key] for key in ("settle", "kick_spacing", "double_start", "double_spacing", "step_start",
                                              "kick_rise", "stop", "step_before", "step_settle", "step_after", "feed_step",
                                              "period")}
    # the kicked run ends shortly after the feed step, and its last steps may bend towards its own end
    span = min(wave.shape[0], still.shape[0])
    shared = numpy.flatnonzero(wave[:span, 0] != still[:span, 0])
    shared = shared[0] if shared.size else span
    if shared < 2 or wave[shared - 1, 0] < timing["step_start"] + timing["period"]:
        raise SimulationError("the kicked and unkicked runs took different time steps before the feed step "
                              "and a period past it")
    wave = wave[:shared]
    if not math.isclose(timing["feed_step"], step, rel_tol=1e-6):
        raise SimulationError(f"{unkicked.log}: the deck's feed step is {timing['feed_step']:.6g} A, not {step:.6g} A")
    singles = timing["settle"] + timing["kick_rise"] + numpy.arange(PHASES) * timing["kick_spacing"]
    doubles = timing["double_start"] + timing["kick_rise"] + numpy.arange(PHASES // 3) * timing["double_spacing"]
    time = wave[:, 0]
    angles, shifts = kick_shifts(time, wave[:, 1], still[:shared, 1], numpy.concatenate([singles, doubles]),
                                 end=timing["step_start"])
    isf = Isf(angles[:PHASES], shifts[:PHASES] / KICK)

    # twice the charge must give twice the phase
    predicted = 2 * KICK * isf(angles[PHASES:])
    linearity = float(numpy.sqrt(numpy.mean((shifts[PHASES:] - predicted) ** 2)) / (2 * KICK * isf.rms))
    if linearity > LINEARITY_LIMIT:
        raise SimulationError(f"double kicks stray {linearity:.1%} of the rms sensitivity from twice the single")

    # feed step within the unkicked run
    time = still[:, 0]
    feed = feed_pushing(time, still[:, 1], timing["step_start"], timing["step_before"], timing["step_settle"],
                        timing["step_after"], step)
    held = feed["before"]

    # cycle before the first kick
    settled = (time >= timing["settle"] - 8 / held) & (time <= timing["settle"])
    common_mode, terms = cycle_harmonics(time[settled], still[settled, 1], still[settled, 2])
    return {"isf": isf, "linearity": linearity, "pushing": feed["pushing"], "frequency": held,
            "common_mode": common_mode, "terms": terms, "angles": angles, "shifts": shifts}


# device noise at the cycle's bias points

def vco_noise_run(sim, band, tune, common_mode, terms, name="vco_noise"):
    params = {"band": band, "tune": f"{tune:.6g}", "common_mode": f"{common_mode:.6g}"}
    for order, (amplitude, phase) in enumerate(terms, 1):
        params |= {f"harmonic{order}": f"{amplitude:.6g}", f"phase{order}": f"{phase:.6g}"}
    result = sim.run(name, VCO_NOISE_DECK.read_text(), params=params, top=False, seconds=30)
    spectra = {}
    for side in SIDES:
        for step in range(ANGLES):
            spectra[side, step] = read_raw(result.folder / f"noise_{side}_{step}.raw")
    return spectra


PART = re.compile(r"[._](1overf|id|igs|igd|igb|rd|rs|rg|rbps|rbpd|rbpb|rbsb|rbdb|corl|thermal)$")


def device_spectra(raw):
    """Flicker and thermal densities (A^2/Hz) of each device, from its onoise vectors."""
    totals, flicker = {}, {}
    for name, values in raw.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        device = name[len("onoise") + 1:]
        part = PART.search(device)
        if part is None:
            totals[device] = values ** 2
        elif part[1] == "1overf":
            flicker[device[:part.start()]] = values ** 2
    if set(flicker) - set(totals):
        raise SimulationError(f"device {sorted(set(flicker) - set(totals))[0]} has flicker noise but no total")
    return {device: {"flicker": flicker.get(device, 0.0 * total),
                     "thermal": numpy.maximum(total - flicker.get(device, 0.0 * total), 0.0)}
            for device, total in totals.items()}


def source_of(device):
    for source, pattern in VCO_SOURCES.items():
        if re.search(pattern, device):
            return source
    raise SimulationError(f"device {device} of the vco deck belongs to no source")


def vco_rates(spectra, isf, carrier, offsets, pushing):
    """One-sided density of dphi/dt, (rad/s)^2/Hz, at the offsets, by source.

    At each angle a device's noise reaches tank_p and tank_n through the held nodes. Its thermal part
    folds down from every harmonic, so the mean over the cycle of the square of the isf-weighted current
    counts. Its flicker part is slow and counts only through the mean of the weighted amplitude, with
    the sign of tank_n's share taken from the sum's cross term and each device's own sign assumed
    fixed over the cycle. The slow noise of the feed and the bias, flicker and thermal at the offsets,
    moves the frequency through the pushing read across the feed step instead, and is kept apart under
    pushing."""
    angles = 2 * math.pi * numpy.arange(ANGLES) / ANGLES
    weight_p, weight_n = isf(angles), isf.opposite(angles)
    grid = spectra["p", 0]["frequency"]
    parts = [[device_spectra(spectra[side, step]) for step in range(ANGLES)] for side in SIDES]
    names = set(parts[0][0]) | set(parts[1][0]) | set(parts[2][0])
    rates = {}
    for device in names:
        source = source_of(device)

        def density(side, step, kind, at):
            found = parts[SIDES.index(side)][step].get(device)
            return loglog(grid, found[kind], at) if found is not None else numpy.zeros_like(numpy.asarray(at, float))

        # thermal, at the carrier
        white = 0.0
        for step in range(ANGLES):
            s_p, s_n, s_sum = (density(side, step, "thermal", carrier) for side in SIDES)
            cross = 0.5 * (s_sum - s_p - s_n)
            white += (weight_p[step] ** 2 * s_p + weight_n[step] ** 2 * s_n + 2 * weight_p[step] * weight_n[step] * cross)
        white = max(float(white) / ANGLES, 0.0)

        # flicker, slow
        if source in FED:
            feed = numpy.mean([density("sum", step, "flicker", offsets) + density("sum", step, "thermal", offsets)
                               for step in range(ANGLES)], axis=0)
            rates["pushing"] = rates.get("pushing", 0.0) + (2 * math.pi * pushing) ** 2 * feed
            slow = 0.0
        else:
            amplitude = numpy.zeros_like(offsets)
            for step in range(ANGLES):
                s_p, s_n, s_sum = (density(side, step, "flicker", offsets) for side in SIDES)
                # one sign at each angle, so that a cross term near zero does not flip it along the offsets
                sign = -1.0 if numpy.sum(s_sum - s_p - s_n) < 0 else 1.0
                amplitude += weight_p[step] * numpy.sqrt(s_p) + sign * weight_n[step] * numpy.sqrt(s_n)
            slow = (amplitude / ANGLES) ** 2
        rates[source] = rates.get(source, 0.0) + white + slow
    return rates


# pump, divider and pfd

def pump_noise(sim, code, tune, name="pump_noise"):
    """Flicker and thermal density (A^2/Hz) of the pump's current into tune with both sides on."""
    bits = {f"bit{bit}": (code >> bit) & 1 for bit in range(6)}
    result = sim.run(name, PUMP_NOISE_DECK.read_text(), params={"tune_lock": f"{tune:.6g}"} | bits, top=False, seconds=30)
    raw = read_raw(result.folder / "pump_noise.raw")
    devices = device_spectra(raw)
    if not devices:
        raise SimulationError(f"{result.folder / 'pump_noise.raw'} holds no device's noise")
    flicker = sum(device["flicker"] for device in devices.values())
    thermal = sum(device["thermal"] for device in devices.values())
    for key in ("sink_ua", "source_ua"):
        if not result[key] > 0:
            raise SimulationError(f"{result.log}: {key} is {result[key]}")
    return {"frequency": raw["frequency"], "flicker": flicker, "thermal": thermal,
            "sink": result["sink_ua"] * 1e-6, "source": result["source_ua"] * 1e-6}


def switched(spectrum, duty, reference, at):
    """Density (A^2/Hz) at the offsets of a noise current that reaches tune only while the pump is on.

    The on-window of duty d at the reference rate has Fourier coefficients d sinc(k d), so the current's
    density at each harmonic of the reference folds down to the offset weighted by their squares. The
    squares add up to d, and the harmonics above the spectrum's last frequency take its last density."""
    if not 0 < duty < 1:
        raise SimulationError(f"the pump's duty is {duty}")
    grid = spectrum["frequency"]
    density = spectrum["flicker"] + spectrum["thermal"]
    at = numpy.asarray(at, float)
    harmonics = int((grid[-1] - at.max()) // reference)
    if harmonics < 1:
        raise SimulationError(f"the pump's noise stops at {grid[-1]:.4g} Hz, below the reference's harmonics")
    total = duty ** 2 * loglog(grid, density, at)
    weights = (duty * numpy.sinc(numpy.arange(1, harmonics + 1) * duty)) ** 2
    for order, weight in enumerate(weights, 1):
        total = total + weight * (loglog(grid, density, order * reference - at) + loglog(grid, density, order * reference + at))
    remainder = max(duty - duty ** 2 - 2 * float(weights.sum()), 0.0)
    return total + remainder * density[-1]


def pulses(time, signal, level):
    """Widths of the high pulses of a signal that begin and end inside the run."""
    _, widths = pulse_widths(time, signal, level)
    if widths.size == 0:
        raise SimulationError("no whole pulse in the run")
    return widths


def edge_slopes(time, signal, level):
    """|dv/dt| at each crossing of the level, either way."""
    slope = numpy.gradient(signal, time)
    places = numpy.flatnonzero(numpy.diff(numpy.sign(signal - level)) != 0)
    if places.size == 0:
        raise SimulationError("a path node never crosses half the supply")
    return numpy.abs(slope[places])


DIVIDER_COLUMNS = ("xconverter.swing", "xconverter.square", "vco_clk", "xprescaler.a", "xprescaler.a_bar",
                   "xprescaler.out_drive", "prescaled", "xprogram.clock_bar", "xprogram.clock", "xprogram.tc_stored",
                   "xprogram.tc_bar", "div_clk", "xpfd.div_b", "xpfd.clock_div", "xpfd.dn_eval", "xpfd.dn_state",
                   "xpfd.dn_pass", "dnb", "dn", "ref", "xpfd.ref_b", "xpfd.clock_ref", "xpfd.up_eval", "xpfd.up_state",
                   "xpfd.up_middle", "up")
# the held nodes of the noise deck, in its order, are the edge columns less dn and ref
HELD = [column for column in DIVIDER_COLUMNS if column not in ("dn", "ref")]


def divider_jitter(sim, params, vdd, name="divider"):
    """Rms time jitter (s) that the divider and pfd add to each comparison, node by node, and the pump's on time.

    A node's noise current i charges its capacitance C for the time of its edge, so its edge moves by
    sqrt(S_i t_edge / 2) / (C dv/dt), with t_edge = vdd / (dv/dt)."""
    def edges_run(label, given):
        result = sim.run(f"{name}_{label}", DIVIDER_EDGES_DECK.read_text(), params=given, top=False, seconds=90)
        table = result.table("edges.txt")
        if table.shape[1] != len(DIVIDER_COLUMNS) + 1:
            raise SimulationError(f"{result.folder / 'edges.txt'} holds {table.shape[1]} columns")
        return table[:, 0], {column: table[:, index + 1] for index, column in enumerate(DIVIDER_COLUMNS)}

    # a second run puts the reference's edge on the divided edge, as in lock, for the pump's on time
    # the first run needs only its first divided edge, which comes within a divided period of the settling
    time, column = edges_run("edges", params | {"periods": 1})
    divided = crossings(time, column["div_clk"], vdd / 2)
    if divided.size == 0:
        raise SimulationError(f"div_clk gave no edge within {time[-1] * 1e9:.4g} ns to place the reference's edge on")
    period = 1 / float(params["reference"])
    delay = (divided[0] - REFERENCE_RISE / 2) % period
    time, column = edges_run("edges_locked", params | {"reference_delay": f"{delay:.6g}"})
    on_time = 0.5 * (numpy.median(pulses(time, column["up"], vdd / 2)) + numpy.median(pulses(time, column["dn"], vdd / 2)))

    noise = sim.run(f"{name}_noise", DIVIDER_NOISE_DECK.read_text(), params=params, top=False, seconds=120)
    nodes = {}
    for index, node in enumerate(HELD):
        spectrum = noise.table(f"noise{index}")
        if spectrum.shape[1] != 3:
            raise SimulationError(f"{noise.folder / f'noise{index}'} holds {spectrum.shape[1]} columns")
        grid, output, referred = spectrum.T
        if numpy.any(referred <= 0):
            raise SimulationError(f"{noise.folder / f'noise{index}'}: the held node shows no admittance")
        admittance = output / referred
        capacitance = admittance[-1] / (2 * math.pi * grid[-1])
        current = float(loglog(grid, output ** 2, HOLD_FREQUENCY))
        slope = float(numpy.median(edge_slopes(time, column[node], vdd / 2)))
        duration = vdd / slope
        nodes[node] = math.sqrt(current * duration / 2) / (capacitance * slope)
    return nodes, on_time


# the loop

def shaped(parameters, offsets, sources):
    """Output phase density (rad^2/Hz) of each source through the loop's transfers.

    sources maps a transfer name to the source's one-sided density at the offsets, in that transfer's input
    unit: rad^2/Hz of free-running phase for vco, A^2/Hz into tune for pump, V^2/Hz in series with the
    filter's resistor for resistor, s^2/Hz at the pfd for divider."""
    transfers = Loop(parameters).transfers(offsets)
    found = {}
    for name, density in sources.items():
        if name not in transfers:
            raise SimulationError(f"the loop has no transfer for {name}")
        density = numpy.asarray(density, float)
        if density.shape != offsets.shape or not numpy.all(numpy.isfinite(density)) or numpy.any(density < 0):
            raise SimulationError(f"the density of {name} is missing, garbled or negative")
        found[name] = numpy.abs(transfers[name]) ** 2 * density
    return found


def jitter(offsets, density, carrier, low=LOW, high=HIGH):
    """Rms jitter (s) of a one-sided phase density (rad^2/Hz) integrated from low to high."""
    offsets, density = numpy.asarray(offsets, float), numpy.asarray(density, float)
    if offsets.ndim != 1 or offsets.shape != density.shape or offsets.size < 2:
        raise SimulationError("a phase density needs matching frequency and density columns")
    if not (numpy.all(numpy.isfinite(offsets)) and numpy.all(numpy.isfinite(density))):
        raise SimulationError("a phase density holds a value that is not a number")
    if numpy.any(numpy.diff(offsets) <= 0) or numpy.any(density < 0):
        raise SimulationError("a phase density's frequency does not rise or its density is negative")
    if offsets[0] > low * (1 + 1e-9) or offsets[-1] < high * (1 - 1e-9):
        raise SimulationError(f"the density covers {offsets[0]:.4g} to {offsets[-1]:.4g} Hz, "
                              f"not {low:.4g} to {high:.4g} Hz")
    if not carrier > 0:
        raise SimulationError(f"the carrier is {carrier} Hz")
    grid = numpy.geomspace(low, high, 4 * GRID_POINTS)
    inside = numpy.exp(numpy.interp(numpy.log(grid), numpy.log(offsets), numpy.log(numpy.maximum(density, 1e-300))))
    power = float(numpy.trapezoid(inside, grid))
    return math.sqrt(power) / (2 * math.pi * carrier)


def offsets(low=LOW, high=HIGH, points=GRID_POINTS):
    return numpy.geomspace(low, high, points)


def estimate(parameters, rates, pump, duty, temperature, comparison, carrier, at=None):
    """Output phase density by source (rad^2/Hz) at the offsets.

    rates: free-running vco densities of dphi/dt by source, (rad/s)^2/Hz; pump: the pump's noise spectrum with
    both sides on; duty: the pump's on time over the reference period; temperature in C; comparison: the rms
    time jitter (s) that the divider and pfd add to each comparison, independent from one to the next."""
    at = offsets() if at is None else numpy.asarray(at, float)
    free = {source: numpy.broadcast_to(rate, at.shape) / (2 * math.pi * at) ** 2 for source, rate in rates.items()}
    inputs = {
        "vco": sum(free.values()),
        "pump": switched(pump, duty, parameters.reference, at),
        "resistor": numpy.full(at.shape, 4 * BOLTZMANN * (temperature + 273.15) * parameters.resistance),
        "divider": numpy.full(at.shape, 2 * comparison ** 2 / parameters.reference),
    }
    output = shaped(parameters, at, inputs)
    vco = numpy.abs(Loop(parameters).transfers(at)["vco"]) ** 2
    parts = {f"vco_{source}": vco * density for source, density in free.items()}
    return at, output, parts
