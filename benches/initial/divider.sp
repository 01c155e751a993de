* start state of the dynamic nodes of the divider (xprescaler, xprogram, xswallow), read off the operating point at tt and ss_hot with tc low
* prescaler stages high
.ic v(xprescaler.a_first)=0 v(xprescaler.a_second)={vdd} v(xprescaler.a)={vdd}
.ic v(xprescaler.b_first)={vdd} v(xprescaler.b_second)={vdd} v(xprescaler.b)={vdd}
* program counter full at 15 with tc low, its first stages at the next count of 14
.ic v(xprogram.bit0_first)=0 v(xprogram.bit0_second)={vdd} v(xprogram.q0)={vdd}
.ic v(xprogram.bit1_first)={vdd} v(xprogram.bit1_second)={vdd} v(xprogram.q1)={vdd}
.ic v(xprogram.bit2_first)={vdd} v(xprogram.bit2_second)={vdd} v(xprogram.q2)={vdd}
.ic v(xprogram.bit3_first)={vdd} v(xprogram.bit3_second)={vdd} v(xprogram.q3)={vdd}
.ic v(xprogram.terminal_first)=0 v(xprogram.terminal_second)={vdd} v(xprogram.tc_stored)=0
* swallow counter just reloaded, so mc is high for its one cycle
.ic v(xswallow.count_first)=0 v(xswallow.count_second)={vdd} v(xswallow.count)={vdd}
