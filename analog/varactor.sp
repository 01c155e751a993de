* inversion-mode pmos varactor pair
.subckt varactor tank_p tank_n tune vdd

* gate on the tank, source and drain on tune, bulk at vdd
* 400 um at 0.35 um in 200 fingers, 195 fF to 1.18 pF a side in its C-V sweep at tt, so that at ss, -40 C
* and 1.71 V neighbouring bands overlap by 47% inside the pump's compliance and the lowest band reaches
* 2.349 GHz with low passives, while 2.48 GHz crosses band 0 at its middle tap at ss_hot.
* 350 um cannot do both, since the fixed capacitance that lifts the ss_hot crossing lifts that lowest band too.
* 2 um fingers put the curve 30 mV lower in tune than 5 um fingers, towards the lock window.
xvaractor_p tune tank_p tune vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 nf=200 ad=58 as=58.58 pd=458 ps=462.58
xvaractor_n tune tank_n tune vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 nf=200 ad=58 as=58.58 pd=458 ps=462.58
.ends varactor
