Jitter estimate
===============

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter
of kazan-tank is an estimate from simulated sensitivities and device noise. ``kazan.noise`` builds it
from five benches run at the corner, at each channel's lock point with the band, tune and pump code
that the control logic writes (the model part's choice), and shapes every source with the loop
model's transfers (``kazan.loop``). The jitter is integrated from 10 kHz to 40 MHz, and the
reference is left out. Both channels are estimated side by side (``jitter_2g48_ps`` and
``jitter_2g40_ps``), the row takes the worse (``jitter_ps``), and the breakdown by source and the
plot are at 2.48 GHz.

Sources
-------

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - source
     - bench
     - method
   * - oscillator
     - ``benches/vco_isf.sp``, ``benches/vco_noise.sp``
     - impulse sensitivity of ``tank_p`` from 24 charge kicks of 10 fC (and 8 of 20 fC that check
       linearity) in one transient, read against an unkicked transient with the same time steps;
       device noise from ``.noise`` with the tank nodes held at 16 points of the cycle
   * - pump and bias
     - ``benches/pump_noise.sp``
     - ``.noise`` of the pump's current into ``tune`` with both sides on, at the written code, folded
       by the on window
   * - filter resistor
     - loop filter bench of the model part
     - 4kTR at the corner's temperature, with R fitted at the corner, in series with C1
   * - divider and PFD
     - ``benches/divider_edges.sp``, ``benches/divider_noise.sp``
     - noise current and capacitance of each node on the edge paths held at half supply, and its
       edge rate from a transient at 2.48 GHz

Oscillator
----------

The kicked transient gives the phase gained per coulomb into ``tank_p`` at 24 angles from the
differential rising crossing, fitted with five harmonics. ``tank_n`` has the same sensitivity half
a cycle later. Each kick's phase is read at the last crossing before the next kick, eight cycles on,
so the share that reaches the phase through the amplitude and the varactors is counted.

At each of 16 angles ``benches/vco_noise.sp`` holds both tank nodes at the cycle's voltages and runs
``.noise`` on the current into ``tank_p``, into ``tank_n`` and into both. Every device's thermal part
folds down from all harmonics, so its weight is the mean over the cycle of the squared,
sensitivity-weighted current, with the cross term from the sum. Its flicker part is slow and counts
through the mean of the weighted amplitude. The sign of ``tank_n``'s share comes from the cross term,
and each device's own sign is taken as fixed over the cycle. Flicker of the feed and the bias reaches
the tank as feed current at ``ctap``, so it is weighted instead by the pushing that a 20 uA step into
``ctap`` gives in the same transient. That step includes the conversion of amplitude to frequency in
the varactors.

Pump, divider and PFD
---------------------

In lock the pump is on for the PFD's reset overlap once a reference period. The on window of duty d
has Fourier coefficients d sinc(kd), so the pump's noise density at each harmonic of the reference
folds to the offset with those squared weights. White noise then counts with d and slow noise with
d squared. The on time is read from ``benches/divider_edges.sp`` with the reference's edge placed on
the divided edge.

A node of the divider or the PFD moves its edge by sqrt(S_i t_edge / 2) / (C dv/dt), where S_i is the
node's noise current at 1 GHz, C its capacitance from the held node's admittance at 10 GHz, dv/dt the
edge rate at half supply and t_edge the supply over the edge rate. The 24 nodes add in power, and
each comparison's error is independent of the last.

Results
-------

The table gives the estimate at ss_hot, the corner with the lowest tank Q, at 2.48 GHz. The run is
the blocks bench at ss_hot through the noise part (run folder ``build/work/noise/ss_hot``), on the
schematic with wire loads, shaped by the model.

.. list-table:: Jitter, 10 kHz to 40 MHz, estimate from simulated sensitivities and device noise
   :header-rows: 1
   :widths: 40 20 20 20

   * - source
     - figure
     - estimate (ps rms)
     - budget (ps rms)
   * - oscillator
     - ``jitter_vco_ps``
     - 0.16
     - 0.3
   * - pump and bias
     - ``jitter_pump_ps``
     - 0.55
     - 0.6
   * - filter resistor
     - ``jitter_resistor_ps``
     - 0.58
     - 0.35
   * - divider and PFD
     - ``jitter_divider_ps``
     - 0.14
     - 0.3
   * - total
     - ``jitter_ps``
     - 0.83
     - 1.5 (1.2 stretch)

The oscillator's share splits into the core pair (``jitter_vco_core_ps``), the feed, the varactors,
the bias, the coil and bank (``jitter_vco_tank_ps``) and the next stages (``jitter_vco_loads_ps``).
The filter resistor is above its share because Kvco at the ss_hot lock point is about 300 MHz/V
against the 200 MHz/V of the plan, and the resistor's noise is shaped by the loop around its
bandwidth. The total stays inside the row.

``make phase-noise-plot`` draws ``doc/phase_noise.png`` (phase noise by source) from the run folder
named by ``NOISE_RUN``.

Limits of the estimate
----------------------

The breakdown by source of the plot is kept at 2.48 GHz, and the bench prints the 2.40 GHz channel's
sources as ``jitter_2g40_<source>_ps``. The devices' own signs over the cycle, the divider's edge
model and the pump's on window are approximations, and correlation between the bias seen by the
pump and by the oscillator is not counted.
