.subckt coil a b
l1 a b 1.6n
.ends
