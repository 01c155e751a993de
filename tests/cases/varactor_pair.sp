* two-device varactor pair for the netlist reader
.subckt varactor tank_p tank_n tune vdd
xvaractor_p tune tank_p tune vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=32
+ ad=23.2 as=24.65 pd=169.3 ps=179.9
xvaractor_n tune tank_n tune vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9
.ends varactor
