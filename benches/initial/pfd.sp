* start state of the pfd's dynamic nodes (xpfd), its up side as the operating point at tt and ss_hot leaves it and dn the same
* both flip-flops armed and clear
.ic v(xpfd.up_arm)={vdd} v(xpfd.up_eval)={vdd} v(xpfd.up_state)=0
.ic v(xpfd.dn_arm)={vdd} v(xpfd.dn_eval)={vdd} v(xpfd.dn_state)=0
