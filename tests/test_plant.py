import json
import math

import numpy
import pytest

from kazan.loop import Loop, Parameters
from kazan.plant import NOMINAL_FREQUENCY, NOMINAL_TUNE, Plant
from kazan.spice import SimulationError

PERIOD = 12.5e-9
TUNE = [0.3 + 0.1 * step for step in range(13)]
KVCO = -200e6
UNIT = 1.25e-6


def line(band):
    """Bands 50 MHz apart, each falling 200 MHz/V, band 1 at 2.48 GHz at 0.75 V."""
    return {"band": band, "tune": TUNE, "frequency": [2.57e9 - 50e6 * (band - 1) + KVCO * (tune - 0.3) for tune in TUNE]}


def given(**changes):
    parameters = {"curves": [line(band) for band in range(4)], "taps": [[0.55, 0.75, 0.95]] * 4, "settling": 0.2e-6,
                  "up_currents": [code * UNIT for code in range(64)], "down_currents": [code * UNIT for code in range(64)],
                  "resistance": 13.4e3, "c1": 72e-12, "c2": 5.2e-12, "delay": 0.6e-9}
    return parameters | changes


def locked(code=37, **changes):
    plant = Plant(**given(**changes))
    plant.set_controls(enabled=True, band=1, pump_code=code, hold=True, tap=1, ratio=31)
    plant.tune = plant.integrator = 0.75
    for _ in range(4):
        plant.advance()
    plant.set_controls(enabled=True, band=1, pump_code=code, hold=False, tap=1, ratio=31)
    for _ in range(4000):
        plant.advance()
    return plant


def test_fixed_tune_gives_the_curve_frequency_in_edges():
    plant = Plant(**given())
    plant.set_controls(enabled=True, band=2, pump_code=37, hold=False, tap=1, ratio=30)
    plant.clamp(1.2)
    periods = 4000
    edges = sum(len(plant.advance()) for _ in range(periods))
    frequency = 2.57e9 - 50e6 + KVCO * 0.9
    assert abs(edges - frequency * periods * PERIOD / 30) <= 1
    assert plant.frequency == pytest.approx(frequency)
    assert plant.trace[-1][1] == pytest.approx(frequency, rel=1e-9)


def test_edges_fall_inside_the_period_in_order():
    plant = Plant(**given())
    plant.set_controls(enabled=True, band=0, pump_code=37, hold=True, tap=2, ratio=30)
    for _ in range(200):
        edges = plant.advance()
        assert all(0 <= edge < PERIOD for edge in edges)
        assert edges == sorted(edges)


def test_disabled_plant_gives_no_edges():
    plant = Plant(**given())
    plant.set_controls(enabled=False, band=1, pump_code=37, hold=True, tap=1, ratio=31)
    assert sum(len(plant.advance()) for _ in range(100)) == 0
    assert plant.frequency == 0


def test_locked_plant_holds_phase_and_frequency():
    plant = locked()
    errors = []
    for _ in range(2000):
        assert len(plant.advance()) == 1
        errors.append(plant.phase_error)
    assert max(abs(error) for error in errors) < 0.1e-12
    assert plant.frequency == pytest.approx(31 * 80e6, rel=1e-7)
    assert plant.tune == pytest.approx(0.75, abs=1e-4)


def test_late_divided_edge_pulls_tune_down():
    plant = locked()
    start = plant.tune
    plant.slip(-0.25)
    plant.advance()
    plant.advance()
    assert plant.phase_error == pytest.approx(0.25 / (31 * 80e6), rel=0.01)
    assert plant.tune < start


def test_halved_pump_current_halves_the_correction():
    charges = []
    for code in (40, 20):
        plant = locked(code)
        plant.slip(-0.25)
        plant.advance()
        before = 72e-12 * plant.integrator + 5.2e-12 * plant.tune
        plant.advance()
        after = 72e-12 * plant.integrator + 5.2e-12 * plant.tune
        charges.append(after - before)
        assert charges[-1] == pytest.approx(-code * UNIT * plant.phase_error, rel=0.01)
    assert charges[1] / charges[0] == pytest.approx(0.5, rel=0.01)


def test_up_and_down_currents_act_on_their_own_sides():
    late, early = locked(up_currents=[code * UNIT * 0.5 for code in range(64)]), \
        locked(up_currents=[code * UNIT * 0.5 for code in range(64)])
    for plant, slip in ((late, -0.25), (early, 0.25)):
        plant.slip(slip)
        plant.advance()
        before = 72e-12 * plant.integrator + 5.2e-12 * plant.tune
        plant.advance()
        after = 72e-12 * plant.integrator + 5.2e-12 * plant.tune
        current = 0.5 * 37 * UNIT if slip < 0 else 37 * UNIT
        assert after - before == pytest.approx(-current * plant.phase_error, rel=0.01)


def test_phase_step_agrees_with_the_loop_model():
    plant = locked(delay=0.0)
    plant.slip(-0.25)
    errors = []
    for _ in range(400):
        plant.advance()
        errors.append(plant.phase_error)
    loop = Loop(Parameters(kvco=KVCO, up_current=37 * UNIT, down_current=37 * UNIT, resistance=13.4e3,
                           c1=72e-12, c2=5.2e-12, ratio=31, reference=80e6, delay=0.0))
    expected = loop.phase_step(errors[1], 399)
    assert numpy.max(numpy.abs(numpy.array(errors[1:]) - expected)) < 0.02 * errors[1]


def test_preset_buffer_settles_with_its_time_constant_and_integrator_follows():
    plant = Plant(**given())
    plant.set_controls(enabled=True, band=1, pump_code=37, hold=True, tap=0, ratio=31)
    plant.tune = plant.integrator = 0.75
    periods = 16
    for _ in range(periods):
        plant.advance()
    elapsed = periods * PERIOD
    assert plant.tune == pytest.approx(0.55 + 0.2 * math.exp(-elapsed / 0.2e-6), abs=1e-9)
    assert 0.55 + 0.2 * math.exp(-elapsed / 0.2e-6) < plant.integrator < 0.75
    for _ in range(2000):
        plant.advance()
    assert plant.integrator == pytest.approx(0.55, abs=1e-4)


def test_held_tune_goes_to_the_band_s_own_tap():
    taps = [[0.55 + 0.01 * band, 0.75 + 0.02 * band, 0.95 + 0.03 * band] for band in range(4)]
    plant = Plant(**given(taps=taps))
    for band in (2, 0, 3):
        for tap in (2, 0):
            plant.set_controls(enabled=True, band=band, pump_code=37, hold=True, tap=tap, ratio=31)
            for _ in range(400):
                plant.advance()
            assert plant.tune == pytest.approx(taps[band][tap], abs=1e-6)
            assert plant.levels() == taps[band]
    assert plant.levels(1) == taps[1]


def test_taps_of_fewer_bands_fail():
    with pytest.raises(SimulationError, match="each of 4 bands"):
        Plant(**given(taps=[[0.55, 0.75, 0.95]] * 3))


def test_ratio_changes_at_the_next_divided_edge():
    plant = Plant(**given())
    plant.set_controls(enabled=True, band=1, pump_code=37, hold=False, tap=1, ratio=31)
    plant.clamp(0.75)
    for _ in range(100):
        plant.advance()
    plant.set_controls(enabled=True, band=1, pump_code=37, hold=False, tap=1, ratio=30)
    edges = sum(len(plant.advance()) for _ in range(3000))
    assert abs(edges - 2.48e9 * 3000 * PERIOD / 30) <= 2


def test_json_round_trip(tmp_path):
    plant = Plant(**given(shift=0.01))
    plant.to_json(tmp_path / "plant.json")
    again = Plant.from_json(tmp_path / "plant.json")
    assert again.parameters() == plant.parameters()
    assert again.curves[1](0.75)[0] == pytest.approx(2.48e9 * 1.01)


@pytest.mark.parametrize("name", ["taps", "settling", "up_currents", "curves", "c1"])
def test_missing_parameter_fails(tmp_path, name):
    parameters = given()
    del parameters[name]
    (tmp_path / "plant.json").write_text(json.dumps(parameters | {"reference": 80e6, "vdd": 1.8, "overlap": 0.0,
                                                                 "shift": 0.0}))
    with pytest.raises(SimulationError, match=name):
        Plant.from_json(tmp_path / "plant.json")


@pytest.mark.parametrize("name,value", [("settling", "0.2u"), ("c2", None), ("delay", float("nan")),
                                        ("taps", [[0.95, 0.75, 0.55]] * 4), ("taps", [0.55, 0.75, 0.95]), ("up_currents", [1e-6] * 10)])
def test_garbled_parameter_fails(name, value):
    with pytest.raises(SimulationError):
        Plant(**given(**{name: value}))


def test_garbled_file_fails(tmp_path):
    (tmp_path / "plant.json").write_text("{\"curves\": [")
    with pytest.raises(SimulationError):
        Plant.from_json(tmp_path / "plant.json")


def test_nominal_plant_reads_the_typed_in_curves():
    point = NOMINAL_TUNE[8]
    typed = NOMINAL_FREQUENCY[1][8] * 1e6
    plant = Plant.nominal()
    plant.set_controls(enabled=True, band=1, pump_code=27, hold=False, tap=1, ratio=31)
    plant.clamp(point)
    assert plant.frequency == pytest.approx(typed)
    shifted = Plant.nominal(shift=0.01)
    shifted.set_controls(enabled=True, band=1, pump_code=27, hold=False, tap=1, ratio=31)
    shifted.clamp(point)
    assert shifted.frequency == pytest.approx(typed * 1.01)
    assert all(levels[0] < levels[1] < levels[2] for levels in plant.taps)
    assert plant.levels(0) != plant.levels(3)


def test_closed_loop_is_held_at_the_pump_compliance_and_counted():
    plant = locked()
    assert plant.compliance == pytest.approx((0.3, 1.6))
    assert plant.railed == 0
    # a channel far above band 1's reach drives tune down into the compliance
    plant.set_controls(enabled=True, band=1, pump_code=37, hold=False, tap=1, ratio=40)
    for _ in range(20000):
        plant.advance()
    assert plant.tune == pytest.approx(0.3)
    assert plant.railed > 0 and plant.railed_at is not None


def test_held_tune_at_the_compliance_is_not_counted():
    plant = Plant(**given(taps=[[0.3, 0.75, 0.95]] * 4))
    plant.set_controls(enabled=True, band=1, pump_code=37, hold=True, tap=0, ratio=31)
    for _ in range(400):
        plant.advance()
    assert plant.railed == 0


def test_compliance_outside_the_supply_fails():
    with pytest.raises(SimulationError):
        Plant(**given(compliance=[0.3, 1.9]))
