import math

import numpy

from kazan.spice import ROOT, SimulationError

DECK = ROOT / "benches" / "pump_spur.sp"
REFERENCE = 80e6
PERIODS = 16
POINTS_PER_PERIOD = 256


def ripple_amplitude(time, tune, frequency, periods=PERIODS):
    """Peak amplitude of the tune component at the given frequency, over the last whole periods."""
    time, tune = numpy.asarray(time, float), numpy.asarray(tune, float)
    if time.ndim != 1 or time.shape != tune.shape or time.size < 2:
        raise SimulationError("tune waveform needs matching time and value columns")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(tune))):
        raise SimulationError("tune waveform holds a value that is not a number")
    if numpy.any(numpy.diff(time) <= 0):
        raise SimulationError("tune waveform's time column does not rise")
    span = periods / frequency
    if time[-1] - time[0] < span:
        raise SimulationError(f"tune waveform covers {(time[-1] - time[0]) * 1e9:.3g} ns, "
                              f"less than {periods} periods")

    # uniform samples over whole periods
    samples = periods * POINTS_PER_PERIOD
    uniform = time[-1] - span + numpy.arange(samples) * span / samples
    values = numpy.interp(uniform, time, tune)

    phasor = numpy.mean(values * numpy.exp(-2j * math.pi * frequency * uniform))
    return 2 * abs(phasor)


def spur_dbc(ripple, kvco, reference=REFERENCE):
    """Narrow-band FM sideband: beta = Kvco A / f_ref, spur = beta / 2 relative to the carrier."""
    if ripple <= 0:
        raise SimulationError("tune shows no ripple at the reference frequency")
    beta = abs(kvco) * ripple / reference
    return 20 * math.log10(beta / 2)


def figures(sim, corner, results):
    try:
        kvco = results["vco"]["kvco_lock_mhz_per_v"] * 1e6
    except KeyError:
        raise SimulationError("the vco part gave no kvco_lock_mhz_per_v") from None
    if not math.isfinite(kvco) or kvco <= 0:
        raise SimulationError(f"kvco_lock_mhz_per_v is {kvco / 1e6}")

    # the varactor lowers the frequency as tune rises, so the bench's gain is negative
    params = {"kvco": f"{-kvco:.6g}"}
    lock = results["vco"].get("_lock")
    if lock is not None:
        params["tune_lock"] = f"{lock['tune']:.6g}"
    result = sim.run("pump_spur", DECK.read_text(), params=params, top=False, seconds=220)
    data = result.table("pump_spur.txt")
    if data.shape[1] < 2:
        raise SimulationError(f"{result.folder / 'pump_spur.txt'} has no tune column")
    ripple = ripple_amplitude(data[:, 0], data[:, 1], REFERENCE)
    return {"spur_dbc": spur_dbc(ripple, kvco), "tune_ripple_uv": ripple * 1e6}
