* cross-coupled nmos core with a pmos feed at the coil's centre tap
.subckt vco vdd vss tank_p tank_n ctap ibias

* cross-coupled pair
* 72 um of lvt holds the tank common mode at 0.60 to 0.63 V with 2 mA a side, and its gm of 17.5 mS
* at ss_hot is about twice what the tank's loss needs to start
xcross_p tank_p tank_n vss vss sky130_fd_pr__nfet_01v8_lvt w=72 l=0.15 nf=24 ad=10.44 as=11.31 pd=78.96 ps=85.54
xcross_n tank_n tank_p vss vss sky130_fd_pr__nfet_01v8_lvt w=72 l=0.15 nf=24 ad=10.44 as=11.31 pd=78.96 ps=85.54

* feed mirror, 1 to 40
* 4 um fingers at 0.5 um for output resistance and flicker, 0.44 V of saturation voltage at ss_hot
* against 1.07 V across the feed while oscillating
xdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xfeed ctap ibias vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=80 ad=46.4 as=47.56 pd=343.2 ps=351.8

* mirror gate decoupling
* 0.35 pF holds the feed's gate against the tank's second harmonic on its drain
xdecouple vdd ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends vco
