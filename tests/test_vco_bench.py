from pathlib import Path

import numpy
import pytest

from kazan.benches import preset, vco
from kazan.spice import Corner, SimulationError, parse

CASES = Path(__file__).parent / "cases"
TT = Corner("tt", "tt", 1.8, 27)


def line(band, low, high):
    """A band that falls linearly from high at 0.3 V to low at 1.5 V."""
    tune = numpy.linspace(0.3, 1.5, 13)
    return {"band": band, "tune": tune, "frequency": numpy.linspace(high, low, 13)}


# bands 2.60-2.70, 2.55-2.65, 2.52-2.60 and 2.40-2.50 GHz overlap by 50%, 62.5% and a 20 MHz gap
BANDS = [line(0, 2.60e9, 2.70e9), line(1, 2.55e9, 2.65e9), line(2, 2.52e9, 2.60e9), line(3, 2.40e9, 2.50e9)]


def test_union_and_spans_of_known_bands():
    assert vco.union(BANDS) == (pytest.approx(2.40e9), pytest.approx(2.70e9))
    assert vco.span_pct(BANDS[0]) == pytest.approx(100 * 0.10 / 2.65)
    assert min(vco.span_pct(curve) for curve in BANDS) == pytest.approx(100 * 0.08 / 2.56)


def test_overlap_is_a_share_of_the_narrower_span():
    assert vco.overlap_pct(BANDS[0], BANDS[1]) == pytest.approx(50)
    assert vco.overlap_pct(BANDS[1], BANDS[2]) == pytest.approx(62.5)
    assert vco.overlap_pct(BANDS[2], BANDS[3]) == pytest.approx(-25)


def test_neighbours_in_either_order_give_the_same_worst():
    forward = [vco.overlap_pct(first, second) for first, second in vco.neighbours(BANDS)]
    backward = [vco.overlap_pct(first, second) for first, second in vco.neighbours(BANDS[::-1])]
    assert forward == backward == pytest.approx([50, 62.5, -25])
    assert vco.overlap_pct(BANDS[1], BANDS[0]) == pytest.approx(vco.overlap_pct(BANDS[0], BANDS[1]))
    worst_first = [BANDS[2], BANDS[3], BANDS[0], BANDS[1]]
    assert min(vco.overlap_pct(a, b) for a, b in vco.neighbours(worst_first)) == pytest.approx(-25)


def test_repeated_band_fails():
    with pytest.raises(SimulationError, match="repeated"):
        vco.neighbours([BANDS[0], BANDS[0]])


@pytest.mark.parametrize("garbled", [
    {"band": 0, "tune": numpy.linspace(0.3, 1.5, 13)},
    {"band": 0, "tune": numpy.linspace(0.3, 1.5, 13), "frequency": numpy.linspace(2.6e9, 2.7e9, 12)},
    {"band": 0, "tune": numpy.array([1.0]), "frequency": numpy.array([2.6e9])},
    {"band": 0, "tune": numpy.linspace(0.3, 1.5, 3), "frequency": numpy.array([2.6e9, numpy.nan, 2.7e9])},
    {"band": 0, "tune": numpy.linspace(0.3, 1.5, 3), "frequency": numpy.array([2.6e9, 0.0, 2.7e9])},
])
def test_missing_or_garbled_curve_fails(garbled):
    with pytest.raises(SimulationError):
        vco.union([BANDS[1], garbled])


def test_band_that_does_not_tune_fails():
    flat = {"band": 1, "tune": numpy.linspace(0.3, 1.5, 13), "frequency": numpy.full(13, 2.6e9)}
    with pytest.raises(SimulationError, match="does not tune"):
        vco.overlap_pct(BANDS[0], flat)


# taps of 0.8, 1.0 and 1.2 V for every band
TAPS = {band: (0.8, 1.0, 1.2) for band in range(4)}


def test_crossing_and_lock_band():
    # 2.58 GHz crosses band 1 at 1.14 V and band 2 at 0.6 V, so band 1 lies nearer the middle tap
    assert vco.crossing(BANDS[1], 2.58e9) == pytest.approx(1.14)
    assert vco.crossing(BANDS[2], 2.58e9) == pytest.approx(0.6)
    assert vco.crossing(BANDS[0], 2.58e9) is None
    band, tune = vco.lock_band(BANDS[::-1], 2.58e9, TAPS)
    assert (band, tune) == (1, pytest.approx(1.14))
    with pytest.raises(SimulationError, match="crosses no band"):
        vco.lock_band(BANDS, 2.80e9, TAPS)


def test_lock_band_takes_the_crossing_nearest_the_middle_tap_in_either_order():
    # 2.62 GHz crosses band 0 at 1.26 V and band 1 at 0.66 V, 0.26 and 0.34 V from a 1.0 V middle tap,
    # and 0.36 and 0.24 V from a 0.9 V one
    taps = {0: (0.6, 1.0, 1.4), 1: (0.6, 1.0, 1.4)}
    assert vco.lock_band(BANDS[:2], 2.62e9, taps) == (0, pytest.approx(1.26))
    assert vco.lock_band(BANDS[1::-1], 2.62e9, taps) == (0, pytest.approx(1.26))
    taps = {0: (0.5, 0.9, 1.3), 1: (0.5, 0.9, 1.3)}
    assert vco.lock_band(BANDS[:2], 2.62e9, taps) == (1, pytest.approx(0.66))
    assert vco.lock_band(BANDS[1::-1], 2.62e9, taps) == (1, pytest.approx(0.66))


def test_lock_band_refuses_a_crossing_outside_the_outer_taps():
    # 2.58 GHz crosses band 1 at 1.14 V and band 2 at 0.6 V
    assert vco.lock_band(BANDS, 2.58e9, {**TAPS, 1: (0.8, 1.0, 1.1), 2: (0.5, 0.7, 0.9)}) == (2, pytest.approx(0.6))
    assert vco.lock_band(BANDS, 2.58e9, {**TAPS, 2: (0.55, 0.75, 0.95)}) == (1, pytest.approx(1.14))
    with pytest.raises(SimulationError, match="crosses no band"):
        vco.lock_band(BANDS, 2.58e9, {**TAPS, 1: (0.8, 1.0, 1.1), 2: (0.65, 0.85, 1.05)})
    with pytest.raises(SimulationError, match="no taps"):
        vco.lock_band(BANDS, 2.58e9, {0: (0.8, 1.0, 1.2)})


def bent(band=0):
    """f = 2.6 GHz - 0.25 GHz/V^2 (tune - 0.3)^2, whose slope is -0.5 GHz/V (tune - 0.3)."""
    tune = numpy.linspace(0.3, 1.6, 13)
    return {"band": band, "tune": tune, "frequency": 2.6e9 - 0.25e9 * (tune - 0.3) ** 2,
            "common_mode": 0.6 + 0.05 * (tune - 1.0)}


def test_slope_of_a_known_curve():
    assert vco.slope(bent(), 1.0) == pytest.approx(-350e6, rel=1e-3)
    assert vco.slope(bent(), 1.37) == pytest.approx(-535e6, rel=1e-3)
    backward = {key: value[::-1] if isinstance(value, numpy.ndarray) else value for key, value in bent().items()}
    assert vco.slope(backward, 1.0) == pytest.approx(-350e6, rel=1e-3)
    with pytest.raises(SimulationError, match="outside the curve"):
        vco.slope(bent(), 1.7)


def table():
    """Taps 0.2 V apart with the middle tap 0.6 V above the common mode."""
    common = numpy.linspace(0.45, 0.85, 21)
    return preset.Taps(common, common + 0.4, common + 0.6, common + 0.8)


def test_band_taps_agree_with_the_common_mode_they_give():
    # middle = 0.6 + 0.05 (middle - 1) + 0.6, so middle = 1.15 / 0.95
    low, middle, high = vco.band_taps([bent(2)], table())[2]
    assert middle == pytest.approx(1.15 / 0.95, abs=2e-4)
    assert low == pytest.approx(0.95 / 0.95, abs=2e-4)
    assert high == pytest.approx(1.35 / 0.95, abs=2e-4)


def test_taps_outside_the_compliance_fail():
    vco.inside({0: (0.31, 0.5, 0.7), 1: (1.2, 1.4, 1.59)}, TT)
    with pytest.raises(SimulationError, match="band 1: the taps at 1.200 to 1.610 V leave"):
        vco.inside({0: (0.31, 0.5, 0.7), 1: (1.2, 1.4, 1.61)}, TT)
    with pytest.raises(SimulationError, match="band 0"):
        vco.inside({0: (0.29, 0.5, 0.7), 1: (1.2, 1.4, 1.59)}, TT)


def test_band_taps_without_a_common_mode_fail():
    curve = bent()
    del curve["common_mode"]
    with pytest.raises(SimulationError, match="common mode"):
        vco.band_taps([curve], table())


class Tank:
    """Stands in for the simulator with a VCO of known linear tuning, writing logs as ngspice prints them."""

    def __init__(self, folder, kvco=-200e6, template="vco_settled.log", wave=True):
        self.folder, self.kvco, self.runs, self.wave = Path(folder), kvco, [], wave
        self.template = (CASES / template).read_text()

    def frequency(self, band, tune):
        return 2.58e9 + 0.08e9 * (1 - band) + self.kvco * (tune - 1.2)

    def run(self, name, text, params=None, top=True, seconds=None):
        band, tune = params["band"], float(params["tune"])
        self.runs.append((band, tune))
        log = self.folder / f"{name}.log"
        frequency = self.frequency(band, tune)
        log.write_text(self.template.replace("FREQUENCY", f"{frequency / 1e9:.10e}"))
        if self.wave:
            time = numpy.arange(0, 25e-9, 4e-12)
            voltage = 0.63 + 0.627 * numpy.cos(2 * numpy.pi * frequency * time)
            voltage += 0.06 * numpy.cos(4 * numpy.pi * frequency * time)
            numpy.savetxt(self.folder / "wave.txt", numpy.column_stack((time, voltage)))
        return parse(log, self.folder, 0.0)


def test_measure_reads_a_settled_run(tmp_path):
    point = vco.measure(Tank(tmp_path), 1, 1.2)
    assert point["frequency"] == pytest.approx(2.58e9)
    assert point["amplitude"] == pytest.approx(0.627)
    assert point["common_mode"] == pytest.approx(0.630)
    assert point["current"] == pytest.approx(4.05e-3)
    common_mode, amplitude, terms = point["waveform"]
    assert common_mode == pytest.approx(0.63, abs=1e-3)
    assert amplitude == pytest.approx(0.627, rel=1e-3)
    assert terms[0][:2] == (2, pytest.approx(0.06, rel=1e-2))


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(SimulationError, match="was not written"):
        vco.measure(Tank(tmp_path, wave=False), 1, 1.2)
    tank = Tank(tmp_path)
    tank.run("first", "", {"band": 1, "tune": 1.2})
    numpy.savetxt(tmp_path / "wave.txt", numpy.arange(10.0))
    tank.wave = False
    with pytest.raises(SimulationError, match="garbled"):
        vco.measure(tank, 1, 1.2)


@pytest.mark.parametrize("template, message", [
    ("vco_unsettled.log", "not settled"),
    ("vco_missing.log", "no value 'amplitude_v'"),
    ("vco_stopped.log", "measure stop failed"),
])
def test_unsettled_missing_or_stopped_run_fails(tmp_path, template, message):
    with pytest.raises(SimulationError, match=message):
        vco.measure(Tank(tmp_path, template=template), 1, 1.0)


def test_lock_point_meets_the_target_with_a_signed_gain(tmp_path):
    tank = Tank(tmp_path, kvco=-230e6)
    lock = vco.lock_point(tank, TT, {"vco": {"_curves": BANDS, "_taps": TAPS}}, frequency=2.58e9)
    assert lock["band"] == 1
    assert lock["frequency"] == pytest.approx(2.58e9, rel=vco.LOCK_TOLERANCE)
    assert lock["tune"] == pytest.approx(1.2, abs=2e-3)
    assert lock["kvco"] == pytest.approx(-230e6, rel=1e-3)


def test_lock_point_with_a_rising_curve_fails(tmp_path):
    with pytest.raises(SimulationError, match="not negative"):
        vco.lock_point(Tank(tmp_path, kvco=+230e6), TT, {"vco": {"_curves": BANDS, "_taps": TAPS}}, frequency=2.58e9)


def test_steepest_segment_of_a_bent_curve():
    tune = numpy.linspace(0.3, 1.5, 13)
    frequency = 2.6e9 - 0.2e9 * numpy.clip(tune - 1.0, 0, None) ** 2 - 0.05e9 * tune
    assert vco.steepest({"band": 0, "tune": tune, "frequency": frequency}) == pytest.approx(1.45)
    assert vco.steepest({"band": 0, "tune": tune[::-1], "frequency": frequency[::-1]}) == pytest.approx(1.45)


class Logs:
    """Stands in for the simulator by returning a stored log."""

    def __init__(self, log):
        self.log = log

    def run(self, name, text, params=None, top=True, seconds=None):
        return parse(self.log, self.log.parent, 0.0)


def test_off_current_is_read_and_a_missing_one_fails():
    assert vco.off_current(Logs(CASES / "vco_off.log")) == pytest.approx(47.8e-9)
    with pytest.raises(SimulationError, match="no value 'vco_off_current_ua'"):
        vco.off_current(Logs(CASES / "vco_missing.log"))


def test_near_lock_runs_each_band_at_its_taps_beyond_them_and_beside_the_crossing(tmp_path):
    tank = Tank(tmp_path)
    curves, taps = vco.near_lock(tank, TT, table(), channels=(2.58e9,))
    # the runs' common mode of 0.630 V puts the taps at 1.03, 1.23 and 1.43 V
    for curve in curves:
        assert taps[curve["band"]] == pytest.approx((1.03, 1.23, 1.43), abs=1e-6)
        tune = curve["tune"]
        assert numpy.all(numpy.diff(tune) >= vco.SPACING)
        for wanted in (1.03, 1.23, 1.43, 0.83, 1.6):
            assert numpy.min(numpy.abs(tune - wanted)) < vco.SPACING
    # band 1 crosses 2.58 GHz at 1.2 V, so it gets a run 20 mV below; the one above is too near the middle tap
    band1 = curves[1]["tune"]
    assert numpy.min(numpy.abs(band1 - 1.18)) < 1e-9
    assert len(tank.runs) < 13 * 4 / 2
    assert curves[1]["frequency"][numpy.argmin(numpy.abs(band1 - 1.18))] == pytest.approx(2.58e9 + 200e6 * 0.02)


def test_near_lock_spline_crossings_stay_between_the_bounds():
    curve = line(1, 2.55e9, 2.65e9)
    assert vco.spline_crossings(curve, 2.60e9, 0.3, 1.5) == [pytest.approx(0.9)]
    assert vco.spline_crossings(curve, 2.60e9, 1.0, 1.5) == []
    assert vco.spline_crossings(curve, 2.70e9, 0.3, 1.5) == []


def test_prediction_takes_every_third_point_with_both_ends():
    from kazan.benches import prediction

    assert prediction.spread(13).tolist() == [0, 3, 6, 9, 12]
    assert prediction.spread(14).tolist() == [0, 3, 6, 9, 12, 13]
    assert prediction.spread(2).tolist() == [0, 1]
    with pytest.raises(SimulationError, match="no span"):
        prediction.spread(1)


class Heated(Tank):
    """A Tank at another temperature, whose curve moves by a shift and takes another gain."""

    def __init__(self, folder, kvco, shift, template="vco_settled.log"):
        super().__init__(folder, kvco=kvco, template=template)
        self.shift = shift

    def frequency(self, band, tune):
        return super().frequency(band, tune) + self.shift


LOCK = {"band": 1, "tune": 1.2, "frequency": 2.58e9, "kvco": -200e6, "amplitude": 0.627, "current": 4.05e-3}


def heated(tmp_path, gains):
    made = {}

    def elsewhere(sim, degrees):
        folder = tmp_path / f"at{degrees:g}"
        folder.mkdir(exist_ok=True)
        kvco, shift = gains[degrees]
        made[degrees] = Heated(folder, kvco, shift)
        return made[degrees]
    return elsewhere, made


def test_kvco_drift_of_known_gains_refinds_the_tune_at_each_temperature(tmp_path):
    elsewhere, made = heated(tmp_path, {-40.0: (-230e6, 20e6), 125.0: (-190e6, -15e6)})
    points, spread = vco.drift(Tank(tmp_path), TT, LOCK, frequency=2.58e9, elsewhere=elsewhere)
    assert spread == pytest.approx(100 * (230 / 190 - 1), rel=1e-3)
    assert points[27]["kvco"] == -200e6
    assert points[-40.0]["kvco"] == pytest.approx(-230e6, rel=1e-3)
    # within the lock tolerance in frequency
    assert points[-40.0]["tune"] == pytest.approx(1.2 + 20 / 230, abs=vco.LOCK_TOLERANCE * 2.58e9 / 230e6)
    assert points[125.0]["tune"] == pytest.approx(1.2 - 15 / 190, abs=vco.LOCK_TOLERANCE * 2.58e9 / 190e6)
    assert points[125.0]["amplitude"] == pytest.approx(0.627)
    # a few runs a temperature, against the bench's CPU budget
    assert all(len(tank.runs) <= vco.LOCK_ITERATIONS + 2 for tank in made.values())


def test_kvco_drift_at_an_extreme_corner_runs_the_other_extreme_only(tmp_path):
    elsewhere, made = heated(tmp_path, {-40.0: (-250e6, 0.0), 125.0: (-100e6, 0.0)})
    hot = Corner("ss_hot", "ss", 1.71, 125)
    points, spread = vco.drift(Tank(tmp_path), hot, LOCK, frequency=2.58e9, elsewhere=elsewhere)
    assert list(made) == [-40.0]
    assert spread == pytest.approx(25.0, rel=1e-3)


@pytest.mark.parametrize("gains, message", [
    ({-40.0: (+200e6, 0.0), 125.0: (-200e6, 0.0)}, "not negative"),
    ({-40.0: (-200e6, 0.0), 125.0: (-200e6, 900e6)}, "no tune within"),
])
def test_kvco_drift_with_a_rising_or_unreachable_curve_fails(tmp_path, gains, message):
    elsewhere, _ = heated(tmp_path, gains)
    with pytest.raises(SimulationError, match=message):
        vco.drift(Tank(tmp_path), TT, LOCK, frequency=2.58e9, elsewhere=elsewhere)


def test_feed_settling_is_read_and_a_missing_or_unsettled_one_fails():
    assert vco.feed_settling(Logs(CASES / "vco_feed.log")) == {"feed_settle_us": pytest.approx(78.9),
                                                                "feed_final_ma": pytest.approx(4.416365)}
    with pytest.raises(SimulationError, match="no value 'feed_settle_us'"):
        vco.feed_settling(Logs(CASES / "vco_missing.log"))
    with pytest.raises(SimulationError, match="not a positive number"):
        vco.feed_settling(Logs(CASES / "vco_feed_unsettled.log"))


def test_reach_runs_the_compliance_edges_then_either_side_of_the_crossing(tmp_path):
    tank = Tank(tmp_path)
    runs = {1: [(tune, vco.measure(tank, 1, tune)) for tune in (1.0, 1.1, 1.2, 1.3)]}
    # 2.50 GHz lies at 1.6 V, beyond the runs and inside the compliance of 0.3 to 1.6 V
    frequency = tank.frequency(1, 1.6)
    assert vco.reach(tank, TT, runs, 1, frequency)
    assert [tune for tune, _ in runs[1][-2:]] == pytest.approx([0.3, 1.6])
    assert vco.reach(tank, TT, runs, 1, tank.frequency(1, 1.45))
    assert [tune for tune, _ in runs[1][-2:]] == pytest.approx([1.43, 1.47])
    # a frequency beyond the compliance runs nothing more, and the case then loses lock
    assert not vco.reach(tank, TT, runs, 1, tank.frequency(1, 1.7))
    assert not vco.reach(tank, TT, runs, 1, tank.frequency(1, 1.45))
