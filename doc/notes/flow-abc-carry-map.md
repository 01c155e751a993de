# Synthesis did not end on the Kogge-Stone carry map

With SYNTH_OPERATIONS_ARGS empty, ORFS adds its Kogge-Stone map for the carry chains. On pll_ctrl the first ABC pass of that synthesis was still running after more than ten minutes. A plain Yosys `synth` with the same map passed a four-minute limit, against 7 s without it, and Yosys's Han-Carlson map held the flow's ABC pass for over three minutes before it was stopped. ORFS's synthesis with Yosys's own Brent-Kung carries takes about 20 s.

The flow now sets SYNTH_OPERATIONS_ARGS to -booth, which replaces the map, and leaves ADDER_MAP_FILE empty. With the kit's full adders the carries stayed ripple chains that ABC does not restructure, and the worst setup slack at the slow corner before placement was -25.5 ns. Without them it was -8.3 ns (floorplan logs of working runs outside CI).
