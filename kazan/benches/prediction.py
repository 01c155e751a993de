import numpy

from kazan import tank as tanks
from kazan.spice import SimulationError, cpu_seconds
from kazan.varactor import METHODS, simulate

MAIN = "fundamental"
NAMES = {"small_signal": "average", "step": "step"}
# each point costs a tank_rest run, so the prediction takes every third point of the VCO bench's sweep
STRIDE = 3


def spread(count, stride=STRIDE):
    """Indices of the points that the prediction takes, both ends of the sweep among them."""
    if count < 2:
        raise SimulationError(f"a sweep of {count} points has no span to predict")
    chosen = list(range(0, count, stride))
    if chosen[-1] != count - 1:
        chosen.append(count - 1)
    return numpy.array(chosen)


def measured(curve):
    """Tune, frequency, amplitude, common mode and harmonics of one band from the VCO bench.

    Where the band carries a waveform for each point, (common mode, amplitude, harmonics) as
    kazan.tank.harmonics gives them, its fundamental and harmonics replace the peak amplitude.
    """
    arrays = []
    for key in ("tune", "frequency", "amplitude", "common_mode"):
        value = numpy.asarray(curve.get(key, []), dtype=float)
        if value.ndim != 1 or value.size < 2 or not numpy.all(numpy.isfinite(value)):
            raise SimulationError(f"band {curve.get('band')}: {key} is missing or garbled")
        arrays.append(value)
    if len({value.size for value in arrays}) != 1:
        raise SimulationError(f"band {curve.get('band')}: tune, frequency, amplitude and common mode differ in length")
    harmonics = [()] * arrays[0].size
    waveform = curve.get("waveform")
    if waveform is not None:
        if len(waveform) != arrays[0].size:
            raise SimulationError(f"band {curve.get('band')}: waveform has {len(waveform)} points, not {arrays[0].size}")
        arrays[3] = numpy.array([point[0] for point in waveform], dtype=float)
        arrays[2] = numpy.array([point[1] for point in waveform], dtype=float)
        harmonics = [tuple(point[2]) for point in waveform]
    if numpy.any(arrays[1] <= 0) or numpy.any(arrays[2] <= 0):
        raise SimulationError(f"band {curve.get('band')}: a frequency or amplitude is not positive")
    return (*arrays, harmonics)


def worst(errors):
    """Band and value of the largest error, errors given as {band: percent}."""
    if not errors:
        raise SimulationError("no band to compare")
    band = max(errors, key=lambda key: abs(errors[key]))
    return band, abs(errors[band])


def compare(tune, frequency, predicted):
    """Kvco error of the whole band and tuning error of the worst point, in percent."""
    measured_kvco, predicted_kvco = tanks.kvco(tune, frequency), tanks.kvco(tune, predicted)
    if measured_kvco == 0:
        raise SimulationError("the VCO bench's band does not tune")
    kvco_error = 100 * (predicted_kvco - measured_kvco) / abs(measured_kvco)
    tuning_error = 100 * numpy.max(numpy.abs(predicted - frequency) / frequency)
    return kvco_error, tuning_error


def figures(sim, corner, results):
    started = cpu_seconds()
    curves = results.get("vco", {}).get("_curves")
    if not curves:
        raise SimulationError("the vco part gave no tuning curves")

    # varactor as drawn, swept at this corner
    devices = tanks.varactor_devices()
    sizes = {(device.width, device.length, device.fingers) for device in devices}
    if len(sizes) != 1:
        raise SimulationError(f"varactor devices of unequal size {sorted(sizes)} are not modelled")
    width, length, fingers = sizes.pop()
    varactor = simulate(sim, width, length, fingers, name="prediction_cv")

    predictions, kvco_errors, tuning_errors = [], {method: {} for method in METHODS}, {method: {} for method in METHODS}
    with_waveform = all(curve.get("waveform") is not None for curve in curves)
    for curve in curves:
        band = curve["band"]
        tune, frequency, amplitude, common_mode, harmonics = measured(curve)
        chosen = spread(tune.size)
        tune, frequency, amplitude, common_mode = (values[chosen] for values in (tune, frequency, amplitude, common_mode))
        harmonics = [harmonics[index] for index in chosen]
        inductance, fixed = tanks.simulate_fixed(sim, band, name=f"prediction_fixed_band{band}")
        tank = tanks.Tank(inductance, fixed, varactor, len(devices))
        curves_predicted = {method: numpy.empty(len(tune)) for method in METHODS}
        rest = numpy.empty(len(tune))
        for index, point in enumerate(zip(tune, amplitude, common_mode)):
            try:
                # the rest of the tank is driven at a first estimate, since its capacitance barely moves over 2%
                estimate = tank.frequency(*point, MAIN, harmonics[index])
                susceptance = tanks.simulate_rest(sim, band, estimate, point[2], point[1], harmonics[index],
                                                  name=f"prediction_rest_band{band}_{index}")
                rest[index] = tank.fixed_from_rest(susceptance, estimate)
                for method in METHODS:
                    curves_predicted[method][index] = tank.frequency(*point, method, harmonics[index], rest[index])
            except ValueError as error:
                raise SimulationError(f"band {band}: {error}") from None
        for method, predicted in curves_predicted.items():
            kvco_errors[method][band], tuning_errors[method][band] = compare(tune, frequency, predicted)
        predictions.append({"band": band, "tune": tune, "inductance": inductance, "fixed_capacitance": fixed,
                            "rest_capacitance": rest,
                            "kvco": {method: tanks.kvco(tune, predicted) for method, predicted in curves_predicted.items()},
                            **curves_predicted})

    values = {
        "kvco_prediction_error_pct": worst(kvco_errors[MAIN])[1],
        "tuning_prediction_error_pct": worst(tuning_errors[MAIN])[1],
    }
    for method, name in NAMES.items():
        values[f"kvco_prediction_error_{name}_pct"] = worst(kvco_errors[method])[1]
        values[f"tuning_prediction_error_{name}_pct"] = worst(tuning_errors[method])[1]
    # 1 when every band gave its tank waveform, 0 when the prediction fell back to a pure cosine
    values["prediction_waveform"] = float(with_waveform)
    values["varactor_cmin_ff"] = varactor.cmin * 1e15
    values["varactor_cmax_ff"] = varactor.cmax * 1e15
    values["prediction_points"] = float(sum(len(prediction["tune"]) for prediction in predictions))
    values["prediction_cpu_s"] = cpu_seconds() - started
    values["_predictions"] = predictions
    return values
