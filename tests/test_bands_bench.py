import numpy
import pytest

from kazan.benches import bands, vco
from kazan.spice import Corner, SimulationError

SS_COLD = Corner("ss_cold", "ss", 1.71, -40)


def band(number, high, middle, low):
    return {"band": number, "tune": numpy.array([0.3, 0.905, 1.51]), "frequency": numpy.array([high, middle, low])}


def test_figures_from_the_ends_of_each_band(monkeypatch):
    curves = [band(0, 2.60e9, 2.58e9, 2.50e9), band(1, 2.54e9, 2.52e9, 2.44e9),
              band(2, 2.48e9, 2.46e9, 2.38e9), band(3, 2.42e9, 2.40e9, 2.32e9)]
    seen = {}

    def sweep(sim, corner, points):
        seen["points"] = points
        return curves

    monkeypatch.setattr(vco, "sweep", sweep)
    values = bands.figures(None, SS_COLD, {})
    assert seen["points"] == 3
    assert values["band_low_ghz"] == pytest.approx(2.32)
    assert values["band_high_ghz"] == pytest.approx(2.60)
    # each neighbour shares 40 MHz of a 100 MHz span
    assert values["band_overlap_pct"] == pytest.approx(40)
    assert values["band_span_min_pct"] == pytest.approx(100 * 0.10 / 2.55)
    assert values["band_runs"] == 12


def test_middle_outside_the_ends_fails(monkeypatch):
    curves = [band(0, 2.60e9, 2.61e9, 2.50e9), band(1, 2.54e9, 2.52e9, 2.44e9)]
    monkeypatch.setattr(vco, "sweep", lambda sim, corner, points: curves)
    with pytest.raises(SimulationError, match="band 0: the middle point"):
        bands.figures(None, SS_COLD, {})


def test_gap_between_bands_gives_a_negative_overlap(monkeypatch):
    curves = [band(0, 2.60e9, 2.58e9, 2.50e9), band(1, 2.48e9, 2.46e9, 2.38e9)]
    monkeypatch.setattr(vco, "sweep", lambda sim, corner, points: curves)
    assert bands.figures(None, SS_COLD, {})["band_overlap_pct"] == pytest.approx(-20)
