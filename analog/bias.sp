* beta multiplier bias with temperature compensation
.subckt bias vdd vss pll_en ibias_pump ibias_tap ibias_vco ibias_cml ibias_conv ibias_ptat

* enable
xenable_n enable_b pll_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_p enable_b pll_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* beta multiplier, weak inversion for a ptat difference
* 1:8 over 15.7 kohm runs the core at about 5.6 uA
xcore_diode core_n core_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcore_wide core_p core_n core_s vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xcore_r core_s vss vss sky130_fd_pr__res_high_po w=1 l=48.2
* w/l 8 keeps the mirror gate near vdd - 1.1 V
xcore_load core_p core_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xcore_feed core_n core_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* start-up
* the long pull-up keeps the start node under 1 uA, and the wide pull-down holds it near vss once running
xstart_up start enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_sense start core_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xstart_kick core_p start core_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_off start enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* source-gate term, a wide lvt pmos in weak inversion for about -1.6 mV/K
* 106 kohm sets the share of this term that flattens current times resistance
xctat_sink ctat_gate core_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctat_sense ctat_gate ctat_source vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xctat_follow sum ctat_gate ctat_source vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xctat_r vdd ctat_source vss sky130_fd_pr__res_high_po w=1 l=325
* 200 fF holds the local loop's pole at the gate node below the follower's
xctat_c ctat_gate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* sum of the two terms, 10 uA
xptat_copy sum core_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xsum_diode sum sum vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sunk output, 10 units
xvco_out ibias_vco sum vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48

* sunk ptat output for the vco feed, 25 copies of the core current, about 140 uA at tt
xptat_out ibias_ptat core_n vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54

* sourced outputs from one pmos diode, units of w=16 l=2
xsource_sink source_gate sum vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_diode source_gate source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xpump_out ibias_pump source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xtap_out ibias_tap source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xcml_out ibias_cml source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.4
xconv_out ibias_conv source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48

* off state
* pmos gates go to vdd and nmos gates to vss, every output to its consumer's off level
xoff_core_p core_p pll_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_core_n core_n enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_ctat ctat_gate pll_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_sum sum enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_source source_gate pll_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_ptat ibias_ptat pll_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_vco ibias_vco pll_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_pump ibias_pump enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_tap ibias_tap enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_cml ibias_cml enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_conv ibias_conv enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bias
