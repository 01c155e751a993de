import math

from kazan.spice import ROOT, SimulationError

DECK = ROOT / "benches" / "preset.sp"

FIGURES = ["tap_low_v", "tap_mid_v", "tap_high_v", "preset_settle_us", "preset_offset_mv",
           "preset_leak_na", "preset_release_mv", "preset_decode_mv"]


def figures(sim, corner, results):
    result = sim.run("preset", DECK.read_text(), top=False)
    values = {name: result[name] for name in FIGURES}
    for name, value in values.items():
        if not math.isfinite(value):
            raise SimulationError(f"preset: {name} is not a number")
    if abs(values["preset_decode_mv"]) > 10:
        raise SimulationError(f"preset: select 01 put tune {values['preset_decode_mv']:.1f} mV from the middle tap")
    if not values["tap_low_v"] < values["tap_mid_v"] < values["tap_high_v"]:
        raise SimulationError("preset: the taps are out of order")
    # taps for the parts that follow, in volts
    values["_taps"] = {"low": values["tap_low_v"], "middle": values["tap_mid_v"], "high": values["tap_high_v"]}
    return values
