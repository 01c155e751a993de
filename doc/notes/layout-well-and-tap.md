# Row well and substrate taps

The first row well ended 0.30 um below the pmos diffusions, but each generator pfet carries its own n-well over its poly contact, 0.50 um below. The small steps left between them broke nwell.2a. The substrate tap also stood 0.23 um from the poly contacts of the lowest nmos, under the 0.235 um of licon.9 with psdm.5a.

The row well now reaches 0.55 um below the pmos diffusions, and the vss rail and its taps sit 0.10 um lower.
