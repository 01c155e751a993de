* start state of the pfd's dynamic nodes in xpll, its up side as the operating point at tt and ss_hot leaves it and dn the same
* both flip-flops armed and clear
.ic v(xpll.xpfd.up_arm)={vdd} v(xpll.xpfd.up_eval)={vdd} v(xpll.xpfd.up_state)=0
.ic v(xpll.xpfd.dn_arm)={vdd} v(xpll.xpfd.dn_eval)={vdd} v(xpll.xpfd.dn_state)=0
