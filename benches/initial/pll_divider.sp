* start state of the dynamic nodes of the divider in xpll, read off the operating point at tt and ss_hot with tc low
* prescaler stages high
.ic v(xpll.xprescaler.a_first)=0 v(xpll.xprescaler.a_second)={vdd} v(xpll.xprescaler.a)={vdd}
.ic v(xpll.xprescaler.b_first)={vdd} v(xpll.xprescaler.b_second)={vdd} v(xpll.xprescaler.b)={vdd}
* program counter full at 15 with tc low, its first stages at the next count of 14
.ic v(xpll.xprogram.bit0_first)=0 v(xpll.xprogram.bit0_second)={vdd} v(xpll.xprogram.q0)={vdd}
.ic v(xpll.xprogram.bit1_first)={vdd} v(xpll.xprogram.bit1_second)={vdd} v(xpll.xprogram.q1)={vdd}
.ic v(xpll.xprogram.bit2_first)={vdd} v(xpll.xprogram.bit2_second)={vdd} v(xpll.xprogram.q2)={vdd}
.ic v(xpll.xprogram.bit3_first)={vdd} v(xpll.xprogram.bit3_second)={vdd} v(xpll.xprogram.q3)={vdd}
.ic v(xpll.xprogram.terminal_first)=0 v(xpll.xprogram.terminal_second)={vdd} v(xpll.xprogram.tc_stored)=0
* swallow counter just reloaded, so mc is high for its one cycle
.ic v(xpll.xswallow.count_first)=0 v(xpll.xswallow.count_second)={vdd} v(xpll.xswallow.count)={vdd}
