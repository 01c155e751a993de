Crossings
=========

The sign-off corners pair slow devices with 125 °C and 1.71 V (``ss_hot``) and fast devices with
-40 °C and 1.89 V (``ff_cold``), each with the passives at the matching corner. The specification's
ranges of process, supply, temperature and passives also allow their crossings. Each block's
shortest bench is run once at six of them, outside CI, by ``make crossings``, which runs the
configuration ``benches/crossings.toml`` with one ngspice thread. That configuration has no rows, so
signoff judges nothing there. The bands and the static phase error at the window's ends at the two
slow and cold crossings are judged in CI as well, by the configuration ``signoff/crossings.toml``
(Bands at the slow and cold crossings, Phase detector and pump). The tables set each figure beside the specification's limit or the
project's own row of the same figure, and all are from the schematic with estimated wire loads, with
the prescaler's extracted layout where the bench holds the divider.

The configuration also holds the three sign-off corners, and two entries of ``[vars]`` name the
schematics of the preset and the pump. A candidate preset, or the pump of a given commit, is run with
``-D preset=PATH`` or ``-D pump=PATH`` at the crossings and the sign-off corners alike, without
touching the block's file.

Crossings
---------

.. list-table::
   :header-rows: 1
   :widths: 26 10 10 14 16 24

   * - crossing
     - process
     - supply
     - temperature
     - resistors and capacitors
     - reason
   * - ``ss_cold``
     - ss
     - 1.71 V
     - -40 °C
     - high
     - slow and cold
   * - ``ss_cold_passives_low``
     - ss
     - 1.71 V
     - -40 °C
     - low
     - slow and cold, passives opposite
   * - ``ff_hot_low``
     - ff
     - 1.71 V
     - 125 °C
     - low
     - fast and hot at low supply
   * - ``ff_hot_low_passives_high``
     - ff
     - 1.71 V
     - 125 °C
     - high
     - fast and hot at low supply, passives opposite
   * - ``ss_hot_passives_low``
     - ss
     - 1.71 V
     - 125 °C
     - low
     - ``ss_hot`` with the passives opposite
   * - ``ff_cold_passives_high``
     - ff
     - 1.89 V
     - -40 °C
     - high
     - ``ff_cold`` with the passives opposite

High resistors and capacitors go with slow devices in ``ss_hot``. The cells of the divider
(``cml_to_cmos``, ``prescaler``, ``program_counter``, ``swallow_counter``) hold no resistor or
capacitor of the kit, and their benches drive them from ideal sources, so the divider's benches skip
the crossings that differ from others only in their passives.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 18 32 50

   * - bench
     - blocks
     - what it runs
   * - ``vco``
     - coil, vco, varactor, cap_bank, tune_preset, and pfd, charge_pump and loop_filter for the spur
     - ``kazan.blocks --parts vco,preset,pump``: the bands within the pump's compliance, each band's
       taps and slopes, the lock point at 2.48 GHz, the preset's taps and settling on the tank's
       common mode, and the reference spur with that Kvco
   * - ``divider``
     - cml_to_cmos, prescaler, program_counter, swallow_counter
     - ``kazan.blocks --parts ratio``: the count of each ``div_clk`` period at 2.48 GHz with S = 0 and 1
   * - ``divider_margin``
     - the same
     - ``kazan.blocks --parts divider``: the highest frequency that still divides exactly
   * - ``output``
     - cml_buffer
     - ``kazan.blocks --parts output``: swing into 250 fF a side at 2.48 GHz
   * - ``bias``
     - bias
     - ``kazan.blocks --parts bias``: the currents, their IR spread over -40 to 125 °C and start-up
   * - ``pump``
     - pfd, charge_pump, loop_filter
     - ``benches/pump.sp``: static phase error held at lock about 1.0 V
   * - ``pump_ends``
     - bias, tune_preset, pfd, charge_pump
     - ``benches/pump_ends.sp``: static phase error with ``tune`` held at the low and the high tap
   * - ``pump_release``
     - bias, tune_preset, pfd, charge_pump, loop_filter, varactor
     - ``benches/pump_release.sp``: the step on ``tune`` when ``tune_hold`` falls, at both outer taps

Results
-------

Each table names its runs, all working runs of the configuration, and the commit is the one checked
out when the run began. The runs were made on commits dadd13d to aedf4d5, none of which changed a
block or the benches' scripts, with the tank's 260 µm varactor and five 10.66 µm fixed squares. The
bands at the slow and cold crossings with the tank of commit 5ca27af have their own section. The preset is the one with the window's ceiling (note "Bands too
narrow at slow process and -40 C") and the pump that of commit 7d30ec2, passed with ``-D`` where the
table says so. The PFD is that of 9cff1f1, with its drivers loaded alike. A dash marks a crossing
that the bench did not reach.

Bands and lock point
~~~~~~~~~~~~~~~~~~~~

``vco`` bench with the preset of commit 166e042 and the pump of 7d30ec2, passed with ``-D``, on
commit aedf4d5 in one run for ``ss_cold`` and ``ss_cold_passives_low`` and one for the others. The
bands, the lock point and the tank do not depend on the preset, and match the runs with the earlier
preset on commit dadd13d at the four crossings where those ran through. With the earlier preset the
vco part refused every band at both slow and cold crossings, with taps of 1.193 to 1.574 V at
``ss_cold`` and 1.329 to 1.625 V at ``ss_cold_passives_low``. The least slope is the smallest
magnitude over the twelve taps of the four bands.

.. list-table::
   :header-rows: 1
   :widths: 22 12 11 11 11 11 11 11

   * - figure
     - limit
     - ``ss_cold``
     - ``ss_cold_passives_low``
     - ``ff_hot_low``
     - ``ff_hot_low_passives_high``
     - ``ss_hot_passives_low``
     - ``ff_cold_passives_high``
   * - lowest frequency (GHz)
     - at most 2.38
     - 2.175
     - 2.419
     - 2.324
     - 2.102
     - 2.350
     - 2.118
   * - highest frequency (GHz)
     - at least 2.50
     - 2.540
     - 2.787
     - 2.826
     - 2.553
     - 2.821
     - 2.550
   * - smallest overlap of neighbours (%)
     - at least 30
     - 14.7
     - 8.2
     - 66.8
     - 55.1
     - 59.2
     - 56.6
   * - narrowest band (%)
     -
     - 4.26
     - 3.66
     - 8.55
     - 7.21
     - 7.51
     - 7.08
   * - tune of the steepest segment (V)
     -
     - 1.46
     - 1.46
     - 0.96
     - 0.85
     - 1.26
     - 1.28
   * - band 0 taps (V)
     - within 0.30 V to vdd - 0.2 V
     - 1.077, 1.280, 1.484
     - 1.074, 1.284, 1.494
     - 0.788, 0.975, 1.162
     - 0.723, 0.902, 1.082
     - 0.960, 1.178, 1.396
     - 0.971, 1.150, 1.335
   * - band 3 taps (V)
     - within 0.30 V to vdd - 0.2 V
     - 1.072, 1.275, 1.480
     - 1.073, 1.283, 1.493
     - 0.781, 0.969, 1.158
     - 0.744, 0.923, 1.103
     - 0.953, 1.172, 1.392
     - 0.957, 1.134, 1.320
   * - least slope at a tap (MHz/V)
     -
     - 125
     - 111
     - 213
     - 163
     - 211
     - 181
   * - band and tune at 2.48 GHz (V)
     -
     - 0, 1.266
     - 3, 1.177
     - 2, 0.995
     - 0, 0.768
     - 2, 1.281
     - 0, 1.082
   * - Kvco at 2.48 GHz (MHz/V)
     -
     - 221
     - 152
     - 341
     - 347
     - 301
     - 259
   * - core current (mA)
     -
     - 3.80
     - 5.00
     - 4.13
     - 2.94
     - 4.94
     - 3.26
   * - tank amplitude (V)
     -
     - 0.675
     - 0.818
     - 0.451
     - 0.341
     - 0.542
     - 0.588
   * - tank common mode (V)
     -
     - 0.638
     - 0.728
     - 0.569
     - 0.531
     - 0.672
     - 0.556

Bands at the slow and cold crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tank of commit 5ca27af has a 400 µm varactor in 200 fingers of 2 µm and five 10.4 µm fixed
squares (note "Varactor of 350 um leaves 2.48 GHz below band 0's taps at ss_hot"). The configuration
``signoff/crossings.toml`` holds ``ss_cold`` and ``ss_cold_passives_low`` and one bench, ``bands``
(``kazan.blocks --parts bands``), which runs each band at 0.3 V, vdd - 0.2 V and halfway, twelve VCO
runs a crossing. Each curve falls monotonically in tune, so its ends are its edges, and the part
fails a band whose middle run lies outside them. Three rows of the project's own judge the figures:
``crossing_band_low`` at most 2.38 GHz, ``crossing_band_high`` at least 2.50 GHz and
``crossing_band_overlap`` at least 30%.

``signoff run`` of that configuration on commit 5ca27af ended in SIGNOFF PASS, with 125 s of CPU and
131 s of wall time on one core. The other lines are from the ``vco`` part of working runs on the same
commit, whose band figures agree with the ``bands`` bench to four digits. All are from the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - limit
     - ``ss_cold``
     - ``ss_cold_passives_low``
   * - lowest frequency (GHz)
     - at most 2.38
     - 2.135
     - 2.373
   * - highest frequency (GHz)
     - at least 2.50
     - 2.553
     - 2.790
   * - smallest overlap of neighbours (%)
     - at least 30
     - 46.6
     - 44.9
   * - narrowest band (%)
     -
     - 6.64
     - 5.89
   * - tune of the steepest segment (V)
     -
     - 1.36
     - 1.46
   * - band 0 taps (V)
     - within 0.30 V to vdd - 0.2 V
     - 1.076, 1.279, 1.484
     - 1.074, 1.284, 1.494
   * - band 3 taps (V)
     - within 0.30 V to vdd - 0.2 V
     - 1.071, 1.273, 1.478
     - 1.073, 1.282, 1.492
   * - band and tune at 2.48 GHz (V)
     -
     - 0, 1.197
     - 2, 1.401
   * - Kvco at 2.48 GHz (MHz/V)
     -
     - 321
     - 306
   * - core current (mA)
     -
     - 3.80
     - 5.00
   * - tank amplitude (V)
     -
     - 0.681
     - 0.820
   * - tank common mode (V)
     -
     - 0.635
     - 0.721

The preset, spur and pump figures at these crossings below are of the 260 µm tank.

Preset and spur
~~~~~~~~~~~~~~~

The same runs. These parts follow the vco part.

.. list-table::
   :header-rows: 1
   :widths: 22 12 11 11 11 11 11 11

   * - figure
     - limit
     - ``ss_cold``
     - ``ss_cold_passives_low``
     - ``ff_hot_low``
     - ``ff_hot_low_passives_high``
     - ``ss_hot_passives_low``
     - ``ff_cold_passives_high``
   * - taps on the mean common mode (V)
     -
     - 1.072, 1.277, 1.481
     - 1.074, 1.284, 1.493
     - 0.784, 0.972, 1.159
     - 0.735, 0.912, 1.089
     - 0.955, 1.175, 1.394
     - 0.959, 1.141, 1.321
   * - preset settling (µs)
     -
     - 0.79
     - 0.56
     - 0.66
     - 0.74
     - 0.53
     - 0.61
   * - preset offset (mV)
     -
     - 0.17
     - 0.19
     - 0.24
     - 0.24
     - 0.06
     - 0.34
   * - preset leakage over the compliance (nA)
     -
     - 0.00387
     - 0.00387
     - 152
     - 152
     - 1.85
     - 0.00466
   * - step at release (mV)
     -
     - 0.12
     - 0.22
     - 0.22
     - 0.07
     - 0.24
     - 0.11
   * - reference spur (dBc)
     - at most -40
     - -102.1
     - -102.8
     - -108.6
     - -92.9
     - -86.8
     - -106.3

The leakage is the largest current of the released preset over the pump's whole compliance. At
``ff_hot_low`` it is 0.12 to 0.15 nA from 0.3 to 1.1 V and rises to 152 nA only at 1.5 V, above that
crossing's high tap of 1.16 V (DC sweep of the leakage case in a scratch deck with the bench's
models). With the ceiling the window at ``ss_hot_passives_low`` lies about 65 mV lower than before,
and its least slope at a tap rises from 206 to 211 MHz/V (the same bench on commit dadd13d).

Divider
~~~~~~~

``divider`` bench, commit 9b83766, and ``divider_margin`` bench, commit 9b83766 at ``ss_cold``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - limit
     - ``ss_cold``
     - ``ff_hot_low``
   * - count with S = 0
     - exactly 30
     - 30
     - 30
   * - count with S = 1
     - exactly 31
     - 31
     - 31
   * - peak of ``mc`` with S = 0 (mV)
     -
     - 1.67
     - 2.17
   * - highest frequency with S = 0 (GHz)
     -
     - 3.093
     - 4.084
   * - highest frequency with S = 1 (GHz)
     -
     - 2.810
     - 3.848
   * - divider margin (GHz)
     - at least 2.75
     - 2.810
     - 3.848
   * - delay to ``div_clk`` (ps)
     -
     - 817
     - 598
   * - divider current, converter, prescaler and counters (mA)
     -
     - 0.542, 0.204, 0.355
     - 0.769, 0.224, 0.414

The margin at ``ff_hot_low`` is from a separate run of the ``divider_margin`` bench, commit c1e3cd0.
Both crossings now run the drawn prescaler's extracted netlist, and the margin at ``ss_cold`` fell
from 3.235 GHz with the schematic prescaler to 2.810 GHz, 60 MHz above the row. Division by 3 sets
it, as at the sign-off corners. At ``ff_hot_low`` every operating point of the divider's decks still
fails gmin and source stepping and falls back to ngspice's transient operating point (note "Divider
bench without an operating point at ff, 125 C and 1.71 V"). The margin search there took 2506 s of
CPU against 355 s at ``ss_cold``, and the ratio runs of both crossings 377 s.

Output buffer and bias
~~~~~~~~~~~~~~~~~~~~~~

``output`` and ``bias`` benches, commit dadd13d. Both give the figures of their earlier runs on
commits 3b4c62d and f94d08b to the last digit, since neither block has changed.

.. list-table::
   :header-rows: 1
   :widths: 22 12 11 11 11 11 11 11

   * - figure
     - limit
     - ``ss_cold``
     - ``ss_cold_passives_low``
     - ``ff_hot_low``
     - ``ff_hot_low_passives_high``
     - ``ss_hot_passives_low``
     - ``ff_cold_passives_high``
   * - differential swing (V peak-to-peak)
     - at least 0.6
     - 1.028
     - 1.096
     - 0.885
     - 0.817
     - 0.965
     - 0.888
   * - current (mA)
     -
     - 2.77
     - 3.79
     - 3.00
     - 2.15
     - 3.61
     - 2.36
   * - load on the tank (fF)
     -
     - 22.4
     - 20.8
     - 20.2
     - 21.6
     - 20.2
     - 22.4

.. list-table::
   :header-rows: 1
   :widths: 22 12 11 11 11 11 11 11

   * - figure
     - limit
     - ``ss_cold``
     - ``ss_cold_passives_low``
     - ``ff_hot_low``
     - ``ff_hot_low_passives_high``
     - ``ss_hot_passives_low``
     - ``ff_cold_passives_high``
   * - pump reference (µA)
     -
     - 9.56
     - 13.23
     - 10.39
     - 7.32
     - 12.50
     - 8.19
   * - VCO reference (µA)
     -
     - 100.5
     - 138.9
     - 104.5
     - 73.5
     - 127.9
     - 83.6
   * - pump IR spread over -40 to 125 °C (%)
     - at most 5
     - 1.59
     - 3.23
     - 2.70
     - 1.28
     - 3.23
     - 1.04
   * - VCO IR spread over -40 to 125 °C (%)
     - at most 5
     - 1.77
     - 1.06
     - 1.16
     - 1.97
     - 1.06
     - 2.25
   * - start-up (µs)
     -
     - 1.27
     - 1.24
     - 1.14
     - 1.21
     - 1.14
     - 1.11
   * - restart (µs)
     -
     - 0.62
     - 0.52
     - 0.36
     - 0.45
     - 0.40
     - 0.47

The bias currents follow the resistors, 12.5 µA for the pump at ``ss_hot_passives_low`` against
8.2 µA at ``ff_cold_passives_high``, while their products with a resistor of the kit stay within
the rows.

Phase detector and pump
~~~~~~~~~~~~~~~~~~~~~~~

``pump``, ``pump_ends``, ``pump_hold`` and ``pump_release`` benches with the PFD and pump of commit
a58e7c7, whose dump follower has two stages, in one run of 6.5 minutes on two cores. The ``pump``
bench holds ``tune`` at 1.0 V with a Kvco of -200 MHz/V at every crossing, while ``pump_ends`` holds
it at the outer taps that the bias and preset give at the crossing, with the tank's common mode at
0.65 V. Every operating point converged without the transient fallback. The on time of each side is
the charge of its last pulse onto ``tune`` over the current that it steers into the dump node
between pulses, and the overlap of up and dn is read at half supply. The configuration ``signoff/crossings.toml``
holds the bench at the window's ends at the two slow and cold crossings as the row
``crossing_ss_cold_ends`` (at most 30 ps), met at 6.14 ps in a run of it on a58e7c7.

.. list-table:: Static phase error at the crossings, ``pump`` bench with ``tune`` held at about 1.0 V,
   pump code 40 from an ideal 10 µA reference, ``ref_in`` from a 50 Ω source with 200 ps edges
   into 1 pF of pad and ESD (schematic)
   :header-rows: 1
   :widths: 22 12 11 11 11 11 11 11

   * - figure
     - limit
     - ``ss_cold``
     - ``ss_cold_passives_low``
     - ``ff_hot_low``
     - ``ff_hot_low_passives_high``
     - ``ss_hot_passives_low``
     - ``ff_cold_passives_high``
   * - static phase error (ps)
     - at most 30
     - 0.5
     - 1.5
     - 14.0
     - 12.9
     - 12.7
     - 5.3
   * - overlap of up and dn (ps)
     -
     - 144
     - 128
     - 58
     - 76
     - 132
     - 79
   * - sink on time (ps)
     -
     - 312
     - 296
     - 269
     - 283
     - 340
     - 255
   * - source on time (ps)
     -
     - 308
     - 292
     - 222
     - 236
     - 310
     - 182

At the ends of the lock window, ``pump_ends`` bench:

.. list-table:: Static phase error at the crossings, ``pump_ends`` bench with ``tune`` held at the
   low and the high tap, pump code 40 from an ideal 10 µA reference, ``ref_in`` from the same pad
   source (schematic)
   :header-rows: 1
   :widths: 22 12 11 11 11 11 11 11

   * - figure
     - limit
     - ``ss_cold``
     - ``ss_cold_passives_low``
     - ``ff_hot_low``
     - ``ff_hot_low_passives_high``
     - ``ss_hot_passives_low``
     - ``ff_cold_passives_high``
   * - low tap (V)
     -
     - 1.077
     - 1.067
     - 0.837
     - 0.809
     - 0.944
     - 1.043
   * - high tap (V)
     -
     - 1.485
     - 1.488
     - 1.212
     - 1.162
     - 1.383
     - 1.405
   * - error at the low tap (ps)
     -
     - -4.0
     - -2.6
     - 23.7
     - 24.7
     - 14.1
     - 1.1
   * - error at the high tap (ps)
     -
     - -6.1
     - -5.8
     - 0.9
     - 3.0
     - 15.3
     - -17.4
   * - static phase error at the ends (ps)
     - at most 30
     - 6.1
     - 5.8
     - 23.7
     - 24.7
     - 15.3
     - 17.4

While ``tune_hold`` is high, ``pump_hold`` bench, against the project's own row of ±1 fC:

.. list-table::
   :header-rows: 1
   :widths: 22 12 11 11 11 11 11 11

   * - figure
     - limit
     - ``ss_cold``
     - ``ss_cold_passives_low``
     - ``ff_hot_low``
     - ``ff_hot_low_passives_high``
     - ``ss_hot_passives_low``
     - ``ff_cold_passives_high``
   * - charge while held (fC)
     - -1 to 1
     - 0.087
     - 0.047
     - 0.174
     - 0.174
     - 0.110
     - 0.198
   * - switching time (ps)
     -
     - 107
     - 107
     - 62
     - 62
     - 67
     - 39

At the release of ``tune_hold``, ``pump_release`` bench, against the project's own row of at most
5 mV:

.. list-table::
   :header-rows: 1
   :widths: 22 12 11 11 11 11 11 11

   * - figure
     - limit
     - ``ss_cold``
     - ``ss_cold_passives_low``
     - ``ff_hot_low``
     - ``ff_hot_low_passives_high``
     - ``ss_hot_passives_low``
     - ``ff_cold_passives_high``
   * - step at the low tap (mV)
     -
     - 0.53
     - 0.90
     - 1.37
     - 0.88
     - 1.19
     - 0.91
   * - step at the high tap (mV)
     -
     - 1.23
     - 1.63
     - 1.49
     - 1.03
     - 1.83
     - 1.23
   * - step at release (mV)
     - at most 5
     - 1.23
     - 1.63
     - 1.49
     - 1.03
     - 1.83
     - 1.23

With the pump and PFD of 7d30ec2 and 9cff1f1 (commit aedf4d5) the bench at the window's ends read
56.0 and 54.4 ps at the slow and cold crossings, from about -55 ps at the high tap, and 25.3 and
26.7 ps at ``ff_hot_low`` and its crossing with high passives. The one-stage follower's offset fell
with ``tune``, and the source stack, in triode at the high tap, carried it onto ``tune`` (note
"Static phase error at the window's ends under mismatch"). The pump's up and down currents match
within 0.3% up to VDD-0.2 V at ss and -40 °C, 0.24% in the pump of e83409f and 0.27% in that of
a58e7c7 (``benches/pump_dc.sp``, working runs). The PFD's weak
drivers at four times the minimum width, in commit d18ffe5, read 34.8 ps at the low tap at
``ff_hot_low``, where dn crossed half supply for only 10 ps, and at six times they read 23.7 ps.

Misses
------

With the 260 µm varactor the bands at ``ss_cold`` overlapped by 14.7% of the narrower span, and at
``ss_cold_passives_low`` the lowest band started at 2.419 GHz with an overlap of 8.2%. The 400 µm
varactor of commit 5ca27af meets all three band rows at both crossings (Bands at the slow and cold
crossings). The note "Bands too narrow at slow process and -40 C" keeps the cause and the attempts
on the preset.

Not run
-------

The pump's benches ran at each crossing with the pump and PFD of a58e7c7, and the other benches
on the designs named in their sections. The mismatch samples of the pump's benches were not run at
the crossings.
