# Steering switches opened together at the crossover

The first closed pump bench held lock with a static phase error of 53 ps at tt, against 30 ps. With ref and div edges aligned and tune held at 1.0 V, the pump took 1.9 fC a cycle more from the source side than from the sink side.

The complementary pairs up/upb and dn/dnb crossed near mid-supply. The NMOS steering switches have their sources near 0.9 V and the PMOS ones near 1.15 V, so at the crossing both switches of a pair were off for some tens of picoseconds. The current sources then pulled their drain nodes away (the sink node fell by 80 mV) and refilled them from tune once the tune-side switch closed, by different amounts on the two sides.

The final drivers of the PFD are now skewed so that each pair makes before it breaks. up and upb have a strong pull-up and a weak pull-down and cross high, dn and dnb the reverse and cross low. The net charge at aligned edges fell to 0.26 fC, and the static phase error to 2.1 ps at tt and 12.8 ps at ss_hot (pump bench, schematic).
