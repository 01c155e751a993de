# Dump node offset under mismatch

With fixed-seed mismatch at tt, the pump bench gave static phase errors up to 56 ps (sigma 25 ps), against 30 ps, while the nominal run gave 2 ps. A DC run of the idle pump showed the dump node 24 mV (sigma) away from tune.

The dump buffer is a follower whose output resistance is about 1/gm, 10 kOhm at its first 10 uA. Its output must carry the random difference between the main source and the main sink, which the replica branch does not remove (sigma 1.3 uA at code 20). Each time the steering switches move the sink and source nodes from the dump node to tune, the offset moves about 0.07 fC per mV, which the loop cancels with 1.4 ps of phase per mV.

The dump buffer now runs at 40 uA with a 48 um input pair, and the source units are four times larger (w = 8, l = 2). The idle offset fell to 2.7 mV (sigma), and the ten samples gave 2.8 to 17.3 ps (pump bench, tt, schematic).

A variant in which the amplifier held the dump path itself at tune, with no separate replica, was also tried and dropped. Its loop opens whenever only one switch steers to tune, so a static up or dn ran the source to 570 uA and the pump could not be characterised at DC.
