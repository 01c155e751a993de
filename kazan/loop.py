import math
from dataclasses import dataclass, fields
from numbers import Real

import control
import numpy
from scipy import optimize

from kazan.spice import SimulationError

PHASE_WINDOW = 20e-12
FREQUENCY_WINDOW = 10e-6
GRID_POINTS = 4000


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise SimulationError(f"loop parameter {name} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value):
        raise SimulationError(f"loop parameter {name} is {value}")
    return value


@dataclass(frozen=True)
class Parameters:
    kvco: float
    up_current: float
    down_current: float
    resistance: float
    c1: float
    c2: float
    ratio: float
    reference: float = 80e6
    delay: float = 0.0
    # charge a cycle per second of phase error over the DC current, which short pulses raise
    pulse_gain: float = 1.0

    def __post_init__(self):
        for field in fields(self):
            object.__setattr__(self, field.name, _number(field.name, getattr(self, field.name)))
        # the pump's up pulse sinks, so the loop is negative feedback only for a falling curve
        if self.kvco >= 0:
            raise SimulationError(f"loop parameter kvco is {self.kvco:.4g} Hz/V, not negative")
        for name in ("up_current", "down_current", "resistance", "c1", "c2", "ratio", "reference", "pulse_gain"):
            if getattr(self, name) <= 0:
                raise SimulationError(f"loop parameter {name} is {getattr(self, name):.4g}, not positive")
        if self.delay < 0:
            raise SimulationError(f"loop parameter delay is {self.delay:.4g} s, negative")

    @classmethod
    def from_figures(cls, mapping):
        missing = [field.name for field in fields(cls) if field.name not in mapping]
        if missing:
            raise SimulationError(f"loop parameters {', '.join(missing)} are missing")
        return cls(**{field.name: mapping[field.name] for field in fields(cls)})

    @property
    def pump_current(self):
        return 0.5 * (self.up_current + self.down_current)

    @property
    def pulse_current(self):
        return self.pump_current * self.pulse_gain

    @property
    def period(self):
        return 1.0 / self.reference


class Loop:
    """Charge-pump loop sampled at the reference edges.

    Each comparison delivers the charge Icp*te as a pulse that is short against the reference period,
    and the filter holds it until the next. The pump, filter and oscillator chain is therefore
    discretised impulse-invariant, and the divided phase is read at kT - delay (the modified z-transform
    for a delay that is not a whole number of periods).
    """

    def __init__(self, parameters):
        if not isinstance(parameters, Parameters):
            raise SimulationError("the loop needs its Parameters")
        self.parameters = p = parameters
        period = p.period
        total = p.c1 + p.c2

        # a charge q on tune settles from q/C2 to q/(C1 + C2) with the time constant of R and C1 in series with C2
        self.settling = p.resistance * p.c1 * p.c2 / total
        self.pole = math.exp(-period / self.settling)

        # divided phase after a charge q at t = 0: 2 pi Kvco q / N (t / Ct + C1 tau / (C2 Ct) (1 - exp(-t/tau)))
        self.ramp = 1 / total
        self.step = p.c1 * self.settling / (p.c2 * total)

        # the first sample after a charge comes at 'first' s, whole periods of delay later
        self.whole = int(math.floor(p.delay / period + 1e-12))
        self.first = period - max(p.delay - self.whole * period, 0.0)

        # charge per rad of phase error at the pfd, negative because up sinks
        self.gain = -p.pulse_current / (2 * math.pi * p.reference) * 2 * math.pi * p.kvco / p.ratio

        # the same over the common denominator (z - 1)^2 (z - pole) z^whole
        decayed = math.exp(-self.first / self.settling)
        integrator, decay = numpy.array([1.0, -1.0]), numpy.array([1.0, -self.pole])
        numerator = (self.ramp * self.first * numpy.polymul(integrator, decay)
                     + self.ramp * period * numpy.concatenate([[0.0], decay])
                     + self.step * numpy.polymul(integrator, decay)
                     - self.step * decayed * numpy.polymul(integrator, integrator))
        denominator = numpy.polymul(numpy.polymul(integrator, integrator), decay)
        denominator = numpy.concatenate([denominator, numpy.zeros(self.whole)])
        numerator = self.gain * numerator
        closed = numpy.polyadd(denominator, numerator)
        self.system = control.tf(numerator, denominator, period)
        self.sensitivity = control.tf(denominator, closed, period)

    def open_loop(self, frequency):
        p = self.parameters
        angle = 2j * math.pi * numpy.asarray(frequency, float) / p.reference
        inverse = numpy.exp(-angle)
        # 1 - 1/z, exact near z = 1 where the two integrators make the loop gain large
        difference = -numpy.expm1(-angle)
        chain = (self.ramp * (self.first / difference + p.period * inverse / difference ** 2)
                 + self.step * (1 / difference - math.exp(-self.first / self.settling) / (1 - self.pole * inverse)))
        return self.gain * inverse ** (self.whole + 1) * chain

    def closed_loop(self, frequency):
        gain = self.open_loop(frequency)
        return gain / (1 + gain)

    def stable(self):
        return bool(numpy.all(numpy.abs(numpy.roots(self.sensitivity.den[0][0])) < 1))

    def _grid(self):
        return numpy.geomspace(1.0, self.parameters.reference / 2, GRID_POINTS)

    def _falls_through(self, function, level, what):
        """First frequency of the grid where |function| falls below the level, refined on log f."""
        grid = self._grid()
        magnitude = numpy.abs(function(grid))
        below = numpy.flatnonzero(magnitude < level)
        if below.size == 0:
            raise SimulationError(f"the {what} lies above half the reference frequency")
        if below[0] == 0:
            raise SimulationError(f"the {what} lies below {grid[0]:.4g} Hz")
        low, high = math.log(grid[below[0] - 1]), math.log(grid[below[0]])
        root = optimize.brentq(lambda value: abs(function(math.exp(value))) - level, low, high, xtol=1e-12)
        return math.exp(root)

    def crossover(self):
        return self._falls_through(self.open_loop, 1.0, "crossover")

    def phase_margin(self):
        gain = self.open_loop(self.crossover())
        return math.degrees(numpy.angle(-gain))

    def bandwidth(self):
        if not self.stable():
            raise SimulationError("the closed loop is unstable, so it has no bandwidth")
        return self._falls_through(self.closed_loop, 1 / math.sqrt(2), "closed-loop -3 dB point")

    def peaking_db(self):
        return float(20 * numpy.log10(numpy.max(numpy.abs(self.closed_loop(self._grid())))))

    def static_error(self, overlap):
        """Phase error (s) at which the pump's net charge is zero, for both switches on for the overlap."""
        up, down = self.parameters.up_current, self.parameters.down_current
        if down >= up:
            return overlap * (down - up) / up
        return -overlap * (up - down) / down

    def response(self, phase=0.0, frequency=0.0, cycles=2000):
        """Phase error (s) at each reference edge after an initial phase error (s) and an oscillator
        frequency step (Hz), both from the edge of cycle 0."""
        p = self.parameters
        elapsed = numpy.arange(cycles) * p.period - p.delay
        # the fast oscillator brings each divided edge earlier by the time its extra cycles take
        drift = frequency / p.ratio * numpy.maximum(elapsed, 0.0) / p.reference
        _, errors = control.forced_response(self.sensitivity, T=numpy.arange(cycles) * p.period,
                                            U=phase - drift)
        return numpy.asarray(errors, float)

    def phase_step(self, error, cycles):
        return self.response(phase=error, cycles=cycles)

    def frequency_step(self, step, cycles):
        return self.response(frequency=step, cycles=cycles)

    def lock_time(self, phase=0.0, frequency=0.0, cycles=4000):
        """Seconds from release until the phase error stays within 20 ps and the frequency within 10 ppm,
        for a phase error (s) and an oscillator frequency error (Hz) at release."""
        p = self.parameters
        errors = self.response(phase, frequency, cycles + 1)
        time = numpy.arange(cycles) * p.period
        relative = -numpy.diff(errors) / p.period
        return settle_time(time, relative, errors[:-1])

    def transfers(self, frequency):
        """Transfers to the oscillator's output phase in rad, for sources with continuous spectra below
        half the reference frequency (aliases of the sampled loop are left out)."""
        p = self.parameters
        frequency = numpy.asarray(frequency, float)
        s = 2j * math.pi * frequency
        total = p.c1 + p.c2
        impedance = (1 + s * p.resistance * p.c1) / (s * total * (1 + s * p.resistance * p.c1 * p.c2 / total))
        oscillator = 2 * math.pi * p.kvco / s
        forward = -p.pulse_current / (2 * math.pi) * impedance * oscillator
        loop = 1 + self.open_loop(frequency)
        vco = 1 - forward * numpy.exp(-s * p.delay) / (p.ratio * loop)
        reference = forward / loop
        return {
            "reference": reference,
            "pump": impedance * oscillator * vco,
            "vco": vco,
            "resistor": p.c1 / (total + s * p.resistance * p.c1 * p.c2) * oscillator * vco,
            "divider": 2 * math.pi * p.reference * reference,
        }


def settle_time(time, frequency_error, phase_error, phase_window=PHASE_WINDOW, frequency_window=FREQUENCY_WINDOW):
    """Time of the first sample from which every later one lies within both windows.

    frequency_error is relative to the target, phase_error in seconds, one sample a reference period."""
    time = numpy.asarray(time, float)
    frequency_error = numpy.asarray(frequency_error, float)
    phase_error = numpy.asarray(phase_error, float)
    if time.ndim != 1 or time.size < 2 or time.shape != frequency_error.shape or time.shape != phase_error.shape:
        raise SimulationError("a settling trace needs matching time, frequency and phase columns")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(frequency_error))
            and numpy.all(numpy.isfinite(phase_error))):
        raise SimulationError("a settling trace holds a value that is not a number")
    if numpy.any(numpy.diff(time) <= 0):
        raise SimulationError("a settling trace's time does not rise")
    outside = (numpy.abs(phase_error) >= phase_window) | (numpy.abs(frequency_error) >= frequency_window)
    if outside[-1]:
        raise SimulationError(f"the trace ends {phase_error[-1] * 1e12:.3g} ps and "
                              f"{frequency_error[-1] * 1e6:.3g} ppm off, outside the lock windows")
    last = numpy.flatnonzero(outside)
    return float(time[last[-1] + 1] if last.size else time[0])
