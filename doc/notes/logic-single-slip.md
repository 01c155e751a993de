# Lost divider cycle went unreported

The lock detector judged its account of both copies' increments only at each 64-cycle window's end and tolerated one half period either way. From an account of +1 a lost cycle reads -1 and passes. A lost edge also holds `up` for a whole period, so the next edge comes about 60 ps early, and with the edges 0 to 60 ps after the rising-edge sample that copy reads 1 throughout while only the falling copy loses a count, so a rule that needs both copies misses it until the loop pulls the edges back.

The account is now judged against the pair of neighbouring values it has held since it restarted, so -1 after +1 is a slip. The detector also keeps whether all the falling copy's one-cycle increments were 1 over the last window, and flags a slip at once when that copy then reads 0 or 2.

The first form of the rule took either copy that had been steady. A copy beside the edges with no jitter reads 1 every cycle too, and in the model part at ss_hot the cold starts lost lock 2 to 3 µs after reporting it, when `div_clk` settled onto the rising-edge sample (model bench, commit f23fecc). In lock `div_clk` rises next to the rising edge of `ref_clk`, so the rule now takes the falling copy alone. The slip cases from an account of -1, 0 and +1 flag all 24 lost cycles, at once with the edges after the rising sample and at the window's end with the edges after the falling sample, and jitter_skew_sweep shows no false loss (logic bench, commit 5c092e7, working run outside CI).
