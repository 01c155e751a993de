bias currents, temperature, start-up and enable
.option method=trap klu

vdd vdd 0 {vdd}

* the loaded copy has its own supply, which ramps from zero for the start-up case
vramp ramp 0 pwl(0 0 1u {vdd})
ven pll_en 0 pwl(0 0 1u {vdd} 30u {vdd} 30.1u 0 50u 0 50.1u {vdd})

* compliance case, each output held at its consumer's input voltage
xcompliance vdd 0 vdd c_pump c_tap c_vco c_cml c_conv c_ptat bias
vc_pump c_pump 0 0.6
vc_tap c_tap 0 1.2
vc_vco c_vco 0 {vdd-0.8}
vc_cml c_cml 0 0.65
vc_conv c_conv 0 0.65
vc_ptat c_ptat 0 {vdd-0.8}

* loaded case, consumers as diodes and the tap string
xloaded ramp 0 pll_en l_pump l_tap l_vco l_cml l_conv l_ptat bias
cw_pump l_pump 0 8f
cw_tap l_tap 0 8f
cw_vco l_vco 0 20f
cw_cml l_cml 0 20f
cw_conv l_conv 0 20f
cw_ptat l_ptat 0 20f
va_pump l_pump d_pump 0
xd_pump d_pump d_pump 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
va_tap l_tap d_tap 0
xd_tap d_tap 0 0 sky130_fd_pr__res_high_po w=1.41 l=520
va_vco d_vco l_vco 0
xd_vco d_vco d_vco ramp ramp sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
va_cml l_cml d_cml 0
xd_cml d_cml d_cml 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
va_conv l_conv d_conv 0
xd_conv d_conv d_conv 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=4.35 pd=21.16 ps=31.74
va_ptat d_ptat l_ptat 0
xd_ptat d_ptat d_ptat ramp ramp sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* 100 kohm sample of the string's and the filter's resistor for current times resistance
xsample sample 0 0 sky130_fd_pr__res_high_po w=1.41 l=433
vsample sample 0 1

.control
set num_threads=1

* currents at the corner
op
let ibias_pump_ua = i(vc_pump)*1e6
let ibias_tap_ua = i(vc_tap)*1e6
let ibias_vco_ua = -i(vc_vco)*1e6
let ibias_cml_ua = i(vc_cml)*1e6
let ibias_conv_ua = i(vc_conv)*1e6
let ibias_ptat_ua = -i(vc_ptat)*1e6
* own supply current, the output currents taken out
let bias_supply_ua = -i(vdd)*1e6-ibias_pump_ua-ibias_tap_ua-ibias_cml_ua-ibias_conv_ua
print ibias_pump_ua ibias_tap_ua ibias_vco_ua ibias_cml_ua ibias_conv_ua ibias_ptat_ua bias_supply_ua

* start-up, off and restart
tran 10n 70u
let tap_ua = i(va_tap)*1e6
let vco_ua = i(va_vco)*1e6
let tap_na = i(va_tap)*1e9
let pump_na = i(va_pump)*1e9
let vco_na = i(va_vco)*1e9
let cml_na = i(va_cml)*1e9
let conv_na = i(va_conv)*1e9
let ptat_na = i(va_ptat)*1e9
let supply_na = -i(vramp)*1e9
meas tran on_tap_ua find tap_ua at=28u
meas tran on_vco_ua find vco_ua at=28u
meas tran off_tap_na avg tap_na from=44u to=49u
meas tran off_pump_na avg pump_na from=44u to=49u
meas tran off_vco_na avg vco_na from=44u to=49u
meas tran off_cml_na avg cml_na from=44u to=49u
meas tran off_conv_na avg conv_na from=44u to=49u
meas tran off_ptat_na avg ptat_na from=44u to=49u
meas tran off_supply_na avg supply_na from=44u to=49u
meas tran off_vco_v find v(l_vco) at=48u
meas tran off_cml_v find v(l_cml) at=48u
meas tran restart_tap_ua find tap_ua at=68u
let startup_level = 0.9*on_tap_ua
meas tran startup_end when tap_ua=startup_level rise=1
meas tran restart_end when tap_ua=startup_level rise=1 td=50.1u
let startup_us = startup_end*1e6
let restart_us = (restart_end-50.1e-6)*1e6
print startup_us restart_us

* current times the sample resistance against temperature
dc temp -40 125 5
let r_sample = -1/i(vsample)
let pump_ir = i(vc_pump)*r_sample
let tap_ir = i(vc_tap)*r_sample
let vco_ir = -i(vc_vco)*r_sample/10
meas dc pump_ir_m40_v find pump_ir at=-40
meas dc pump_ir_25_v find pump_ir at=25
meas dc pump_ir_125_v find pump_ir at=125
meas dc tap_ir_m40_v find tap_ir at=-40
meas dc tap_ir_25_v find tap_ir at=25
meas dc tap_ir_125_v find tap_ir at=125
meas dc vco_ir_m40_v find vco_ir at=-40
meas dc vco_ir_25_v find vco_ir at=25
meas dc vco_ir_125_v find vco_ir at=125
meas dc pump_ir_max max pump_ir
meas dc pump_ir_min min pump_ir
meas dc vco_ir_max max vco_ir
meas dc vco_ir_min min vco_ir
let pump_ir_spread_pct = 100*(pump_ir_max-pump_ir_min)/pump_ir_25_v
let vco_ir_spread_pct = 100*(vco_ir_max-vco_ir_min)/vco_ir_25_v
print pump_ir_spread_pct vco_ir_spread_pct
wrdata bias_temperature.txt pump_ir tap_ir vco_ir
.endc
.end
