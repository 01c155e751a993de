* cml clock buffer to the adc
.subckt cml_buffer vdd vss in_p in_n out_p out_n ibias

* tail mirror, 1:30 from the 100 uA reference
xreference ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3

* gate bias, a replica of the pair at its own current density over 0.3 V of tail headroom
xreplica_sink replica_p ibias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreplica_diode replica_p replica_p vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xreplica_feed gate_bias replica_p vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xreplica_pair gate_bias gate_bias replica_s vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreplica_r replica_s vss vss sky130_fd_pr__res_high_po w=1 l=30

* ac coupling from the tank, 80 fF against about 30 fF of gate
xcouple_p in_p gate_p sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xcouple_n in_n gate_n sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
* 20 kohm puts the coupling corner near 70 MHz
xbias_p gate_bias gate_p vss sky130_fd_pr__res_high_po w=0.35 l=21
xbias_n gate_bias gate_n vss sky130_fd_pr__res_high_po w=0.35 l=21

* switching pair, 2.5 um fingers at minimum length
xpair_p out_n gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9
xpair_n out_p gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9

* loads, 200 ohm for 0.6 V a side at 3 mA
xload_p vdd out_p vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xload_n vdd out_n vss sky130_fd_pr__res_high_po w=5.73 l=2.25
.ends cml_buffer
