import argparse
import importlib
import math
import pickle
import sys
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait

from kazan.spice import Corner, SimulationError, Simulator

PARTS = ["vco", "prediction", "divider", "output", "preset", "bias", "pump", "model", "noise"]

# the model bench's parts, each a function of a part's module, under the names that later parts read
MODEL_PARTS = {"vco": ("vco", "near_figures"), "divider": ("divider", "delay_figures"), "preset": ("preset", "figures"),
               "model": ("model", "corner_figures")}


# parts that read another part's results, which run once those have run
NEEDS = {"prediction": {"vco"}, "output": {"vco"}, "preset": {"vco"}, "pump": {"vco"},
         "model": {"vco", "preset", "divider"}, "noise": {"model"}, "loop": {"vco"}}


def run_part(name, sim, corner, results, source=None):
    module, function = source or (name, "figures")
    module = importlib.import_module(f"kazan.benches.{module}")
    try:
        return getattr(module, function)(sim, corner, results), None
    except SimulationError as error:
        return None, f"{name}: {error}"


def run_parts(names, sim, corner, sources=None):
    """Starts each part once the parts it needs have ended, one ngspice a part."""
    sources = sources or {}
    results, failures, running = {}, {}, {}
    waiting = list(names)
    with ThreadPoolExecutor(max_workers=max(1, len(names))) as pool:
        while waiting or running:
            for name in [name for name in waiting if not NEEDS.get(name, set()) & (set(waiting) | set(running.values()))]:
                running[pool.submit(run_part, name, sim, corner, dict(results), sources.get(name))] = name
                waiting.remove(name)
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                name = running.pop(future)
                found, failure = future.result()
                if failure:
                    failures[name] = failure
                else:
                    results[name] = found
    ordered = {name: results[name] for name in names if name in results}
    return ordered, [failures[name] for name in names if name in failures]


def report(results):
    for figures in results.values():
        for figure, value in figures.items():
            # keys that begin with an underscore carry data for later parts
            if figure.startswith("_"):
                continue
            if not math.isfinite(value):
                raise SimulationError(f"figure {figure} is not a number")
            print(f"{figure} = {value:.6g}")


def save_tuning(results, sim, corner):
    """Curves and predictions for the tuning plot, kept in the run folder."""
    if "_curves" in results.get("vco", {}) and "_predictions" in results.get("prediction", {}):
        saved = {"curves": results["vco"]["_curves"], "predictions": results["prediction"]["_predictions"], "corner": corner.name}
        (sim.folder / "tuning.pickle").write_bytes(pickle.dumps(saved))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kazan.blocks")
    parser.add_argument("--parts", default=",".join(PARTS))
    parser.add_argument("--loop", action="store_true", help="go on to the whole transistor deck")
    parser.add_argument("--model", action="store_true", help="the model bench: the VCO near the lock points, the "
                                                             "divider's delay, the preset, then the model")
    arguments = parser.parse_args(argv)
    try:
        corner, sim = Corner.from_environment(), Simulator()
        names, sources = [name for name in arguments.parts.split(",") if name], {}
        if arguments.loop:
            # the loop needs the lock band's curve near 2.48 GHz only, so it takes the model bench's short sweep
            names, sources = ["vco", "loop"], {"vco": MODEL_PARTS["vco"]}
        if arguments.model:
            names, sources = list(MODEL_PARTS), MODEL_PARTS
        results, failures = run_parts(names, sim, corner, sources)
        save_tuning(results, sim, corner)
        report(results)
    except SimulationError as error:
        print(f"failed: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
