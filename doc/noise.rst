Jitter estimate
===============

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter
of kazan-tank is an estimate from simulated sensitivities and device noise. ``kazan.noise`` builds it
from five benches run at the corner, at each channel's lock point with the band, tune and pump code
that the control logic writes (the model part's choice), and shapes every source with the loop
model's transfers (``kazan.loop``). The jitter is integrated from 10 kHz to 40 MHz, and the
reference is left out. Both channels are estimated side by side (``jitter_2g48_ps`` and
``jitter_2g40_ps``), the row takes the worse (``jitter_ps``), the breakdown by source is printed for
both channels, and the plot is drawn at the worse channel.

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
       linearity) in one transient, read against an unkicked transient with the same time steps.
       Device noise from ``.noise`` with the tank nodes held at 16 points of the cycle
   * - feed and bias flicker
     - ``benches/vco_isf.sp``, ``benches/vco_noise.sp``
     - slow noise current of the feed mirror, its filter and the bias into both tank nodes, times
       the pushing read across a 20 uA feed step within the unkicked transient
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
and each device's own sign is taken as fixed over the cycle. The flicker of the feed and the bias, and
their thermal noise at the offsets, is weighted by the pushing instead, as the next section describes,
and their thermal part at the carrier stays with the devices.

Feed and bias flicker
---------------------

Flicker of the feed mirror and of the bias reaches the tank as feed current at ``ctap``. Its slow part
moves the frequency through the tank's amplitude, the varactors and the held cycle together, so it is
weighted by the pushing, the change of frequency per unit of feed current. Its density is that of the
current into both held tank nodes of ``benches/vco_noise.sp``, averaged over the 16 points of the
cycle, flicker and thermal together, so that the thermal noise of the feed filter's resistor below
its corner is counted. Above the filter's corner the density of the mirror diodes' and the bias's
noise falls as the square of the offset, and the feed device's own noise is not filtered. The estimate keeps it as its own source (``jitter_vco_pushing_ps``), apart from the devices'
share through the impulse sensitivity.

``benches/vco_isf.sp`` steps the feed by 20 uA into ``ctap`` eight cycles after the last kick, whose
phase is read before the step. Both runs carry the step so that their time steps stay alike, and the
pushing is read within the unkicked run, which has no kicks. It is the change of the run's mean
frequency from the window of ``step_before`` (24 ns) that ends at the step to the window of
``step_after`` (8 ns) that opens ``step_settle`` (20 ns) after it, divided by the step. The bench
prints it signed as ``vco_pushing_2g48_mhz_per_ma`` and ``vco_pushing_2g40_mhz_per_ma``, and it enters
the estimate squared.

The reading fails when a window holds fewer than 16 cycles, when the drift across the window before
the step, carried on to the window after, exceeds 5% of the step's change, or when the frequency moves
by more than that across the window after. Below a change of 2 kHz (0.1 MHz/mA) the bound is 2 kHz.
After the step the frequency settles within a few nanoseconds and then follows a tail of a few tens
of nanoseconds. At ss_hot runs that read 80 ns after the step settle 1.7% below the 20 ns reading at
2.48 GHz and 0.4% below at 2.40 GHz.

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

The edge decks start from a given state of the divider's and the PFD's dynamic nodes, the counters
just reloaded with tc low and the PFD clear, instead of from an operating point that at ff_cold had no
solution and at tt came from ngspice's transient fallback (note "Runs at ff_cold stopped in the
transient operating point"). Run alone at tt on 053a4d0 with and without that state (schematic with
the extracted prescaler, 2.48 GHz, tank amplitude 0.578 V at 0.603 V common mode, tune 1.1722 V, code
27), the median edge rate of ``xprescaler.out_drive`` moves by -2.0%, those of ``dnb`` and ``up`` by
-0.5% and -0.4%, every other node's by less than 0.3%, and the on time by -0.03 ps of 264 ps.

Results
-------

The table gives the estimate at the worst corner and channel, ss_hot at 2.40 GHz, with 2.48 GHz
beside it. The run is the blocks bench at ss_hot limited to its vco, preset, divider, model and noise
parts (``python -m kazan.blocks --parts vco,preset,divider,model,noise`` through ``signoff sim``,
commit af95a06), on the schematic with wire loads, shaped by the model.

.. list-table:: Jitter at ss_hot, 10 kHz to 40 MHz, estimate from simulated sensitivities and device noise
   :header-rows: 1
   :widths: 28 28 14 14 16

   * - source
     - figure at 2.40 GHz
     - 2.40 GHz (ps rms)
     - 2.48 GHz (ps rms)
     - budget (ps rms)
   * - oscillator devices
     - ``jitter_2g40_vco_ps`` without the pushing
     - 0.16
     - 0.15
     - 0.3
   * - feed and bias flicker
     - ``jitter_2g40_vco_pushing_ps``
     - 1.74
     - 0.38
     - 0.2
   * - pump and bias
     - ``jitter_2g40_pump_ps``
     - 0.75
     - 0.73
     - 0.6
   * - filter resistor
     - ``jitter_2g40_resistor_ps``
     - 0.57
     - 0.57
     - 0.35
   * - divider and PFD
     - ``jitter_2g40_divider_ps``
     - 0.15
     - 0.15
     - 0.3
   * - total
     - ``jitter_2g40_ps``
     - 1.99
     - 1.02
     - 1.5 (1.2 stretch)

The oscillator devices' share splits into the core pair (``jitter_vco_core_ps``), the feed, the
varactors, the bias, the coil and bank (``jitter_vco_tank_ps``) and the next stages
(``jitter_vco_loads_ps``), with the prefix ``jitter_2g40_`` at 2.40 GHz. The oscillator's row
(``jitter_2g40_vco_ps``, 1.75 ps) holds both its devices and the feed and bias flicker.

.. list-table:: Pushing and jitter by corner and channel
   :header-rows: 1
   :widths: 16 14 24 24 22

   * - corner
     - channel
     - pushing (MHz/mA)
     - feed and bias flicker (ps rms)
     - total (ps rms)
   * - tt
     - 2.40 GHz
     - 6.08
     - 0.96
     - 1.15
   * - tt
     - 2.48 GHz
     - 7.42
     - 1.15
     - 1.32
   * - ss_hot
     - 2.40 GHz
     - 12.03
     - 1.74
     - 1.99
   * - ss_hot
     - 2.48 GHz
     - 2.70
     - 0.38
     - 1.02
   * - ff_cold
     - both
     - not run
     - not run
     - not run

The tt figures come from the same partial blocks bench at tt (commit f9c2034). ff_cold was not run,
because the divider decks that the noise part needs do not yet give the dynamic nodes the initial
state without which they find no operating point at that corner.

The row misses at ss_hot and 2.40 GHz, and the stretch goal misses at tt as well. The feed and bias
flicker dominates. The bias's ``core_diode`` and ``sum_diode`` give 83% of the feed's flicker
current at 10 kHz, and it reaches the 4 mA feed through the 40:1 mirror, whose gate has no filter.
The filter resistor is above its share because Kvco at the ss_hot lock point is about 300 MHz/V
against the 200 MHz/V of the plan, and the resistor's noise is shaped by the loop around its
bandwidth.

``make phase-noise-plot`` draws ``doc/phase_noise.png`` (phase noise by source at the worse channel,
with the feed and bias flicker drawn apart as ``vco pushing``) from the run folder named by
``NOISE_RUN``. The committed plot comes from the ss_hot run above, at 2.40 GHz.

Limits of the estimate
----------------------

The plot is drawn at the worse channel, and the bench prints the 2.40 GHz channel's sources as
``jitter_2g40_<source>_ps``. The pushing is the settled response to a step, so it is taken as flat
over the offsets, and the tail of a few tens of nanoseconds after the step is not modelled. The
devices' own signs over the cycle, the divider's edge
model and the pump's on window are approximations, and correlation between the bias seen by the
pump and by the oscillator is not counted.
