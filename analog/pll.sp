* kazan-tank top level
* wire loads are estimates at 0.1 fF/um of met2 over field, from the block placement around the coil

.subckt pll vdd vss ref_in clk_out_p clk_out_n div_clk pll_en band1 band0
+ pump_code5 pump_code4 pump_code3 pump_code2 pump_code1 pump_code0 tune_hold tune_sel1 tune_sel0
+ program3 program2 program1 program0 swallow

* bias and reference currents
xbias vdd vss pll_en ibias_pump ibias_tap ibias_vco ibias_cml ibias_conv ibias_vco_ptat bias
* bias lines run 200 um to the far side of the coil
cw_ibias_pump ibias_pump vss 8f
cw_ibias_tap ibias_tap vss 8f
cw_ibias_vco ibias_vco vss 20f
cw_ibias_vco_ptat ibias_vco_ptat vss 20f
cw_ibias_cml ibias_cml vss 20f
cw_ibias_conv ibias_conv vss 20f

* phase detector and pump
xpfd vdd vss ref_in div_clk tune_hold up upb dn dnb pfd
* ref_in comes 200 um from the pad ring
cw_ref_in ref_in vss 20f
* pfd sits beside the pump, 30 um of wire each
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
xpump vdd vss up upb dn dnb tune_hold ibias_pump pump_code5 pump_code4 pump_code3 pump_code2 pump_code1 pump_code0 tune charge_pump
xpreset vdd vss ibias_tap ctap tune_hold tune_sel1 tune_sel0 tune tune_preset
xfilter tune vss loop_filter
* tune runs 300 um from the pump past the filter to the varactors
cw_tune tune vss 30f
* tune_hold fans out 100 um to pfd, pump and preset
cw_tune_hold tune_hold vss 10f

* oscillator
xcoil tank_p tank_n ctap coil
xvco vdd vss tank_p tank_n ctap ibias_vco ibias_vco_ptat vco
xvaractor tank_p tank_n tune vdd varactor
xbank vdd vss tank_p tank_n band1 band0 cap_bank
* 80 um of tank bus on each side between the core, the bank and the coil ports
cw_tank_p tank_p vss 8f
cw_tank_n tank_n vss 8f
* the centre tap is reached across the coil, 200 um
cw_ctap ctap vss 20f

* output and divider
xbuffer vdd vss tank_p tank_n clk_out_p clk_out_n ibias_cml cml_buffer
* 150 um to the ADC clock pins, the ADC's own load is the bench's
cw_clk_out_p clk_out_p vss 15f
cw_clk_out_n clk_out_n vss 15f
xconverter vdd vss tank_p tank_n vco_clk ibias_conv cml_to_cmos
* the converter's output stage abuts the prescaler, whose drawn cell carries vco_clk's wire as its clock spine
xprescaler vdd vss vco_clk mc prescaled prescaler
cw_prescaled prescaled vss 3f
cw_mc mc vss 2f
xprogram vdd vss prescaled program3 program2 program1 program0 div_clk program_counter
xswallow vdd vss prescaled div_clk swallow mc swallow_counter
* div_clk runs 150 um back to the pfd and the control logic
cw_div_clk div_clk vss 15f
.ends pll
