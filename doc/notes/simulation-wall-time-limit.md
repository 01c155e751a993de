# Loop bench stopped by a wall-time limit under load

In the CI run of commit 0138b17 the loop bench at ff_cold failed with "start.sp had not finished after 30 minutes", so `lock_corners`, `power`, `model_kvco` and `model_step` gave no figure there. The same failure came in a `make loop-settle` run at ff_cold on a92a73e that ran beside it. The machine then carried the CI run, three whole-deck settling runs and a ten-sample pump bench on its 8 cores, so the deck of the short open-loop start runs, which ends in a few minutes on a quiet machine, was held past its limit.

Cause: the simulation runner stopped each ngspice run after a fixed wall time, which a loaded machine reaches with no fault in the deck.

Fix: the runner sets the limit on the ngspice process's own CPU time (`RLIMIT_CPU`), so that load slows a run without stopping it, and a run that spends the limit in its own work still fails with a message that says so. `tests/test_spice.py` stops a child that spends its CPU limit.
