# Setup slack at the slow corner

The routed block of commit 3add503 missed setup at the slow corner (ss, 1.60 V, 100 °C) by 8.94 ns against the 12.5 ns period of ref_clk, with 270 endpoints negative (flow bench, a working run outside CI). The fast corner held 2.15 ns.

Cause: the ref_clk logic put several wide operations in series in one cycle. The band planner's shared 32 by 10 multiplier fed a 42-bit add and a sign test that picked the next bisection step (`middle` at -8.94 ns, `inner` at -8.76 ns). Its slope state chained a multiply, a subtraction, an addition and a 39-bit comparison (`remainder` at -8.19 ns, `divisor`). The confirm window of pll_ctrl scaled two stored counts, subtracted and compared before the band step (`drift` at -6.54 ns, `state` at -6.29 ns). The lock detector's account, the calibration table and `reg_read_data` followed at -3.09, -1.93 and -0.87 ns. At this corner a carry chain of the kit's cells costs about 0.7 ns a bit.

A second cause showed once the arithmetic was split. ORFS maps the netlist to the kit's cells with ABC at the typical corner and with no delay target, so ABC makes its longest path as short as it can and then lets every other path grow to that length to save area, mostly as ripple carries of `maj3` cells. Each cycle's logic therefore ends near the length of the longest one, whatever its own width. Yosys's own ABC pass in `synth`, before that mapping, left longer carry chains: on commit 4a0d0ab with a registered sign test, ABC's longest path was 7.97 ns at the typical corner with the pass and 4.72 ns without it (`stime -p` in a Yosys run of the flow's synthesis script outside CI).

Attempts, worst slow setup slack in working runs outside CI:

| attempt | design and settings | slack |
|---|---|---|
| 1 | ORFS defaults with the kit's full adders and Brent-Kung carries, 40% utilisation | -24.7 ns after the clock tree, routing stopped on congestion |
| 2 | Kogge-Stone or Han-Carlson carries | synthesis did not end (note "Synthesis did not end on the Kogge-Stone carry map") |
| 3 | Booth multipliers, no full-adder map, 30% utilisation (commit 3add503) | -8.94 ns routed |
| 4 | commit 4a0d0ab: bisection by additions of shifted terms without the multiplier, the confirm window's stored side and scaled count registered, the lock detector's window judged a cycle after it ends | -1.99 ns routed (flow bench), -2.15 ns after the floorplan, at `planner.square_term` behind a three-operand add |
| 5 | attempt 4 with the planner's square coefficient and the bisection's sign test each in a cycle of its own | -1.08 ns after the floorplan |
| 6 | attempt 5 without Yosys's own ABC pass (`SYNTH_ARGS = -noabc`), commit ee3b6e4 | +0.24 ns routed (flow bench), +0.13 ns after the floorplan |

Attempt 4 without the square and sign-test cycles but with `-noabc` gave +0.05 ns after the floorplan, and the same with the planner's counts and the confirm window's stored counts registered a stage earlier gave -1.53 ns: ABC's choices move the slack by more than a register stage does, so the floorplan slack of a change is measured, not assumed.

Fix: each ref_clk cycle holds at most one wide operation (Control logic, Calibration and code rule, and Band choice and confirm), and the flow skips Yosys's own ABC pass (Control logic flow, Settings). In the run of attempt 6 the worst slow setup path runs from `reg_address` to `reg_read_data` with 0.24 ns, and the worst path between registers keeps 0.82 ns. The logic bench passed all 20 cases on commits 4a0d0ab and ee3b6e4 in working runs outside CI, and a comparison over 60,000 random plans showed the band planner's bands, taps and codes bit for bit equal to those of commit 3add503 (Icarus bench outside CI).
