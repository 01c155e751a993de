# Lost divider cycle went unreported

The lock detector judged its account of both copies' increments only at each 64-cycle window's end and tolerated one half period either way. From an account of +1 a lost cycle reads -1 and passes. A lost edge also holds `up` for a whole period, so the next edge comes about 60 ps early, and with the edges 0 to 60 ps after the rising-edge sample that copy reads 1 throughout while only the falling copy loses a count, so a rule that needs both copies misses it until the loop pulls the edges back.

The detector now also keeps, for each copy, whether all its one-cycle increments were 1 over the last window, and flags a slip at once when such a copy reads 0 or 2. The slip cases from an account of -1, 0 and +1, with `div_clk` 2 to 60 ps after each sampling edge, flag all 24 lost cycles 8 to 9 cycles after the lost edge, and jitter_skew_sweep still shows no false loss (logic bench, commit f0f72a1, working run outside CI).

A copy beside the edges with no jitter is steady as well, so a slow phase wander of a few ps across its sample reads as a slip. The plant's phase in lock is still, so no case shows it, and it stays open until the transistor loop's wander at the rising-edge sample is known.
