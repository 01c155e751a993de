# Runs at ff_cold stopped in the transient operating point

In the CI run of commit 0138b17 two decks at ff_cold passed the simulation runner's 30-minute limit, the whole deck's short open-loop start runs of the loop bench (`start.sp`) and the noise part's divider edges at 2.40 GHz (`divider_2g40_edges.sp`). Both commands exited with an error, so signoff took none of the blocks or loop figures at ff_cold, and every row of those two benches failed in that run.

Both decks print that dynamic gmin stepping, true gmin stepping and source stepping failed, and go on to ngspice's transient operating point, which in separate runs at ff_cold had not ended after 25 minutes of the process's own CPU time for the start runs (loop bench, 0138b17) and 15 minutes for the divider edges (blocks bench, 53dbacb). The loop bench took 771 s of CPU in all at ff_cold in the CI run of 0e98450, so a change since then, in the pump (88a3378), the preset (166e042) or the noise part's divider decks (dadd13d), left these decks without a DC solution at ff_cold. Which change it is was not found. The machine also carried other simulations during the CI run, which made the wall-time limit come sooner but is not the cause.

Change made: the runner now limits each ngspice run by the process's own CPU time (`RLIMIT_CPU`) rather than wall time, so that load alone no longer stops a run (`tests/test_spice.py`). The operating point at ff_cold is open, on the pending list as `ff_cold_operating_point`. The likely fix is an initial state for the divider's dynamic nodes and the pump's new replica network, so that the decks start their transient from a given state, checked on each deck at ff_cold.
