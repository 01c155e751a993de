from kazan.benches import vco
from kazan.spice import SimulationError

# the band edges lie at the compliance ends, since each curve falls monotonically in tune
POINTS = 3


def monotonic(curve):
    """Fails when a band's middle point lies outside its ends, where the ends would not give its edges."""
    _, frequency = vco.checked(curve)
    if not frequency[-1] < frequency[1] < frequency[0]:
        raise SimulationError(f"band {curve['band']}: the middle point {frequency[1] / 1e9:.4f} GHz lies outside "
                              f"the ends {frequency[-1] / 1e9:.4f} and {frequency[0] / 1e9:.4f} GHz")


def figures(sim, corner, results):
    curves = vco.sweep(sim, corner, points=POINTS)
    for curve in curves:
        monotonic(curve)
    low, high = vco.union(curves)
    return {
        "band_low_ghz": low / 1e9,
        "band_high_ghz": high / 1e9,
        "band_overlap_pct": min(vco.overlap_pct(first, second) for first, second in vco.neighbours(curves)),
        "band_span_min_pct": min(vco.span_pct(curve) for curve in curves),
        "band_runs": float(sum(len(curve["tune"]) for curve in curves)),
        "_curves": curves,
    }
