import math

import numpy
from scipy import optimize

from kazan.loop import Parameters
from kazan.plant import CODES
from kazan.spice import ROOT, SimulationError

PUMP_DECK = ROOT / "benches" / "pump_code.sp"
FILTER_DECK = ROOT / "benches" / "loop_filter.sp"
LOAD_DECK = ROOT / "benches" / "tune_load.sp"
PULSE_DECK = ROOT / "benches" / "loop_pump_gain.sp"
REFERENCE = 80e6
BITS = 6
FIT_LIMIT = 0.02
# the tune load deck's step, and the share of it that tune must reach on its plateaus
LOAD_STEP = 0.02
LOAD_REACH = 0.05
LOAD_RANGE = (0.2e-12, 5e-12)
# the loop bench's phase step, over which the pulse deck reads the pump's gain from the lock point
PULSE_STEP = 100e-12
# three cycles after two give the charge within 1 aC of eight after four at ff_cold, in half the time
PULSE_CYCLES = {"cycles": 5, "settle": 2}
PULSE_SECONDS = 60


def bits(code):
    return {f"bit{bit}": (code >> bit) & 1 for bit in range(BITS)}


def per_code(legs):
    """Current of every code as the sum of its bits' legs."""
    return [sum(legs[bit] for bit in range(BITS) if code >> bit & 1) for code in range(CODES)]


def finite(values, what):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SimulationError(f"{what}: {name} is {value!r}, not a number")
    return values


def filter_elements(table):
    """R, C1 and C2 of C2 across R in series with C1, fitted to the filter's admittance against frequency."""
    table = numpy.asarray(table, float)
    if table.ndim != 2 or table.shape[1] != 3 or table.shape[0] < 10:
        raise SimulationError(f"loop filter table has shape {table.shape}, not frequency, real and imaginary")
    if not numpy.all(numpy.isfinite(table)) or numpy.any(table[:, 0] <= 0):
        raise SimulationError("loop filter table holds a value that is not a number")
    omega = 2 * math.pi * table[:, 0]
    admittance = table[:, 1] + 1j * table[:, 2]
    if admittance[0].imag <= 0 or admittance[-1].real <= 0 or admittance[-1].imag <= 0:
        raise SimulationError("loop filter admittance is not that of a capacitive network with a series resistor")

    def model(elements, omega):
        resistance, c1, c2 = numpy.exp(elements)
        return 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * resistance * c1)

    def residual(elements):
        error = (model(elements, omega) - admittance) / numpy.abs(admittance)
        return numpy.concatenate([error.real, error.imag])

    total = admittance[0].imag / omega[0]
    c2 = admittance[-1].imag / omega[-1]
    guess = numpy.log([1 / admittance[-1].real, max(total - c2, 0.1 * total), c2])
    fit = optimize.least_squares(residual, guess, x_scale=1.0)
    worst = float(numpy.max(numpy.abs(model(fit.x, omega) - admittance) / numpy.abs(admittance)))
    if not fit.success or worst > FIT_LIMIT:
        raise SimulationError(f"the loop filter does not fit R in series with C1 and C2 across ({worst:.1%} off)")
    resistance, c1, c2 = (float(value) for value in numpy.exp(fit.x))
    return {"resistance": resistance, "c1": c1, "c2": c2, "fit_error": worst}


def loop_filter(sim, tune, name="loop_filter"):
    result = sim.run(name, FILTER_DECK.read_text(), params={"tune_dc": f"{tune:.6g}"}, top=False, seconds=30)
    return filter_elements(result.table("loop_filter.txt"))


def load_of(values, what):
    """Capacitance in F that tune sees at the varactor, from the tune load deck's printed figures."""
    names = ("load_pf", "tune_step_v", "frequency_ghz", "amplitude_v")
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{what}: the tune load deck printed no {', '.join(missing)}")
    values = finite({name: values[name] for name in names}, what)
    if values["frequency_ghz"] <= 0 or values["amplitude_v"] <= 0:
        raise SimulationError(f"{what}: the tank does not oscillate")
    if abs(values["tune_step_v"] / LOAD_STEP - 1) > LOAD_REACH:
        raise SimulationError(f"{what}: tune moved {values['tune_step_v'] * 1e3:.3g} mV for a step of "
                              f"{LOAD_STEP * 1e3:.3g} mV, so it had not settled on its plateaus")
    load = values["load_pf"] * 1e-12
    if not LOAD_RANGE[0] <= load <= LOAD_RANGE[1]:
        raise SimulationError(f"{what}: the varactor's load on tune is {load * 1e12:.4g} pF, outside "
                              f"{LOAD_RANGE[0] * 1e12:g} to {LOAD_RANGE[1] * 1e12:g} pF")
    return load


def tune_load(sim, band, tune, name="tune_load"):
    """Capacitance in F that tune sees at the varactor with the tank oscillating at the band and tune."""
    result = sim.run(name, LOAD_DECK.read_text(), top=False, seconds=60,
                     params={"band": band, "tune": f"{tune:.6g}", "step": f"{LOAD_STEP:g}"})
    return load_of(result.values, str(result.log))


def with_varactor(elements, load):
    """The filter's elements with the varactor's load on tune added to C2."""
    return elements | {"c2": elements["c2"] + load, "filter_c2": elements["c2"], "varactor_c2": load}


def pump(sim, code, tune, name):
    """Sink (up) and source (down) current of the pump at a code and tune, and of each bit alone, in A."""
    if code not in range(1, CODES):
        raise SimulationError(f"pump code {code} is out of range")
    result = sim.run(name, PUMP_DECK.read_text(), params={"tune_dc": f"{tune:.6g}"} | bits(code), top=False, seconds=30)
    names = ["sink_ua", "source_ua"] + [f"{side}_bit{bit}" for side in ("sink", "source") for bit in range(BITS)]
    values = finite({name: result[name] for name in names}, f"pump at code {code}")
    if min(values.values()) <= 0:
        raise SimulationError(f"{result.log}: a pump current is not positive")
    return {"up": values["sink_ua"] * 1e-6, "down": values["source_ua"] * 1e-6,
            "up_legs": [values[f"sink_bit{bit}"] * 1e-6 for bit in range(BITS)],
            "down_legs": [values[f"source_bit{bit}"] * 1e-6 for bit in range(BITS)]}


def pulse_charge(sim, code, tune, error, name):
    if code not in range(1, CODES):
        raise SimulationError(f"pump code {code} is out of range")
    params = {"tune_dc": f"{tune:.6f}", "error": f"{error:.4e}"} | {f"code{bit}": (code >> bit) & 1 for bit in range(BITS)}
    run = sim.run(name, PULSE_DECK.read_text(), params | PULSE_CYCLES, top=False, seconds=PULSE_SECONDS)
    charge = run["charge_fc"]
    if not math.isfinite(charge):
        raise SimulationError(f"{name}: the pulse deck's charge is {charge!r}")
    return charge * 1e-15, run


def pulse_gain(sim, code, tune, current, name="pulse"):
    """Charge a reference cycle that the pfd and pump deliver against the phase error, from the lock point to a
    phase step beyond it, over the DC current at the code.

    The lock point, where the net charge is zero, is found by a secant from zero error."""
    if not math.isfinite(current) or current <= 0:
        raise SimulationError(f"a DC pump current of {current!r} A gives the pulse deck no first step")
    zero, first = pulse_charge(sim, code, tune, 0.0, f"{name}_zero")
    # up sinks, so the charge falls as the phase error grows
    guess = zero / current
    near, second = pulse_charge(sim, code, tune, guess, f"{name}_lock")
    if near == zero:
        raise SimulationError(f"{name}: the charge is {zero * 1e15:.4g} fC at 0 and {guess * 1e12:.4g} ps of phase error")
    lock = guess - near * guess / (near - zero)
    stepped, third = pulse_charge(sim, code, tune, lock + PULSE_STEP, f"{name}_step")
    delivered = -stepped / PULSE_STEP
    if delivered <= 0:
        raise SimulationError(f"{name}: the charge a cycle does not fall from the lock point at "
                              f"{lock * 1e12:.4g} ps to {PULSE_STEP * 1e12:.4g} ps past it")
    runs = (first, second, third)
    return {"gain": delivered / current, "current": delivered, "lock": lock,
            "seconds": sum(run.seconds for run in runs), "steps": sum(run.points for run in runs)}


def parameters_at(kvco, up, down, elements, ratio, delay, gain):
    return Parameters(kvco=kvco, up_current=up, down_current=down, resistance=elements["resistance"],
                      c1=elements["c1"], c2=elements["c2"], ratio=ratio, reference=REFERENCE, delay=delay,
                      pulse_gain=gain)
