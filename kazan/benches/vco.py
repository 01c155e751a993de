import math

import numpy
from scipy import optimize
from scipy.interpolate import CubicSpline

from kazan.benches import preset
from kazan.spice import ROOT, SimulationError, temperature
from kazan.tank import harmonics

DECK = ROOT / "benches" / "vco.sp"
OFF_DECK = ROOT / "benches" / "vco_off.sp"
FEED_DECK = ROOT / "benches" / "vco_feed.sp"
BANDS = (0, 1, 2, 3)
COMPLIANCE = (0.3, 0.2)
POINTS = 13
SETTLED = 0.02
LOCK_TOLERANCE = 0.5e-3
LOCK_ITERATIONS = 5
KVCO_STEP = 0.02
EXTREMES = (-40.0, 125.0)


def compliance(corner):
    low, headroom = COMPLIANCE
    return low, corner.vdd - headroom


def measure(sim, band, tune, name=None):
    """One VCO run: frequency over 20 cycles after the amplitude has settled."""
    name = name or f"vco_band{band}_tune{tune:.4f}".replace(".", "p")
    result = sim.run(name, DECK.read_text(), params={"band": band, "tune": f"{tune:.6g}"}, top=False, seconds=30)
    point = {key: result[key] for key in ("frequency_ghz", "frequency_early_ghz", "amplitude_v",
                                          "amplitude_early_v", "common_mode_v", "current_ma")}
    if not all(math.isfinite(value) for value in point.values()):
        raise SimulationError(f"{result.log}: a figure is not a number")
    if point["frequency_ghz"] <= 0 or point["amplitude_v"] <= 0:
        raise SimulationError(f"{result.log}: no oscillation")
    if abs(point["amplitude_v"] - point["amplitude_early_v"]) > SETTLED * point["amplitude_v"]:
        raise SimulationError(f"{result.log}: amplitude had not settled "
                              f"({point['amplitude_early_v']:.4g} V then {point['amplitude_v']:.4g} V)")
    wave = result.table("wave.txt")
    if wave.shape[1] != 2:
        raise SimulationError(f"{result.folder / 'wave.txt'} is garbled: {wave.shape[1]} columns")
    settled = (wave[:, 0] >= result["start"]) & (wave[:, 0] <= result["stop"])
    return {"frequency": point["frequency_ghz"] * 1e9, "amplitude": point["amplitude_v"],
            "common_mode": point["common_mode_v"], "current": point["current_ma"] * 1e-3,
            "waveform": harmonics(wave[settled, 0], wave[settled, 1])}


def sweep(sim, corner, bands=BANDS, points=POINTS):
    low, high = compliance(corner)
    curves = []
    for band in bands:
        tune = numpy.linspace(low, high, points)
        runs = [measure(sim, band, value) for value in tune]
        curves.append({"band": band, "tune": tune,
                       "frequency": numpy.array([run["frequency"] for run in runs]),
                       "amplitude": numpy.array([run["amplitude"] for run in runs]),
                       "common_mode": numpy.array([run["common_mode"] for run in runs]),
                       "current": numpy.array([run["current"] for run in runs]),
                       "waveform": [run["waveform"] for run in runs]})
    return curves


def checked(curve):
    frequency = numpy.asarray(curve.get("frequency"), dtype=float)
    tune = numpy.asarray(curve.get("tune"), dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != tune.shape:
        raise SimulationError(f"band {curve.get('band')}: tuning curve is missing or garbled")
    if not numpy.all(numpy.isfinite(frequency)) or numpy.any(frequency <= 0):
        raise SimulationError(f"band {curve.get('band')}: tuning curve holds a bad frequency")
    return tune, frequency


def edges(curve):
    _, frequency = checked(curve)
    return frequency.min(), frequency.max()


def span_pct(curve):
    low, high = edges(curve)
    return 100 * (high - low) / (0.5 * (high + low))


def steepest(curve):
    """Tune at the middle of the curve's steepest segment."""
    tune, frequency = checked(curve)
    slope = numpy.abs(numpy.diff(frequency) / numpy.diff(tune))
    index = int(numpy.argmax(slope))
    return 0.5 * (tune[index] + tune[index + 1])


def neighbours(curves):
    ordered = sorted(curves, key=lambda curve: curve["band"])
    bands = [curve["band"] for curve in ordered]
    if len(set(bands)) != len(bands):
        raise SimulationError(f"bands {bands} are repeated")
    return list(zip(ordered, ordered[1:]))


def overlap_pct(first, second):
    """Shared range of two bands as a share of the narrower span, negative across a gap."""
    low_first, high_first = edges(first)
    low_second, high_second = edges(second)
    shared = min(high_first, high_second) - max(low_first, low_second)
    narrower = min(high_first - low_first, high_second - low_second)
    if narrower <= 0:
        raise SimulationError(f"band {first['band']} or {second['band']} does not tune")
    return 100 * shared / narrower


def union(curves):
    """Lowest and highest frequency reached; the overlap figure shows any gap inside."""
    if not curves:
        raise SimulationError("no tuning curves")
    bounds = [edges(curve) for curve in curves]
    return min(low for low, _ in bounds), max(high for _, high in bounds)


def crossing(curve, frequency):
    """Tune at which the curve passes the frequency, or None outside the band."""
    tune, measured = checked(curve)
    for index in range(tune.size - 1):
        first, second = measured[index], measured[index + 1]
        if (first - frequency) * (second - frequency) <= 0 and first != second:
            share = (frequency - first) / (second - first)
            return tune[index] + share * (tune[index + 1] - tune[index])
    return None


def slope(curve, tune):
    """df/dtune of the curve at one tune, Hz/V, from a cubic spline through its points."""
    points, frequency = checked(curve)
    order = numpy.argsort(points)
    points, frequency = points[order], frequency[order]
    if points.size < 4 or numpy.any(numpy.diff(points) <= 0):
        raise SimulationError(f"band {curve.get('band')}: a slope needs four or more distinct tunes")
    if not points[0] <= tune <= points[-1]:
        raise SimulationError(f"band {curve.get('band')}: {tune:.3f} V lies outside the curve's "
                              f"{points[0]:.3f} to {points[-1]:.3f} V")
    return float(CubicSpline(points, frequency)(tune, 1))


def band_taps(curves, table):
    """Each band's low, middle and high tap, where the preset holds tune with that band's common mode."""
    taps = {}
    for curve in curves:
        common_mode = numpy.asarray(curve.get("common_mode", []), dtype=float)
        tune, _ = checked(curve)
        if common_mode.shape != tune.shape:
            raise SimulationError(f"band {curve.get('band')}: the common mode is missing or garbled")
        taps[curve["band"]] = table.band(tune, common_mode)
    return taps


def inside(taps, corner):
    """Fails when a band's outer taps leave the pump's compliance, where calibration would count the pump's rail."""
    low, high = compliance(corner)
    for band, levels in sorted(taps.items()):
        if levels[0] < low or levels[2] > high:
            raise SimulationError(f"band {band}: the taps at {levels[0]:.3f} to {levels[2]:.3f} V leave the pump's "
                                  f"compliance of {low:.2f} to {high:.2f} V")


def lock_band(curves, frequency, taps):
    """Band whose crossing of the frequency lies nearest its middle tap, among those crossing between the outer taps."""
    candidates = []
    for curve in curves:
        tune = crossing(curve, frequency)
        if tune is None:
            continue
        if curve["band"] not in taps:
            raise SimulationError(f"band {curve['band']} has no taps")
        low, middle, high = taps[curve["band"]]
        if low <= tune <= high:
            candidates.append((abs(tune - middle), curve["band"], tune))
    if not candidates:
        raise SimulationError(f"{frequency / 1e9:.4g} GHz crosses no band between its outer taps")
    _, band, tune = min(candidates)
    return band, tune


def gain(sim, band, tune):
    """Kvco at one tune from runs either side, Hz/V, which must be negative."""
    below = measure(sim, band, tune - KVCO_STEP)
    above = measure(sim, band, tune + KVCO_STEP)
    kvco = (above["frequency"] - below["frequency"]) / (2 * KVCO_STEP)
    if kvco >= 0:
        raise SimulationError(f"band {band}: Kvco at {tune:.3f} V is {kvco / 1e6:.4g} MHz/V, not negative")
    return kvco


def newton(sim, band, tune, kvco, frequency, low, high):
    """Tune within the tolerance of the frequency by Newton steps on measured runs between low and high."""
    for _ in range(LOCK_ITERATIONS):
        run = measure(sim, band, tune)
        error = run["frequency"] - frequency
        if abs(error) <= LOCK_TOLERANCE * frequency:
            return tune, run
        tune = min(max(tune - error / kvco, low), high)
    raise SimulationError(f"band {band}: no tune within {LOCK_TOLERANCE:.1%} of {frequency / 1e9:.4g} GHz "
                          f"after {LOCK_ITERATIONS} runs")


def lock_point(sim, corner, results, frequency=2.48e9):
    found = results.get("vco", {})
    curves = found.get("_curves") or sweep(sim, corner)
    taps = found.get("_taps") or band_taps(curves, preset.taps(sim))
    band, tune = lock_band(curves, frequency, taps)
    low, _, high = taps[band]
    tune, run = newton(sim, band, tune, gain(sim, band, tune), frequency, low, high)
    return {"band": band, "tune": tune, "frequency": run["frequency"], "kvco": gain(sim, band, tune),
            "amplitude": run["amplitude"], "common_mode": run["common_mode"], "current": run["current"]}


def temperature_label(degrees):
    return f"{'m' if degrees < 0 else ''}{abs(degrees):g}"


def drift(sim, corner, lock, frequency=2.48e9, elsewhere=None):
    """Kvco at the lock frequency in the lock band at the corner's own and the two extreme temperatures,
    the tune found again at each by the same Newton steps, and the largest ratio of two of them in percent."""
    elsewhere = elsewhere or temperature
    low, high = compliance(corner)
    points = {corner.temp: lock}
    for degrees in EXTREMES:
        if degrees in points:
            continue
        other = elsewhere(sim, degrees)
        tune, run = newton(other, lock["band"], lock["tune"], lock["kvco"], frequency, low, high)
        points[degrees] = {"tune": tune, "frequency": run["frequency"], "kvco": gain(other, lock["band"], tune),
                           "amplitude": run["amplitude"], "current": run["current"]}
    gains = [abs(point["kvco"]) for point in points.values()]
    return points, 100 * (max(gains) / min(gains) - 1)


def feed_settling(sim):
    """Time from pll_en to the feed current within 1% of its final value, and that value, with the tank held."""
    result = sim.run("vco_feed", FEED_DECK.read_text(), top=False, seconds=60)
    values = {"feed_settle_us": result["feed_settle_us"], "feed_final_ma": result["feed_final_ma"]}
    if not all(math.isfinite(value) and value > 0 for value in values.values()):
        raise SimulationError(f"{result.log}: the feed's settling time or current is not a positive number")
    return values


def off_current(sim):
    """Core current with the bias's mirror drain off, in A."""
    result = sim.run("vco_off", OFF_DECK.read_text(), top=False, seconds=30)
    current = result["vco_off_current_ua"] * 1e-6
    if not math.isfinite(current):
        raise SimulationError(f"{result.log}: the off current is not a number")
    return current


def figures(sim, corner, results):
    curves = sweep(sim, corner)
    low, high = union(curves)
    taps = band_taps(curves, preset.taps(sim))
    inside(taps, corner)
    for curve in curves:
        curve["taps"] = taps[curve["band"]]
    lock = lock_point(sim, corner, {"vco": {"_curves": curves, "_taps": taps}})
    values = {
        "band_low_ghz": low / 1e9,
        "band_high_ghz": high / 1e9,
        "band_overlap_pct": min(overlap_pct(first, second) for first, second in neighbours(curves)),
        "band_span_min_pct": min(span_pct(curve) for curve in curves),
        "steepest_tune_low_v": min(steepest(curve) for curve in curves),
        "steepest_tune_high_v": max(steepest(curve) for curve in curves),
    }
    for curve in sorted(curves, key=lambda curve: curve["band"]):
        for name, tune in zip(preset.NAMES, taps[curve["band"]]):
            values[f"tap_band{curve['band']}_{name}_v"] = tune
        for name, tune in zip(preset.NAMES, taps[curve["band"]]):
            values[f"slope_band{curve['band']}_{name}_mhz_per_v"] = slope(curve, tune) / 1e6
    values |= {
        "kvco_lock_mhz_per_v": abs(lock["kvco"]) / 1e6,
        "lock_band": float(lock["band"]),
        "lock_tune_v": lock["tune"],
        "vco_current_ma": lock["current"] * 1e3,
        "tank_amplitude_v": lock["amplitude"],
        "tank_common_mode_v": lock["common_mode"],
        "vco_off_current_ua": off_current(sim) * 1e6,
    }
    # the lock band and codes held while the temperature moves
    points, spread = drift(sim, corner, lock)
    for degrees in EXTREMES:
        label = temperature_label(degrees)
        values |= {f"kvco_{label}_mhz_per_v": abs(points[degrees]["kvco"]) / 1e6,
                   f"tank_amplitude_{label}_v": points[degrees]["amplitude"],
                   f"vco_current_{label}_ma": points[degrees]["current"] * 1e3}
    values |= {
        "kvco_drift_pct": spread,
        **feed_settling(sim),
        "_curves": curves,
        "_lock": lock,
        "_taps": taps,
        # the preset bench holds its sense input at the common mode that the bands give at their middle taps
        "_common_mode": float(numpy.mean([numpy.interp(taps[curve["band"]][1], curve["tune"], curve["common_mode"])
                                          for curve in curves])),
    }
    return values


# the model bench's points, each band near its taps and either side of each channel's crossing
CHANNELS = (2.40e9, 2.48e9)
# closer runs than this would let the simulator's few ppm of frequency error bend the spline's slope
SPACING = 0.015


def curve_of_runs(band, runs):
    """A band's curve from runs at any tunes, in rising tune."""
    runs = sorted(runs, key=lambda run: run[0])
    return {"band": band, "tune": numpy.array([tune for tune, _ in runs]),
            "frequency": numpy.array([run["frequency"] for _, run in runs]),
            "amplitude": numpy.array([run["amplitude"] for _, run in runs]),
            "common_mode": numpy.array([run["common_mode"] for _, run in runs]),
            "current": numpy.array([run["current"] for _, run in runs]),
            "waveform": [run["waveform"] for _, run in runs]}


def spline_crossings(curve, frequency, low, high):
    """Tunes between low and high at which a spline through the curve's points passes the frequency."""
    tune, measured = checked(curve)
    if tune.size < 4:
        return []
    spline = CubicSpline(tune, measured)
    return [float(root) for root in spline.solve(frequency, extrapolate=False) if low <= root <= high]


def placed(sim, corner, runs, band, tune):
    """Runs the band at the tune, held inside the pump's compliance, unless a run lies within the spacing.
    True when it ran."""
    low, high = compliance(corner)
    tune = min(max(tune, low), high)
    if any(abs(tune - done) < SPACING for done, _ in runs[band]):
        return False
    runs[band].append((tune, measure(sim, band, tune)))
    return True


def near_runs(sim, corner, table, channels=CHANNELS):
    """Each band's runs at its three taps, one tap step beyond the outer taps and either side of each
    channel's crossing between the outer taps, with its taps at the band's own common mode."""
    runs = {band: [] for band in BANDS}
    # one run gives the common mode that places the first taps
    first = table.at(float(numpy.mean(table.common)))[1]
    placed(sim, corner, runs, BANDS[0], first)
    common_mode = runs[BANDS[0]][0][1]["common_mode"]
    for band in BANDS:
        for tune in table.at(common_mode):
            placed(sim, corner, runs, band, tune)
        levels = table.band(*(curve_of_runs(band, runs[band])[key] for key in ("tune", "common_mode")))
        step = (levels[2] - levels[0]) / 2
        for tune in (*levels, levels[0] - step, levels[2] + step):
            placed(sim, corner, runs, band, tune)
        curve = curve_of_runs(band, runs[band])
        for frequency in channels:
            for tune in spline_crossings(curve, frequency, levels[0], levels[2]):
                placed(sim, corner, runs, band, tune - KVCO_STEP)
                placed(sim, corner, runs, band, tune + KVCO_STEP)
    return runs


def near_lock(sim, corner, table, channels=CHANNELS):
    """Each band's curve from its near runs, with its taps at the band's own common mode."""
    runs = near_runs(sim, corner, table, channels)
    curves = [curve_of_runs(band, runs[band]) for band in BANDS]
    return curves, band_taps(curves, table)


def reach(sim, corner, runs, band, frequency):
    """Runs either side of the band's crossing of the frequency, or at both ends of the pump's compliance
    while the runs do not reach it. True when one ran."""
    tune = numpy.array([level for level, _ in runs[band]])
    try:
        level, _ = Curve(tune, [run["frequency"] for _, run in runs[band]], f"band {band}").lock(frequency)
    except SimulationError:
        low, high = compliance(corner)
        return placed(sim, corner, runs, band, low) | placed(sim, corner, runs, band, high)
    return placed(sim, corner, runs, band, level - KVCO_STEP) | placed(sim, corner, runs, band, level + KVCO_STEP)


def near_figures(sim, corner, results):
    """The VCO part of the model bench: curves near the taps and the lock points, far fewer runs than the sweep."""
    curves, taps = near_lock(sim, corner, preset.taps(sim))
    inside(taps, corner)
    for curve in curves:
        curve["taps"] = taps[curve["band"]]
    band, _ = lock_band(curves, CHANNELS[1], taps)
    chosen = next(curve for curve in curves if curve["band"] == band)
    crossings = spline_crossings(chosen, CHANNELS[1], taps[band][0], taps[band][2])
    if not crossings:
        raise SimulationError(f"band {band}: the spline through the runs does not reach {CHANNELS[1] / 1e9:.2f} GHz")
    tune = min(crossings, key=lambda value: abs(value - taps[band][1]))
    values = {"vco_runs": float(sum(len(curve["tune"]) for curve in curves)), "lock_band": float(band),
              "lock_tune_v": tune, "kvco_lock_mhz_per_v": abs(float(CubicSpline(*checked(chosen))(tune, 1))) / 1e6}
    for curve in curves:
        for name, level in zip(preset.NAMES, taps[curve["band"]]):
            values[f"tap_band{curve['band']}_{name}_v"] = level
    values |= {"_curves": curves, "_taps": taps, "_lock": {"band": band, "tune": tune},
               "_common_mode": float(numpy.mean([numpy.interp(taps[curve["band"]][1], curve["tune"],
                                                              curve["common_mode"]) for curve in curves]))}
    return values


class Curve:
    """A tuning curve through measured points, for the tune and slope at a frequency."""

    def __init__(self, tune, frequency, what):
        order = numpy.argsort(tune)
        self.tune = numpy.asarray(tune, float)[order]
        self.measured = numpy.asarray(frequency, float)[order]
        if self.tune.size < 4 or numpy.any(numpy.diff(self.tune) <= 0):
            raise SimulationError(f"{what}: a curve needs four or more runs at distinct tunes")
        self.spline = CubicSpline(self.tune, self.measured)
        self.what = what

    def frequency(self, tune):
        return float(self.spline(tune))

    def lock(self, frequency, reach=0.0):
        """Tune at which the curve passes the frequency, and the slope there in Hz/V."""
        low, high = self.tune[0] - reach, self.tune[-1] + reach
        grid = numpy.linspace(low, high, 400)
        values = self.spline(grid) - frequency
        change = numpy.flatnonzero(numpy.sign(values[:-1]) != numpy.sign(values[1:]))
        if change.size == 0:
            raise SimulationError(f"{self.what}: {frequency / 1e9:.5g} GHz lies outside "
                                  f"{low:.3f} to {high:.3f} V of tune")
        # the crossing nearest the middle of the runs
        middle = 0.5 * (self.tune[0] + self.tune[-1])
        index = min(change, key=lambda place: abs(grid[place] - middle))
        tune = optimize.brentq(lambda value: float(self.spline(value)) - frequency, grid[index], grid[index + 1])
        return tune, float(self.spline(tune, 1))


def curve_of(curves, band):
    chosen = [curve for curve in curves if curve.get("band") == band]
    if len(chosen) != 1:
        raise SimulationError(f"the vco part gave {len(chosen)} curves of band {band}")
    tune, frequency = checked(chosen[0])
    return Curve(tune, frequency, f"band {band}")
