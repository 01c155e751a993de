vco tank held at points of its cycle, noise currents into the tank nodes
.param band=0 tune=1.0
* the tank's own waveform as harmonics of tank_p in radians from the differential rising crossing
.param common_mode=0.6 harmonic1=0.4 phase1=0 harmonic2=0 phase2=0 harmonic3=0 phase3=0 harmonic4=0 phase4=0 harmonic5=0 phase5=0
.param low=10k high=4g points=5
.csparam common_mode={common_mode} harmonic1={harmonic1} phase1={phase1} harmonic2={harmonic2} phase2={phase2}
.csparam harmonic3={harmonic3} phase3={phase3} harmonic4={harmonic4} phase4={phase4} harmonic5={harmonic5} phase5={phase5}
.csparam low={low} high={high} points={points}

vsupply vdd 0 {vdd}
vground vss 0 0
* the core's own supply branch carries its current
vcore vdd vdd_core 0

* tank as placed in the loop
xcoil tank_p tank_n ctap coil
xvco vdd_core vss tank_p tank_n ctap ibias ibias_ptat vco
xvaractor tank_p tank_n tune vdd varactor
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
vtap_input ibias_tap vss 1.2

* tune through the loop filter's shunt capacitor
vtune tune_source vss {tune}
* the bench's tune source is the filter's, whose noise the loop model carries
rtune tune_source tune 1k noisy=0
cfilter tune vss 6.8p
cw_tune tune vss 30f

* band code
vband1 band1 vss {vdd * floor(band / 2)}
vband0 band0 vss {vdd * (band - 2 * floor(band / 2))}

* tank nodes held at the cycle's voltages, tank_n half a cycle behind tank_p
vhold_p tank_p vss dc {common_mode} ac 0
vhold_n tank_n vss dc {common_mode} ac 0

* currents into the held nodes as voltages, each alone and their sum
hsense_p sense_p vss vhold_p 1
hsense_n sense_n vss vhold_n 1
hsense_sum_p sense_sum sense_middle vhold_p 1
hsense_sum_n sense_middle vss vhold_n 1

.control
set num_threads=1
set filetype=ascii

foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let degrees = 22.5 * $step
  let radians = degrees * pi / 180
  let held_p = common_mode + harmonic1 * cos(radians + phase1) + harmonic2 * cos(2 * radians + phase2)
  + + harmonic3 * cos(3 * radians + phase3) + harmonic4 * cos(4 * radians + phase4) + harmonic5 * cos(5 * radians + phase5)
  let opposite = radians + pi
  let held_n = common_mode + harmonic1 * cos(opposite + phase1) + harmonic2 * cos(2 * opposite + phase2)
  + + harmonic3 * cos(3 * opposite + phase3) + harmonic4 * cos(4 * opposite + phase4) + harmonic5 * cos(5 * opposite + phase5)
  alter vhold_p dc = $&held_p
  alter vhold_n dc = $&held_n
  foreach side p n sum
    noise v(sense_$side) vhold_p dec $&points $&low $&high 1
    setplot noise1
    write noise_{$side}_{$step}.raw
    destroy all
  end
end
.endc
.end
