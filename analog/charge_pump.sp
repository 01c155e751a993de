* replica-biased current-steering charge pump

.subckt charge_pump vdd vss up upb dn dnb hold ibias code5 code4 code3 code2 code1 code0 tune

* code and hold complements
xcode5_n code5_b code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode5_p code5_b code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcode4_n code4_b code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode4_p code4_b code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcode3_n code3_b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode3_p code3_b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcode2_n code2_b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode2_p code2_b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcode1_n code1_b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode1_p code1_b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcode0_n code0_b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode0_p code0_b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_n hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_p hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bias input
* four units of 2.5 uA receive the 10 uA, each unit w=4 l=2, long for output resistance at low tune
* every mirror unit sits on its own code switch, so the diode has an always-on one too
xbias_diode ibias ibias bias_s vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xbias_switch bias_s vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74

* sink legs, a half unit then 1 2 4 8 16 units
* the half unit is half a unit's width at the same length, for 1.25 uA a step
xsink0 sink ibias sink0_s vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink0_switch sink0_s code0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink1 sink ibias sink1_s vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink1_switch sink1_s code1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink2 sink ibias sink2_s vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsink2_switch sink2_s code2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xsink3 sink ibias sink3_s vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsink3_switch sink3_s code3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xsink4 sink ibias sink4_s vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xsink4_switch sink4_s code4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xsink5 sink ibias sink5_s vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xsink5_switch sink5_s code5 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22

* source legs, a half unit then 1 2 4 8 16 units
* low-threshold units w=8 l=2 leave room for the steering and code switches below 1.41 V of tune at 1.71 V,
* and are large because the mismatch between them and the replica shifts the dump node
xsource0 source bias_p source0_s vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource0_switch source0_s code0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource1 source bias_p source1_s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsource1_switch source1_s code1_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource2 source bias_p source2_s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsource2_switch source2_s code2_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsource3 source bias_p source3_s vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xsource3_switch source3_s code3_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xsource4 source bias_p source4_s vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xsource4_switch source4_s code4_b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsource5 source bias_p source5_s vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2
xsource5_switch source5_s code5_b vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22

* sink steering, up onto tune and upb into the dump node
* low-threshold switches stay conducting as cascodes with tune at 1.41 V
* in a stack whose gates sit at vdd the upper device saturates and sets the sink node, and with the steering switch on top
* its threshold mismatch moved the node by about 7 mV between the two states, each time taking that charge from tune
* so an always-on device of the same width over length and twice the switch's gate area tops each stack, and the steering switch below it
* conducts in triode; the lower devices are twice as wide to keep the sink node, and so the legs' currents, where they were
xsink_hold sink hold_b sink_hold vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsink_up sink_top up sink_hold vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsink_top tune vdd sink_top vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xsink_dump_on sink vdd sink_dump vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsink_dump sink_dump_top upb sink_dump vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsink_dump_top dump vdd sink_dump_top vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* source steering, dn onto tune and its complement into the dump node
xsource_hold source hold source_hold vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsource_dn tune dnb source_hold vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xsource_dump_on source vss source_dump vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsource_dump dump dn source_dump vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* park the nodes between the hold and steering switches at the dump node while held
* floating, they leaked to near the rails at ss_hot and shared their charge with tune at release
xsink_park_n sink_hold hold dump vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink_park_p sink_hold hold_b dump vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsource_park_n source_hold hold dump vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_park_p source_hold hold_b dump vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* replica branch, eight units each way with every switch on and scaled to 20 uA
* eight units rather than four halve the replica's share of the random difference between the main source and sink
xreplica_sink_switch replica_sink_s vdd vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xreplica_sink replica_sink ibias replica_sink_s vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xreplica_sink_hold replica_sink vdd replica_sink_on vss sky130_fd_pr__nfet_01v8_lvt w=6.4 l=0.15 nf=4 ad=0.928 as=1.392 pd=7.56 ps=11.34
xreplica_sink_up replica_sink_top vdd replica_sink_on vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
xreplica_sink_top replica vdd replica_sink_top vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.3 nf=2 ad=0.464 as=0.928 pd=3.78 ps=7.56
xreplica_source_switch replica_source_s vss vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xreplica_source replica_source bias_p replica_source_s vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xreplica_source_hold replica_source vss replica_source_on vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96
xreplica_source_dn replica vss replica_source_on vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 nf=2 ad=0.464 as=0.928 pd=3.78 ps=7.56

* replica amplifier, drives bias_p until the replica sits at tune
* 10 uA tail, low-threshold input pair for tune down to about 0.6 V
xreplica_tail replica_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xreplica_in_p replica_mirror replica replica_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xreplica_in_n bias_p tune replica_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xreplica_load_d replica_mirror replica_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xreplica_load bias_p replica_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* miller capacitor from bias_p to the replica node splits the two high-impedance poles
* bias_p carries the gates of every source leg, about 2 pF, so the second pole sits near the replica source's gm over them,
* and 0.45 pF alone left the unity gain above it with 4 to 13 degrees of margin
* the nulling resistor, about 24 kOhm at tt, turns the miller path's right-half-plane zero into a left-half-plane one near that pole
xreplica_miller bias_p replica_null sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xreplica_null replica_null replica vss sky130_fd_pr__res_high_po w=0.35 l=21

* dump buffer, holds the dump node at tune so that steering moves no charge between them
* its output must absorb the random difference of the main sink and source, so it runs at 80 uA for about 1 mS
xdump_tail dump_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=128 l=2 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86
* long devices for gain, since the follower's error is the drain swing between its two halves over its gain,
* and the loads are wide for headroom with dump near vdd - 0.2 V
* loads at l = 4 put a slow pole on the mirror that coupled about 1 fC a cycle onto tune while held,
* and a 48 um pair at l = 2 settled into a slow oscillation with the replica loop in one mismatch sample
* the diode half's drain sits near vdd - 0.5 V and the output's at tune, so the follower's offset falls with tune,
* from +0.9 mV at the low tap to -4.6 mV at the high tap at tt, where the source steering conducts in triode and carries it onto tune
* the output half of the pair is 6% narrower, which puts the offset within 2 mV at the high tap at all three corners
* and about 6 mV at the low tap, where both steering stacks are saturated and the dump node's offset reaches no node that moves
xdump_in_p dump_mirror tune dump_tail vss sky130_fd_pr__nfet_01v8_lvt w=96 l=2 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22
xdump_in_n dump dump dump_tail vss sky130_fd_pr__nfet_01v8_lvt w=90 l=2 nf=16 ad=13.05 as=14.68 pd=94.64 ps=106.47
xdump_load_d dump_mirror dump_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xdump_load dump dump_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
* 1 pF on the dump node holds it through a single-sided pulse
xdump_cap dump vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends charge_pump
