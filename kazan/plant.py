import json
import math
from numbers import Real
from pathlib import Path

import numpy
from scipy.interpolate import CubicSpline

from kazan.spice import SimulationError

TABLE_STEP = 1e-3
CODES = 64
BANDS = 4
TAPS = 3

# tt curves in MHz, each band's taps, buffer time constant, divider delay and filter with the varactor's load
# on tune at the lock point, from the model part's plant of one run at tt on commit ae4de20 (the vco, preset,
# divider and model parts of the blocks bench, python -m kazan.blocks --parts vco,preset,divider,model, schematic
# with wire loads and the extracted prescaler)
NOMINAL_TUNE = [0.3 + 1.3 * step / 12 for step in range(13)]
NOMINAL_FREQUENCY = {
    0: [2789.303, 2788.980, 2787.837, 2783.879, 2772.433, 2748.332, 2710.475, 2663.981, 2614.020, 2563.514,
        2513.317, 2466.328, 2430.113],
    1: [2645.520, 2645.254, 2644.320, 2641.042, 2631.250, 2609.831, 2575.584, 2532.816, 2486.715, 2440.274,
        2394.903, 2354.055, 2325.990],
    2: [2521.149, 2520.933, 2520.177, 2517.490, 2509.206, 2490.316, 2459.271, 2419.778, 2376.943, 2333.769,
        2292.232, 2257.066, 2235.069],
    3: [2411.838, 2411.664, 2411.056, 2408.887, 2401.998, 2385.604, 2357.718, 2321.500, 2281.472, 2241.228,
        2203.257, 2172.515, 2154.676],
}
NOMINAL_TAPS = [[0.9985, 1.1940, 1.3932], [0.9887, 1.1846, 1.3852],
                [0.9829, 1.1790, 1.3806], [0.9808, 1.1773, 1.3794]]
NOMINAL_SETTLING = 30.4e-9
NOMINAL_DELAY = 629e-12
NOMINAL_RESISTANCE = 8.06e3
NOMINAL_C1 = 120.6e-12
NOMINAL_C2 = 8.66e-12
PUMP_STEP = 1.25e-6
COMPLIANCE_LOW = 0.3
COMPLIANCE_HEADROOM = 0.2


def _number(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(float(value)):
        raise SimulationError(f"plant parameter {name} is {value!r}, not a finite number")
    if positive and value <= 0:
        raise SimulationError(f"plant parameter {name} is {value!r}, not positive")
    return float(value)


def _numbers(name, values, size=None):
    if not isinstance(values, (list, tuple, numpy.ndarray)):
        raise SimulationError(f"plant parameter {name} is not a list")
    values = [_number(f"{name}[{index}]", value) for index, value in enumerate(values)]
    if size is not None and len(values) != size:
        raise SimulationError(f"plant parameter {name} holds {len(values)} values, not {size}")
    return values


class Curve:
    """One band's tuning curve as a dense table of frequency and slope against tune."""

    def __init__(self, tune, frequency):
        tune, frequency = numpy.asarray(tune, float), numpy.asarray(frequency, float)
        if tune.size < 4 or numpy.any(numpy.diff(tune) <= 0):
            raise SimulationError("a tuning curve needs four or more points in rising tune")
        if numpy.any(frequency <= 0):
            raise SimulationError("a tuning curve holds a frequency that is not positive")
        self.tune, self.measured = tune, frequency
        spline = CubicSpline(tune, frequency)
        self.low, self.high = float(tune[0]), float(tune[-1])
        grid = numpy.arange(self.low, self.high + TABLE_STEP / 2, TABLE_STEP)
        self.frequency = spline(grid).tolist()
        self.slope = spline(grid, 1).tolist()
        self.last = len(grid) - 1
        self.spline = spline

    def __call__(self, tune):
        """Frequency and slope at a tune, both held at the table's ends outside the measured range."""
        position = (tune - self.low) / TABLE_STEP
        if position <= 0:
            return self.frequency[0], 0.0
        if position >= self.last:
            return self.frequency[self.last], 0.0
        index = int(position)
        share = position - index
        slope = self.slope[index] + share * (self.slope[index + 1] - self.slope[index])
        return self.frequency[index] + share * (self.frequency[index + 1] - self.frequency[index]), slope


class Plant:
    """Oscillator, preset, pump, filter and divider around pll_ctrl, stepped one reference period at a time.

    The filter is exact for a pump current that is constant between events. Within a segment the
    oscillator's frequency is linear in tune about the segment's start, which for the few mV that tune
    moves in one period leaves an error far below one part per million.
    """

    def __init__(self, curves, taps, settling, up_currents, down_currents, resistance, c1, c2, delay,
                 reference=80e6, vdd=1.8, overlap=0.0, shift=0.0, corner="", source="", compliance=None):
        if not isinstance(curves, (list, tuple)) or len(curves) != BANDS:
            raise SimulationError(f"the plant needs {BANDS} tuning curves")
        self.curves_given = []
        for band, curve in enumerate(curves):
            if not isinstance(curve, dict) or "tune" not in curve or "frequency" not in curve:
                raise SimulationError(f"band {band}: tuning curve is missing")
            tune = _numbers(f"band {band} tune", curve["tune"])
            frequency = _numbers(f"band {band} frequency", curve["frequency"], len(tune))
            self.curves_given.append({"band": band, "tune": tune, "frequency": frequency})
        if not isinstance(taps, (list, tuple)) or len(taps) != BANDS:
            raise SimulationError(f"the plant needs the {TAPS} taps of each of {BANDS} bands")
        self.taps = [_numbers(f"band {band} taps", levels, TAPS) for band, levels in enumerate(taps)]
        for band, levels in enumerate(self.taps):
            if not levels[0] < levels[1] < levels[2]:
                raise SimulationError(f"plant taps {levels} of band {band} are out of order")
        self.settling = _number("settling", settling, positive=True)
        self.up_currents = _numbers("up_currents", up_currents, CODES)
        self.down_currents = _numbers("down_currents", down_currents, CODES)
        if min(self.up_currents + self.down_currents) < 0:
            raise SimulationError("a pump current is negative")
        self.resistance = _number("resistance", resistance, positive=True)
        self.c1 = _number("c1", c1, positive=True)
        self.c2 = _number("c2", c2, positive=True)
        self.delay = _number("delay", delay)
        self.reference = _number("reference", reference, positive=True)
        self.vdd = _number("vdd", vdd, positive=True)
        self.overlap = _number("overlap", overlap)
        self.shift = _number("shift", shift)
        if self.delay < 0 or self.overlap < 0:
            raise SimulationError("plant delay and overlap must not be negative")
        # the pump's compliance, 0.3 V to VDD-0.2 V unless given
        given = (COMPLIANCE_LOW, self.vdd - COMPLIANCE_HEADROOM) if compliance is None else compliance
        self.compliance = tuple(_numbers("compliance", given, 2))
        if not 0.0 <= self.compliance[0] < self.compliance[1] <= self.vdd:
            raise SimulationError(f"plant compliance {self.compliance} does not lie inside the supply")
        self.railed = 0
        self.railed_at = None
        self.corner, self.source = str(corner), str(source)
        self.curves = [Curve(curve["tune"], numpy.asarray(curve["frequency"]) * (1 + self.shift))
                       for curve in self.curves_given]

        self.period = 1 / self.reference
        total = self.c1 + self.c2
        self._total = total
        self._share = self.c1 / total
        self._tau = self.resistance * self.c1 * self.c2 / total
        self._tau1 = self.resistance * self.c1

        self.enabled, self.band, self.pump_code, self.hold, self.tap, self.ratio = False, 0, 1, True, 1, 31
        self.time = 0.0
        self.tune = self.taps[self.band][1]
        self.integrator = self.tune
        self.phase_error = 0.0
        self.trace = []
        self._clamp = None
        self._count = 0.0
        self._target = self.ratio
        self._pending = []
        self._up = self._down = False
        self._since = 0.0
        self._reset = None

    @classmethod
    def nominal(cls, shift=0.0):
        curves = [{"band": band, "tune": NOMINAL_TUNE, "frequency": [value * 1e6 for value in NOMINAL_FREQUENCY[band]]}
                  for band in range(BANDS)]
        return cls(curves, NOMINAL_TAPS, NOMINAL_SETTLING, [code * PUMP_STEP for code in range(CODES)],
                   [code * PUMP_STEP for code in range(CODES)], NOMINAL_RESISTANCE, NOMINAL_C1, NOMINAL_C2,
                   NOMINAL_DELAY, shift=shift, corner="tt", source="nominal")

    def parameters(self):
        return {"curves": self.curves_given, "taps": self.taps, "settling": self.settling,
                "up_currents": self.up_currents, "down_currents": self.down_currents,
                "resistance": self.resistance, "c1": self.c1, "c2": self.c2, "delay": self.delay,
                "reference": self.reference, "vdd": self.vdd, "overlap": self.overlap, "shift": self.shift,
                "compliance": list(self.compliance), "corner": self.corner, "source": self.source}

    def to_json(self, path):
        Path(path).write_text(json.dumps(self.parameters(), indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        try:
            given = json.loads(Path(path).read_text())
        except (OSError, ValueError) as error:
            raise SimulationError(f"{path}: {error}") from None
        if not isinstance(given, dict):
            raise SimulationError(f"{path} does not hold the plant's parameters")
        names = ["curves", "taps", "settling", "up_currents", "down_currents", "resistance", "c1", "c2", "delay",
                 "reference", "vdd", "overlap", "shift"]
        missing = [name for name in names if name not in given]
        if missing:
            raise SimulationError(f"{path}: plant parameters {', '.join(missing)} are missing")
        unknown = sorted(set(given) - set(names) - {"corner", "source", "compliance"})
        if unknown:
            raise SimulationError(f"{path}: unknown plant parameters {', '.join(unknown)}")
        return cls(**given)

    def levels(self, band=None):
        """Low, middle and high tap of a band, the band in use by default."""
        return self.taps[self.band if band is None else band]

    def set_controls(self, enabled, band, pump_code, hold, tap, ratio):
        if band not in range(BANDS) or tap not in range(TAPS) or pump_code not in range(CODES) or ratio < 1:
            raise SimulationError(f"plant controls band {band}, tap {tap}, code {pump_code}, ratio {ratio} "
                                  "are out of range")
        if hold or not enabled:
            self._up = self._down = False
            self._reset = None
        self.enabled, self.band, self.pump_code = bool(enabled), int(band), int(pump_code)
        self.hold, self.tap, self.ratio = bool(hold), int(tap), int(ratio)

    def clamp(self, tune=None):
        self._clamp = None if tune is None else _number("clamp", tune)
        if self._clamp is not None:
            self.tune = self._clamp

    def slip(self, cycles):
        self._count += _number("slip", cycles)

    @property
    def frequency(self):
        return self.curves[self.band](self.tune)[0] if self.enabled else 0.0

    def _current(self):
        if not self.enabled or self.hold or self._clamp is not None:
            return 0.0
        current = 0.0
        if self._up:
            current -= self.up_currents[self.pump_code]
        if self._down:
            current += self.down_currents[self.pump_code]
        return current

    def _profile(self, start, current, span):
        """Tune, integrator and the integral of tune over the span from the start state."""
        tune, integrator = start
        if self._clamp is not None or (self.hold and self.enabled):
            target = self._clamp if self._clamp is not None else self.taps[self.band][self.tap]
            if self._clamp is not None:
                driven, integral_driven = target, target * span
            else:
                decay = math.exp(-span / self.settling)
                driven = target + (tune - target) * decay
                integral_driven = target * span + (tune - target) * self.settling * (1 - decay)
            # the integrator follows tune through R, for a tune that settles exponentially to its target
            offset = integrator - target
            slow = math.exp(-span / self._tau1)
            if self._clamp is not None or abs(self._tau1 - self.settling) < 1e-15:
                follow = 0.0
            else:
                follow = (tune - target) * self.settling / (self.settling - self._tau1) * \
                    (math.exp(-span / self.settling) - slow)
            return driven, target + offset * slow + follow, integral_driven
        mean = (self.c1 * integrator + self.c2 * tune) / self._total
        difference = tune - integrator
        final = current * self.resistance * self._share
        decay = math.exp(-span / self._tau)
        difference_end = final + (difference - final) * decay
        mean_end = mean + current * span / self._total
        tune_end = mean_end + self._share * difference_end
        integral = (mean * span + current * span * span / (2 * self._total)
                    + self._share * (final * span + (difference - final) * self._tau * (1 - decay)))
        return tune_end, tune_end - difference_end, integral

    def _segment(self, span):
        """Advance the filter and the oscillator by span, or to the oscillator's next crossing of the
        divider's count if that comes first; returns the time advanced, the cycles and whether it crossed."""
        start = (self.tune, self.integrator)
        current = self._current()
        if not self.enabled:
            self.tune, self.integrator, _ = self._profile(start, 0.0, span)
            return span, 0.0, False
        if self._count >= self._target:
            self._count -= self._target
            self._target = self.ratio
            return 0.0, 0.0, True
        frequency, slope = self.curves[self.band](self.tune)
        tune_end, integrator_end, integral = self._profile(start, current, span)
        count_end = self._count + frequency * span + slope * (integral - self.tune * span)
        if count_end < self._target:
            cycles = count_end - self._count
            self.tune, self.integrator, self._count = tune_end, integrator_end, count_end
            return span, cycles, False

        # newton steps on the crossing time
        remaining = self._target - self._count
        elapsed = min(max(remaining / frequency, 0.0), span)
        for _ in range(6):
            tune_at, _, integral = self._profile(start, current, elapsed)
            error = self._count + frequency * elapsed + slope * (integral - self.tune * elapsed) - self._target
            step = error / (frequency + slope * (tune_at - self.tune))
            elapsed = min(max(elapsed - step, 0.0), span)
            if abs(step) < 1e-16:
                break
        self.tune, self.integrator, _ = self._profile(start, current, elapsed)
        self._count = 0.0
        self._target = self.ratio
        return elapsed, remaining, True

    def _rail(self):
        low, high = self.compliance
        if self._clamp is None and not low <= self.tune <= high:
            # the pump holds tune at its compliance, and a closed loop that runs into it is counted
            if self.enabled and not self.hold:
                self.railed += 1
                if self.railed_at is None:
                    self.railed_at = self.time
            self.tune = min(max(self.tune, low), high)

    def _compare(self, now, reference):
        if self.hold or not self.enabled:
            return
        if reference:
            if self._down and not self._up:
                self.phase_error = self._since - now
                self._up = True
                self._reset = now + self.overlap
            elif not self._up:
                self._up, self._since = True, now
        else:
            if self._up and not self._down:
                self.phase_error = now - self._since
                self._down = True
                self._reset = now + self.overlap
            elif not self._down:
                self._down, self._since = True, now
        if self._reset is not None and self._reset <= now:
            self._up = self._down = False
            self._reset = None

    def advance(self):
        start, period = self.time, self.period
        end = start + period
        now = start
        self._compare(now, True)
        edges = []
        cycles = 0.0
        while True:
            next_event = end
            if self._pending and self._pending[0] < next_event:
                next_event = self._pending[0]
            if self._reset is not None and self._reset < next_event:
                next_event = self._reset
            if next_event > now:
                elapsed, advanced, crossed = self._segment(next_event - now)
                cycles += advanced
                self._rail()
                if crossed:
                    now += elapsed
                    self._pending.append(now + self.delay)
                    continue
            now = next_event
            if now >= end:
                break
            if self._reset is not None and self._reset <= now:
                self._up = self._down = False
                self._reset = None
            while self._pending and self._pending[0] <= now:
                edge = self._pending.pop(0)
                edges.append(edge - start)
                self._compare(edge, False)
        self.time = end
        self.trace.append((start, cycles / period, self.phase_error, self.tune))
        return edges
