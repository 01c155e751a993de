* cross-coupled nmos core with a pmos feed at the coil's centre tap
.subckt vco vdd vss tank_p tank_n ctap ibias ibias_ptat

* cross-coupled pair
* 72 um of lvt holds the tank common mode at 0.60 to 0.63 V with 2 mA a side, and its gm of 17.5 mS
* at ss_hot is about twice what the tank's loss needs to start
xcross_p tank_p tank_n vss vss sky130_fd_pr__nfet_01v8_lvt w=72 l=0.15 nf=24 ad=10.44 as=11.31 pd=78.96 ps=85.54
xcross_n tank_n tank_p vss vss sky130_fd_pr__nfet_01v8_lvt w=72 l=0.15 nf=24 ad=10.44 as=11.31 pd=78.96 ps=85.54

* flat share, taken out of the ptat current at the mirror diode
* 2 of 5 units of the flat ibias, about 42 uA, leave the diode 0.8 of its current at -40 C and 1.3 at 125 C
xflat_diode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xflat_copy ibias_ptat ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* feed mirror, 1 to 40
* 4 um fingers at 1 um, four times the area of 0.5 um at the same w/l, quarter the feed's own flicker,
* which no filter reaches, and keep 0.44 V of saturation voltage at ss_hot against 1.07 V across the feed
xdiode ibias_ptat ibias_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xfeed ctap feed_gate vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=1 nf=160 ad=92.8 as=93.96 pd=686.4 ps=694.98

* feed filter, two sections, poles near 12 and 100 kHz at tt
* a second section takes the bias core's noise, copied a thousandfold into the tank, down a further tenfold
* at 1 MHz for the same settling of about 80 us at ss_hot from the gate at vdd
* 0.5 Mohm a section of xhigh_po, whose temperature coefficient (-0.15%/K) and thermal noise ngspice
* leaves out
* 1000 um^2 of lvt gate at 7.5 fF/um^2 a section gives 7.5 pF in a quarter of the area of mim, and the
* feed's own gate adds about 3.5 pF to the second, which holds it against the tank's second harmonic
xfilter_r1 ibias_ptat feed_middle vss sky130_fd_pr__res_xhigh_po_0p35 l=68
xfilter_c1 vdd feed_middle vdd vdd sky130_fd_pr__pfet_01v8_lvt w=250 l=4 nf=25 ad=34.8 as=37.7 pd=246.96 ps=267.54
xfilter_r2 feed_middle feed_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=68
xfilter_c2 vdd feed_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=250 l=4 nf=25 ad=34.8 as=37.7 pd=246.96 ps=267.54
.ends vco
