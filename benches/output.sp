cml buffer swing into the adc clock pins
.option method=trap klu
.param amplitude=0.5 common_mode=0.65 source_resistance=210

vdd vdd 0 {vdd}
vdd_buffer vdd_buffer 0 {vdd}
xbias vdd 0 vdd ibias_pump ibias_tap ibias_vco ibias_cml ibias_conv ibias_vco_ptat bias
vpump ibias_pump 0 0.6
vtap ibias_tap 0 1.2
vvco ibias_vco 0 {vdd-0.8}
vvco_ptat ibias_vco_ptat 0 {vdd-0.8}
vconv ibias_conv 0 0.65
cw_ibias_cml ibias_cml 0 20f

* tank at 2.48 GHz, each side through half the tank's parallel resistance
vtank_p source_p 0 dc {common_mode} ac 1 sin({common_mode} {amplitude} 2.48g 0 0 0)
vtank_n source_n 0 dc {common_mode} ac 1 180 sin({common_mode} {amplitude} 2.48g 0 0 180)
rtank_p source_p meter_p {source_resistance}
rtank_n source_n meter_n {source_resistance}
vmeter_p meter_p in_p 0
vmeter_n meter_n in_n 0

xbuffer vdd_buffer 0 in_p in_n clk_out_p clk_out_n ibias_cml cml_buffer

* copy with pll_en low, which must draw nothing
vdd_off vdd_off 0 {vdd}
xbias_off vdd 0 0 off_pump off_tap off_vco off_cml off_conv off_vco_ptat bias
rbias_off_pump off_pump 0 100k
rbias_off_tap off_tap 0 100k
rbias_off_vco off_vco vdd 10k
rbias_off_vco_ptat off_vco_ptat vdd 10k
rbias_off_conv off_conv 0 10k
xbuffer_off vdd_off 0 source_p source_n off_out_p off_out_n off_cml cml_buffer

* wire to the adc and the adc's own pin load
cw_clk_out_p clk_out_p 0 15f
cw_clk_out_n clk_out_n 0 15f
cadc_p clk_out_p 0 250f
cadc_n clk_out_n 0 250f

.control
set num_threads=1
set wr_singlescale

op
let output_off_ua = -i(vdd_off)*1e6
print output_off_ua

* input capacitance a side at the balance point
ac lin 1 2.48g 2.48g
let admittance = i(vmeter_p)/v(in_p)
let output_input_ff = imag(admittance)/(2*pi*2.48e9)*1e15
let output_input_kohm = 1/real(admittance)/1e3
print output_input_ff output_input_kohm

* 100 steps a cycle, the last 5 ns are read
tran 4p 15n
meas tran output_current_ma avg i(vdd_buffer) from=10n to=15n
let output_current_ma = -output_current_ma*1e3
print output_current_ma
wrdata output_swing.txt v(clk_out_p) v(clk_out_n) v(in_p) i(vmeter_p)
.endc
.end
