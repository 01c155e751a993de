# Runs at ff_cold stopped in the transient operating point

In the CI run of commit 0138b17 two decks at ff_cold passed the simulation runner's 30-minute limit, the whole deck's short open-loop start runs of the loop bench (`start.sp`) and the noise part's divider edges at 2.40 GHz (`divider_2g40_edges.sp`). Both commands exited with an error, so signoff took none of the blocks or loop figures at ff_cold, and every row of those two benches failed in that run.

Both decks print that dynamic gmin stepping, true gmin stepping and source stepping failed, and go on to ngspice's transient operating point, which in separate runs at ff_cold had not ended after 25 minutes of the process's own CPU time for the start runs (loop bench, 0138b17) and 15 minutes for the divider edges (blocks bench, 53dbacb).

Cause: the TSPC prescaler and counters and the PFD's arm and evaluate nodes have no DC state. Holding `vco_clk` low parks the prescaler's clock, but every last stage of the dividers and both flip-flops of the PFD still float. At tt and ss_hot leakage takes them up near VDD, and the operating point settles at once with the prescaler's stages high, the program counter at 15, `div_clk` high, dn set and up clear. At ff_cold they sit near 1.1 V, where Newton iteration finds no consistent state of the PFD's reset path. The divider bench's decks, whose converter starts from a balanced tank, fell back at ss_hot as well (the loop bench's divider run at ss_hot on 053a4d0), and the noise part's divider edges at tt, where the transient operating point ended within the run's cost.

Fix: every deck that the Python runs and that holds the divider or the PFD includes an `.ic` on each stage of each TSPC flip-flop and on the arm, evaluate and state nodes of the PFD, in files under `benches/initial/`, one for each hierarchy. The values are those of the operating point at tt and ss_hot, read at the first time point of the loop deck, except that tc is low and the PFD is clear: with `div_clk` low both flip-flops are armed and clear, as the up side already is, and the counter stands just after its reload, with its first stages at the next count of 14, read off a run at tt with the last stages held. The loop bench's settling run leaves out the divider's file, since its stand-ins lack those nodes. `divider_off.sp` and `divider_noise.sp` are not given one: `.ic` acts only on a transient's operating point, and an `op` run of `divider_off.sp` printed the same currents with and without it. Both converge at ff_cold without the fallback, the noise deck because it holds the path nodes at half supply.

The runner now stops a run as soon as its log shows `Transient op started` and fails the deck with that message, fails a run that ngspice ends with a non-zero status or a signal, and the calls of the loop, divider, prescaler, model, output and noise parts and of the tank and varactor readers carry a CPU limit of about five times their cost at the slowest corner run, with 30 s at least. The vco, bias, preset and pump parts keep the 30-minute default, since their tests' stand-in simulators take no limit.

Runs of 053a4d0 with these changes (`signoff sim signoff/pll.toml loop --corner C -j 1` and `blocks --corner ff_cold`, schematic with the extracted prescaler): no log at tt, ss_hot or ff_cold shows the fallback, the loop bench printed every figure at ff_cold in 629 s of CPU with its start run at 10 s (0.95 s of operating point), and the blocks bench printed every figure at ff_cold. Its noise part took 224 s. A blocks run at ss_hot with the CPU limits in place showed no fallback either, and no run used more than a fifth of its limit. The loop bench's figures at tt and ss_hot agree with those of 053a4d0 except the phase errors of the check runs, which moved by 4 to 5 ps (note "Start run measured with dn set").

In the CI run of commit 73e4ec7 on two cores every figure of the blocks and loop benches was printed at ff_cold, and no deck of either bench fell back to the transient operating point.
