.subckt sample vdd vss in out
* finger widths are totals over nf
xn out in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 m=3
xc out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr in out vss sky130_fd_pr__res_high_po_0p35 l=20
xrw in mid vss sky130_fd_pr__res_high_po
+ w=1.41 l=10
cwire out vss 5f
.ends
