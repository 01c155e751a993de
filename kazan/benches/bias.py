import math

from kazan.spice import ROOT, SimulationError

DECK = ROOT / "benches" / "bias.sp"

FIGURES = ["ibias_pump_ua", "ibias_tap_ua", "ibias_vco_ua", "ibias_cml_ua", "ibias_conv_ua", "ibias_ptat_ua",
           "pump_ir_m40_v", "pump_ir_25_v", "pump_ir_125_v", "tap_ir_m40_v", "tap_ir_25_v", "tap_ir_125_v",
           "vco_ir_m40_v", "vco_ir_25_v", "vco_ir_125_v", "pump_ir_spread_pct", "vco_ir_spread_pct",
           "startup_us", "restart_us"]
OFF = ["off_pump_na", "off_tap_na", "off_vco_na", "off_cml_na", "off_conv_na", "off_ptat_na"]


def figures(sim, corner, results):
    result = sim.run("bias", DECK.read_text(), top=False, seconds=30)
    values = {name: result[name] for name in FIGURES}
    values["bias_off_na"] = max(abs(result[name]) for name in OFF)
    for name, value in values.items():
        if not math.isfinite(value):
            raise SimulationError(f"bias: {name} is not a number")
    return values
