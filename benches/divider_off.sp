divider with the bias off

.param common=0.65

* supplies, one a block
vconverter vdd_converter 0 {vdd}
vprescaler vdd_prescaler 0 {vdd}
vprogram vdd_program 0 {vdd}
vswallow vdd_swallow 0 {vdd}
vground vss 0 0

* tank at rest, 210 ohm a side as in the running bench
vtank_p source_p vss {common}
vtank_n source_n vss {common}
rtank_p source_p tank_p 210
rtank_n source_n tank_n 210

* the bias gives no current while pll_en is low, so ibias_conv is left to the converter
cw_ibias_conv ibias_conv vss 20f

xconverter vdd_converter vss tank_p tank_n vco_clk ibias_conv cml_to_cmos
xprescaler vdd_prescaler vss vco_clk mc prescaled prescaler
xprogram vdd_program vss prescaled program3 program2 program1 program0 div_clk program_counter
xswallow vdd_swallow vss prescaled div_clk swallow mc swallow_counter
vprogram3 program3 vss {vdd}
vprogram2 program2 vss {vdd}
vprogram1 program1 vss {vdd}
vprogram0 program0 vss {vdd}
vswallow_level swallow vss {vdd}

.control
set num_threads=1
op
* the operating point is where leakage leaves the dynamic nodes after a long time off
let off_converter_ua = -i(vconverter)*1e6
let off_prescaler_ua = -i(vprescaler)*1e6
let off_counters_ua = -(i(vprogram) + i(vswallow))*1e6
print off_converter_ua off_prescaler_ua off_counters_ua
print v(vco_clk) v(prescaled) v(div_clk) v(mc)
.endc
.end
