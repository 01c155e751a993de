import numpy
import pytest

from kazan.benches import bias, preset
from kazan.spice import Corner, Result, SimulationError

TT = Corner("tt", "tt", 1.8, 27)


class FakeSimulator:
    def __init__(self, values):
        self.values = values

    def run(self, name, text, params=None, top=True, seconds=None):
        return Result({key.lower(): value for key, value in self.values.items()}, folder=".", log=name, seconds=0)


PRESET = {"tap_low_v": 0.79, "tap_mid_v": 0.99, "tap_high_v": 1.19, "preset_settle_us": 0.68,
          "preset_offset_mv": 0.2, "preset_leak_na": 0.002, "preset_release_mv": 1.7,
          "preset_decode_mv": 0.3}


VCO = {"vco": {"_common_mode": 0.61}}


def test_preset_passes_its_figures_and_taps():
    values = preset.figures(FakeSimulator(PRESET), TT, VCO)
    assert values["preset_settle_us"] == 0.68
    assert values["preset_common_mode_v"] == 0.61
    assert values["_taps"] == {"low": 0.79, "middle": 0.99, "high": 1.19}


def test_preset_without_the_tank_common_mode_fails():
    with pytest.raises(SimulationError, match="common mode"):
        preset.figures(FakeSimulator(PRESET), TT, {})


def test_preset_taps_out_of_order_fail():
    swapped = dict(PRESET, tap_low_v=1.19, tap_high_v=0.79)
    with pytest.raises(SimulationError, match="out of order"):
        preset.figures(FakeSimulator(swapped), TT, VCO)


def test_preset_wrong_tap_for_select_01_fails():
    with pytest.raises(SimulationError, match="select 01"):
        preset.figures(FakeSimulator(dict(PRESET, preset_decode_mv=-198.0)), TT, VCO)


def test_preset_missing_figure_fails():
    missing = {key: value for key, value in PRESET.items() if key != "preset_settle_us"}
    with pytest.raises(SimulationError, match="preset_settle_us"):
        preset.figures(FakeSimulator(missing), TT, VCO)


class SweepSimulator:
    """Writes a DC sweep of the taps against common mode as wrdata does under wr_singlescale, the sweep first."""

    def __init__(self, folder, rows):
        self.folder, self.rows = folder, numpy.asarray(rows, float)

    def run(self, name, text, params=None, top=True, seconds=None):
        numpy.savetxt(self.folder / preset.TAPS, numpy.column_stack([self.rows[:, 0], self.rows]))
        return Result({"rows": float(len(self.rows))}, folder=self.folder, log=name, seconds=0)


def sweep(offset=0.6, held=0.0):
    common = numpy.linspace(0.45, 0.85, 21)
    middle = common + offset
    return numpy.column_stack([common, middle - 0.2, middle, middle + 0.2, middle + held])


def test_taps_against_common_mode_are_read(tmp_path):
    taps = preset.taps(SweepSimulator(tmp_path, sweep()))
    assert taps.at(0.61) == (pytest.approx(1.01), pytest.approx(1.21), pytest.approx(1.41))
    assert taps.at(0.7)[1] - taps.at(0.6)[1] == pytest.approx(0.1)


@pytest.mark.parametrize("rows, message", [
    (sweep()[:, :4], "garbled"),
    (sweep(held=0.05), "select 01"),
    (sweep()[:, [0, 3, 2, 1, 4]], "out of order"),
])
def test_garbled_tap_sweeps_fail(tmp_path, rows, message):
    with pytest.raises(SimulationError, match=message):
        preset.taps(SweepSimulator(tmp_path, rows))


def test_common_mode_outside_the_sweep_fails():
    taps = preset.Taps(*sweep()[:, :4].T)
    with pytest.raises(SimulationError, match="outside the preset's sweep"):
        taps.at(0.9)


def bias_values():
    values = {name: 1.0 for name in bias.FIGURES}
    values.update({"off_pump_na": 0.1, "off_tap_na": -0.4, "off_vco_na": 0.2, "off_cml_na": 0.3, "off_conv_na": 0.0,
                   "off_ptat_na": 0.25})
    return values


def test_bias_off_current_is_the_largest_magnitude():
    assert bias.figures(FakeSimulator(bias_values()), TT, {})["bias_off_na"] == pytest.approx(0.4)


def test_bias_missing_figure_fails():
    values = bias_values()
    del values["restart_us"]
    with pytest.raises(SimulationError, match="restart_us"):
        bias.figures(FakeSimulator(values), TT, {})
