divider and pfd held with every node on the edge paths at half supply, noise current and admittance of each
.param frequency=2.48e9 amplitude=0.6 common=0.61 source=210 tune_lock=1.0
.param reference=80e6 reference_delay=7n
.param bit5=1 bit4=0 bit3=0 bit2=1 bit1=0 bit0=1
.param swallow_level=1
* the reading takes each node's current at 1 GHz and its admittance at 10 GHz, both points of the grid
.param low=1g high=10g points=5
.csparam low={low}
.csparam high={high}
.csparam points={points}

vsupply vdd 0 {vdd}
vground vss 0 0

* tank at the lock point's amplitude and common mode through the coil's parallel resistance
vtank_p source_p vss dc {common} sin({common} {amplitude} {frequency} 0 0 0)
vtank_n source_n vss dc {common} sin({common} {amplitude} {frequency} 0 0 180)
* the tank's own noise is the oscillator's, counted with it
rtank_p source_p tank_p {source} noisy=0
rtank_n source_n tank_n {source} noisy=0
cw_tank_p tank_p vss 8f
cw_tank_n tank_n vss 8f
ibias_conv vdd ibias_conv 50u
cw_ibias_conv ibias_conv vss 20f

* divider chain as in pll, p = 15
xconverter vdd vss tank_p tank_n vco_clk ibias_conv cml_to_cmos
xprescaler vdd vss vco_clk mc prescaled prescaler
cw_prescaled prescaled vss 3f
cw_mc mc vss 2f
xprogram vdd vss prescaled vdd vdd vdd vdd div_clk program_counter
xswallow vdd vss prescaled div_clk swallow mc swallow_counter
* s from swallow_level, 1 for n = 31 and 0 for n = 30
vswallow_level swallow_in vss {swallow_level*vdd}
rswallow swallow_in swallow 1k
cw_div_clk div_clk vss 15f

* reference from the pad, 50 ohm source, 1 pF of pad and ESD, the top level's 20 fF of wire
vreference reference_source vss pulse(0 {vdd} {reference_delay} 200p 200p {0.5 / reference - 200p} {1 / reference})
* the reference's source is left out of the estimate
rreference reference_source ref 50 noisy=0
cpad ref vss 1p
cw_ref ref vss 20f

* pfd with the pump as its load, tune held at the lock voltage
xpfd vdd vss ref div_clk vss up upb dn dnb pfd
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
ibias_pump vdd ibias_pump 10u
cw_ibias_pump ibias_pump vss 8f
xpump vdd vss up upb dn dnb vss ibias_pump code5 code4 code3 code2 code1 code0 tune charge_pump
vcode5 code5 vss {vdd * bit5}
vcode4 code4 vss {vdd * bit4}
vcode3 code3 vss {vdd * bit3}
vcode2 code2 vss {vdd * bit2}
vcode1 code1 vss {vdd * bit1}
vcode0 code0 vss {vdd * bit0}
vtune tune vss {tune_lock}

* path nodes held halfway through their transitions, each current sensed as a voltage
vhold0 xconverter.swing vss {vdd / 2}
hsense0 sense0 vss vhold0 1
vhold1 xconverter.square vss {vdd / 2}
hsense1 sense1 vss vhold1 1
vhold2 vco_clk vss {vdd / 2}
hsense2 sense2 vss vhold2 1
vhold3 xprescaler.a vss {vdd / 2}
hsense3 sense3 vss vhold3 1
vhold4 xprescaler.a_bar vss {vdd / 2}
hsense4 sense4 vss vhold4 1
vhold5 xprescaler.out_drive vss {vdd / 2}
hsense5 sense5 vss vhold5 1
vhold6 prescaled vss {vdd / 2}
hsense6 sense6 vss vhold6 1
vhold7 xprogram.clock_bar vss {vdd / 2}
hsense7 sense7 vss vhold7 1
vhold8 xprogram.clock vss {vdd / 2}
hsense8 sense8 vss vhold8 1
vhold9 xprogram.tc_stored vss {vdd / 2}
hsense9 sense9 vss vhold9 1
vhold10 xprogram.tc_bar vss {vdd / 2}
hsense10 sense10 vss vhold10 1
vhold11 div_clk vss {vdd / 2}
hsense11 sense11 vss vhold11 1
vhold12 xpfd.div_b vss {vdd / 2}
hsense12 sense12 vss vhold12 1
vhold13 xpfd.clock_div vss {vdd / 2}
hsense13 sense13 vss vhold13 1
vhold14 xpfd.dn_eval vss {vdd / 2}
hsense14 sense14 vss vhold14 1
vhold15 xpfd.dn_state vss {vdd / 2}
hsense15 sense15 vss vhold15 1
vhold16 xpfd.dn_pass vss {vdd / 2}
hsense16 sense16 vss vhold16 1
vhold17 dnb vss {vdd / 2}
hsense17 sense17 vss vhold17 1
vhold18 xpfd.ref_b vss {vdd / 2}
hsense18 sense18 vss vhold18 1
vhold19 xpfd.clock_ref vss {vdd / 2}
hsense19 sense19 vss vhold19 1
vhold20 xpfd.up_eval vss {vdd / 2}
hsense20 sense20 vss vhold20 1
vhold21 xpfd.up_state vss {vdd / 2}
hsense21 sense21 vss vhold21 1
vhold22 xpfd.up_middle vss {vdd / 2}
hsense22 sense22 vss vhold22 1
vhold23 up vss {vdd / 2}
hsense23 sense23 vss vhold23 1

.control
set num_threads=1
set wr_singlescale
* the input-referred spectrum of a held node gives its admittance, onoise over inoise
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
  alter vhold$index ac = 1
  noise v(sense$index) vhold$index dec $&points $&low $&high
  setplot noise1
  wrdata noise$index onoise_spectrum inoise_spectrum
  destroy all
  alter vhold$index ac = 0
end
.endc
.end
