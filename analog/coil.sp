* centre-tapped tank coil, pi model
.subckt coil tank_p tank_n ctap

* half windings
* 0.8333 nH a half with k = 0.5 gives 2.5 nH between the ends, and ln is written from the tap so that
* a differential current aids. 1.64 ohm a half sets Q = 11 at 2.44 GHz with the substrate loss below.
* The winding carries the kit's top-metal temperature coefficient, so Q falls to 8.3 at 125 C.
lp tank_p wind_p 0.8333n
rp wind_p ctap 1.64 tc1=3.5e-3
ln wind_n tank_n 0.8333n
rn ctap wind_n 1.64 tc1=3.5e-3
kwind lp ln 0.5

* interwinding capacitance
cwind tank_p tank_n 8f

* oxide and substrate at the ends
* the substrate returns to the global ground, since the coil has no ground port
coxide_p tank_p substrate_p 50f
rsubstrate_p substrate_p 0 400
csubstrate_p substrate_p 0 20f
coxide_n tank_n substrate_n 50f
rsubstrate_n substrate_n 0 400
csubstrate_n substrate_n 0 20f
.ends coil
