Control logic
=============

The controller ``pll_ctrl`` is not built yet. This page holds the rules that the analog blocks and
the reviews have already fixed for it, so that the logic is written to them.

Clocking and counting
---------------------

``pll_ctrl`` runs on ``ref_clk``. A free-running Gray counter clocked by ``div_clk`` is sampled
through a two-stage synchroniser, and every measurement is the difference of two samples.

In lock ``div_clk`` and ``ref_in`` rise within tens of picoseconds of each other. The first
synchroniser stage therefore samples the Gray counter on the falling edge of ``ref_clk``, half a
reference period from the counter's transitions, so that a healthy loop never reads a window of 63
or 65 counts.

Preset and release
------------------

While ``tune_hold`` is high the preset buffer drives ``tune`` from the selected tap, both pump
switches are off and the PFD is held in reset. After a tap change the sequencer waits before it
counts, and before it releases the loop it waits about five times R·C1 of the loop filter (6 µs at
ss_hot), because the filter's integrating capacitor follows ``tune`` only through R and a release
after 2 µs shares up to a fifth of the last step onto ``tune``.

Band choice
-----------

Each tuning curve is flat from 0.3 to about 0.7 V of ``tune`` and steepest between 1.2 and 1.55 V
(VCO bench, schematic, at tt, ss_hot and ff_cold).
A relock that ranks the bands by their middle-tap frequency alone can pick a band whose crossing of
the target lies on the flat part, where Kvco is under 100 MHz/V. The band choice must take the band
whose crossing of the target, interpolated from the stored tap counts, lies nearest the middle tap
in tune.
