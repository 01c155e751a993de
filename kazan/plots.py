import argparse
import pickle
import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

from kazan.blocks import run_parts
from kazan.spice import Corner, SimulationError, Simulator

STYLES = {"fundamental": ("-", "fundamental of the charge current"),
          "step": ("--", "step approximation"),
          "small_signal": (":", "small-signal average")}


def tuning(curves, predictions, path, corner="tt"):
    """Each band's simulated tuning curve as points, with the three predictions as lines."""
    figure, axes = pyplot.subplots(figsize=(6.4, 4.2), dpi=100)
    predicted = {prediction["band"]: prediction for prediction in predictions}
    colours = pyplot.rcParams["axes.prop_cycle"].by_key()["color"]
    for index, curve in enumerate(sorted(curves, key=lambda curve: curve["band"])):
        colour = colours[index % len(colours)]
        axes.plot(curve["tune"], curve["frequency"] / 1e9, "o", color=colour, markersize=4,
                  label=f"band {curve['band']} simulated")
        if "taps" in curve:
            order = numpy.argsort(curve["tune"])
            at_taps = numpy.interp(curve["taps"], curve["tune"][order], curve["frequency"][order])
            axes.plot(curve["taps"], at_taps / 1e9, "|", color="black", markersize=12, markeredgewidth=1.5)
        prediction = predicted.get(curve["band"])
        if prediction is None:
            continue
        for method, (line, name) in STYLES.items():
            axes.plot(prediction["tune"], prediction[method] / 1e9, line, color=colour, linewidth=1)
    for line, name in STYLES.values():
        axes.plot([], [], line, color="black", linewidth=1, label=f"{name} (model)")
    if any("taps" in curve for curve in curves):
        axes.plot([], [], "|", color="black", markersize=12, markeredgewidth=1.5, label="preset taps")
    axes.set_xlabel("tune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"tuning curves at {corner}, VCO bench (schematic) against the varactor model", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kazan.plots")
    parser.add_argument("path", nargs="?", default="doc/tuning_tt.png")
    parser.add_argument("--from", dest="folder", help="a blocks run folder that holds tuning.pickle")
    arguments = parser.parse_args(argv)
    if arguments.folder:
        source = Path(arguments.folder) / "tuning.pickle"
        if not source.exists():
            print(f"failed: {source} was not written; run the blocks bench first", file=sys.stderr)
            return 1
        saved = pickle.loads(source.read_bytes())
        tuning(saved["curves"], saved["predictions"], arguments.path, saved["corner"])
        return 0
    try:
        corner, sim = Corner.from_environment(), Simulator()
    except SimulationError as error:
        print(f"failed: {error}", file=sys.stderr)
        return 1
    results, failures = run_parts(["vco", "prediction"], sim, corner)
    if failures:
        for failure in failures:
            print(f"failed: {failure}", file=sys.stderr)
        return 1
    tuning(results["vco"]["_curves"], results["prediction"]["_predictions"], arguments.path, corner.name)
    for name, value in results["prediction"].items():
        if not name.startswith("_"):
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
