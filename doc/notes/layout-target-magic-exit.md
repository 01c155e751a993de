# Layout target passed when Magic failed

`make layout` ran `magic -dnull -noconsole` on `layout/prescaler.tcl` and took Magic's exit code as its own. Magic in batch mode exits 0 when its script stops on an error. With `PDK_ROOT` unset, or set to a folder without the kit, Magic printed `invalid command name "sky130::sky130_fd_pr__pfet_01v8_defaults"` and wrote no GDS. With an argument dropped from a `pin` line it printed `wrong # args` and left the GDS of the last good run in place. In both cases the target passed, so `make`, `make check` and the build step of the fault `layout_missing_via` could go on with a missing or stale layout.

## Fix

The pattern rule for `build/layout/NAME.gds` checks the kit's Magic rc file first, removes the GDS before Magic starts, writes Magic's output to `build/layout/NAME.log`, and fails unless Magic exited 0 and wrote a GDS that is not empty. On a failure it prints Magic's first error lines from the log. Every later layout script gets the same rule by its name.

`tests/test_layout_target.py` runs the target on a clean copy of the tree with the kit, with `PDK_ROOT` at an empty folder named nokit, with `PDK_ROOT` unset, and with the script broken by the deliberate test patch `tests/cases/layout_pin_missing_argument.patch` over an older GDS. The three failing cases exit non-zero with the reason and leave no GDS.
