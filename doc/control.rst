Control logic
=============

``pll_ctrl`` is the synthesisable SystemVerilog controller of kazan-tank (``rtl/``). It enables the
loop, calibrates the four bands at cold start, chooses the band and the pump code for the channel,
holds ``tune`` at a preset tap while it waits and confirms, releases the loop, and watches for lock
and loss of lock. Everything runs on ``ref_clk`` except a free-running Gray counter on ``div_clk``,
whose samples are the only signals that cross between the two clocks.

.. list-table:: Modules
   :header-rows: 1
   :widths: 25 75

   * - module
     - contents
   * - ``pll_ctrl``
     - register block, start-up sequencer, confirm window and outputs to the analog blocks
   * - ``div_counter``
     - 14-bit Gray counter on ``div_clk`` and its two synchronised copies in the ``ref_clk`` domain
   * - ``band_planner``
     - parabola through each band's three tap counts, its crossing of the target, the slope there
       and the pump code, one band after another, with adders and no multiplier
   * - ``lock_detector``
     - gapless 64-cycle windows of both copies, lock after 16 clean windows, a single lost or extra
       cycle flagged at once from the falling copy, a slip pulse on loss

Yosys reads the four files with ``read_slang`` and synthesises ``pll_ctrl`` with no latch and no
multiple driver inferred (``tests/test_logic_synthesis.py``).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - port
     - direction
     - meaning
   * - ``ref_clk``
     - in
     - 80 MHz reference, the clock of everything but the Gray counter
   * - ``div_clk``
     - in
     - divided oscillator clock, about 80 MHz in lock
   * - ``reset_n``
     - in
     - asynchronous reset, low active, released through two flops in each clock domain
   * - ``reg_address[3:0]``, ``reg_write``, ``reg_write_data[15:0]``
     - in
     - register port, synchronous to ``ref_clk``, a write is taken on the rising edge with
       ``reg_write`` high
   * - ``reg_read_data[15:0]``
     - out
     - the addressed register, combinational from flops
   * - ``pll_en``
     - out
     - enables bias, oscillator, buffers and dividers
   * - ``band[1:0]``
     - out
     - MIM bank code, 0 is the highest band
   * - ``pump_code[5:0]``
     - out
     - pump current, 1.25 µA a step
   * - ``tune_hold``, ``tune_sel[1:0]``
     - out
     - hold ``tune`` at the low (0), middle (1) or high (2) preset tap
   * - ``program[3:0]``
     - out
     - P, fixed at 15
   * - ``swallow``
     - out
     - S, so that N = 2P + S is 30 or 31
   * - ``locked``
     - out
     - lock, as STATUS bit 0
   * - ``lock_lost``
     - out
     - loss of lock since it was last cleared, as STATUS bit 1

All outputs to the analog blocks come from flops. ``swallow`` changes only when N changes, and the
divider takes it at its next cycle.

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
       A relock also follows any write that changes N while enabled. A write with enable high and
       bit 1 low while disabled resumes from the stored counts.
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
     - bits 5:0 the pump code of each band, written by the band choice and by the register port
   * - CAL_SELECT
     - 0x8
     - bits 5:4 band and bits 1:0 tap of the count that CAL reads
   * - CAL
     - 0x9
     - bits 13:0 the selected band's count at the selected tap, 0 with tap code 3

N must be 30 or 31. A CTRL write with any other N is refused and sets ERR. A CTRL write with enable
low always turns the loop off and returns the sequencer to IDLE, whatever its N. The reset values are
N 31, enable low, band 0, every pump code 37 (the design code), ``tune`` held at the middle tap, and
every count 0.

Sequencer
---------

.. list-table::
   :header-rows: 1
   :widths: 8 17 75

   * - state
     - name
     - action
   * - 0
     - IDLE
     - ``tune`` held at the middle tap, waits for a start
   * - 1
     - BIAS
     - 8800 cycles (110 µs) for the bias and the two-section low-pass on the oscillator feed to settle, 90 µs at ss_hot
   * - 2
     - CAL_SETTLE
     - holds the band's next tap for 164 cycles
   * - 3
     - CAL_COUNT
     - counts ``div_clk`` over 8192 cycles and stores the count
   * - 4
     - PLAN
     - band choice and pump codes from the stored counts
   * - 5
     - HOLD_SETTLE
     - holds the chosen band at the tap nearest its crossing for 164 cycles
   * - 6
     - CONFIRM
     - counts 256 cycles and scales the count in the two cycles after
   * - 10
     - CONFIRM_PLAN
     - plans the four bands at the drift that the window measured, then keeps the band, steps to a
       neighbour or calibrates all bands again
   * - 7
     - RELEASE
     - waits until ``tune`` has been still for 480 cycles, then drops ``tune_hold``
   * - 8
     - TRACK
     - loop closed, lock detector running
   * - 9
     - FAILED
     - no band can be coded, or no band clears its taps after a relock that calibrated again,
       ``tune`` held at the middle tap

A cold start runs BIAS, then CAL_SETTLE and CAL_COUNT for the low, middle and high tap of bands 0
to 3, then PLAN, HOLD_SETTLE, CONFIRM and RELEASE. It takes 109 072 cycles (1.363 ms) to the end of
the last window. With the override set, BIAS goes straight to HOLD_SETTLE and RELEASE with the
override band and its PUMP code. A relock (a change of N or the relock bit) starts at PLAN from the
stored counts, and is taken from TRACK, FAILED, HOLD_SETTLE, CONFIRM or RELEASE. A relock asked
during BIAS, calibration, PLAN or CONFIRM_PLAN is kept and planned when that state ends, at the
latest N.

A CTRL write with enable high and start low while the loop is disabled turns the bias on again,
so it goes through BIAS, whose wait covers the feed filter, and then to PLAN with the stored counts
at the N written (HOLD_SETTLE with the override set). Without stored counts, after reset or a void
calibration, it leaves the sequencer in IDLE with ``pll_en`` high until a start.

Dropping enable voids an unfinished calibration, including the one that a relock starts when no
band clears its taps. That calibration keeps STATUS bit 4 set while it runs, since the counts that
it has not yet replaced still hold.

The tap wait is 2 µs between the tap reaching ``tune_sel`` and the first sample of the window. The
164 cycles hold the 160 of 2 µs plus the output flop of ``tune_sel`` and the 2.5 cycles by which a
count reaches the sequencer after its sample.

Calibration and code rule
-------------------------

Each band's three counts are taken over 8192 reference cycles at N\ :sub:`cal`, the N of the cold
start, about 130 counts between neighbouring taps. The tap spacing is the pump's reference current
times a resistor matched to the filter's, so a count difference measures Icp·R·Kvco/N. The planner
multiplies each count by N\ :sub:`cal`, which makes the target N\ :sub:`run`·8192 for either channel,
and fits the parabola through the taps at x = -1, 0 and 1. It bisects for the crossing in nine steps
on a grid of 1/256 of a tap step, and takes the slope s there in counts a tap step. Each bisection
step moves by a power of two from the last point, so the parabola's value and slope there follow
from the last ones by additions of shifted terms. A step takes two cycles, one for the sign of the
parabola and one for the additions. The code is

.. math::

   \mathrm{code} = \mathrm{round}\left(\frac{K\,N_{run}}{N_{cal}\,s}\right), \qquad K = 6880

which gives 24 at the tt lock point (s = 284 at N = 31, 430 MHz/V) with a rounding step of 4%. K is
centred for the pump's pulse gain, 1.27 to 1.40 times its DC current over the corners and temperature
extremes (note "Loop bandwidth above its limit with the pulse gain"). The division is
restoring, seven bits, with the rounding added to the remainder, after a first step that refuses a
slope that is not positive or a code above 127. A plan of the four bands takes at most 125 cycles
(1.56 µs) from its start to its last code, against 113 with the multiplier of commit 3add503.

The planner registers each band's scaled counts, the goal, the outer taps' bounds and the outer sum,
so that no sum starts at the count multiplexer (design note "Setup miss with the planner's operands
unregistered"). The slope shares the register of the derivative at the low end, and the quotient
shares the remainder's. The widths below hold every 14-bit count at N 30 or 31 and
a drift within the confirm window's clamp of ±262 143, with c1 = H - L and c2 = H + L - 2M of the
scaled counts and k the bisection point in 1/256 of a tap step.

.. list-table:: Planner registers
   :header-rows: 1
   :widths: 22 10 68

   * - register
     - bits
     - range that sets the width
   * - ``curve_value``
     - 39
     - 2\ :sup:`17` (M - goal) + 2\ :sup:`8` c1 k + c2 k\ :sup:`2`, below 2.46 · 2\ :sup:`36` for \|k\| up to 256
   * - ``step_term``
     - 38
     - the derivative below times a step of at most 128
   * - ``square_term``
     - 35
     - c2 times 4\ :sup:`7`, \|c2\| below 2\ :sup:`20`
   * - ``derivative``, ``low_derivative``
     - 31
     - 2\ :sup:`8` c1 + 2 c2 k, below 0.61 · 2\ :sup:`30`. ``low_derivative`` holds the slope once the bisection ends
   * - ``derivative_step``
     - 29
     - c2 times 2\ :sup:`8` at most
   * - ``remainder``
     - 38
     - a partial remainder below twice the divisor (30 bits) over the dividend's last 8 bits, into
       which the quotient shifts
   * - ``low``, ``middle``, ``high``
     - 10
     - -256 to 256

The numerator K·N·2\ :sup:`10` stays below 2\ :sup:`29` for a K up to 16 912, twice the code
constant that the analog blocks are expected to need. A slope of 2\ :sup:`29` or more rounds to code
0, so it is refused without dividing. The run takes the same cycles as before, 31 a band. Over
20 000 random runs (tap counts on the tuning curve's shape and at random over 14 bits, drifts up to
the clamp, both N and both confirm settings) the planner wrote the same codes and chose the same
band in the same cycles as that of commit 964cab1 (Icarus, outside CI).

A band is eligible only when its low tap counts at or above the target and its high tap at or below
it (the frequency falls as ``tune`` rises), so a crossing outside the outer taps is refused, and only
when its code lies in 1 to 63, so a crossing whose slope the code range cannot compensate is refused
too. PLAN writes the code of every eligible band into its PUMP register. Calibration fails, and
STATUS says so, when no band is eligible.

Band choice and confirm
-----------------------

Among the eligible bands the planner takes the one whose crossing lies nearest the middle tap, the
lower band index on a tie, and holds ``tune`` at the tap nearest that crossing (the middle tap within
half a tap step). After the 2 µs wait one 256-cycle window is counted at N\ :sub:`run`, scaled to an
8192-cycle window and compared with the stored count of that band and tap. The difference is the
drift of the curves since calibration.

The planner then runs once more over the four bands with its own eligibility test at the moved
target (the target less the drift) and with each outer tap moved inwards by one count of the
confirm window, 0.39%, which is that window's own count error. So a band passes only when its
moved crossing lies at least one count inside both outer taps and its code lies in 1 to 63.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - outcome of the confirm plan
     - action
   * - the band passes
     - keeps the band and its tap. When the drift exceeds one confirm count the band gets the code
       at its moved crossing, and otherwise keeps the code that PLAN wrote.
   * - a neighbour passes
     - steps to it, the lower-frequency one when both pass and the drift is upward, writes its code
       at its moved crossing and holds ``tune`` at the tap nearest that crossing. STATUS bit 5 is set.
   * - neither passes
     - calibrates all four bands again at N\ :sub:`run` without BIAS, then plans and confirms as after
       a cold start
   * - neither passes after that calibration
     - FAILED, with calibration failed in STATUS

Only the band in use gets a code in CONFIRM_PLAN, so a band that the plan refuses keeps its PUMP
register. Neighbouring tap windows overlap by 0.67% or more, so a drift that moves the crossing out
of one band's taps normally leaves it inside a neighbour's. In the logic bench a drift of 1.5 band
steps is the one that calibrates again.

The stored count is registered ahead of the window's end, and the window's count is scaled in the
two cycles after it, so CONFIRM lasts 258 cycles. CONFIRM_PLAN takes one plan, at most 125 cycles.

Release wait
------------

The filter's C1 follows ``tune`` only through R, so the sequencer releases the loop only when
``tune`` has been still for 480 cycles (6 µs, five R·C1 at ss_hot). The counter restarts at every
tap change, so the wait is shortest (about 60 cycles after the confirm window) when the confirm keeps
the tap that the hold set.

Lock detector and clock-domain crossing
---------------------------------------

The Gray counter counts ``div_clk`` from a register, so one bit changes at each edge. Two copies
cross into the ``ref_clk`` domain, each through two flops.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - copy
     - first stage
     - use
   * - falling
     - falling edge of ``ref_clk``, second stage on the next rising edge
     - calibration and confirm windows, and the lock detector
   * - rising
     - rising edge of ``ref_clk``, second stage one cycle later
     - the lock detector only

In lock ``div_clk`` rises next to the rising edge of ``ref_clk`` at the PFD. The falling copy's first
stage samples half a period away from the counter's changes, so calibration and confirm read whole
counts. A sample next to a change reads the old or the new value and never a mixture, because only
one Gray bit changes. Every window is the difference of two samples of a free-running counter, so no
enable or window signal crosses the domains.

Where ``div_clk`` reaches the logic is set by the layout, so the detector does not assume which edge
of ``ref_clk`` lies away from it. It adds the increments of both copies over back-to-back 64-cycle
windows and keeps the sum less 128, in half periods of ``div_clk``, as a running account from the
first window on. A sample next to a ``div_clk`` edge moves one copy by at most one count either way,
which the account tolerates. A whole cycle of phase moves both copies and reaches two, which is a
slip. The detector registers each window's increments at its end and judges them one cycle later.
It asserts lock after 16 windows without a slip and clears the account at each slip.

The account is also judged against the pair of neighbouring values that it has held since it last
restarted. A phase that stays within half a period of ``div_clk`` holds it to such a pair, so a
window that reaches -1 after +1, or +1 after -1, is a slip. The plain ±1 tolerance let a lost cycle
from an account of +1 read -1 and pass.

A single lost or extra cycle is flagged at once as well. The detector keeps whether all the falling
copy's one-cycle increments were 1 over the last window, and when they were, an increment of 0 or 2
there is a slip. It is reported without waiting for the window's end, and that window is not
judged. In lock ``div_clk`` rises next to the rising edge of ``ref_clk``, so the falling copy
samples half a period from the edges, where neither jitter nor the loop's settling reaches. After a
lost edge 0 to 60 ps behind the rising-edge sample the next edge comes about 60 ps early, so the
rising copy reads 1 throughout and only the falling copy shows the loss. In the bench the slip
reaches ``lock_lost`` 8 cycles after the lost edge.

The rising copy takes no part in this rule. A copy beside the edges with no jitter reads 1 every
cycle like a steady one, and a phase that settles across its sample then reads as a slip: with both
copies in the rule the model part's cold starts at ss_hot, whose ``div_clk`` settles onto the
rising-edge sample, lost lock 2 to 3 µs after reporting it (model bench, commit f23fecc). Where a
layout put ``div_clk`` next to the falling edge instead, a lost cycle would show first in the
rising copy and reach ``lock_lost`` through the account, at the window's end.
A slip while locked sets ``lock_lost``, which holds until STATUS bit 1 is written or a cold start
begins. The detector runs only in TRACK. A loop 0.3% off moves by a cycle in about five windows and
never reaches 16 clean ones, while one below about 0.1% can report lock before its first slip.

Recalibration while locked (not built)
--------------------------------------

The RTL does not contain this sequence yet. It is the design that the logic is to follow, and the
model part of the blocks bench evaluates what it leaves (Loop model, Model part of the blocks bench).

A temperature change after calibration moves the lock point along the curve, and the loop gain with
it, by far more than the 10% that the architecture budgets for the term (design note "Loop gain after
a temperature change"). The recalibration measures the slope again at the present temperature and
rewrites the pump code. A slope needs the frequency at known tunes, and the taps are the only tunes
that the logic knows, while a locked loop's counts only ever read the target. The recalibration
therefore holds ``tune`` at the taps for its windows, exactly as calibration does, and the sampling
clock leaves its channel while it runs.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - item
     - design
   * - start
     - a write of CTRL bit 3 while in TRACK, and without any write when the lock detector reports a
       slip while locked. A request in another state is kept until TRACK is reached, like a relock.
   * - measurement
     - the band in use at its low, middle and high tap, 164 cycles of tap wait and 8192 cycles of
       count each, at N\ :sub:`cal` (``swallow`` set for the windows and restored at release), so
       the count error and the code rule are those of calibration
   * - states
     - RECAL_SETTLE (11) and RECAL_COUNT (12), three times, then PLAN for the band in use alone
   * - band still eligible
     - its three stored counts and its PUMP register are overwritten, ``tune`` is held at the tap
       nearest the new crossing, and RELEASE follows without a confirm window, because the counts are
       fresh
   * - band no longer eligible
     - the crossing has left the outer taps or its code the range 1 to 63, as when the band no longer
       reaches the channel inside the pump's compliance. The sequencer then calibrates all four bands
       (CAL_SETTLE and CAL_COUNT from band 0, without BIAS), and PLAN, HOLD_SETTLE, CONFIRM and
       RELEASE follow as after a cold start. The rule at the present temperature takes the band whose
       crossing lies nearest the middle tap, which leaves room for the lock point's next move either
       way. Where no band is eligible, a recalibration that began in lock takes the band in use
       again, coded at the slope of its parabola at the nearer outer tap, and one that began at a
       loss of lock ends in FAILED like a failed calibration.
   * - duration
     - 25 068 cycles (313 µs) of windows, then the hold and the release wait (up to 644 cycles) and
       the loop's settling from at most half a tap step, about 330 µs in all. Lock is reported 16
       windows (12.8 µs) after the release. The path through a new calibration of all bands adds
       100 272 cycles (1.25 ms).
   * - outputs while it runs
     - ``locked`` low and the lock detector stopped. The recalibration itself sets no ``lock_lost``.
       STATUS bits 11:8 show the state.
   * - writes
     - CAL counts and PUMP code of the band in use, or of all bands and BAND on the path through a new
       calibration, and STATUS bit 6 when that path was taken, cleared by writing 1 to it

The system starts the recalibration at intervals short against the temperature's change, at a moment
when the sampling clock may leave its channel for about a third of a millisecond. After a loss of lock
it needs no write, which is also the relock after a loss of lock that the logic lacks now.

Reset
-----

``reset_n`` clears every flop asynchronously and is released through a two-flop synchroniser on
``ref_clk`` and another on ``div_clk``. The Gray counter therefore starts only after two
``div_clk`` edges, which is harmless because every count is a difference. After reset the loop is
off and held, with the values under Registers. The reset check of the logic bench drives every input,
runs both clocks and looks at every output and every register address during and after reset, and
at CAL with tap code 3 selected.

Timing
------

Each ``ref_clk`` cycle holds at most one wide operation. The planner takes a cycle for the sign of
the parabola and another for the additions of each bisection step, the confirm window's comparison
is registered in stages, and the lock detector judges a window in the cycle after it ends. The
routed block meets setup and hold at the flow's slow and fast corners (Control logic flow, Results).

Logic bench
-----------

The ``logic`` bench (``python -m kazan.logic``, command bench without corners) runs cocotb in Icarus
with ``pll_ctrl`` in ``benches/logic/harness.sv``, closed around the cycle-stepped plant ``kazan.plant``
at its nominal tt parameters (the tuning curves, each band's taps, the buffer settling, the divider
delay and the filter of one blocks run at tt, schematic, Loop model, Plant). The harness delays each
divided edge by a reference period, plus the case's skew and jitter, before it reaches ``div_clk``.
Each case prints its checks and its pass or failure. The bench prints ``failures`` (the count of
failed cases) and, from a separate Icarus run, ``reset_unknown_outputs``. The bring_up case writes the
register bring-up sequence to ``bring_up.txt`` in the run folder, and the bench prints it.

The cases that set PUMP codes before a start write 50 to all four, a code that no plan writes at
the nominal plant, so that a band the plan refuses shows by its unchanged register. The plant holds
``tune`` inside the pump's compliance (0.3 V to VDD-0.2 V) and counts the reference periods that a
closed loop spends at it, and every case fails when that count is not zero.

The results below are from a working run of the bench outside CI on commit 5c092e7, whose nominal
plant locks 2.48 GHz in band 0 at +0.51 of a tap step and 2.40 GHz in band 1: ``failures = 0`` of
32 cases and ``reset_unknown_outputs = 0``, with 376 s of cocotb run time.

.. list-table::
   :header-rows: 1
   :widths: 22 53 25

   * - case
     - what it shows
     - result
   * - cold_start
     - calibration of all four bands at N 31, counts within 2 of the plant's, band and code by the
       rule, lock at the target between the band's outer taps, code against the plant's own slope at
       the lock point within 11%
     - pass, band 0, code 28 against 28.5 (-1.7%), counts within 0.63
   * - shift_plus_2p5, shift_minus_2p5, shift_plus_4p5, shift_minus_4p5
     - bands shifted ±2.5% and ±4.5%, cold start at N 30 and relock at N 31, kept band, code, lock
       point, and the PUMP registers of the bands that each plan refuses
     - pass, bands 2 and 1 (+2.5%), 1 and 0 (-2.5%), 3 and 2 (+4.5%), 0 and 0 (-4.5%), codes within
       3.6% of the plant's slope, refused bands' codes unchanged
   * - tap_settling
     - the preset buffer settling with a 0.2 µs time constant, each window 2 µs after its tap
     - pass, 160.5 cycles, ``tune`` within 0.016 mV of its tap
   * - railed_and_slip
     - ``tune`` clamped 0.3% off while locked and through a relock, then one divider cycle slipped
     - pass, loss reported after 173 cycles, no lock in 100 windows, loss on the slip
   * - sampling_edge_steps
     - ``div_clk`` stepped by up to 0.3 ns each cycle across the sampling edges in calibration
     - pass, counts within 1 of the edges delivered and of the plant
   * - jitter_skew_sweep
     - 40 skews of ``div_clk`` over the reference period, next to both edges, with 30 ps of jitter
     - pass, lock at every skew, no loss over 32 windows
   * - calibration_fails, shift_minus_15
     - bands 15% high and 15% low, no band crosses either channel between its outer taps
     - pass, calibration failed in STATUS at N 31 and N 30, lock never reported, every PUMP code
       still 50
   * - crossing_above_top_tap
     - bands shifted until a band crosses just above its top tap, +1.85% here, where band 0 crosses
       at +1.025 tap steps
     - pass, band 0 refused with its PUMP code still 50, band 1 chosen by the rule
   * - illegal_ratio
     - N 29 and 32 refused with ERR, a start at N 32 refused, CTRL written 0 turns the loop off
     - pass
   * - channel_change
     - cold start at N 30, lock, change to N 31 from the stored counts
     - pass
   * - enable_dropped
     - bands drifted 1.5 band steps after a cold start, so the relock calibrates again with STATUS
       bit 4 set, ``pll_en`` dropped in its fifth window, an enable without start, then a new start
     - pass, idle and held, bit 4 cleared, the enable alone stays idle, restarts at band 0
   * - enable_without_start
     - lock, disable, then CTRL written with enable high and start low
     - pass, BIAS for 8802 cycles, PLAN from the stored counts without a window, band 0, code 28,
       lock at 1.2913 V
   * - bring_up
     - the register sequence from reset to lock at N 31 and the change to N 30
     - pass, sequence in ``bring_up.txt``
   * - slip_account_minus_1, slip_account_0, slip_account_plus_1
     - the account and its pair set to -1, 0 or +1 in the detector while locked, then one divider
       cycle lost with ``div_clk`` 2, 20, 40 and 60 ps after the rising and after the falling
       sampling edge
     - pass, all 24 slips flagged, 8 cycles after the lost edge after the rising sample and 37 to
       38 cycles (at the window's end) after the falling sample
   * - confirm_near_tap
     - bands drifted until band 0's crossing lies half a confirm count beyond its high tap, then
       half a count inside it
     - pass, steps to band 1 and locks at 1.1895 V, then keeps band 0 at 1.3789 V (high tap
       1.3901 V) with code 28 at the moved crossing
   * - cold_start_2g48, cold_start_2g40, relock_2g40_to_2g48
     - the cases that the blocks bench runs at each corner, here on the nominal plant
     - pass
   * - relock_band_step, relock_band_step_2g40 and their 0p40, 0p50 and 0p60 variants
     - bands drifted 0.4, 0.5, 0.6 and 0.75 of a band step after calibration, towards the
       lower-frequency neighbour, relock at the same N, the confirm step against the rule, lock point
       and code at the final band
     - pass, see the table below

The extra cycle that the single-slip rule also catches is not among the slip cases, because two
edges inside one reference period come closer than the harness's 4 ns pulses, which merge.

.. list-table:: Band-step relocks on the nominal plant (logic bench, commit 5c092e7)
   :header-rows: 1
   :widths: 12 10 16 12 14 18 18

   * - drift
     - N
     - measured drift
     - action
     - final band
     - code, against slope
     - lock point
   * - 0.40
     - 31
     - +142 counts
     - step
     - 1
     - 31, +4.5%
     - 1.1620 V
   * - 0.50
     - 31
     - +142 counts
     - step
     - 1
     - 31, +4.9%
     - 1.1834 V
   * - 0.60
     - 31
     - +174 counts
     - step
     - 1
     - 31, +5.3%
     - 1.2046 V
   * - 0.75
     - 31
     - +238 counts
     - step
     - 1
     - 30, +2.3%
     - 1.2361 V
   * - 0.40
     - 30
     - +140 counts
     - step
     - 2
     - 32, +6.0%
     - 1.1441 V
   * - 0.50
     - 30
     - +140 counts
     - step
     - 2
     - 32, +6.5%
     - 1.1645 V
   * - 0.60
     - 30
     - +172 counts
     - step
     - 2
     - 32, +6.8%
     - 1.1848 V
   * - 0.75
     - 30
     - +236 counts
     - step
     - 2
     - 31, +3.7%
     - 1.2151 V

At tt both channels cross in the upper half of their band (2.48 GHz at +0.51 of a tap step in band
0), so even 0.4 of a band step moves the crossing beyond the high tap less one count, and every
swept drift steps. The measured drift moves in steps of one confirm count, 32 counts of a
calibration window. The keep path is shown by confirm_near_tap.

At ss_hot the model part runs the same eight cases around that corner's plant. Both channels lock in
band 0 there, near its low tap at 2.48 GHz, so every swept drift keeps band 0 and moves the lock
point up inside its taps.

.. list-table:: Band-step relocks at ss_hot (model bench, model with the control logic, commit 5c092e7)
   :header-rows: 1
   :widths: 16 14 18 18 16 18

   * - drift
     - N
     - code
     - lock point
     - bandwidth
     - margin
   * - 0.40
     - 31
     - 29
     - 1.0580 V
     - 0.993 MHz
     - 60.9°
   * - 0.50
     - 31
     - 29
     - 1.0802 V
     - 1.012 MHz
     - 60.8°
   * - 0.60
     - 31
     - 29
     - 1.1019 V
     - 1.027 MHz
     - 60.7°
   * - 0.75
     - 31
     - 29
     - 1.1338 V
     - 1.041 MHz
     - 60.6°
   * - 0.40
     - 30
     - 28
     - 1.2415 V
     - 1.000 MHz
     - 60.8°
   * - 0.50
     - 30
     - 27
     - 1.2632 V
     - 0.950 MHz
     - 61.1°
   * - 0.60
     - 30
     - 27
     - 1.2851 V
     - 0.931 MHz
     - 61.2°
   * - 0.75
     - 30
     - 27
     - 1.3189 V
     - 0.890 MHz
     - 61.4°

Band 0's taps there are 0.9374, 1.1473 and 1.3594 V. Every case of the run passes its checks, and
the longest lock time is 13.85 µs, the relock at N 30 after three quarters of a band step.

Planted fault
-------------

``tests/faults/lock_sample_rising.patch`` moves the falling copy's first stage to the rising edge of
``ref_clk``, so both copies sample at the same instant. The ``[[fault]]`` entry expects the
``lock_slip`` row to fail, whose ``slip`` bench runs the three slip cases of the logic bench alone in
about half a minute. On a copy of commit 47fc854 with the patch applied, the three slip cases flagged
the lost edges after the rising sample only at the window's end, 39 cycles after the slip, and
jitter_skew_sweep found no lock at a skew of 0 and losses at 15 ps (working runs outside CI). In a working run outside CI on a copy of commit 276d78c with the patch
applied, the bench printed ``failures = 1``: jitter_skew_sweep found no lock at skews of 0 and 15 ps
and a loss of lock at -15 ps, and the other 18 cases passed. On a copy of commit 5c092e7 with the
patch applied the bench printed ``failures = 4``: jitter_skew_sweep found no lock at skews of 0 and
15 ps and a loss of lock at -15 ps, and the three slip cases flagged the lost edges after the rising
sample only at the window's end, since the moved copy no longer samples away from the edges.

Planner mutants
---------------

Two mutants of ``band_planner`` were run once against the logic bench of commit f0f72a1, each as a
change of the eligibility test in a copy of the sources outside the repository. Neither is part of
the product or of CI.

.. list-table::
   :header-rows: 1
   :widths: 25 30 45

   * - mutant
     - change
     - logic bench
   * - refusal deleted
     - every band with a positive slope and a code in range is eligible, wherever its crossing lies
     - ``failures = 16``. Every shifted case, calibration_fails, shift_minus_15 and
       crossing_above_top_tap fail on the refused bands' PUMP codes or on a calibration that does
       not fail, and the band-step cases, confirm_near_tap and enable_dropped keep a band whose
       moved crossing has left its taps.
   * - low-tap half deleted
     - a band is eligible when its high tap counts at or below the target, whatever its low tap
       counts
     - ``failures = 5``. shift_plus_2p5, shift_minus_2p5, shift_plus_4p5 and shift_minus_4p5 fail
       on the PUMP codes of bands whose crossing lies below their low tap, and shift_minus_15 on a
       calibration that does not fail.
