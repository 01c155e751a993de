Prescaler layout
================

The TSPC 2/3 prescaler is the one drawn block of kazan-tank. ``make layout`` runs the Magic script
``layout/prescaler.tcl`` in batch mode and writes ``build/layout/prescaler.gds``. Every one of the
schematic's 30 transistors is a cell of the kit's device generator, with the schematic's w, l and
nf. The script places and wires them by hand for this block alone, then flattens the device cells
so that stacked transistors share one contact column.

.. image:: prescaler_layout.png

``make layout-plot`` writes the image above from the GDS with ``layout/plot.py``.

Floorplan
---------

The 14 pmos stand in one n-well row whose diffusions share a bottom edge, and the 16 nmos hang in
a row below with a shared top edge. Every gate takes its poly contact on the channel side, except
the middle pmos of each three-high stack and the nmos next to the output in each two-high stack,
whose contacts face the rails because their neighbours' contacts would otherwise sit too close. Series stacks share
diffusion, with gates 0.475 um apart.

Flip-flop a lies left of x = 0 and flip-flop b is its mirror image. The ``clk`` spine rises on
metal2 at x = 0 from the bottom edge to the top track of the channel. Each flip-flop takes three
mirrored branches from it to its four clocked gates, so both see the same wire. The ``a_bar``
inverter and the two-stage output buffer stand left of flip-flop a, and the ``mc_bar`` inverter
stands right of flip-flop b. The pmos and nmos of each inverter share their gate and drain
columns.

Six metal1 tracks run along the channel between the rows. Metal2 columns drop onto them from the
drains and from gate contacts, and no two columns lie closer than 0.40 um, so any column may cross
any track. Each gate is contacted at its own device and joined in metal, so no poly runs beyond a device.

.. list-table::
   :header-rows: 1
   :widths: 14 40

   * - track
     - nets
   * - 1
     - ``clk``
   * - 2
     - ``a`` left of the spine, ``mc_bar`` right of it
   * - 3
     - ``a_bar``
   * - 4
     - ``b``, ``out_drive`` at the left end
   * - 5
     - ``a_second``, ``b_second``
   * - 6
     - ``a_first``, ``b_first``

A metal1 ``vdd`` rail along the top covers a continuous n-well tap, and a metal1 ``vss`` rail along
the bottom covers a continuous substrate tap. Each source reaches its rail on metal1. ``vss`` is the
block's one ground that taps the substrate.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 14 40

   * - port
     - layer
     - place
   * - ``vdd``
     - metal1
     - top rail
   * - ``vss``
     - metal1
     - bottom rail
   * - ``clk``
     - metal2
     - spine at x = 0, bottom edge
   * - ``mc``
     - metal2
     - gate column of the ``mc_bar`` inverter, right end
   * - ``out``
     - metal2
     - drain column of the output inverter, left end

Results
-------

The figures come from ``signoff run signoff/prescaler.toml`` in the CI run of commit 0e98450, on
the layout as ``make layout`` builds it, whose report is ``build/signoff/prescaler/report.json``. The netlist that
the benches simulate is ``build/extracted/prescaler.spice``, written by
``signoff extract signoff/prescaler.toml prescaler``. It carries capacitance only.

.. list-table::
   :header-rows: 1
   :widths: 30 20 40

   * - figure
     - value
     - source
   * - DRC, KLayout deck and Magic's full rules
     - 0 errors
     - drc check
   * - LVS against ``analog/prescaler.sp``
     - match
     - lvs check
   * - cell area (``prescaler.area_um2``)
     - 180.19 um²
     - lvs check, 15.50 um by 11.63 um
   * - wiring capacitance (``prescaler.wiring_fF``)
     - 53.3 fF
     - pex check, extracted layout
   * - Magic build
     - 0.5 s wall
     - ``make layout``

Speed
-----

The row of the drawn block is ``prescaler.max_input_ghz``, the highest input frequency at which
the prescaler divides by exactly 2 with ``mc`` low and by exactly 3 with ``mc`` high, the lower of
the two. Its bench ``benches/prescaler.sp`` drives the tank's sine through the coil's 210 ohm into
the converter ``cml_to_cmos``, whose output stage clocks the prescaler, and loads ``out`` with both
counters and the 3 fF estimate of their wire. ``mc`` is held through the swallow counter's 2 fF
estimate. The search steps up by 0.2 GHz from 2.4 GHz to the first frequency where a period after
the first 2 ns is miscounted, then halves the last step four times. A run in which the converter
drops a tank cycle fails, since it would judge the converter.

Extracted figures are from ``signoff run signoff/prescaler.toml`` in the CI run of commit 0e98450,
schematic figures from ``signoff sim signoff/prescaler.toml prescaler --schematic`` on commit 107c3e1.

.. list-table::
   :header-rows: 1
   :widths: 12 16 16 16 12

   * - corner
     - extracted, by 2
     - extracted, by 3
     - schematic
     - ratio
   * - tt
     - 4.500 GHz
     - 4.000 GHz
     - 4.888 GHz
     - 0.82
   * - ss_hot
     - 3.825 GHz
     - 3.225 GHz
     - 4.388 GHz
     - 0.73
   * - ff_cold
     - 4.838 GHz
     - 4.575 GHz
     - 5.200 GHz
     - 0.88

The ratio is the row's figure, extracted over schematic. The division by 3 sets the figure at every
corner, since only it uses the path through ``a_bar`` and ``b``, which cross the cell between the
mirrored flip-flops and carry 7.3 and 6.0 fF of wire. The first drawing, with a minimum ``a_bar``
inverter and a lighter last stage in flip-flop b, divided by 3 only to 3.09 GHz at ss_hot (note
"Prescaler's division by 3 slowed by its drawn wire"). Near 5 GHz at tt the converter's output
bottoms out at 0.4 to 0.5 V instead of ground in the schematic runs, so there the drive limits as
much as the prescaler.

Planted fault
-------------

``tests/faults/layout_missing_via.patch`` leaves out the via that joins flip-flop b's output column
to the track of ``b``. The ``[[fault]]`` entry of ``signoff/prescaler.toml`` builds it with
``make layout``. On a patched copy of the project the lvs check fails with the net ``b`` split in
two, and ``signoff run signoff/prescaler.toml --only drc,lvs,pex,faults`` passes its faults check.
