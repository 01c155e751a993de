kazan-tank datasheet
====================

Description
-----------

kazan-tank is a 2.4 GHz integer-N charge-pump PLL on SKY130. It makes the sampling clock of a 2.40
or 2.48 GS/s ADC from an 80 MHz reference, with N = 30 or 31, and runs from 1.8 V ±5% over -40 to
125 °C. The oscillator is an LC tank tuned by inversion-mode pfet_01v8_lvt varactors and a 2-bit MIM
bank, which splits the tuning range into four overlapping bands. A TSPC 2/3 prescaler and a program
and swallow counter divide the oscillator down to the reference. A tri-state PFD drives a charge pump
with a 6-bit current code into a passive filter of R, C1 and C2. A preset buffer holds ``tune`` at one
of three taps during calibration.

The control logic ``pll_ctrl`` is synthesisable SystemVerilog clocked by the reference. At a cold
start it counts the divided clock at three taps of every band, chooses the band whose crossing of
the channel lies nearest the middle tap, writes the pump code from the local slope so that the loop
bandwidth stays near 1 MHz, and releases the loop. It reports lock and loss of lock from a gapless
Gray-coded count of ``div_clk``.

Every analog block is a hand-written SPICE subcircuit on the kit's devices. The prescaler is drawn
in Magic and the benches of the loop simulate its extracted netlist. The coil is a pi model of ideal
elements. Figures below name their run and say whether they come from the loop model, from
transistor simulation of the schematics with estimated wire loads, from the extracted layout, or
from logic simulation. Unless a section says otherwise, the run is the CI run of ``.ci/run`` on a
fresh clone of commit a95d6ab with an empty HOME on two cores (``taskset -c 0,1``), whose ``make check`` ran
``signoff run`` on ``signoff/pll.toml`` and ``signoff/prescaler.toml`` and left their run folders in
``build/signoff/pll`` and ``build/signoff/prescaler``. The corners are tt (1.8 V, 27 °C), ss_hot (ss, 1.71 V,
125 °C, high resistors and capacitors) and ff_cold (ff, 1.89 V, -40 °C, low resistors and
capacitors).

Block diagram
-------------

::

   ref_in ──► pfd ──up/dn──► charge_pump ──► tune ──┬── loop_filter
               ▲                ▲     ▲             ├── tune_preset ◄── bias
               │           bias ┘     └ pump_code   ▼
               │                       varactor, cap_bank, coil, vco ── tank_p/tank_n
               │                                          │
               │                  ┌───────────────────────┴──────────┐
               │             cml_to_cmos                        cml_buffer ──► clk_out_p/n
               │                  ▼
               └── div_clk ◄── program_counter, swallow_counter ◄─mc─► prescaler (2/3)
                      │
                      └──► pll_ctrl (ref_clk, registers) ──► band, pump_code, tune_hold, tune_sel, P, S

Kvco is negative, because the varactor capacitance rises with ``tune``. The PFD's ``up`` output
(reference leads) therefore drives the pump's sink and ``dn`` its source.

Pins
----

.. list-table:: Analog macro
   :header-rows: 1
   :widths: 28 12 60

   * - pin
     - direction
     - function
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V ±5%
   * - ``ref_in``
     - in
     - 80 MHz reference at CMOS levels from a pad, driven from 50 Ω with 200 ps edges into about
       1 pF of pad and ESD. The static phase error is given for this source. In schematic runs
       outside the project's benches, a faster edge at ``ref_in``, such as an on-chip buffer's,
       missed 30 ps at the high tap of the lock window.
   * - ``clk_out_p``, ``clk_out_n``
     - out
     - CML sampling clock to the ADC, at least 0.6 V peak to peak differential into 250 fF a side
   * - ``div_clk``
     - out
     - divided clock to the control logic
   * - ``pll_en``
     - in
     - enables the bias, and through it the oscillator, buffers and dividers
   * - ``band1``, ``band0``
     - in
     - MIM bank code, 0 is the highest band
   * - ``pump_code5`` to ``pump_code0``
     - in
     - pump current, 1.25 µA a step
   * - ``tune_hold``
     - in
     - high holds ``tune`` at the tap that ``tune_sel`` selects, with both pump switches off and the
       PFD in reset
   * - ``tune_sel1``, ``tune_sel0``
     - in
     - 00 low tap, 01 middle tap, 10 high tap, 11 middle tap
   * - ``program3`` to ``program0``, ``swallow``
     - in
     - P and S, N = 2P + S

.. list-table:: Control logic ``pll_ctrl``
   :header-rows: 1
   :widths: 28 12 60

   * - port
     - direction
     - function
   * - ``ref_clk``
     - in
     - 80 MHz reference, the clock of everything but the Gray counter
   * - ``div_clk``
     - in
     - from the analog macro
   * - ``reset_n``
     - in
     - asynchronous reset, low active, released through two flops in each clock domain
   * - ``reg_address[3:0]``, ``reg_write``, ``reg_write_data[15:0]``
     - in
     - register port, synchronous to ``ref_clk``, a write is taken on the rising edge with
       ``reg_write`` high
   * - ``reg_read_data[15:0]``
     - out
     - the addressed register
   * - ``pll_en``, ``band[1:0]``, ``pump_code[5:0]``, ``tune_hold``, ``tune_sel[1:0]``,
       ``program[3:0]``, ``swallow``
     - out
     - to the analog macro's pins of the same name, all from flops
   * - ``locked``, ``lock_lost``
     - out
     - STATUS bits 0 and 1

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - register
     - address
     - contents
   * - CTRL
     - 0x0
     - bit 0 enable, bits 13:8 N. Written bit 1 starts a cold start and bit 2 a relock at the same N.
       A write that changes N while enabled also starts a relock.
   * - BAND
     - 0x1
     - written bits 1:0 the override band and bit 4 the override, which skips calibration, band
       choice and confirm. Read bits 1:0 the band in use, bit 4 the override, bits 9:8 the
       override band.
   * - STATUS
     - 0x2
     - bit 0 lock, 1 loss of lock, 2 calibration failed, 3 ERR, 4 calibrated, 5 band stepped at the
       last confirm, bits 11:8 the sequencer state. Writing 1 to bit 1 or bit 3 clears it.
   * - COUNT
     - 0x3
     - bits 13:0 the last window's count, of 8192 cycles in calibration and 256 in confirm
   * - PUMP0 to PUMP3
     - 0x4 to 0x7
     - bits 5:0 the pump code of each band
   * - CAL_SELECT
     - 0x8
     - bits 5:4 band and bits 1:0 tap of the count that CAL reads
   * - CAL
     - 0x9
     - bits 13:0 the selected band's count at the selected tap, 0 with tap code 3

N must be 30 or 31. A CTRL write with any other N is refused and sets ERR. A CTRL write with enable
low turns the loop off. After reset N is 31, the loop is off, band 0 is selected, every pump code is
37 and ``tune`` is held at the middle tap. The sequencer states are IDLE 0, BIAS 1, CAL_SETTLE 2,
CAL_COUNT 3, PLAN 4, HOLD_SETTLE 5, CONFIRM 6, RELEASE 7, TRACK 8, FAILED 9 and CONFIRM_PLAN 10 (Control
logic, section Sequencer).

Bring-up
--------

A cold start needs two CTRL writes, the first with enable and N and the second with the start bit
added. A cold start takes 109 072 reference cycles (1.363 ms) to the end of its last window. The table gives the
accesses and waits of the bring_up case of the logic bench, which locks at N = 31, reads the band,
its pump code and its tap counts, and changes the channel to N = 30. The case runs ``pll_ctrl`` in
Icarus around the cycle-stepped plant at the nominal tt parameters (logic simulation). Its run is
the logic bench of the CI run, and the table is made from ``bring_up.txt`` in its run folder
``build/signoff/pll/spec/logic/tt``. A poll of STATUS that read one value several times is
folded into one row.

.. include:: datasheet/bring_up.rst

Tuning
------

The figures give each band's tuning curve at tt, ss_hot and ff_cold. The points are the VCO part of
the blocks bench (schematic with estimated wire loads). The lines are the three predictions of the
varactor model from the C-V sweeps of the same run (model). The solid line takes the fundamental of
the varactor's charge current over a tank cycle with the tank's harmonics, the dashed line the step
approximation and the dotted line the small-signal average. The bars mark the preset taps. Each
figure comes from ``tuning.pickle`` in ``build/signoff/pll/spec/blocks/<corner>`` of the CI run.

.. figure:: datasheet/tuning_tt.png

   Tuning curves at tt, blocks bench, CI run of a95d6ab.

.. figure:: datasheet/tuning_ss_hot.png

   Tuning curves at ss_hot, blocks bench, CI run of a95d6ab.

.. figure:: datasheet/tuning_ff_cold.png

   Tuning curves at ff_cold, blocks bench, CI run of a95d6ab.

Kvco is the slope of the simulated curve at each tap (VCO part of the blocks bench, schematic). The
slope of the fundamental prediction at the same tap is in brackets (model).

.. include:: datasheet/kvco.rst

Loop
----

The loop model takes its parameters from the blocks bench at the same corner and closes
``pll_ctrl`` in cocotb around the plant. The table gives each channel as the logic coded it at the
corner's own temperature (model). The bandwidth and phase margin rows of the results table also
take the cases that are calibrated at one temperature extreme and run at the other, where ``tune``
slides along the curve and Kvco changes by about 40%. Those cases set the misses in the results
table (Loop model, section Model part of the blocks bench).

.. include:: datasheet/loop.rst

Lock transient
--------------

The lock plots come from the whole transistor deck run from the preset to settling at each corner
(``make loop-settle CORNER=<corner>``, schematic with the extracted prescaler), at tt and ss_hot on
commit a92a73e and at ff_cold on commit 0e98450, and are drawn by ``make lock-plots``. They give the
cycle mean of ``tune`` and the up and dn pulse widths at half supply. The runs were not repeated
after the dividers and the PFD got their initial state, nor after the pump benches' rework. In the
CI run the loop bench's two-run form locked at every corner.

.. figure:: lock_tt.png

   Lock transient at tt, whole transistor deck (schematic), ``make loop-settle`` on commit a92a73e.

.. figure:: lock_ss_hot.png

   Lock transient at ss_hot, the same run form on commit a92a73e.

.. figure:: lock_ff_cold.png

   Lock transient at ff_cold, the same run form on commit 0e98450.

Phase noise and jitter
----------------------

The jitter is an estimate from simulated sensitivities and device noise. The noise part of the
blocks bench takes the oscillator's impulse sensitivity and the devices' noise from ``.noise`` runs
of the schematic, and the model shapes each source by its loop transfer (Jitter estimate, section Sources).
The oscillator's pushing is read across a step of its feed current within one run, and carries the
flicker of the feed and of the bias into the estimate as its own line. The plot is drawn by
``make phase-noise-plot`` from the blocks bench of the CI run at ss_hot, at its worse channel
(2.40 GHz). The table gives every corner and channel of the same run, with the budget of each
source from the architecture. The feed and bias line stays over its budget behind the feed's two-section filter, while the
total meets the jitter row at every corner and channel in the CI run of 1f9aa80 (0.989 ps at ss_hot, model).

.. figure:: phase_noise.png

   Phase noise by source at ss_hot and 2.40 GHz, an estimate from simulated sensitivities and device
   noise, blocks bench of the CI run of 73e4ec7.

.. include:: datasheet/jitter.rst

Static phase error
------------------

The pump bench holds ``tune`` at about 1.0 V on the filter and the varactors at every corner, with
the pump at code 40 fed an ideal 10 µA reference and ``ref_in`` from the pad source of the pin
table, and reads the offset of the divided edge from the reference edge. The pump_ends bench does
the same with ``tune`` held at the low and the high preset tap, the ends of the lock window. The
logic writes lower codes at lock (section Loop), and a charge error gives a phase error inversely
proportional to the code, so these figures read lower than they would at the lock codes. The
mismatch samples are fixed-seed (schematic).

.. include:: datasheet/static_phase_error.rst

The pump benches servo the divided edge to the pump's charge balance and print a figure only once
the edge has settled. The worst of the ten mismatch samples is 29.13 ps, sample 8 at the worse
outer tap, within the 30 ps limit (pump_ends bench, CI run of a95d6ab, schematic).

Reference spur
--------------

The pump part of the blocks bench reads the ripple on ``tune`` in lock and turns it into the spur at
the reference offset with the simulated Kvco (schematic).

.. include:: datasheet/spur.rst

Power
-----

The whole transistor deck in lock at 2.48 GHz gives the total (loop bench, schematic with the
extracted prescaler). The blocks bench gives the supply current of the oscillator, output buffer,
converter, prescaler and counters, each in its own bench at the corner's supply. The last block row
is the total less those, and holds the bias, PFD, pump and preset buffer.

.. include:: datasheet/power.rst

Area
----

The prescaler's area is the drawn cell from its layout. The area of ``pll_ctrl`` comes from the
OpenROAD flow's final report when the flow has run. The analog blocks have no layout. Their area is
the device area from their netlists, which is the sum of each transistor's gate area and each MIM
capacitor's and resistor's body. It leaves out spacing, wells, guard rings, wiring and the coil.
The netlists give w as the total width over nf fingers, so a transistor's gate area is w·l.

.. include:: datasheet/areas.rst

Results
-------

Each row gives the worst figure of tt, ss_hot and ff_cold, or of the mismatch samples where the row
has them. Each verdict and figure is the one that signoff's report of the CI run gives. A row marked
pending is on the project's list of open items with its best figure and reason. A row that a bench
left without a figure at a corner reads as not measured, as signoff judged it.

.. include:: datasheet/results.rst

Repeating a run
---------------

A run needs the tools and the model library below. ``make versions`` prints them and writes
``doc/datasheet/versions.txt``. ``make datasheet`` writes the tables and tuning plots under
``doc/datasheet/`` from the run folders that ``make check`` leaves, with
``python -m kazan.datasheet --runs build/signoff/pll --prescaler build/signoff/prescaler --logic build/signoff/pll/spec/logic/tt --out doc/datasheet``.

.. include:: datasheet/versions.txt
   :literal:

The benches also need Python 3.11 with numpy, scipy, control, cocotb and matplotlib
(``requirements.txt``), the sign-off command ``signoff``, and the SKY130 kit under ``$PDK_ROOT``.
