* inversion-mode pmos varactor pair
.subckt varactor tank_p tank_n tune vdd

* gate on the tank, source and drain on tune, bulk at vdd
* 260 um at 0.35 um swings the large-signal Ceff (fundamental of C(v(t)) at 0.59 V peak on 0.61 V)
* from 145 to 646 fF a side over 0.3 to 1.5 V of tune, which spans each band by at least 6% at ss_hot.
* 2 um fingers put the curve 30 mV lower in tune than 5 um fingers, towards the lock window.
xvaractor_p tune tank_p tune vdd sky130_fd_pr__pfet_01v8_lvt w=260 l=0.35 nf=130 ad=37.7 as=38.28 pd=297.7 ps=302.3
xvaractor_n tune tank_n tune vdd sky130_fd_pr__pfet_01v8_lvt w=260 l=0.35 nf=130 ad=37.7 as=38.28 pd=297.7 ps=302.3
.ends varactor
