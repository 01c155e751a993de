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
* 4 um fingers at 0.5 um for output resistance and flicker, 0.44 V of saturation voltage at ss_hot
* against 1.07 V across the feed while oscillating
xdiode ibias_ptat ibias_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xfeed ctap feed_gate vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=80 ad=46.4 as=47.56 pd=343.2 ps=351.8

* feed filter, 14 kHz at tt
* 0.77 Mohm of xhigh_po so that the feed settles within 1% in 80 us at ss_hot from its gate at vdd,
* about 6.6 time constants
* the kit's xhigh_po body is a voltage-dependent resistor, whose temperature coefficient (-0.15%/K) and
* thermal noise ngspice leaves out. By hand its 113 nV/rtHz adds about 0.03 ps through the pushing.
* 2000 um^2 of lvt gate at 7.5 fF/um^2 gives 15 pF in a quarter of the area of mim, and holds the feed's gate
* against the tank's second harmonic on its drain
xfilter_r ibias_ptat feed_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=104
xfilter_c vdd feed_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=500 l=4 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.08
.ends vco
