tank without its varactor, driven at its own large-signal waveform
.param band=0 frequency=2.45g common_mode=0.65 amplitude=0.6
.param harmonic2=0 phase2=0 harmonic3=0 phase3=0 harmonic4=0 phase4=0 harmonic5=0 phase5=0
* the off switches of the bank settle through their bias resistors, about 10 ns at ff_cold
.param settle=15n cycles=4 steps=200
.csparam frequency={frequency}
.csparam settle={settle}
.csparam cycles={cycles}
.csparam steps={steps}
.option method=trap klu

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

* tank voltage as a sum of cosines, phases in degrees, each harmonic a source in series
* tank_n is tank_p half a cycle later, so its odd terms change sign
vdrive_p tank_p drive_p2 sin({common_mode} {amplitude} {frequency} 0 0 90)
vdrive_p2 drive_p2 drive_p3 sin(0 {harmonic2} {2*frequency} 0 0 {phase2+90})
vdrive_p3 drive_p3 drive_p4 sin(0 {harmonic3} {3*frequency} 0 0 {phase3+90})
vdrive_p4 drive_p4 drive_p5 sin(0 {harmonic4} {4*frequency} 0 0 {phase4+90})
vdrive_p5 drive_p5 vss sin(0 {harmonic5} {5*frequency} 0 0 {phase5+90})
vdrive_n tank_n drive_n2 sin({common_mode} {-amplitude} {frequency} 0 0 90)
vdrive_n2 drive_n2 drive_n3 sin(0 {harmonic2} {2*frequency} 0 0 {phase2+90})
vdrive_n3 drive_n3 drive_n4 sin(0 {-harmonic3} {3*frequency} 0 0 {phase3+90})
vdrive_n4 drive_n4 drive_n5 sin(0 {harmonic4} {4*frequency} 0 0 {phase4+90})
vdrive_n5 drive_n5 vss sin(0 {-harmonic5} {5*frequency} 0 0 {phase5+90})

.control
set num_threads=1
set wr_singlescale
let period = 1 / frequency
let step = period / steps
let stop = settle + cycles * period
tran $&step $&stop $&settle $&step
linearize v(tank_p) v(tank_n) i(vdrive_p) i(vdrive_n)
wrdata drive.txt v(tank_p) v(tank_n) i(vdrive_p) i(vdrive_n)
let rows = length(time)
print rows
.endc
.end
