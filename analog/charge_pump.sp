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
* four units of 2.5 uA receive the 10 uA, each unit w=2 l=4, long for output resistance at low tune
* and out of weak inversion, where units of w=4 l=2 at the same area left sink and source 0.93% (sigma) apart at code 40
* against 0.72% now
* every mirror unit sits on its own code switch, so the diode has an always-on one too
xbias_diode ibias ibias bias_s vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xbias_switch bias_s vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74

* sink legs, a half unit then 1 2 4 8 16 units
* the half unit is half a unit's width at the same length, for 1.25 uA a step
xsink0 sink ibias sink0_s vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink0_switch sink0_s code0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink1 sink ibias sink1_s vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink1_switch sink1_s code1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink2 sink ibias sink2_s vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsink2_switch sink2_s code2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xsink3 sink ibias sink3_s vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xsink3_switch sink3_s code3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xsink4 sink ibias sink4_s vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsink4_switch sink4_s code4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xsink5 sink ibias sink5_s vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xsink5_switch sink5_s code5 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22

* source legs, a half unit then 1 2 4 8 16 units
* low-threshold units w=6.4 l=2.5 leave room for the steering and code switches below 1.51 V of tune at 1.71 V,
* are large because the mismatch between them and the replica shifts the dump node,
* and are longer than the former w=8 l=2 at the same area, to take them toward strong inversion
* at l=4 they matched the sink only within 8.7% at vdd - 0.2 V at ss, -40 C and 1.71 V, and within 0.27% at this length
xsource0 source bias_p source0_s vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=2.5 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
xsource0_switch source0_s code0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource1 source bias_p source1_s vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=2.5 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38
xsource1_switch source1_s code1_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource2 source bias_p source2_s vdd sky130_fd_pr__pfet_01v8_lvt w=12.8 l=2.5 nf=2 ad=1.856 as=3.712 pd=13.38 ps=26.76
xsource2_switch source2_s code2_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsource3 source bias_p source3_s vdd sky130_fd_pr__pfet_01v8_lvt w=25.6 l=2.5 nf=4 ad=3.712 as=5.568 pd=26.76 ps=40.14
xsource3_switch source3_s code3_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xsource4 source bias_p source4_s vdd sky130_fd_pr__pfet_01v8_lvt w=51.2 l=2.5 nf=8 ad=7.424 as=9.28 pd=53.52 ps=66.9
xsource4_switch source4_s code4_b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsource5 source bias_p source5_s vdd sky130_fd_pr__pfet_01v8_lvt w=102.4 l=2.5 nf=16 ad=14.848 as=16.704 pd=107.04 ps=120.42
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
xreplica_sink replica_sink ibias replica_sink_s vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xreplica_sink_hold replica_sink vdd replica_sink_on vss sky130_fd_pr__nfet_01v8_lvt w=6.4 l=0.15 nf=4 ad=0.928 as=1.392 pd=7.56 ps=11.34
xreplica_sink_up replica_sink_top vdd replica_sink_on vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
xreplica_sink_top replica vdd replica_sink_top vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.3 nf=2 ad=0.464 as=0.928 pd=3.78 ps=7.56
xreplica_source_switch replica_source_s vss vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xreplica_source replica_source bias_p replica_source_s vdd sky130_fd_pr__pfet_01v8_lvt w=51.2 l=2.5 nf=8 ad=7.424 as=9.28 pd=53.52 ps=66.9
xreplica_source_hold replica_source vss replica_source_on vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96
xreplica_source_dn replica vss replica_source_on vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 nf=2 ad=0.464 as=0.928 pd=3.78 ps=7.56

* replica amplifier, drives bias_p until the replica sits at tune
* 10 uA tail, low-threshold input pair for tune down to about 0.6 V
xreplica_tail replica_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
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

* dump follower, holds the dump node at tune so that steering moves no charge between them
* the first stage drives a second, so both of its drains sit a load's source-gate voltage below vdd
* and the halves are equal, which leaves the dump node's offset to mismatch alone
xdump_tail dump_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
* wide pair in weak inversion for gain and matching
* of regular threshold, whose sources sit low enough to keep it saturated with tune at 1.49 V at ss, -40 C and 1.71 V,
* where a load's source-gate voltage reaches 0.84 V
xdump_in_p dump_mirror dump dump_tail vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xdump_in_n dump_stage tune dump_tail vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xdump_load_d dump_mirror dump_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xdump_load dump_stage dump_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* the loads set most of the random offset, 1.9 mV (sigma) at 8 um by 1 um and 0.9 mV at this size
* the output stage runs at six times a load's current and width over length, so its gate sits where the diode half's drain does,
* and at l = 1 its gate's capacitance stays off the second pole
* its 60 uA absorb the random difference of the main sink and source
xdump_drive dump dump_stage vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xdump_sink dump ibias vss vss sky130_fd_pr__nfet_01v8 w=48 l=4 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
* miller capacitor and nulling resistor for 56 to 84 degrees of margin at the taps of the corners and crossings,
* with the 1 pF below and the steering stacks on the output
xdump_miller dump_stage dump_null sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xdump_null dump_null dump vss sky130_fd_pr__res_high_po w=0.35 l=6
* 1 pF on the dump node holds it through a single-sided pulse
xdump_cap dump vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends charge_pump
