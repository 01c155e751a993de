import math

import numpy

from kazan.spice import ROOT, SimulationError

DECK = ROOT / "benches" / "preset.sp"
COMMON_DECK = ROOT / "benches" / "preset_common.sp"
TAPS = "taps.txt"
NAMES = ("low", "middle", "high")
ITERATIONS = 8
CONVERGED = 1e-4

FIGURES = ["tap_low_v", "tap_mid_v", "tap_high_v", "preset_settle_us", "preset_offset_mv",
           "preset_leak_na", "preset_release_mv", "preset_decode_mv"]


class Taps:
    """The three taps against the tank's common mode, from a DC sweep of the preset's sense input."""

    def __init__(self, common, low, middle, high):
        self.common = numpy.asarray(common, float)
        self.levels = numpy.vstack([low, middle, high]).astype(float)
        if self.common.ndim != 1 or self.common.size < 2 or self.levels.shape[1] != self.common.size:
            raise SimulationError("the preset's taps against common mode are missing or garbled")
        if not numpy.all(numpy.isfinite(self.levels)) or numpy.any(numpy.diff(self.common) <= 0):
            raise SimulationError("the preset's taps against common mode hold a bad value")
        if numpy.any(numpy.diff(self.levels, axis=0) <= 0):
            raise SimulationError("the preset's taps are out of order")

    def at(self, common_mode):
        """Low, middle and high tap at one common mode of the tank."""
        if not self.common[0] <= common_mode <= self.common[-1]:
            raise SimulationError(f"a tank common mode of {common_mode:.3f} V lies outside the preset's sweep "
                                  f"of {self.common[0]:.3f} to {self.common[-1]:.3f} V")
        return tuple(float(numpy.interp(common_mode, self.common, row)) for row in self.levels)

    def band(self, tune, common_mode):
        """Taps where the tank settles when tune is held at each, given its common mode against tune.

        The tap moves with the common mode and the common mode with tune, so each tap is iterated to the
        point where both agree.
        """
        tune, common_mode = numpy.asarray(tune, float), numpy.asarray(common_mode, float)
        if tune.ndim != 1 or tune.shape != common_mode.shape or tune.size < 2 or numpy.any(numpy.diff(tune) <= 0):
            raise SimulationError("the tank's common mode against tune is missing or garbled")
        taps = []
        for index in range(3):
            level = self.at(float(numpy.mean(common_mode)))[index]
            for _ in range(ITERATIONS):
                previous, level = level, self.at(float(numpy.interp(level, tune, common_mode)))[index]
                if abs(level - previous) < CONVERGED:
                    break
            else:
                raise SimulationError(f"the {NAMES[index]} tap did not settle against the tank's common mode")
            taps.append(level)
        return tuple(taps)


def taps(sim, name="preset_common"):
    result = sim.run(name, COMMON_DECK.read_text(), top=False, seconds=30)
    data = result.table(TAPS)
    if data.shape[1] != 6 or len(data) != int(result["rows"]):
        raise SimulationError(f"{result.folder / TAPS} is garbled: expected common mode, three taps and tune")
    held = numpy.abs(data[:, 5] - data[:, 3]).max()
    if held > 10e-3:
        raise SimulationError(f"{result.log}: select 01 held tune {held * 1e3:.1f} mV from the middle tap")
    return Taps(data[:, 1], data[:, 2], data[:, 3], data[:, 4])


def figures(sim, corner, results):
    common_mode = results.get("vco", {}).get("_common_mode")
    if common_mode is None:
        raise SimulationError("preset: the vco part gave no tank common mode")
    result = sim.run("preset", DECK.read_text(), params={"common": f"{common_mode:.6g}"}, top=False, seconds=450)
    values = {name: result[name] for name in FIGURES}
    for name, value in values.items():
        if not math.isfinite(value):
            raise SimulationError(f"preset: {name} is not a number")
    if abs(values["preset_decode_mv"]) > 10:
        raise SimulationError(f"preset: select 01 put tune {values['preset_decode_mv']:.1f} mV from the middle tap")
    if not values["tap_low_v"] < values["tap_mid_v"] < values["tap_high_v"]:
        raise SimulationError("preset: the taps are out of order")
    values["preset_common_mode_v"] = common_mode
    # taps for the parts that follow, in volts
    values["_taps"] = {"low": values["tap_low_v"], "middle": values["tap_mid_v"], "high": values["tap_high_v"]}
    return values
