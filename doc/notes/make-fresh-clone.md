# make on a fresh clone

`make` ran the typical benches before the prescaler's layout existed, and every bench that holds the extracted prescaler stopped at once because there was no file `build/layout/prescaler.gds`. Its lock plot read the whole-deck settling run, which only `make loop-settle` writes, and the benches wrote to signoff's default folders, which the plot targets did not name. `make signoff` stopped at the first configuration that failed, so the prescaler's configuration did not run after a failure of the loop's.

Fix: `all` builds the venv and the layout first, runs every typical bench into `build/typical`, and draws the tuning plot from the blocks run and the lock plot `doc/lock_bench_tt.png` from the loop bench's own settling run and whole-deck cycles there, so that `make lock-plots` keeps `doc/lock_tt.png` for the whole-deck settling run. `typical` and `signoff` run every bench or configuration and fail at the end, naming those that failed. A dry run on a copy of the tracked files checks the order.
