* fixed and 2-bit switched mim capacitance of the tank
.subckt cap_bank vdd vss tank_p tank_n band1 band0

* fixed capacitance across the tank
* five 10.4 um squares of 224 fF, 2.24 pF single-ended, set against the varactor's large-signal Ceff
* so that band 0 starts at 2.495 GHz at its low tap at ss_hot, above 2.48 GHz, and band 3 reaches 2.373 GHz
* at ss, -40 C, 1.71 V and low passives
xfixed_1 tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4
xfixed_2 tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4
xfixed_3 tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4
xfixed_4 tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4
xfixed_5 tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4

* control buffers
xinvert1_n band1_b band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert1_p band1_b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive1_n band1_on band1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive1_p band1_on band1_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvert0_n band0_b band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert0_p band0_b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive0_n band0_on band0_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive0_p band0_on band0_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* msb, two 11.4 um squares a side
xmsb_p1 tank_p msb_p sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4
xmsb_p2 tank_p msb_p sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4
xmsb_n1 tank_n msb_n sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4
xmsb_n2 tank_n msb_n sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4
* 6.6 ohm at tt, a q of 37 for the step at tt and 22 at ss_hot
xmsb_switch msb_p band1_on msb_n vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=13.92 as=15.08 pd=103 ps=111.5
* the switched nodes follow band1_b, so an off switch sits with its junctions reverse-biased at vdd
* 20 um long, since an off step's bias resistor loads the tank through its mim, a third as much as at 6 um
* 60 um loaded it least, but its 40 ns with the mim left the switched nodes still moving when the
* impulse-sensitivity run reads the pushing, and 20 um settles them within about 13 ns
xmsb_bias_p msb_p band1_b vss sky130_fd_pr__res_high_po_0p35 l=20
xmsb_bias_n msb_n band1_b vss sky130_fd_pr__res_high_po_0p35 l=20

* lsb, one 11.4 um square a side
* 267 fF a side steps the band by 3.2 to 3.6% at the middle taps at tt, so neighbours share at least half of the narrower span
xlsb_p1 tank_p lsb_p sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4
xlsb_n1 tank_n lsb_n sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4
xlsb_switch lsb_p band0_on lsb_n vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xlsb_bias_p lsb_p band0_b vss sky130_fd_pr__res_high_po_0p35 l=20
xlsb_bias_n lsb_n band0_b vss sky130_fd_pr__res_high_po_0p35 l=20
.ends cap_bank
