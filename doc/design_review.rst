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
       with a halved gain (``tests/test_loop.py``), and the bandwidth rows at every corner and
       both channels (``blocks`` bench, model).
     - test exists. The channels at each corner's own temperature read 0.90 to 1.00 MHz
       (``blocks`` bench, CI run of commit cd76ff2, model), and the rows stay open for finding 21.
   * - 2
     - A PFD of kit flip-flops resets in 0.4 ns at tt and 0.8 ns at ss_hot, so the overlap
       alone breaks the static phase error budget.
     - serious
     - The PFD uses the project's own TSPC flip-flops, sized for a 150 to 250 ps overlap at
       ss_hot that still exceeds the pump's switching time at ff_cold.
     - ``pump`` bench, overlap and static phase error at every corner and with ten mismatch
       samples. The run at ss and -40 °C gave 189 ps of overlap and 15.6 ps (pump bench,
       schematic).
     - exists, the mismatch row is met since the PFD's drivers were loaded alike
   * - 3
     - A two-window binary band search can return only three of the four bands, so a corner
       shift of 1.1% or more sends the lock point out of the lock window.
     - serious
     - Calibration stores each band's counts. A relock predicts the band, confirms it with a
       256-cycle window and steps once to a neighbour if needed.
     - cocotb cases ``shift_plus_2p5``, ``shift_minus_2p5``, ``shift_plus_4p5`` and
       ``shift_minus_4p5`` of the ``logic`` bench, at both channels.
     - exists, the cases pass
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
     - ``tune_preset`` and filter settling at ss_hot in the ``blocks`` bench, and the cocotb
       case ``tap_settling`` of the ``logic`` bench.
     - exists, the case passes
   * - 7
     - A 64-cycle window that reads 64, 63, 64, 64 reports lock on a loop railed 0.3% off, and
       loss of lock needed two counts, which cannot happen below 1.56%.
     - serious
     - Gapless counting by a sampled Gray counter. Lock after 16 windows with no slip, loss of
       lock on any slip.
     - cocotb cases ``railed_and_slip`` and ``jitter_skew_sweep`` of the ``logic`` bench.
     - exists, the cases pass
   * - 8
     - A 1024-cycle calibration window gives 25 counts, so one count is 4% and the
       synchroniser can add another.
     - serious
     - 4096-cycle windows at cold start only, about 130 counts. The spread is budgeted as a
       product.
     - cocotb calibration of the lowest-gain band with ``div_clk`` stepped across the sampling
       edges (``sampling_edge_steps``), and the model's bandwidth taken from the codes that the
       logic writes (``blocks`` bench). The windows are now 8192 cycles, for finding 21.
     - exists, the case passes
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
     - The noise table by source in the ``blocks`` bench. At ss_hot the resistor's part is
       0.58 ps of a 0.83 ps total (``blocks`` bench at ss_hot before commit 9cff1f1, model), an
       estimate from simulated sensitivities and device noise.
     - exists, the jitter row is met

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
       the other is in the model part of the ``blocks`` bench.
     - fixed, the model case runs and its rows are open (finding 21)
   * - 12
     - In lock, ``div_clk`` and ``ref_in`` rise within tens of picoseconds of each other, so the
       lock detector can sample the Gray counter while it changes and read 63 or 65 for a
       64-cycle window, reporting a loss of lock that did not happen.
     - serious
     - The Gray counter is sampled on the falling edge of ``ref_clk``, half a period from its
       transitions in lock (see the control logic's description in ``doc/control.rst``).
     - The cocotb case ``jitter_skew_sweep`` of the ``logic`` bench, and the planted fault
       ``lock_sample_rising`` that samples on the rising edge and fails it. The fault is aimed at
       the row ``lock_slip`` of the ``slip`` bench, the logic bench's three slip cases run alone,
       which it also fails.
     - exists, the case passes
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

Review of the first closed loop
-------------------------------

The first transistor loop and its benches were reviewed against the specification. Findings 15 to
20 came first, and 21 to 24 from a second reading of the revised plan against the budgets of loop
gain, calibration and lock.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 24 8

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - 15
     - The loop bench preset ``tune`` to the VCO bench's lock voltage, 0.11% off the loop's own,
       and ran a fixed 3 µs. At ss_hot the run ended 39 ps off.
     - serious
     - The preset comes from short open-loop runs of the whole deck, within 0.02%, and is printed
       (``preset_error_ppm``). The run lasts until the model with its gain 20% low locks, at least
       3 µs, and lock also needs the last 20 cycles' mean within 3 ps of the 20 before.
     - ``lock_corners`` at tt, ss_hot and ff_cold (``loop`` bench), and the whole-deck run of
       ``make loop-settle`` at each corner.
     - fixed. ``lock_corners`` is met at tt, ss_hot and ff_cold in the CI run of commit 73e4ec7
       (``loop`` bench, schematic). It was not judged at ff_cold in the CI runs of 0138b17 and
       053a4d0, whose decks found no operating point there (finding 25).
   * - 16
     - The taps sat on the flat part of the curves, and the model took the tap-average slope, so
       the lock points had up to a quarter more gain than calibration measured.
     - serious
     - Taps on the steep part, three-tap calibration with the parabola's slope at the predicted
       crossing, and a model that takes the local slope at the lock point with the code that the
       logic writes.
     - Bandwidth and margin rows at every corner for both channels, with the cases calibrated at
       one temperature extreme and run at the other (``blocks`` bench, model).
     - exists. The rows are open, see finding 21.
   * - 17
     - Static phase error and its mismatch samples were run only at 1.0 V of ``tune``.
     - serious
     - A second pump deck holds lock at the low and the high preset tap, with the samples there
       too.
     - Rows ``static_phase_error_ends`` and ``static_phase_error_ends_mismatch`` of the
       project's own (``pump_ends`` bench), and ``static_phase_error_mismatch``.
     - ``static_phase_error_mismatch`` met, 23.0 ps in the worst of ten samples at tt
       (``pump`` bench, CI run of commit 0138b17, schematic). ``static_phase_error_ends`` met. Its
       mismatch row open at 30.002 ps in sample 5 of 10 (same run), after the replica loop was
       stabilised with a nulling resistor, three attempts recorded in the pending list.
   * - 18
     - While ``tune_hold`` was high the pump's switched nodes floated, and the release stepped
       ``tune`` by 100 mV at ss_hot. The step came almost wholly from the preset's pass gate,
       whose channel charge and a fight with the bench's source put 1.25 pC on ``tune`` (a charge
       probe of the release at ss_hot on the earlier cells, schematic, note "Step on tune at the release of tune_hold").
     - serious
     - The switched nodes are parked at the dump node while held. The pass gate is smaller at the
       same ratio of width to length, with half-size dummies on ``tune``.
     - Row ``release_step`` of the project's own (``pump_release`` bench), at most 5 mV at the
       low and the high tap at every corner.
     - fixed, 1.2 to 2.1 mV (``pump_release`` bench, CI run of commit cd76ff2, schematic)
   * - 19
     - Three block files began with bare words, which a plain ``.include`` reads as an element.
     - minor
     - Every block file begins with a comment line.
     - ``tests/test_block_files.py`` includes each block with a plain ``.include``.
     - fixed
   * - 20
     - The varactor library's step approximation took its plateaus from the whole table, no
       method refused a non-positive amplitude, and ``fundamental`` was described as complex.
     - minor
     - Row-wise plateaus, a clear error for a non-positive amplitude, and a description that says
       the real part is returned.
     - ``tests/test_varactor.py`` with unequal rows and a zero amplitude.
     - fixed
   * - 21
     - The gain spread missed the parabola's count error away from the middle tap, the drift of
       the reference current times resistance and the code's rounding.
     - serious
     - Loop centred at 0.95 MHz, 8192-cycle windows, a code of 1.25 µA steps, and recalibration
       while locked if the drift term exceeds ±10%.
     - Model cases at both channels with worst-sign counts, a code at half a step and the crossing
       at ±0.85 of a tap step, calibrated at one temperature extreme and run at the other
       (``blocks`` bench).
     - open. The varactor's transition moves about 0.25 V over temperature, so a held channel
       slides along the curve and its Kvco changes by about 40%. The logic has no recalibration
       while locked yet. Its design is in the control logic page, and the model's cases with the
       code recalibrated at the run temperature give 0.746 to 1.087 MHz with at least 59.3° of
       margin (``blocks`` bench, model, commits 48cdb22 and aedf4d5).
   * - 22
     - At ss_hot with the gain 22% low a 3 µs run did not settle, and the deck's CPU time made
       the whole run too long for CI.
     - serious
     - CI takes the two-run form at every corner, and the whole-deck run is a recorded make
       target.
     - The lock reader on the model's ss_hot trace with the gain 20% low
       (``tests/test_measure.py``), and the CPU time of each run in the README.
     - fixed
   * - 23
     - Taps fixed by a current through a resistor could not follow the steep part at ff_cold, and
       the band choice did not refuse a crossing above the top tap.
     - serious
     - Middle tap from a replica of the varactor's transition, outer taps at the pump's reference
       current times a filter-matched resistor, compliance to VDD-0.2 V, and crossings outside
       the outer taps refused.
     - VCO bench at every corner and at the crossings, printing the slope of every band at each
       tap, and the cocotb case ``crossing_above_top_tap``.
     - fixed, the crossings are in ``doc/crossings.rst``
   * - 24
     - Half a tap step is 1.1% and half a band step 1.75%, against the 1% that the lock-time
       budget assumed.
     - minor
     - Lock-time budget of about 12 µs, and 17 µs on the band-step path.
     - Model lock time from preset codes with a band-step relock (``blocks`` bench, model).
     - exists at both channels, 18.85 µs at ss_hot (``blocks`` bench, CI run of commit 0138b17,
       model with the control logic), with the band-step relock at 2.40 GHz.

Review of the loop at the corners
---------------------------------

The landed loop was read again as RTL, netlists, benches and a fresh CI run, and the revised plan
was read once more for faults between the new parts at limits and mode changes. Findings 25 to 42
are that reading's. A finding marked not built is work that is still to come, and its rows stay on
the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 24 8

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - 25
     - At ff_cold the dynamic nodes of the dividers and the PFD floated near mid-supply, the operating point had no solution, and ngspice's transient operating point ran for tens of minutes, so every figure of the ``blocks`` and ``loop`` benches at ff_cold was lost.
     - serious
     - Every deck that holds the divider or the PFD starts each dynamic node from the state that tt and ss_hot settle in (``benches/initial/``, the pump decks). The runner fails a deck on the transient-operating-point fallback, on a non-zero exit or a signal, and gives each run a CPU limit of about five times its cost.
     - ``tests/test_spice.py`` (fallback, exit status, signal, limit), ``tests/test_pump_bench.py`` (start states), and the ``blocks`` and ``loop`` benches at every corner.
     - fixed. Every figure of both benches is printed at ff_cold in the CI run of 73e4ec7, with no deck in the fallback.
   * - 26
     - The pushing was read as the difference of two runs that both carried the feed step, so it was zero, and the feed's and bias's flicker were dropped from the jitter.
     - serious
     - Pushing is read across the feed step within one run, and the feed and bias flicker is its own line of the estimate. The RC filter on the feed's gate is the design half.
     - ``tests/test_noise.py`` (a known frequency step, its sign and its half), and the jitter row at every corner and both channels.
     - built. The feed's gate sits behind two RC sections of xhigh_po and lvt gate capacitance (poles near 12 and 100 kHz at tt), the feed mirror has four times the area, and the bias wait is 110 µs, against 89.8 µs of feed settling at ss_hot. The jitter row reads 0.61 ps at ff_cold (blocks bench, model, commit 6dd2191). The feed and bias line through the pushing stays over its 0.2 ps budget (note "Feed and bias line over its budget with the filter").
   * - 27
     - The loop gain moves 40 to 45% over temperature at fixed codes, because the tank amplitude falls at a constant feed.
     - serious
     - A feed current that rises with temperature holds the amplitude.
     - VCO bench slope at -40 and 125 °C at each process corner, and the model's temperature cases.
     - built. The feed is a PTAT output of the bias less a flat share, and the tank is re-centred so that 2.48 GHz crosses band 0 at its middle tap at ss_hot. ``kvco_temperature_drift`` reads 1.65% at tt, 1.12% at ss_hot and 6.96% at ff_cold (vco part of the blocks bench, schematic, commit ae4de20). At ss_hot two temperature cases calibrated at 125 °C still lose lock (note "Kvco drift at ss_hot from a lock point on band 0's shoulder").
   * - 28
     - The confirm step moves a relocking loop to a band on drift alone, which can leave the lock point outside that band's outer taps.
     - serious
     - Apply the planner's eligibility test at the measured offset before keeping or stepping a band.
     - Swept band-step cases in cocotb and the model.
     - built. After the confirm window the planner runs with its own eligibility test at the measured drift, and the sequencer keeps the band, steps to a neighbour or calibrates again (Control logic, Band choice and confirm). The plant holds the pump's compliance. The eight swept band-step cases pass in the logic bench (commit 5c092e7), and the model part runs them at each corner. At ss_hot every relock case passes, the band-step relocks keep band 0 and lock at 1.058 to 1.319 V inside its taps with 0.89 to 1.04 MHz of bandwidth and at least 60.6° of margin, and ``lock_time_us`` reads 13.85 µs (model bench, model with the control logic, commit 5c092e7).
   * - 29
     - A single lost divider cycle can go unreported by the lock detector.
     - serious
     - Flag a slip when one copy's increments leave 1.
     - cocotb slip cases from an account of -1, 0 and +1.
     - built. The window account is judged against the pair of neighbouring values it has held, so a lost cycle from +1 that reads -1 is a slip, and the falling copy flags a single lost or extra cycle at once. The cases slip_account_minus_1, slip_account_0 and slip_account_plus_1 flag all 24 lost cycles (logic bench, commit 5c092e7).
   * - 30
     - The band planner's refusal of crossings outside the outer taps is barely covered by the logic bench.
     - serious
     - Cases at ±15% shift and checks on the refused band's registers.
     - The planner mutants fail the logic bench.
     - built. calibration_fails and shift_minus_15 cover ±15%, the shifted cases and crossing_above_top_tap check that each refused band keeps its PUMP code, and enable_dropped voids a STATUS bit that was set before the drop. The two planner mutants fail the bench with 16 and 5 failed cases (logic bench, commit f0f72a1, Control logic, Planner mutants).
   * - 31
     - The lock-time figure came from a band-step case that failed its own checks, and no bandwidth figure looked at the code written after a band step.
     - serious
     - A case that fails its own or the model part's checks leaves its figure and every worst over it unprinted. Bandwidth and margin are taken at every relock's final band, code and lock point.
     - ``tests/test_model.py`` with a planted failing case.
     - fixed. At ss_hot and ff_cold the refused relocks leave ``bandwidth_low``, ``bandwidth_high``, ``phase_margin`` and ``lock_time`` without a figure in the CI run of 73e4ec7.
   * - 32
     - ``make signoff`` stopped at the first configuration that failed.
     - serious
     - Every configuration runs and the target fails at the end if any failed.
     - ``tests/test_make.py`` and the CI log, which shows both configurations.
     - fixed
   * - 33
     - CI cost about 300 CPU minutes once ff_cold converged, beyond what a 2-core machine runs in 120 minutes.
     - serious
     - A four-minute ``model`` bench carries the pump fault, the pump benches servo the charge, the divider margin search and the prediction sweep take fewer points, and the loop bench takes the VCO near its lock points.
     - The CPU table in the README from one CI run, and a CI run on two cores.
     - open. The CI run of 73e4ec7 on two cores took 176.8 CPU minutes and 94.9 minutes of wall time, and the CI run of ae36a48 on eight cores 254 CPU minutes and 46.4 minutes of wall time after the cuts of the note "CI over its CPU budget".
   * - 34
     - The datasheet judged the rows itself, so a missing corner passed and ``lock_time`` read as locked.
     - serious
     - The results table takes each verdict and figure from signoff's report.
     - ``tests/test_datasheet.py`` with a corner missing, a refused figure and ``lock_time``.
     - fixed
   * - 35
     - The failing mismatch sample at the window's ends comes from the dump follower's offset, not from the sink steering.
     - serious
     - A two-stage dump follower with equal input halves.
     - ``static_phase_error_ends_mismatch`` and the ends at the crossings.
     - built. The dump follower has a second stage with equal input halves of 48/2 µm and a Miller capacitor with a nulling resistor. It holds dump within 0.44 mV of ``tune`` at the taps of the three corners and six crossings with 56 to 84° of margin, the ends at ss_cold read 6.1 ps, and the ten samples at tt at most 29.14 ps (pump benches, schematic, commit a58e7c7).
   * - 36
     - The PFD's smallest drivers spread the pulse ends, the on time is 363 ps at ss_hot, and the pump legs run in weak inversion.
     - serious
     - Larger drivers, a shorter reset delay and longer legs.
     - The mismatch rows and the pump line of the jitter table.
     - built. The PFD's weak drivers are six times the minimum width at four times its length, the reset delay's capacitor is 2 fF, and the pump legs are longer at the same area, with the up and down currents 0.72% σ apart over 20 seeds. At ss_hot the sink is on for 360 ps and the source for 331 ps, with 156 ps of overlap, so the source stays above the planned 250 ps (note "Pump on time above the plan at ss_hot"). The pump line of the jitter estimate is 0.35 ps at 2.48 GHz and 0.41 ps at 2.40 GHz at ss_hot (noise part of the blocks bench, model, commit a58e7c7).
   * - 37
     - At ss, -40 °C and 1.71 V the bands overlap by 14.7%, 8.2% with low passives.
     - serious
     - About 350 µm of varactor with the bank unchanged.
     - Band rows at the slow and cold crossings.
     - built. The varactor is 400 µm a side with the fixed MIM trimmed, since 350 µm left 2.48 GHz below band 0's taps at ss_hot. ``signoff/crossings.toml`` holds the bands at ``ss_cold`` and ``ss_cold_passives_low`` (48.9% and 47.4% overlap, lowest band 2.349 GHz, on the re-centred bank, schematic, CI run of 1503c46). The filter was scaled by 0.6 in impedance to keep the pump code near 30 (note "Loop held off lock by the pump's residual charge at code 17").
   * - 38
     - An amplitude loop behind a slow filter would start at full current in every deck and drift during a relock.
     - serious
     - An open-loop feed rising with temperature.
     - VCO bench and whole deck start settled.
     - built. The feed is open loop, and the feed filter's state is the operating point's.
   * - 39
     - The model's C2 leaves out the varactors' load on ``tune``.
     - serious
     - Fit C2 with the tank oscillating and reduce the drawn C2.
     - Loop filter fit with the VCO attached.
     - built. A tune load deck reads the varactor's load on ``tune`` with the tank oscillating (1.99 pF at the tt lock point), the model and the loop bench add it to the filter's C2, and the drawn C2 is 6.8 pF. ``model_step`` missed at 30.1% at ff_cold with the new tank, and is met since the model takes the pump's gain from the pulse deck (note "Loop bench's step response faster than the model at ff_cold").
   * - 40
     - The confirm window's one count lets a band be kept with its crossing up to 0.39% outside an outer tap.
     - serious
     - Keep a band only when its crossing clears its taps by one count.
     - cocotb case with the crossing within one count of a tap.
     - built. The confirm step's eligibility test moves each outer tap inwards by one confirm count. confirm_near_tap steps away from a crossing half a count beyond the high tap and keeps one half a count inside it, both locking between the outer taps (logic bench, commit 5c092e7).
   * - 41
     - A CTRL write with enable high and start low after a disable leaves the sequencer in IDLE with a request never served.
     - serious
     - Route such a request through BIAS and PLAN.
     - cocotb case.
     - built. Such a write goes through BIAS (8800 cycles) and then to PLAN with the stored counts. enable_without_start locks after 8802 cycles of bias wait without a calibration window (logic bench, commit 5c092e7).
   * - 42
     - A missing divider edge 0 to 60 ps after the rising-edge sample is missed by the both-copies slip rule.
     - moderate
     - Flag a slip from the copy whose increments were all 1.
     - cocotb slip cases with the edge placed after each sampling edge.
     - built for the falling copy, which samples half a period from the edges in lock: a lost edge 0 to 60 ps after the rising-edge sample reaches ``lock_lost`` 8 cycles later. The rising copy is left out of the rule, since with both copies the model part's cold starts at ss_hot lost lock while ``div_clk`` settled onto the rising-edge sample (model bench, commit f23fecc). A lost edge next to the falling-edge sample, which a layout with ``div_clk`` beside the falling edge would give, is flagged by the account at the window's end (Control logic, Lock detector and clock-domain crossing).

   * - 51
     - ``make layout`` passed when Magic failed, since ``magic -dnull`` exits 0 when its script
       stops: with the kit missing Magic wrote no GDS, and with an argument dropped from a ``pin``
       line it left the old GDS in place.
     - serious
     - The layout rule checks the kit's Magic rc file, removes its GDS before Magic starts, and
       fails unless Magic exited 0 and wrote a new GDS, printing Magic's first error lines. Every
       later layout script gets the same rule by its name.
     - ``tests/test_layout_target.py``: the target with the kit, with ``PDK_ROOT`` at an empty
       folder named nokit, with ``PDK_ROOT`` unset, and with the script broken by a deliberate test
       patch over an older GDS.
     - built. The three failing cases exit non-zero with the reason and leave no GDS (pytest,
       commit 748d3d9).
   * - 61
     - The controller's size came from the band planner's wide registers left by splitting its
       arithmetic over cycles, 1,121 flip-flops and 87,582 um² of cells in the routed block.
     - moderate
     - Narrow each register to its operands' range, share registers between the planner and the
       confirm window, keep the planner's cycles per run, and size the code path above the new
       code constant.
     - The flow's cells, flip-flops, cell area and core area as figures, and the lock time at every
       corner with the same analog commit.
     - open. The planner's registers are narrowed with their reasons beside them, its division
       shifts the quotient into the remainder's low bits, the numerator has room for a code constant
       up to 16,912, and ``div_counter`` counts on 14 bits. Yosys's count with the hierarchy kept
       falls from 1,121 to 992 flip-flops and from 7,753 to 7,375 cells. The flow of commit 496b3f9
       gives 10,176 cells, 983 flip-flops and 77,183 um² of cells against 12,651, 1,118 and 88,156
       um² at commit 964cab1, 12% less, not the half that the fix asks for, since most of the area
       is the adders and not the registers. No register is shared with the confirm window yet. The
       model bench at tt gives every lock time of commit 964cab1 to the digit.
   * - 62
     - The static phase error depends on the edge at ``ref_in``, which the pin tables did not give.
     - moderate
     - The ``ref_in`` rows name the pump benches' pad source.
     - None, documents only.
     - built
