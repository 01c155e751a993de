# Divider bench currents read as invalid

The first divider bench averaged the supply currents with `.meas` cards in the netlist and scaled them with `let` in the `.control` block. ngspice reported `RHS "-converter_a*1e3" invalid` and printed no current, although the averages themselves appeared in the log.

Results of netlist `.meas` cards are printed but not kept as vectors, so `.control` cannot use them. The bench now runs `meas` inside `.control` after `run`, with the window taken from the time vector, and prints the scaled figures from there.
