import math
import re
from pathlib import Path

import numpy
import pytest

from kazan.benches import pump
from kazan.spice import Corner, SimulationError, read_table

CASES = Path(__file__).parent / "cases"
TT = Corner("tt", "tt", 1.8, 27)

# the case holds 1 mV of ripple at 80 MHz and 0.5 mV at 160 MHz on 1.0 V, on an uneven time grid
RIPPLE = 1e-3
KVCO = 200e6
SPUR = 20 * math.log10(KVCO * RIPPLE / 80e6 / 2)


def ripple_case():
    data = read_table(CASES / "pump_ripple.txt")
    return data[:, 0], data[:, 1]


class FakeResult:
    def __init__(self, table):
        self._table = table
        self.folder = CASES

    def table(self, name):
        return self._table


class FakeSimulator:
    def __init__(self, table):
        self.table = table
        self.calls = []

    def run(self, name, text, params=None, top=True, seconds=None):
        self.calls.append(params)
        return FakeResult(self.table)


def test_fundamental_of_known_ripple():
    time, tune = ripple_case()
    assert pump.ripple_amplitude(time, tune, 80e6) == pytest.approx(RIPPLE, rel=2e-3)
    # the harmonic has half as many grid points a period, so linear interpolation loses 2% of it
    assert pump.ripple_amplitude(time, tune, 160e6) == pytest.approx(RIPPLE / 2, rel=0.03)


def test_spur_of_known_ripple_and_a_halved_gain():
    time, tune = ripple_case()
    ripple = pump.ripple_amplitude(time, tune, 80e6)
    assert pump.spur_dbc(ripple, KVCO) == pytest.approx(SPUR, abs=0.05)
    assert pump.spur_dbc(ripple, KVCO / 2) == pytest.approx(SPUR - 6.02, abs=0.05)


def test_spur_ignores_the_sign_of_kvco():
    assert pump.spur_dbc(RIPPLE, -KVCO) == pytest.approx(pump.spur_dbc(RIPPLE, KVCO))


def test_short_record_fails():
    time, tune = ripple_case()
    with pytest.raises(SimulationError, match="periods"):
        pump.ripple_amplitude(time[:200], tune[:200], 80e6)


def test_garbled_and_missing_waveforms_fail():
    with pytest.raises(SimulationError):
        read_table(CASES / "pump_ripple_garbled.txt")
    with pytest.raises(SimulationError):
        read_table(CASES / "pump_ripple_absent.txt")
    time, tune = ripple_case()
    broken = tune.copy()
    broken[100] = numpy.nan
    with pytest.raises(SimulationError):
        pump.ripple_amplitude(time, broken, 80e6)
    with pytest.raises(SimulationError):
        pump.ripple_amplitude(time[::-1], tune[::-1], 80e6)
    with pytest.raises(SimulationError):
        pump.ripple_amplitude(time, tune[:-1], 80e6)


def test_flat_tune_fails():
    with pytest.raises(SimulationError):
        pump.spur_dbc(0.0, KVCO)


def test_figures_need_the_vco_gain():
    sim = FakeSimulator(numpy.column_stack(ripple_case()))
    for results in ({}, {"vco": {}}):
        with pytest.raises(SimulationError, match="kvco_lock_mhz_per_v"):
            pump.figures(sim, TT, results)
    with pytest.raises(SimulationError):
        pump.figures(sim, TT, {"vco": {"kvco_lock_mhz_per_v": float("nan")}})
    assert sim.calls == []


def test_figures_pass_a_negative_gain_and_the_lock_voltage():
    sim = FakeSimulator(numpy.column_stack(ripple_case()))
    figures = pump.figures(sim, TT, {"vco": {"kvco_lock_mhz_per_v": 200.0, "_lock": {"tune": 0.95}}})
    assert float(sim.calls[0]["kvco"]) == pytest.approx(-200e6)
    assert float(sim.calls[0]["tune_lock"]) == pytest.approx(0.95)
    assert figures["spur_dbc"] == pytest.approx(SPUR, abs=0.05)
    assert figures["tune_ripple_uv"] == pytest.approx(1000, rel=2e-3)


def test_figures_fail_without_a_tune_column():
    sim = FakeSimulator(numpy.zeros((10, 1)))
    with pytest.raises(SimulationError, match="tune column"):
        pump.figures(sim, TT, {"vco": {"kvco_lock_mhz_per_v": 200.0}})


BENCHES = Path(__file__).parent.parent / "benches"
CLEAR = {"up_eval": "{vdd}", "up_state": "0", "dn_eval": "{vdd}", "dn_state": "0"}


def included(text):
    """The deck with each of the project's own included files in place of its line."""
    return re.sub(r"(?im)^\.include \$ROOT/(\S+)\s*$", lambda line: (BENCHES.parent / line[1]).read_text(), text)


def pfd_start_states(text):
    """Initial voltages given to each pfd instance's dynamic nodes, by instance."""
    text = included(text)
    instances = re.findall(r"(?im)^(x\w+)\s.*\spfd\s*$", text)
    given = dict(re.findall(r"(?i)v\((x\w+\.\w+)\)\s*=\s*(\S+)", "\n".join(re.findall(r"(?im)^\.ic\s.*$", text))))
    states = {}
    for instance in instances:
        nodes = ["up_arm", "dn_arm", *CLEAR]
        states[instance] = {node: given.get(f"{instance}.{node}") for node in nodes}
    return states


def missing_start_state(text):
    """Instances whose flip-flops are not given the armed and clear, or the held, state."""
    wrong = []
    for instance, state in pfd_start_states(text).items():
        clear = all(state[node] == value for node, value in CLEAR.items())
        armed = state["up_arm"] == state["dn_arm"] and state["up_arm"] in ("{vdd}", "0")
        if not (clear and armed):
            wrong.append(instance)
    return wrong


def test_every_pump_deck_starts_its_pfd_clear():
    decks = sorted(BENCHES.glob("pump*.sp"))
    holding = [deck for deck in decks if pfd_start_states(deck.read_text())]
    assert {deck.name for deck in holding} >= {"pump.sp", "pump_ends.sp", "pump_hold.sp", "pump_release.sp", "pump_spur.sp"}
    for deck in holding:
        assert missing_start_state(deck.read_text()) == [], deck.name


def test_a_pfd_without_its_start_state_is_found():
    text = (BENCHES / "pump_ends.sp").read_text()
    assert set(pfd_start_states(text)) == {"xpfd_low", "xpfd_high"}
    cut = re.sub(r"(?m)^\.ic v\(xpfd_high\.dn_arm\).*\n", "", text)
    assert missing_start_state(cut) == ["xpfd_high"]
    flipped = text.replace("v(xpfd_low.up_state) = 0", "v(xpfd_low.up_state) = {vdd}")
    assert missing_start_state(flipped) == ["xpfd_low"]


def test_servo_benches_print_their_row_only_when_settled():
    for deck, figure in (("pump.sp", "static_phase_error_ps"), ("pump_ends.sp", "static_phase_error_ends_ps")):
        text = (BENCHES / deck).read_text()
        guarded = re.search(rf"(?ms)^if drift\w* lt ([\d.]+)\n(.*?)^else\n(.*?)^end$", text)
        assert guarded, deck
        assert float(guarded[1]) <= 0.1
        assert f"print {figure}" in guarded[2] and figure not in guarded[3]
        assert len(re.findall(rf"(?m)^\s*print .*\b{figure}\b", text)) == 1


def test_a_deck_without_its_included_start_state_is_found():
    text = (BENCHES / "pump.sp").read_text()
    assert missing_start_state(text) == []
    cut = re.sub(r"(?m)^\.include \$ROOT/benches/initial/pfd\.sp\n", "", text)
    assert missing_start_state(cut) == ["xpfd"]
