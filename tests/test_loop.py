import math

import numpy
import pytest
from scipy import signal

from kazan.loop import Loop, Parameters, settle_time
from kazan.spice import SimulationError

DESIGN = {"kvco": -200e6, "up_current": 0.93 * 50e-6, "down_current": 0.93 * 50e-6, "resistance": 13.4e3,
          "c1": 72e-12, "c2": 5.2e-12, "ratio": 31, "reference": 80e6, "delay": 0.0, "pulse_gain": 1.0}


def design(**changes):
    return Loop(Parameters(**(DESIGN | changes)))


def second_order(current=DESIGN["up_current"]):
    """The design's loop with C2 negligible and a reference fast enough that sampling does not show."""
    return design(up_current=current, down_current=current, c2=DESIGN["c1"] * 1e-5, reference=1e12)


def natural(current=DESIGN["up_current"]):
    """Natural frequency (rad/s) and damping of L(s) = K (1 + s R C1) / s^2, K = Icp |Kvco| / (N C1)."""
    gain = current * abs(DESIGN["kvco"]) / (DESIGN["ratio"] * DESIGN["c1"])
    omega = math.sqrt(gain)
    return omega, DESIGN["resistance"] * DESIGN["c1"] * omega / 2


def crossover_closed_form(current=DESIGN["up_current"]):
    omega, damping = natural(current)
    tau = 2 * damping / omega
    gain = omega ** 2
    squared = (gain ** 2 * tau ** 2 + math.sqrt(gain ** 4 * tau ** 4 + 4 * gain ** 2)) / 2
    return math.sqrt(squared) / (2 * math.pi)


def bandwidth_closed_form(current=DESIGN["up_current"]):
    omega, damping = natural(current)
    inner = 1 + 2 * damping ** 2
    return omega * math.sqrt(inner + math.sqrt(inner ** 2 + 1)) / (2 * math.pi)


def test_second_order_crossover_and_bandwidth_against_closed_forms():
    loop = second_order()
    assert loop.crossover() == pytest.approx(crossover_closed_form(), rel=2e-3)
    assert loop.bandwidth() == pytest.approx(bandwidth_closed_form(), rel=2e-3)
    # the two points differ, so a reader that gave one for the other would fail
    assert loop.bandwidth() / loop.crossover() > 1.15
    omega = 2 * math.pi * loop.crossover()
    tau = DESIGN["resistance"] * DESIGN["c1"]
    assert loop.phase_margin() == pytest.approx(math.degrees(math.atan(omega * tau)), abs=0.1)


def test_halved_gain_moves_the_bandwidth_as_the_closed_form():
    full, half = second_order(), second_order(DESIGN["up_current"] / 2)
    assert half.bandwidth() == pytest.approx(bandwidth_closed_form(DESIGN["up_current"] / 2), rel=2e-3)
    assert half.bandwidth() / full.bandwidth() < 0.7
    assert design(up_current=DESIGN["up_current"] / 2, down_current=DESIGN["up_current"] / 2).bandwidth() < \
        0.7 * design().bandwidth()


def test_halved_oscillator_gain_leaves_the_bandwidth_rows():
    # the rows hold the closed-loop bandwidth to 0.7 to 1.3 MHz; the design sits inside, half its gain below
    assert 0.7e6 < design().bandwidth() < 1.3e6
    assert design(kvco=DESIGN["kvco"] / 2).bandwidth() < 0.7e6
    assert design(kvco=DESIGN["kvco"] / 2).bandwidth() == pytest.approx(
        design(up_current=DESIGN["up_current"] / 2, down_current=DESIGN["up_current"] / 2).bandwidth(), rel=1e-9)


def test_design_point():
    loop = design()
    assert loop.bandwidth() == pytest.approx(0.95e6, rel=0.05)
    assert loop.phase_margin() == pytest.approx(60, abs=2)
    assert loop.crossover() == pytest.approx(0.6e6, rel=0.05)
    assert loop.stable()


def test_third_order_margin_against_the_continuous_form():
    loop = design()
    omega = 2 * math.pi * loop.crossover()
    zero = DESIGN["resistance"] * DESIGN["c1"]
    pole = zero * DESIGN["c2"] / (DESIGN["c1"] + DESIGN["c2"])
    expected = math.degrees(math.atan(omega * zero) - math.atan(omega * pole))
    # the narrow-pulse sampled loop is within a few tenths of a degree of the continuous one at 1/130 of the reference
    assert loop.phase_margin() == pytest.approx(expected, abs=0.3)


def test_divider_delay_costs_its_phase_at_crossover():
    # the sampled loop's images at the reference move the figure by a few hundredths of a degree
    plain, delayed = design(), design(delay=2e-9)
    lost = 360 * plain.crossover() * 2e-9
    assert plain.phase_margin() - delayed.phase_margin() == pytest.approx(lost, abs=0.05)
    # a delay of more than one period uses the whole-cycle part too
    long = design(delay=15e-9)
    assert plain.phase_margin() - long.phase_margin() == pytest.approx(360 * plain.crossover() * 15e-9, abs=0.1)


def test_up_and_down_mean_sets_the_gain():
    mean = design(up_current=40e-6, down_current=53e-6)
    assert mean.bandwidth() == pytest.approx(design(up_current=46.5e-6, down_current=46.5e-6).bandwidth(), rel=1e-9)


def test_static_error_from_the_pump_mismatch():
    loop = design(up_current=50e-6, down_current=51e-6)
    assert loop.static_error(200e-12) == pytest.approx(4e-12)
    assert design(up_current=51e-6, down_current=50e-6).static_error(200e-12) == pytest.approx(-4e-12)


def test_phase_step_follows_the_second_order_error_response():
    loop = design(c2=DESIGN["c1"] * 1e-5, reference=1e9)
    omega, damping = natural()
    error = signal.lti([1, 0, 0], [1, 2 * damping * omega, omega ** 2])
    cycles = 3000
    _, expected = signal.step(error, T=numpy.arange(cycles) / 1e9)
    response = loop.phase_step(100e-12, cycles)
    assert response[0] == pytest.approx(100e-12)
    assert numpy.max(numpy.abs(response - 100e-12 * expected)) < 1.5e-12


def test_phase_step_settles_with_the_right_sign():
    response = design().phase_step(100e-12, 800)
    assert response[0] == pytest.approx(100e-12)
    assert 0 < response[5] < response[0]
    assert abs(response[-1]) < 0.1e-12
    negative = design().phase_step(-100e-12, 800)
    assert numpy.allclose(negative, -response)


def test_frequency_step_first_cycles_and_final_error():
    step = 1e6
    response = design().frequency_step(step, 2000)
    # an oscillator fast by 1 MHz brings the divided edge 1 MHz / N / fref^2 earlier after one period
    assert response[1] == pytest.approx(-step / (31 * 80e6 ** 2), rel=0.01)
    assert abs(response[-1]) < 1e-3 * abs(response).max()


def test_lock_time_grows_with_the_initial_error():
    loop = design()
    short, long = loop.lock_time(phase=50e-12), loop.lock_time(phase=500e-12)
    assert 0 < short < long < 20e-6
    frequency = loop.lock_time(frequency=0.011 * 2.48e9)
    assert 2e-6 < frequency < 10e-6


@pytest.mark.parametrize("name", list(DESIGN))
def test_missing_parameter_fails(name):
    given = dict(DESIGN)
    del given[name]
    with pytest.raises(SimulationError, match=name):
        Parameters.from_figures(given)


@pytest.mark.parametrize("value", ["13.4e3", None, float("nan"), float("inf"), True])
def test_garbled_parameter_fails(value):
    with pytest.raises(SimulationError, match="resistance"):
        Parameters.from_figures(DESIGN | {"resistance": value})


def test_loop_needs_its_parameters():
    with pytest.raises(SimulationError, match="Parameters"):
        Loop(dict(DESIGN))
    with pytest.raises(SimulationError, match="kvco"):
        Parameters.from_figures({key.upper(): value for key, value in DESIGN.items()})


def test_pulse_gain_acts_as_the_pump_current_but_leaves_the_static_error():
    raised = design(pulse_gain=1.2)
    stronger = design(up_current=1.2 * DESIGN["up_current"], down_current=1.2 * DESIGN["down_current"])
    assert raised.bandwidth() == pytest.approx(stronger.bandwidth(), rel=1e-9)
    assert raised.phase_margin() == pytest.approx(stronger.phase_margin(), rel=1e-9)
    assert numpy.allclose(raised.phase_step(100e-12, 11), stronger.phase_step(100e-12, 11), rtol=1e-9, atol=1e-18)
    assert abs(raised.transfers([1e5])["vco"][0]) == pytest.approx(abs(stronger.transfers([1e5])["vco"][0]), rel=1e-9)
    mismatched = design(up_current=0.9 * DESIGN["up_current"], pulse_gain=1.2)
    assert mismatched.static_error(50e-12) == pytest.approx(design(up_current=0.9 * DESIGN["up_current"]).static_error(50e-12))


@pytest.mark.parametrize("name,value", [("kvco", 200e6), ("c1", 0.0), ("up_current", -1e-6), ("delay", -1e-9),
                                        ("pulse_gain", 0.0)])
def test_impossible_parameter_fails(name, value):
    with pytest.raises(SimulationError, match=name):
        Parameters(**(DESIGN | {name: value}))


def test_transfers_at_their_limits():
    loop = design(delay=1e-9)
    low, high = 1e3, 30e6
    transfers = loop.transfers(numpy.array([low, high]))
    assert abs(transfers["reference"][0]) == pytest.approx(31, rel=1e-3)
    assert abs(transfers["vco"][0]) < 1e-4
    assert abs(transfers["vco"][1]) == pytest.approx(1, rel=0.02)
    # a current into tune is cancelled by a phase error of i 2 pi / Icp at the pfd
    assert abs(transfers["pump"][0]) == pytest.approx(31 * 2 * math.pi / DESIGN["up_current"], rel=1e-3)
    assert abs(transfers["divider"][0]) == pytest.approx(31 * 2 * math.pi * 80e6, rel=1e-3)
    # far above the loop, the resistor's voltage reaches tune through C2 against R and C1 in series
    omega = 2 * math.pi * high
    direct = DESIGN["c1"] / abs(DESIGN["c1"] + DESIGN["c2"] + 1j * omega * 13.4e3 * 72e-12 * 5.2e-12) * \
        2 * math.pi * 200e6 / omega
    assert abs(transfers["resistor"][1]) == pytest.approx(direct, rel=0.02)
    # the output follows the divided clock's phase: vco + reference / N delayed is one
    frequency = numpy.geomspace(1e3, 40e6, 50)
    transfers = loop.transfers(frequency)
    delayed = transfers["reference"] * numpy.exp(-2j * math.pi * frequency * 1e-9) / 31
    assert numpy.allclose(transfers["vco"] + delayed, 1, atol=1e-12)


def test_settle_time_of_a_known_trace():
    time = numpy.arange(100) * 12.5e-9
    phase = numpy.where(numpy.arange(100) < 40, 50e-12, 5e-12)
    frequency = numpy.where(numpy.arange(100) < 60, 20e-6, 1e-6)
    assert settle_time(time, frequency, phase) == pytest.approx(60 * 12.5e-9)
    assert settle_time(time, numpy.zeros(100), phase) == pytest.approx(40 * 12.5e-9)
    # a sample outside in between restarts the count
    phase[80] = -30e-12
    assert settle_time(time, frequency, phase) == pytest.approx(81 * 12.5e-9)


def test_settle_time_fails_on_a_trace_that_ends_outside_or_is_garbled():
    time = numpy.arange(10) * 12.5e-9
    with pytest.raises(SimulationError, match="outside"):
        settle_time(time, numpy.zeros(10), numpy.full(10, 25e-12))
    with pytest.raises(SimulationError, match="not a number"):
        settle_time(time, numpy.full(10, numpy.nan), numpy.zeros(10))
    with pytest.raises(SimulationError, match="matching"):
        settle_time(time, numpy.zeros(9), numpy.zeros(10))
