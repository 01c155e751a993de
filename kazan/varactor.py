from dataclasses import dataclass
from pathlib import Path

import numpy
from scipy.interpolate import PchipInterpolator

from kazan.spice import ROOT, SimulationError, read_table

DECK = ROOT / "benches" / "varactor_cv.sp"
SWEEP = "cv.txt"
SAMPLES = 4096


def checked_amplitude(amplitude):
    if not numpy.isfinite(amplitude) or amplitude <= 0:
        raise SimulationError(f"gate amplitude {amplitude} V is not positive, so the tank does not swing")
    return amplitude


def read_sweep(path):
    """Gate grid, tune grid and small-signal gate capacitance C[tune, gate] from a varactor_cv sweep."""
    data = read_table(path)
    if data.shape[1] != 4:
        raise SimulationError(f"{path} is garbled: {data.shape[1]} columns, expected frequency, gate, tune, capacitance")
    if not numpy.all(numpy.isfinite(data)):
        raise SimulationError(f"{path} is garbled: a value is not a number")
    gate_column, tune_column, capacitance_column = data[:, 1], data[:, 2], data[:, 3]
    gate = numpy.unique(numpy.round(gate_column, 6))
    tune = numpy.unique(numpy.round(tune_column, 6))
    if len(gate) < 4 or len(tune) < 2 or len(data) != len(gate) * len(tune):
        raise SimulationError(f"{path} is garbled: {len(data)} rows do not fill a grid of "
                              f"{len(gate)} gate by {len(tune)} tune voltages")
    order = numpy.lexsort((gate_column, tune_column))
    capacitance = capacitance_column[order].reshape(len(tune), len(gate))
    if numpy.any(capacitance <= 0):
        raise SimulationError(f"{path} is garbled: a capacitance is not positive")
    return gate, tune, capacitance


@dataclass
class Waveform:
    """Gate waveform v(theta) = common_mode + amplitude cos(theta) + sum of harmonics.

    harmonics holds (k, amplitude_k, phase_k) for k >= 2, so each adds amplitude_k cos(k theta + phase_k).
    """

    amplitude: float
    common_mode: float
    harmonics: tuple = ()

    def __post_init__(self):
        checked_amplitude(self.amplitude)

    def voltage(self, theta):
        voltage = self.common_mode + self.amplitude * numpy.cos(theta)
        for order, amplitude, phase in self.harmonics:
            voltage = voltage + amplitude * numpy.cos(order * theta + phase)
        return voltage

    def slope(self, theta):
        slope = -self.amplitude * numpy.sin(theta)
        for order, amplitude, phase in self.harmonics:
            slope = slope - order * amplitude * numpy.sin(order * theta + phase)
        return slope


class Varactor:
    """One swept pfet_01v8_lvt in the varactor connection, capacitance in F per device.

    cmin and cmax are the extremes of the whole table. The step approximation uses each row's own.
    """

    def __init__(self, gate, tune, capacitance, width=None, length=None, fingers=None):
        self.gate = numpy.asarray(gate, float)
        self.tune = numpy.asarray(tune, float)
        self.table = numpy.asarray(capacitance, float)
        self.width, self.length, self.fingers = width, length, fingers
        self.cmin = float(self.table.min())
        self.cmax = float(self.table.max())
        self._along_tune = PchipInterpolator(self.tune, self.table, axis=0, extrapolate=False)

    @classmethod
    def from_file(cls, path, width=None, length=None, fingers=None):
        return cls(*read_sweep(path), width, length, fingers)

    @property
    def area(self):
        """Drawn gate area in um^2."""
        return self.width * self.length

    def row(self, tune):
        """Small-signal C against the gate grid at one tune voltage."""
        if not self.tune[0] - 1e-9 <= tune <= self.tune[-1] + 1e-9:
            raise ValueError(f"tune {tune:.3f} V lies outside the sweep's {self.tune[0]:.3f} to {self.tune[-1]:.3f} V")
        return self._along_tune(numpy.clip(tune, self.tune[0], self.tune[-1]))

    def capacitance(self, gate, tune):
        """Small-signal C(v) at gate voltage v and one tune voltage."""
        gate = numpy.asarray(gate, float)
        if gate.min() < self.gate[0] - 1e-9 or gate.max() > self.gate[-1] + 1e-9:
            raise ValueError(f"gate swing {gate.min():.3f} to {gate.max():.3f} V leaves the sweep's "
                             f"{self.gate[0]:.3f} to {self.gate[-1]:.3f} V")
        return PchipInterpolator(self.gate, self.row(tune))(numpy.clip(gate, self.gate[0], self.gate[-1]))

    def cycle(self, tune, waveform, samples=SAMPLES):
        """C(t) over one cycle, sampled at theta = 2 pi n / samples."""
        theta = 2 * numpy.pi * numpy.arange(samples) / samples
        return theta, self.capacitance(waveform.voltage(theta), tune)

    def fourier(self, tune, waveform, samples=SAMPLES):
        """Cosine coefficients C(theta) = c0 + sum ck cos(k theta)."""
        theta, capacitance = self.cycle(tune, waveform, samples)
        spectrum = numpy.fft.rfft(capacitance) / samples
        return numpy.concatenate(([spectrum[0].real], 2 * spectrum[1:].real))

    def small_signal(self, tune, amplitude, common_mode, samples=SAMPLES):
        """Average of C(v(t)) over a cycle: Ceff = c0."""
        return self.fourier(tune, Waveform(amplitude, common_mode), samples)[0]

    def plateaus(self, tune):
        """Lowest and highest small-signal C of the row at one tune voltage."""
        row = self.row(tune)
        return float(row.min()), float(row.max())

    def step(self, tune, amplitude, common_mode):
        """C(v) replaced by a step from the row's cmax to its cmin at its mid-point, fundamental of the charge current.

        Ceff = cmin + (cmax - cmin) (1 - theta0 / pi + sin(2 theta0) / (2 pi)), cos(theta0) = (v_step - Vcm) / A.
        """
        ratio = (self.step_voltage(tune) - common_mode) / checked_amplitude(amplitude)
        theta0 = numpy.arccos(numpy.clip(ratio, -1, 1))
        low, high = self.plateaus(tune)
        return low + (high - low) * (1 - theta0 / numpy.pi + numpy.sin(2 * theta0) / (2 * numpy.pi))

    def step_voltage(self, tune):
        """Gate voltage at which the row's small-signal C crosses the mean of its plateaus."""
        middle = sum(self.plateaus(tune)) / 2
        row = self.row(tune) - middle
        crossings = numpy.nonzero(numpy.sign(row[:-1]) != numpy.sign(row[1:]))[0]
        if len(crossings) == 0:
            # capacitance falls with gate voltage, so a row wholly above the middle steps beyond the sweep's top
            return numpy.inf if row[0] > 0 else -numpy.inf
        index = crossings[0]
        fraction = row[index] / (row[index] - row[index + 1])
        return self.gate[index] + fraction * (self.gate[index + 1] - self.gate[index])

    def fundamental(self, tune, amplitude, common_mode, harmonics=(), samples=SAMPLES):
        """Ceff = Re(I1 / (j w V1)), from the fundamentals of the charge current i = C(v) dv/dt and of v.

        The ratio is real for a pure cosine, where it equals c0 - c2 / 2 in the cosine coefficients of C(t).
        Harmonics out of phase with the fundamental give it an imaginary part, which is dropped.
        """
        waveform = Waveform(amplitude, common_mode, tuple(harmonics))
        if not waveform.harmonics:
            coefficients = self.fourier(tune, waveform, samples)
            return coefficients[0] - coefficients[2] / 2
        theta, capacitance = self.cycle(tune, waveform, samples)
        current = capacitance * waveform.slope(theta)
        current_fundamental = numpy.fft.rfft(current)[1]
        voltage_fundamental = numpy.fft.rfft(waveform.voltage(theta))[1]
        return (current_fundamental / (1j * voltage_fundamental)).real

    def effective(self, method, tune, amplitude, common_mode, harmonics=()):
        if method == "small_signal":
            return self.small_signal(tune, amplitude, common_mode)
        if method == "step":
            return self.step(tune, amplitude, common_mode)
        if method == "fundamental":
            return self.fundamental(tune, amplitude, common_mode, harmonics)
        raise ValueError(f"unknown method {method}")

    def midpoint(self, common_mode):
        """Tune voltage at which the small-signal C at the gate's common mode crosses (cmin + cmax) / 2."""
        middle = (self.cmin + self.cmax) / 2
        column = numpy.array([self.capacitance(common_mode, tune) for tune in self.tune]) - middle
        crossings = numpy.nonzero(numpy.sign(column[:-1]) != numpy.sign(column[1:]))[0]
        if len(crossings) == 0:
            raise ValueError(f"the capacitance at a gate of {common_mode:.3f} V never crosses its middle over the sweep")
        index = crossings[0]
        fraction = column[index] / (column[index] - column[index + 1])
        return self.tune[index] + fraction * (self.tune[index + 1] - self.tune[index])


METHODS = ("small_signal", "step", "fundamental")


def simulate(sim, width, length, fingers, name="varactor_cv", **sweep):
    """Run the C-V sweep at the simulator's corner and return the device it describes."""
    params = {"w": width, "l": length, "nf": fingers, **sweep}
    result = sim.run(name, DECK.read_text(), params=params, top=False, seconds=30)
    if result["points"] < 1:
        raise SimulationError(f"{result.log}: the sweep wrote no points")
    return Varactor.from_file(Path(result.folder) / SWEEP, width, length, fingers)
