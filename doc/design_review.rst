Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and fixed for each
fault that they could show. The table keeps each finding with its failing case, its severity, the
fix and the test or run that covers it. A test marked pending does not exist yet, and the column
names the part of the work that will bring it. The list ``signoff/pending`` carries the same items.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 24 8

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - 1
     - The loop was sized for a 1.0 MHz open-loop crossover, while the bandwidth row is the
       closed-loop -3 dB bandwidth, which came out at 1.55 MHz with 1.6 dB of peaking.
     - serious
     - A 0.64 MHz crossover for a 1.0 MHz closed-loop bandwidth (R 13.4 kOhm, C1 72 pF, C2
       5.2 pF at 50 uA and 200 MHz/V). The model reports crossover, margin and -3 dB bandwidth.
     - A model test on an analytic second-order loop whose crossover and -3 dB point differ,
       with a halved gain, and the bandwidth rows at every corner and both channels.
     - pending, with the z-domain model
   * - 2
     - A PFD of kit flip-flops resets in 0.4 ns at tt and 0.8 ns at ss_hot, so the overlap
       alone breaks the static phase error budget.
     - serious
     - The PFD uses the project's own TSPC flip-flops, sized for a 150 to 250 ps overlap at
       ss_hot that still exceeds the pump's switching time at ff_cold.
     - ``pump`` bench, overlap and static phase error at every corner and with ten mismatch
       samples. The run at ss and -40 °C gave 189 ps of overlap and 15.6 ps (pump bench,
       schematic).
     - exists, the mismatch row is still open
   * - 3
     - A two-window binary band search can return only three of the four bands, so a corner
       shift of 1.1% or more sends the lock point out of the lock window.
     - serious
     - Calibration stores each band's counts. A relock predicts the band, confirms it with a
       256-cycle window and steps once to a neighbour if needed.
     - cocotb cases with the model's bands shifted by ±2.5% and ±4.5% at both channels.
     - pending, with the control logic
   * - 4
     - With pfet_01v8 the varactor's transition lies above the pump's ceiling, so Kvco inside
       the lock window is far below plan.
     - serious
     - Varactor of pfet_01v8_lvt with V_mid near 1.0 V and the steepest part of the
       large-signal curve inside the lock window at every corner.
     - C-V sweep with the gate at the tank's common mode in the ``blocks`` bench, and the VCO
       bench's Kvco at the three taps.
     - exists at every corner
   * - 5
     - The tank is mostly MIM, which moves by ±11% between corners, so four bands of 4.5% with
       40% overlap leave a gap at ss_hot.
     - serious
     - Band span of 5.5% or more within the pump's compliance, 45% overlap at tt, a union of
       15% or more, and no MIM on the tank beyond the bank.
     - VCO bench at every corner with tune limited to the pump's compliance at that supply.
       At the crossing of ss with -40 °C and 1.71 V the bands leave gaps, which stays open.
     - exists, one crossing open
   * - 6
     - The preset taps drove ``tune`` through the string's own resistance into C1, a 4 to 8 µs
       time constant, so calibration windows saw a fraction of the tap spacing.
     - serious
     - A unity-gain buffer drives ``tune`` from the selected tap and settles within 1 µs at
       ss_hot. The sequencer waits 2 µs after each tap change.
     - ``tune_preset`` and filter settling at ss_hot in the ``blocks`` bench. The cocotb
       calibration case with the tap's settling is pending with the control logic.
     - bench exists, cocotb case pending
   * - 7
     - A 64-cycle window that reads 64, 63, 64, 64 reports lock on a loop railed 0.3% off, and
       loss of lock needed two counts, which cannot happen below 1.56%.
     - serious
     - Gapless counting by a sampled Gray counter. Lock after 16 windows with no slip, loss of
       lock on any slip.
     - cocotb cases with tune clamped 0.3% off and with ±30 ps of phase error.
     - pending, with the control logic
   * - 8
     - A 1024-cycle calibration window gives 25 counts, so one count is 4% and the
       synchroniser can add another.
     - serious
     - 4096-cycle windows at cold start only, about 130 counts. The spread is budgeted as a
       product.
     - cocotb calibration of the lowest-gain band with ``div_clk`` stepped across the sampling
       edges, and the model's bandwidth taken from the codes that the logic writes.
     - pending, with the control logic and the model
   * - 9
     - A transistor run from a tap cannot settle up to 50 MHz of error in 2 µs, and 8 µs would
       take 40 to 80 minutes a corner.
     - serious
     - The transistor run starts from the lock voltage that the VCO bench finds, with a 100 ps
       phase error, for 3 µs, and logs its steps and CPU time.
     - ``loop`` bench, steps and CPU time at tt in its figures and in the README.
     - exists
   * - 10
     - The filter resistor's noise at 125 °C was budgeted at 0.15 ps and is about 0.35 ps
       with the revised Kvco and bandwidth.
     - minor
     - Jitter budget updated, total still 0.8 ps against 1.5 ps.
     - The noise table by source in the ``blocks`` bench.
     - pending, with the noise model

Cases from a second review
--------------------------

A second reading of the plan and the specification found four more cases. Each was run on the
shortest bench that shows it where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 24 8

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - 11
     - A beta multiplier's I·R rises with absolute temperature. On the plain first cut,
       ibias_pump times a res_high_po resistance read 0.902, 1.084 and 1.388 V at -40, 27 and
       125 °C (bias bench, tt, schematic), so the pump's Icp·R and the preset taps would move
       by half between the temperature extremes.
     - serious
     - A second current, the source-gate voltage of a wide pfet_01v8_lvt in weak inversion across
       a res_high_po, falls with temperature and is added to the core's copy. I·R now stays
       within 2.7% over -40 to 125 °C at every process corner run.
     - Rows ``bias_temperature_pump`` and ``bias_temperature_vco`` of ``signoff/pll.toml``
       (``blocks`` bench). The bandwidth case calibrated at one temperature extreme and run at
       the other is pending with the model.
     - fixed, model case pending
   * - 12
     - In lock, ``div_clk`` and ``ref_in`` rise within tens of picoseconds of each other, so the
       lock detector can sample the Gray counter while it changes and read 63 or 65 for a
       64-cycle window, reporting a loss of lock that did not happen.
     - serious
     - The Gray counter is sampled on the falling edge of ``ref_clk``, half a period from its
       transitions in lock (see the control logic's description in ``doc/control.rst``).
     - A cocotb case with jitter and a swept skew between the two clocks.
     - pending, with the control logic
   * - 13
     - With N = 30 the prescaler must never divide by 3. A swallow counter that lets one
       divide-by-3 through divides by 31 for both S = 0 and S = 1, and every row would still pass.
     - serious
     - The swallow counter holds ``mc`` low with S = 0 (its highest level is under 1 mV at every
       corner run). The divider bench runs both S = 0 and S = 1.
     - Rows ``divide_ratio_30`` and ``divide_ratio_31`` of ``signoff/pll.toml``, and
       ``divider_max_ghz`` taken as the lower of the two searches (``blocks`` bench).
     - handled in the design, test added
   * - 14
     - Nothing turned the pump off while the preset buffer held ``tune``. Off frequency the pump
       averages half of Icp against the buffer and pulls each tap towards the middle, so the
       calibrated pump code comes out about a third high.
     - serious
     - ``tune_hold`` turns both pump switches off and holds the PFD in reset, and releases both
       together.
     - Row ``hold_charge`` of ``signoff/pll.toml`` (``pump_hold`` bench).
     - fixed
