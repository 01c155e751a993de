import re
from dataclasses import dataclass
from pathlib import Path

import numpy

from kazan.spice import ROOT, SimulationError

DECK = ROOT / "benches" / "tank_fixed.sp"
ADMITTANCE = "admittance.txt"
REST = ROOT / "benches" / "tank_rest.sp"
DRIVE = "drive.txt"
# the drive is periodic and the bank has settled, so four cycles read the fundamental as ten do
CYCLES = 4
STEPS = 200
VARACTOR = ROOT / "analog" / "varactor.sp"
VCO_BENCH = ROOT / "benches" / "vco.sp"
# elements of the vco bench that the tank decks replace: the varactor, its tune network and the kick
REPLACED = re.compile(r"^(xvaractor|ikick|vtune|rtune|cfilter|cw_tune)\b", re.I)
DRIVES = re.compile(r"^(idrive|vdrive)", re.I)
DEVICE = "sky130_fd_pr__pfet_01v8_lvt"
AMPLITUDE_STEP = 0.01


@dataclass
class Device:
    width: float
    length: float
    fingers: int


def varactor_devices(path=VARACTOR):
    """Devices of one side of the varactor pair: the pfet_01v8_lvt instances whose gate is tank_p."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not found")
    text = re.sub(r"\n\+", " ", path.read_text())
    sides = {"tank_p": [], "tank_n": []}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[5].lower() != DEVICE:
            continue
        sizes = dict(re.findall(r"(\w+)\s*=\s*([-+.\deE]+)", line))
        try:
            device = Device(float(sizes["w"]), float(sizes["l"]), int(float(sizes.get("nf", 1))))
        except KeyError as missing:
            raise SimulationError(f"{path}: {words[0]} gives no {missing.args[0]}") from None
        if words[2] in sides:
            sides[words[2]].append(device)
    if not sides["tank_p"]:
        raise SimulationError(f"{path}: no {DEVICE} has its gate on tank_p")
    if sorted(map(repr, sides["tank_p"])) != sorted(map(repr, sides["tank_n"])):
        raise SimulationError(f"{path}: the two sides of the varactor pair differ")
    return sides["tank_p"]


def elements(path):
    """Element lines of a deck outside its .control block, with single spaces, and its .param defaults."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text)
    lines, params = set(), {}
    for line in text.splitlines()[1:]:
        line = " ".join(line.split())
        if not line or line.startswith("*"):
            continue
        if line.lower().startswith(".param"):
            params.update(re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]))
        elif not line.startswith("."):
            lines.add(line)
    return lines, params


def check_surroundings(deck, bench=VCO_BENCH):
    """The tank deck must hold exactly the vco bench's tank, loads and bias, less the varactor."""
    bench_lines, bench_params = elements(bench)
    deck_lines, deck_params = elements(deck)
    expected = {line for line in bench_lines if not REPLACED.match(line)}
    present = {line for line in deck_lines if not DRIVES.match(line)}
    differences = sorted(expected ^ present)
    if differences:
        raise SimulationError(f"{Path(deck).name} no longer matches the tank of {Path(bench).name}: {differences[0]}")
    for name in set(bench_params) & set(deck_params) - {"band", "tune"}:
        if bench_params[name] != deck_params[name]:
            raise SimulationError(f"{Path(deck).name} sets {name} = {deck_params[name]}, "
                                  f"{Path(bench).name} {bench_params[name]}")


def fit_admittance(frequency, susceptance):
    """Inductance and capacitance of a parallel LC from its susceptance B = w C - 1 / (w L)."""
    omega = 2 * numpy.pi * numpy.asarray(frequency, float)
    # columns in pF and 1/nH keep the least-squares system well scaled
    columns = numpy.vstack([omega * 1e-12, -1 / (omega * 1e-9)]).T
    (capacitance, inverse_inductance), *_ = numpy.linalg.lstsq(columns, susceptance, rcond=None)
    if capacitance <= 0 or inverse_inductance <= 0:
        raise SimulationError("the tank's admittance is not that of a parallel LC")
    return 1e-9 / inverse_inductance, capacitance * 1e-12


def simulate_fixed(sim, band, name=None):
    """Differential inductance and fixed capacitance of the tank at one band, from an AC run without the varactor."""
    check_surroundings(DECK)
    result = sim.run(name or f"tank_fixed_band{band}", DECK.read_text(), params={"band": band}, top=False, seconds=30)
    data = result.table(ADMITTANCE)
    if data.shape[1] != 3 or len(data) != int(result["rows"]):
        raise SimulationError(f"{result.folder / ADMITTANCE} is garbled: expected frequency, conductance, susceptance")
    return fit_admittance(data[:, 0], data[:, 2])


def simulate_rest(sim, band, frequency, common_mode, amplitude, harmonics=(), name=None):
    """B / w of the tank without its varactor, differential, driven at its own waveform.

    The tank nodes are driven with v = Vcm + A cos(theta) + harmonics, tank_n half a cycle behind, and the
    fundamental of the drive current is taken over whole cycles after the bias has settled.
    """
    params = {"band": band, "frequency": f"{frequency:.9g}", "common_mode": f"{common_mode:.6g}",
              "amplitude": f"{amplitude:.6g}", "cycles": CYCLES, "steps": STEPS}
    for order, value, phase in harmonics:
        if not 2 <= order <= 5:
            raise ValueError(f"harmonic {order} is outside the bench's 2 to 5")
        params[f"harmonic{order}"] = f"{value:.6g}"
        params[f"phase{order}"] = f"{numpy.degrees(phase):.6g}"
    check_surroundings(REST)
    result = sim.run(name or f"tank_rest_band{band}", REST.read_text(), params=params, top=False, seconds=30)
    data = result.table(DRIVE)
    samples = CYCLES * STEPS
    if data.shape[1] != 5 or len(data) != int(result["rows"]) or len(data) < samples:
        raise SimulationError(f"{result.folder / DRIVE} is garbled: expected {samples} rows of time, "
                              "v(tank_p), v(tank_n), i(vdrive_p), i(vdrive_n)")
    data = data[:samples]
    # ngspice gives a source's current into its + terminal, so the tank draws the negative of it
    current = (data[:, 4] - data[:, 3]) / 2
    voltage = data[:, 1] - data[:, 2]
    admittance = numpy.fft.rfft(current)[CYCLES] / numpy.fft.rfft(voltage)[CYCLES]
    return admittance.imag / (2 * numpy.pi * frequency)


class Tank:
    """One band: the coil, every fixed capacitance, and the varactor pair across the tank.

    Each side's gates carry the effective capacitance Ceff to the tune node, so the pair adds Ceff / 2 across
    the tank, and f = 1 / (2 pi sqrt(L (C_fixed + n Ceff / 2))) with L and C_fixed differential.
    """

    def __init__(self, inductance, fixed_capacitance, varactor, devices=1):
        self.inductance = inductance
        self.fixed_capacitance = fixed_capacitance
        self.varactor = varactor
        self.devices = devices

    def capacitance(self, tune, amplitude, common_mode, method="fundamental", harmonics=(), fixed=None):
        effective = self.varactor.effective(method, tune, amplitude, common_mode, harmonics)
        return (self.fixed_capacitance if fixed is None else fixed) + self.devices * effective / 2

    def frequency(self, tune, amplitude, common_mode, method="fundamental", harmonics=(), fixed=None):
        capacitance = self.capacitance(tune, amplitude, common_mode, method, harmonics, fixed)
        return 1 / (2 * numpy.pi * numpy.sqrt(self.inductance * capacitance))

    def fixed_from_rest(self, susceptance, frequency):
        """Fixed capacitance from the rest's large-signal B / w at a frequency, less the coil's -1 / (w^2 L)."""
        return susceptance + 1 / ((2 * numpy.pi * frequency) ** 2 * self.inductance)

    def tuning(self, tune, amplitude, common_mode, method="fundamental", harmonics=None):
        """f at each tune point, with the tank's own amplitude and common mode there."""
        harmonics = harmonics if harmonics is not None else [()] * len(tune)
        return numpy.array([self.frequency(*point, method, extra)
                            for point, extra in zip(zip(tune, amplitude, common_mode), harmonics)])

    def am_fm(self, tune, amplitude, common_mode, method="fundamental"):
        """df/dA at one point, Hz per volt of single-ended amplitude."""
        above = self.frequency(tune, amplitude + AMPLITUDE_STEP, common_mode, method)
        below = self.frequency(tune, amplitude - AMPLITUDE_STEP, common_mode, method)
        return (above - below) / (2 * AMPLITUDE_STEP)


def harmonics(time, voltage, orders=5):
    """Common mode, amplitude and harmonics of a periodic tank voltage over the whole cycles it holds.

    Returns (common_mode, amplitude, [(k, amplitude_k, phase_k)]) for v = Vcm + A cos(theta) +
    sum amplitude_k cos(k theta + phase_k), with theta = 0 at the fundamental's peak, as kazan.varactor.Waveform takes them.
    The cycles are found from the upward crossings of the voltage through its mean.
    """
    time, voltage = numpy.asarray(time, float), numpy.asarray(voltage, float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 16 or numpy.any(numpy.diff(time) <= 0):
        raise SimulationError("the tank waveform is missing or garbled")
    centred = voltage - voltage.mean()
    rising = numpy.nonzero((centred[:-1] < 0) & (centred[1:] >= 0))[0]
    if len(rising) < 3:
        raise SimulationError("the tank waveform holds fewer than two whole cycles")
    share = -centred[rising] / (centred[rising + 1] - centred[rising])
    crossings = time[rising] + share * (time[rising + 1] - time[rising])
    cycles = len(crossings) - 1
    samples = 256 * cycles
    grid = numpy.linspace(crossings[0], crossings[-1], samples, endpoint=False)
    spectrum = numpy.fft.rfft(numpy.interp(grid, time, voltage)) / samples
    fundamental = 2 * spectrum[cycles]
    terms = []
    for order in range(2, orders + 1):
        component = 2 * spectrum[order * cycles]
        phase = numpy.angle(component) - order * numpy.angle(fundamental)
        terms.append((order, float(abs(component)), float(numpy.angle(numpy.exp(1j * phase)))))
    return float(spectrum[0].real), float(abs(fundamental)), terms


def kvco(tune, frequency):
    """Least-squares slope of a tuning curve, Hz/V."""
    tune, frequency = numpy.asarray(tune, float), numpy.asarray(frequency, float)
    if tune.size < 2 or tune.shape != frequency.shape:
        raise ValueError("a tuning curve needs two or more points of tune and frequency")
    return numpy.polyfit(tune, frequency, 1)[0]
