# Static phase error printed in whole picoseconds

The pump bench first printed its static phase error as 3 ps at both tt and ff_cold, and its drift as exactly zero. ngspice keeps a measured crossing time to seven significant digits, which is 1 ps at 2.5 us, so the difference of two absolute edge times is quantised to 1 ps.

The bench now measures each edge as a trig/targ difference from the last reference edge, which keeps the full resolution of the interpolated crossing.
