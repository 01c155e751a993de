import math
import re
import shutil
import subprocess

import numpy
import pytest

from kazan.benches import loop, loop_elements
from kazan.loop import Loop, Parameters
from kazan.spice import Corner, SimulationError, Simulator, parse

NOMINAL = {"kvco": -200e6, "up_current": 46.25e-6, "down_current": 46.25e-6, "resistance": 13.4e3,
           "c1": 72e-12, "c2": 5.2e-12, "ratio": 31, "reference": 80e6, "delay": 0.0}
TYPICAL = Corner("tt", "tt", 1.8, 27)
CASES = loop.ROOT / "tests" / "cases"
FILTER = {"resistance": 13.4e3, "c1": 72e-12, "c2": 3.4e-12, "fit_error": 0.001}
# the tt lock point of the 400 um varactor
DESIGN_KVCO = -430e6


def kvco_of_code(code, tap_step=0.2):
    """Kvco whose slope counts give this pump code exactly."""
    slope = loop.CODE_CONSTANT / code
    return -slope * loop.CALIBRATION_RATIO * loop.REFERENCE / (tap_step * loop.CALIBRATION_CYCLES)


def test_slope_counts_of_the_design_point():
    assert loop.slope_counts(-200e6, 0.2) == pytest.approx(132.1, abs=0.05)
    assert loop.slope_counts(-200e6, 0.1) == pytest.approx(132.1 / 2, abs=0.05)


def test_pump_code_holds_the_loop_gain_of_the_design():
    design = loop.CODE_CONSTANT * loop.CALIBRATION_RATIO * loop.REFERENCE / (
        abs(DESIGN_KVCO) * 0.2 * loop.CALIBRATION_CYCLES)
    assert loop.pump_code(DESIGN_KVCO, 0.2) == round(design) == 24
    assert loop.pump_code(-DESIGN_KVCO, 0.2) == 24
    # a steeper curve or a wider tap step both lower the code
    assert loop.pump_code(4 / 3 * DESIGN_KVCO, 0.2) == round(design * 3 / 4) == 18
    assert loop.pump_code(DESIGN_KVCO, 0.24) == round(design / 1.2) == 20
    assert loop.pump_code(-1e12, 0.2) == 1


def test_pump_code_refuses_a_lock_point_beyond_the_largest_code():
    assert loop.pump_code(kvco_of_code(63), 0.2) == 63
    with pytest.raises(SimulationError, match="above 63"):
        loop.pump_code(kvco_of_code(64), 0.2)
    with pytest.raises(SimulationError):
        loop.pump_code(0.0, 0.2)


def test_settings_spell_band_and_code_in_bits():
    params = loop.settings(1, 27, 1.1861)
    assert (params["band1"], params["band0"]) == (0, 1)
    assert [params[f"code{bit}"] for bit in range(6)] == [1, 1, 0, 1, 1, 0]
    assert params["swallow"] == 1
    assert params["tune_start"] == "1.186100"
    params = loop.settings(2, 37, 1.0)
    assert (params["band1"], params["band0"]) == (1, 0)
    assert [params[f"code{bit}"] for bit in range(6)] == [1, 0, 1, 0, 0, 1]


def test_secant_lands_on_a_straight_curve_from_either_side():
    def point(tune):
        return {"tune": tune, "frequency": 2.48e9 - 250e6 * (tune - 1.2)}

    assert loop.secant(point(1.0), point(1.1)) == pytest.approx(1.2)
    assert loop.secant(point(1.3), point(1.25)) == pytest.approx(1.2)
    with pytest.raises(SimulationError):
        loop.secant(point(1.1), {"tune": 1.2, "frequency": point(1.1)["frequency"]})


def test_deck_kvco_is_the_local_slope_of_a_bent_curve():
    def point(tune):
        return {"tune": tune, "frequency": 2.48e9 - 250e6 * (tune - 1.2) - 400e6 * (tune - 1.2) ** 2}

    points = [point(1.18), point(1.22), point(1.215), point(1.2151)]
    assert loop.deck_kvco(points, 1.2) == pytest.approx(-250e6, rel=1e-6)
    assert loop.deck_kvco(points, 1.215) == pytest.approx(-262e6, rel=1e-6)
    # two tunes give the secant's slope, which lies halfway between
    assert loop.deck_kvco(points[:2], 1.2) == pytest.approx(-250e6, rel=1e-6)
    assert loop.deck_kvco([point(1.2), point(1.24)], 1.22) == pytest.approx(-266e6, rel=1e-6)
    with pytest.raises(SimulationError):
        loop.deck_kvco([point(1.2), point(1.2001)], 1.2)


def test_settling_lasts_at_least_3_us_and_longer_for_a_slower_loop():
    fast = loop.settling_cycles(Parameters(**NOMINAL))
    assert fast == 240
    weak = NOMINAL | {"up_current": 12e-6, "down_current": 12e-6}
    slow = loop.settling_cycles(Parameters(**weak), phase=100e-12, frequency=1e6)
    assert slow > fast
    with pytest.raises(SimulationError):
        loop.settling_cycles(Parameters(**(NOMINAL | {"up_current": 1e-7, "down_current": 1e-7})), frequency=5e6)


def test_slower_lowers_the_gain_by_a_fifth():
    assert loop.slower(Parameters(**NOMINAL)).kvco == pytest.approx(-160e6)


def test_reference_is_placed_ahead_of_the_first_divided_edge():
    delay, released = loop.reference_edges(12.66e-9, loop.RELEASE)
    assert delay + 50e-12 == pytest.approx(12.66e-9 - 100e-12)
    assert released == pytest.approx(12.56e-9 + 2 * 12.5e-9)
    assert released >= loop.RELEASE


def table_of(divided_delay=0.3e-9, dn_early=True, columns=7):
    time = numpy.arange(0, 40e-9, 1e-12)
    tank_period = 12.5e-9 / 31
    tank = numpy.sin(2 * numpy.pi * time / tank_period)
    phase = numpy.mod(time - divided_delay, 12.5e-9) / 12.5e-9
    divided = numpy.where((phase > 0.0) & (phase < 0.5), 1.8, 0.0)
    reference = numpy.zeros_like(time)
    up = numpy.zeros_like(time)
    dn = numpy.full_like(time, 1.8 if dn_early else 0.0)
    return numpy.column_stack([time, reference, divided, tank, numpy.full_like(time, 1.2), up, dn][:columns])


def test_stand_in_latency_from_the_tank_falling_edge():
    tank_period = 12.5e-9 / 31
    table = table_of(divided_delay=0.3e-9)
    # the tank falls at half a tank period, so 0.3 ns lies 0.3 ns - (k + 1/2) tank periods after it
    expected = 0.3e-9 - 0.5 * tank_period
    assert loop.stand_in_latency(table, TYPICAL) == pytest.approx(expected, abs=2e-12)
    later = loop.stand_in_latency(table_of(divided_delay=0.35e-9), TYPICAL)
    assert later - loop.stand_in_latency(table, TYPICAL) == pytest.approx(50e-12, abs=2e-12)


def test_dn_state_at_the_clear_time():
    assert loop.dn_set_early(table_of(dn_early=True), TYPICAL)
    assert not loop.dn_set_early(table_of(dn_early=False), TYPICAL)


def test_loop_table_with_a_missing_column_fails():
    with pytest.raises(SimulationError, match="seven columns"):
        loop.edges(table_of(columns=6), TYPICAL)


def test_reference_without_a_phase_step_meets_the_divided_edge():
    stepped, released = loop.reference_edges(12.66e-9, loop.RELEASE)
    held, released_held = loop.reference_edges(12.66e-9, loop.RELEASE, phase=0.0)
    assert held - stepped == pytest.approx(loop.PHASE_STEP)
    assert held + 50e-12 == pytest.approx(12.66e-9)
    assert released_held >= loop.RELEASE


def test_step_takes_out_the_held_run_and_keeps_the_sign():
    held = numpy.array([-19.6, -19.4, -19.2, -19.0]) * 1e-12
    step = numpy.array([100.0, 99.0, 97.0, 94.0]) * 1e-12
    response, correction, turned = loop.step_of(step + held, held)
    assert response == pytest.approx(step)
    assert correction == pytest.approx(6e-12)
    assert turned
    # a step that grows is caught whichever its sign
    assert not loop.step_of(step[::-1] + held, held)[2]
    assert not loop.step_of(-step[::-1] + held, held)[2]
    _, correction, turned = loop.step_of(-step + held, held)
    assert correction == pytest.approx(-6e-12)
    assert turned


def test_settling_run_finds_the_bench_start_up_folder(tmp_path):
    folder = tmp_path / "run" / "spec" / "loop" / "tt"
    folder.mkdir(parents=True)
    with pytest.raises(SimulationError, match="no .spiceinit"):
        loop.spice_init(folder, {})
    (tmp_path / "run" / "spice").mkdir()
    (tmp_path / "run" / "spice" / ".spiceinit").write_text("set ng_nomodcheck\n")
    assert loop.spice_init(folder, {}) == str((tmp_path / "run" / "spice").resolve())
    other = tmp_path / "other"
    other.mkdir()
    with pytest.raises(SimulationError):
        loop.spice_init(folder, {"spice_init": str(other)})


def test_model_parameters_carry_the_pulse_gain_at_the_code_and_tune(monkeypatch):
    stubbed_blocks(monkeypatch)
    read = []

    def pulse_gain(sim, code, tune, current, name="pulse"):
        read.append((code, tune, current))
        return {"gain": 1.21, "current": 1.21 * current, "lock": -35e-12, "seconds": 21.0, "steps": 0}
    monkeypatch.setattr(loop_elements, "pulse_gain", pulse_gain)
    parameters, pulsed = loop.model_parameters(None, -250e6, 1.2851, 29, 20e-12, 1.6e-12)
    assert read == [(29, 1.2851, pytest.approx(46.5e-6))]
    assert parameters.pulse_gain == pulsed["gain"] == 1.21
    assert (parameters.up_current, parameters.down_current) == (46e-6, 47e-6)


class Closed:
    points = 100

    def table(self, name):
        assert name == "loop.dat"
        return numpy.zeros((3, 7))


class Decks:
    """Stands in for the simulator and keeps each deck as ngspice would read it."""

    def __init__(self, tmp_path):
        self.simulator = Simulator(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
        self.decks = {}

    def run(self, name, text, params, before=(), seconds=None):
        self.decks[name] = self.simulator.deck(text, params, True, before)
        return Closed()


def test_whole_deck_runs_at_the_tighter_tolerance_and_the_others_at_the_default(tmp_path):
    sim = Decks(tmp_path)
    start = {"first": 12.66e-9, "clear": False}
    base = loop.settings(0, 23, 1.01)
    loop.closed_loop(sim, TYPICAL, base, 1.01, start, 2, "check")
    loop.closed_loop(sim, TYPICAL, base, 1.01, start, 2, "whole", reltol=loop.WHOLE_RELTOL)
    assert "reltol" not in sim.decks["check"]
    lines = sim.decks["whole"].splitlines()
    assert lines[-1] == ".end"
    assert lines.index(".option reltol=0.0001") > lines.index(".endc")
    assert loop.WHOLE_RELTOL < 1e-3


def test_stand_ins_leave_out_only_the_divider_start_state(tmp_path, monkeypatch):
    whole = loop.deck_text()
    assert loop.DIVIDER_STATE in whole.splitlines()
    assert ".include $ROOT/benches/initial/pll_pfd.sp" in whole.splitlines()
    stand_ins = loop.deck_text(stand_ins=True)
    assert loop.DIVIDER_STATE not in stand_ins
    assert len(stand_ins.splitlines()) == len(whole.splitlines()) - 1
    # every node that the divider's start state names is one that the stand-ins lack
    state = (loop.ROOT / "benches" / "initial" / "pll_divider.sp").read_text()
    assert all(name.startswith(("xpll.xprescaler.", "xpll.xprogram.", "xpll.xswallow."))
               for name in re.findall(r"v\(([^)]+)\)", state))
    deck = tmp_path / "loop.sp"
    deck.write_text(whole.replace(loop.DIVIDER_STATE, ""))
    monkeypatch.setattr(loop, "DECK", deck)
    with pytest.raises(SimulationError, match="lacks the line"):
        loop.deck_text(stand_ins=True)


def test_settling_run_drops_the_divider_state_and_the_check_keeps_it(tmp_path):
    sim = Decks(tmp_path)
    start = {"first": 12.66e-9, "clear": False}
    base = loop.settings(0, 23, 1.01)
    loop.closed_loop(sim, TYPICAL, base, 1.01, start, 2, "check")
    loop.closed_loop(sim, TYPICAL, base, 1.01, start, 2, "settle", before=[loop.SETTLING_STAND_INS])
    assert "initial/pll_divider.sp" in sim.decks["check"]
    assert "initial/pll_divider.sp" not in sim.decks["settle"]
    assert "initial/pll_pfd.sp" in sim.decks["settle"]


class TuneLoad:
    """Stands in for the simulator: the tune load deck prints the figures of a kept log, and the pump its currents."""

    def __init__(self, log):
        self.log, self.runs = log, []

    def run(self, name, text, params=None, top=True, seconds=None):
        self.runs.append((name, params))
        return parse(CASES / self.log, CASES, 0.0)


def stubbed_blocks(monkeypatch):
    monkeypatch.setattr(loop_elements, "loop_filter", lambda sim, tune, name="loop_filter": dict(FILTER))
    monkeypatch.setattr(loop_elements, "pump", lambda sim, code, tune, name: {"up": 46e-6, "down": 47e-6})
    monkeypatch.setattr(loop_elements, "pulse_gain", lambda sim, code, tune, current, name="pulse":
                        {"gain": 1.0, "current": current, "lock": -35e-12, "seconds": 21.0, "steps": 0})


def test_model_c2_takes_the_varactor_load_of_a_known_run(monkeypatch):
    stubbed_blocks(monkeypatch)
    sim = TuneLoad("tune_load_good.log")
    load = loop_elements.tune_load(sim, 0, 1.2851)
    parameters, _ = loop.model_parameters(sim, -250e6, 1.2851, 37, 20e-12, load)
    assert parameters.c2 == pytest.approx(3.4e-12 + 1.707977e-12, rel=1e-6)
    assert (parameters.c1, parameters.resistance) == (72e-12, 13.4e3)
    assert (parameters.up_current, parameters.down_current, parameters.kvco) == (46e-6, 47e-6, -250e6)
    assert sim.runs == [("tune_load", {"band": 0, "tune": "1.2851", "step": "0.02"})]
    # the load lowers the margin a little from that of the filter's C2 alone
    alone, _ = loop.model_parameters(sim, -250e6, 1.2851, 37, 20e-12, 0.0)
    assert Loop(parameters).phase_margin() < Loop(alone).phase_margin()


def test_stand_in_takes_the_same_load_as_the_model():
    found = {"tune": 1.2851}
    parameters = Parameters(**(NOMINAL | {"c2": 5.107977e-12}))
    stand_in = loop.stand_in_settings(found, parameters, 1.707977e-12)
    assert stand_in["osc_load"] == "1.70798e-12"
    assert stand_in["osc_v0"] == "1.285100"
    assert float(stand_in["osc_kvco"]) == -200e6


@pytest.mark.parametrize("load", [math.nan, 0.0, -1.7e-12])
def test_stand_in_without_a_load_fails(load):
    with pytest.raises(SimulationError, match="no capacitance"):
        loop.stand_in_settings({"tune": 1.2851}, Parameters(**NOMINAL), load)


def test_garbled_tune_load_stops_the_loop_bench_model(monkeypatch):
    stubbed_blocks(monkeypatch)
    with pytest.raises(SimulationError, match="printed no"):
        loop_elements.tune_load(TuneLoad("tune_load_garbled.log"), 0, 1.2851)
    with pytest.raises(SimulationError, match="had not settled"):
        loop_elements.tune_load(TuneLoad("tune_load_unsettled.log"), 0, 1.2851)


def stand_in_slope(folder, load):
    """tune's rise under 1 uA into the stand-in oscillator's tune pin, over 16 ns."""
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    deck = folder / "stand_in_load.sp"
    deck.write_text(f"""stand-in oscillator's load on tune
.param osc_f0=2.48g osc_v0=1.0 osc_kvco=-200meg osc_load={load} tank_from=1
.include {loop.SETTLING_STAND_INS}
vdd vdd 0 1.8
itune 0 tune 1u
xvaractor tank_p tank_n tune vdd varactor
.ic v(tune)=1.0
.control
set num_threads=1
tran 10p 20n 0 10p uic
meas tran tune_start find v(tune) at=2n
meas tran tune_stop find v(tune) at=18n
.endc
.end
""")
    log = folder / "stand_in_load.log"
    with open(log, "w") as stream:
        completed = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                   stderr=subprocess.STDOUT, timeout=60, check=False)
    if completed.returncode != 0:
        raise SimulationError(f"{log}: ngspice exited with {completed.returncode}")
    result = parse(log, folder, 0.0)
    return result["tune_stop"] - result["tune_start"]


def test_stand_in_oscillator_loads_tune_with_its_capacitor(tmp_path):
    # 1 uA for 16 ns into 1.7 pF
    assert stand_in_slope(tmp_path, "1.7p") == pytest.approx(1e-6 * 16e-9 / 1.7e-12, rel=0.01)
    assert stand_in_slope(tmp_path, "3.4p") == pytest.approx(1e-6 * 16e-9 / 3.4e-12, rel=0.01)
