* behavioural coil, a load only
.subckt coil tank_p tank_n ctap
rp tank_p ctap 10k
rn tank_n ctap 10k
.ends coil
