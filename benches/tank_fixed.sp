tank without its varactor, admittance between the tank nodes at one band
.param band=0 start=2.0g stop=3.0g points=21
.csparam start={start}
.csparam stop={stop}
.csparam points={points}

vsupply vdd 0 {vdd}
vground vss 0 0
* the core's own supply branch carries its current
vcore vdd vdd_core 0

* tank and loads as in the vco bench, less the varactor
xcoil tank_p tank_n ctap coil
xvco vdd_core vss tank_p tank_n ctap ibias ibias_ptat vco
xbank vdd vss tank_p tank_n band1 band0 cap_bank
cw_tank_p tank_p vss 8f
cw_tank_n tank_n vss 8f
cw_ctap ctap vss 20f
cw_ibias_vco ibias vss 20f
cw_ibias_vco_ptat ibias_ptat vss 20f

* next stages
xbuffer vdd vss tank_p tank_n clk_out_p clk_out_n ibias_cml cml_buffer
cw_clk_out_p clk_out_p vss 15f
cw_clk_out_n clk_out_n vss 15f
cadc_p clk_out_p vss 250f
cadc_n clk_out_n vss 250f
cw_ibias_cml ibias_cml vss 20f
xconverter vdd vss tank_p tank_n vco_clk ibias_conv cml_to_cmos
cprescaler vco_clk vss 15f
cw_ibias_conv ibias_conv vss 20f

* the loop's own bias, its pump and tap outputs held at their consumers' input levels
xbias vdd vss vdd ibias_pump ibias_tap ibias ibias_cml ibias_conv ibias_ptat bias
vpump_input ibias_pump vss 0.6
vtap_input ibias_tap vss 1.4

* band code
vband1 band1 vss {vdd * floor(band / 2)}
vband0 band0 vss {vdd * (band - 2 * floor(band / 2))}

* differential test current into tank_p and out of tank_n
idrive tank_n tank_p dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
ac lin $&points $&start $&stop
let admittance = 1 / (v(tank_p) - v(tank_n))
let conductance = real(admittance)
let susceptance = imag(admittance)
wrdata admittance.txt conductance susceptance
let rows = length(frequency)
print rows
.endc
.end
