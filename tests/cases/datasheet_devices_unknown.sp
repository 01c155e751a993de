.subckt sample a b
xd a b sky130_fd_pr__diode_pw2nd_05v5 area=1
.ends
