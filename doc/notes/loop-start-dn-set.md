# Start run measured with dn set

The loop bench places the reference of its open-loop and check runs from the first `div_clk` edge of its start run, which holds the reference low. With the PFD left to the operating point, dn came up set at tt and ss_hot, and in the start run it stayed set, so the pump's current through the preset switch's 100 ohm held tune 3.4 mV above the preset (1.18787 V against 1.18444 V over 8 to 12 ns at tt). The runs that use the edge clear dn at 1 ns, so their oscillator ran about 1 MHz faster up to the first edge than in the run that timed it, and each check run started about 5 ps later than the phase error it asked for.

With the PFD clear from the start (note "Runs at ff_cold stopped in the transient operating point") the start run and the check runs share the state. On 053a4d0 with that change the loop bench's held check run reads -14.3 ps against -19.4 ps at tt and -7.8 ps against -11.7 ps at ss_hot, and the stepped run 85.2 against 79.8 ps and 86.8 against 82.3 ps. The step, their difference, moved by 0.1 ps or less, `kvco_error_pct` by 0.1 and `step_error_pct` from 3.56 to 1.09% at tt and from 2.62 to 2.39% at ss_hot, against limits of 20%.
