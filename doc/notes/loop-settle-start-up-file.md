# Whole-deck settling run without the bench's start-up file

The first whole-deck settling run at ss_hot (`python -m kazan.benches.loop --settle`) stopped at once with a BSIM4 fatal error, Pclm = -0.069 and Drout = -0.109 on a binned nfet of the pump's replica sink switch. The loop bench had run the same deck, the same header and the same cells at ss_hot without it.

The sign-off command runs every bench with its own ngspice start-up file (.spiceinit under the run's spice folder), which sets ng_nomodcheck, ngbehavior=hsa and numdgt. The settling run is started from a shell after the bench, so ngspice read no start-up file, checked the kit's binned models and applied its default compatibility mode. At tt the model check passes, so a run without the file goes on and gives figures from a different compatibility mode than the bench.

The loop bench now keeps the start-up folder it ran with in loop.json, and the settling run points ngspice to it, or to the spice folder beside the bench's run folder for a loop.json written earlier, and fails when neither holds a .spiceinit.
