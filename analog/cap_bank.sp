* fixed and 2-bit switched mim capacitance of the tank
.subckt cap_bank vdd vss tank_p tank_n band1 band0

* fixed capacitance across the tank
* five 9.9 um squares of 203 fF, 2.03 pF single-ended, set against the varactor's large-signal Ceff
* so that 2.48 GHz crosses band 0 at its middle tap at ss_hot, on the steep part of the curve at -40 C
* and 125 C alike, where Kvco moves least with temperature
xfixed_1 tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xfixed_2 tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xfixed_3 tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xfixed_4 tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xfixed_5 tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9

* control buffers
xinvert1_n band1_b band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert1_p band1_b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive1_n band1_on band1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive1_p band1_on band1_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvert0_n band0_b band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert0_p band0_b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive0_n band0_on band0_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive0_p band0_on band0_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* msb, two 12.8 um squares a side
* the steps take up what the fixed squares gave up, so that band 3 still reaches 2.349 GHz at ss, -40 C,
* 1.71 V and low passives
xmsb_p1 tank_p msb_p sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8
xmsb_p2 tank_p msb_p sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8
xmsb_n1 tank_n msb_n sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8
xmsb_n2 tank_n msb_n sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8
* 5.3 ohm at tt, a q of 37 for the step at tt and 22 at ss_hot
xmsb_switch msb_p band1_on msb_n vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.28
* the switched nodes follow band1_b, so an off switch sits with its junctions reverse-biased at vdd
* 20 um long, since an off step's bias resistor loads the tank through its mim, a third as much as at 6 um
* 60 um loaded it least, but its 40 ns with the mim left the switched nodes still moving when the
* impulse-sensitivity run reads the pushing, and 20 um settles them within about 13 ns
xmsb_bias_p msb_p band1_b vss sky130_fd_pr__res_high_po_0p35 l=20
xmsb_bias_n msb_n band1_b vss sky130_fd_pr__res_high_po_0p35 l=20

* lsb, one 12.8 um square a side
* 337 fF a side steps the band by 4.1 to 4.9% at the middle taps at tt, so neighbours share at least half of the narrower span
xlsb_p1 tank_p lsb_p sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8
xlsb_n1 tank_n lsb_n sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8
xlsb_switch lsb_p band0_on lsb_n vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=15 ad=9.28 as=9.28 pd=68.64 ps=68.64
xlsb_bias_p lsb_p band0_b vss sky130_fd_pr__res_high_po_0p35 l=20
xlsb_bias_n lsb_n band0_b vss sky130_fd_pr__res_high_po_0p35 l=20
.ends cap_bank
