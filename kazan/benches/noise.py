import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from kazan import noise
from kazan.loop import Parameters
from kazan.spice import SimulationError, cpu_seconds

CHANNEL = "2g48"
# the row takes the worse channel, and the plot and the breakdown by source stay at 2.48 GHz
CHANNELS = ("2g48", "2g40")
STEP = 20e-6
NOTE = "jitter figures are estimates from simulated sensitivities and device noise (model)"
BUDGET_PS = {"vco": 0.3, "pump": 0.6, "resistor": 0.35, "divider": 0.3}


def inputs(results, channel=CHANNEL):
    try:
        parameters = results["model"]["_parameters"][channel]
        chosen = results["model"]["_chosen"][channel]
    except (KeyError, TypeError):
        raise SimulationError(f"the noise part needs the model part's parameters and choice at {channel}") from None
    if not isinstance(parameters, Parameters):
        raise SimulationError(f"the model part's parameters at {channel} are not loop Parameters")
    missing = [key for key in ("band", "code", "tune") if key not in chosen]
    if missing:
        raise SimulationError(f"the model part's choice at {channel} lacks {', '.join(missing)}")
    return parameters, int(chosen["band"]), int(chosen["code"]), float(chosen["tune"])


def run(sim, corner, parameters, band, code, tune, suffix=""):
    carrier = parameters.ratio * parameters.reference
    swallow = int(round(parameters.ratio)) - 30
    if swallow not in (0, 1):
        raise SimulationError(f"the divider decks take n = 30 or 31, not {parameters.ratio:g}")
    vco = noise.isf_of(noise.isf_run(sim, band, tune, 1 / carrier, STEP, name=f"vco_isf{suffix}"), STEP)
    spectra = noise.vco_noise_run(sim, band, tune, vco["common_mode"], vco["terms"], name=f"vco_noise{suffix}")
    at = noise.offsets()
    rates = noise.vco_rates(spectra, vco["isf"], carrier, at, vco["pushing"])
    pump = noise.pump_noise(sim, code, tune, name=f"pump_noise{suffix}")
    params = {"frequency": f"{carrier:.6g}", "amplitude": f"{vco['terms'][0][0]:.6g}",
              "common": f"{vco['common_mode']:.6g}", "tune_lock": f"{tune:.6g}",
              "reference": f"{parameters.reference:.6g}", "swallow_level": swallow} | \
        {f"bit{bit}": (code >> bit) & 1 for bit in range(6)}
    nodes, on_time = noise.divider_jitter(sim, params, corner.vdd, name=f"divider{suffix}")
    comparison = math.sqrt(sum(value ** 2 for value in nodes.values()))
    at, output, parts = noise.estimate(parameters, rates, pump, on_time * parameters.reference, corner.temp,
                                       comparison, carrier, at)
    return {"carrier": carrier, "vco": vco, "rates": rates, "nodes": nodes, "on_time": on_time,
            "comparison": comparison, "offsets": at, "output": output, "parts": parts}


def channel_run(sim, corner, results, channel):
    started = cpu_seconds()
    parameters, band, code, tune = inputs(results, channel)
    suffix = "" if channel == CHANNEL else f"_{channel}"
    return run(sim, corner, parameters, band, code, tune, suffix), cpu_seconds() - started


def total_jitter(found):
    return noise.jitter(found["offsets"], sum(found["output"].values()), found["carrier"]) * 1e12


def figures(sim, corner, results):
    # each channel gets its own ngspice
    with ThreadPoolExecutor(max_workers=len(CHANNELS)) as pool:
        runs = {channel: pool.submit(channel_run, sim, corner, results, channel) for channel in CHANNELS}
        outcomes = {channel: run.result() for channel, run in runs.items()}
    found = outcomes[CHANNEL][0]
    carrier, at = found["carrier"], found["offsets"]

    def picoseconds(density):
        return noise.jitter(at, density, carrier) * 1e12

    channels = {f"jitter_{channel}_ps": total_jitter(outcome) for channel, (outcome, _) in outcomes.items()}
    values = {"jitter_ps": max(channels.values())} | channels
    for channel, (outcome, _) in outcomes.items():
        if channel != CHANNEL:
            sources = outcome["output"] | outcome["parts"]
            values |= {f"jitter_{channel}_{source}_ps": noise.jitter(outcome["offsets"], density, outcome["carrier"]) * 1e12
                       for source, density in sources.items()}
        # signed, though it enters the estimate squared
        values[f"vco_pushing_{channel}_mhz_per_ma"] = outcome["vco"]["pushing"] * 1e-9
    values |= {f"jitter_{source}_ps": picoseconds(density) for source, density in found["output"].items()}
    values |= {f"jitter_{source}_ps": picoseconds(density) for source, density in found["parts"].items()}
    free = sum(numpy.broadcast_to(rate, at.shape) for rate in found["rates"].values()) / (2 * math.pi * at) ** 2
    values |= {
        "vco_phase_noise_1mhz_dbc": float(10 * numpy.log10(numpy.interp(1e6, at, free) / 2)),
        "isf_rms_rad_per_pc": found["vco"]["isf"].rms * 1e-12,
        "isf_linearity_pct": found["vco"]["linearity"] * 100,
        "pump_on_time_ps": found["on_time"] * 1e12,
        "comparison_jitter_fs": found["comparison"] * 1e15,
    }
    # the plot takes the worse channel
    shown = max(channels, key=channels.get).split("_")[1]
    drawn = outcomes[shown][0]
    saved = {"note": NOTE, "corner": corner.name, "folder": str(sim.folder), "channel": shown, "carrier": drawn["carrier"],
             "offsets": drawn["offsets"].tolist(), "output": {name: density.tolist() for name, density in drawn["output"].items()},
             "parts": {name: density.tolist() for name, density in drawn["parts"].items()},
             "figures": {name: value for name, value in values.items()}}
    (Path(sim.folder) / "phase_noise.json").write_text(json.dumps(saved))
    print(f"noise: {NOTE}, by source at {CHANNEL} and drawn at {shown}, at {corner.name}", file=sys.stderr)
    values["noise_cpu_s"] = sum(seconds for _, seconds in outcomes.values())
    return values


def plot(folder, target):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    path = Path(folder) / "phase_noise.json"
    if not path.exists():
        raise SimulationError(f"{path} was not written: run the blocks bench with the noise part first")
    saved = json.loads(path.read_text())
    at = numpy.array(saved["offsets"])
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    total = sum(numpy.array(density) for density in saved["output"].values())
    sources = dict(saved["output"])
    # the oscillator's flicker through the pushing drawn apart from its devices
    if "vco_pushing" in saved.get("parts", {}):
        pushed = numpy.array(saved["parts"]["vco_pushing"])
        sources["vco devices"] = numpy.maximum(numpy.array(sources.pop("vco")) - pushed, 0.0)
        sources["vco pushing"] = pushed
    for name, density in [("total", total)] + sorted(sources.items()):
        label = f"{name}, {noise.jitter(at, numpy.array(density), saved['carrier']) * 1e12:.2f} ps"
        axes.semilogx(at, 10 * numpy.log10(numpy.maximum(numpy.array(density), 1e-30) / 2), label=label,
                      linewidth=2 if name == "total" else 1)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-170, -80)
    axes.set_title(f"phase noise by source at {saved['corner']}, {saved['carrier'] / 1e9:.2f} GHz\n"
                   "estimate from simulated sensitivities and device noise (model)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kazan.benches.noise")
    parser.add_argument("--plot", nargs=2, metavar=("RUN_FOLDER", "PNG"), required=True)
    arguments = parser.parse_args(argv)
    try:
        plot(*arguments.plot)
    except SimulationError as error:
        print(f"failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
