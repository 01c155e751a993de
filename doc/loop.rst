Loop model
==========

The loop model ``kazan.loop`` predicts the dynamics of the charge-pump loop from figures that the
block benches measure at the same corner. It is a linear model sampled at the 80 MHz reference, and
gives the crossover, the phase margin, the closed-loop -3 dB bandwidth of the phase transfer, the
responses to a phase or frequency step, the lock time and the noise transfers. The plant
``kazan.plant`` is its large-signal companion, stepped one reference period at a time, around which
the cocotb benches close ``pll_ctrl``.

Sampled model
-------------

Each comparison of the PFD delivers the charge q = -Icp·te to ``tune``, where te is the divided
edge's time less the reference edge's and Icp is the mean of the up (sink) and down (source)
currents. The pulse is short against the reference period, so the pump, filter and oscillator chain
is discretised impulse-invariant: the charge is delivered at the reference edge and held by the filter
until the next one. A charge q on ``tune`` settles from q/C2 to q/(C1 + C2) with the time constant
τ = R·C1·C2/(C1 + C2), and the divided phase that follows it is

.. math::

   \theta(t) = \frac{2\pi K_{vco} q}{N}\left(\frac{t}{C_1 + C_2}
               + \frac{C_1 \tau}{C_2 (C_1 + C_2)}\left(1 - e^{-t/\tau}\right)\right)

which is the impulse response of Icp·Z(s)·Kvco/(s·N) with
Z(s) = (1 + sRC1)/(s(C1 + C2)(1 + sRC1C2/(C1 + C2))). The divider's delay d = mT + r is split
into m whole reference periods and the rest r, and the divided phase is read at kT - d, so the first
sample after a charge comes ε = T - r later. Summing θ over those samples gives the loop gain

.. math::

   L(z) = -\frac{I_{cp}}{2\pi f_{ref}}\,\frac{2\pi K_{vco}}{N}\,z^{-(m+1)}
          \left[\frac{1}{C_1 + C_2}\left(\frac{\varepsilon}{1 - z^{-1}} + \frac{T z^{-1}}{(1 - z^{-1})^2}\right)
          + \frac{C_1 \tau}{C_2 (C_1 + C_2)}\left(\frac{1}{1 - z^{-1}} - \frac{e^{-\varepsilon/\tau}}{1 - e^{-T/\tau} z^{-1}}\right)\right]

with z = exp(j2πf/fref). Kvco is negative and the up pulse sinks, so L is positive at low
frequency. The closed-loop phase transfer is H = L/(1 + L). The model evaluates 1 - 1/z as
-expm1(-j2πf/fref), because the two integrators make L very large near z = 1, where a polynomial
form loses its accuracy.

The difference of the up and down currents moves no pole. With both switches on for the PFD's overlap
t\ :sub:`o` it gives the static error te = t\ :sub:`o`·(Idn - Iup)/Iup (``Loop.static_error``).

A pump current held over the reference period instead of a short pulse would add half a period of
delay, 1.4° of phase at a 0.6 MHz crossover. The narrow pulse is what the pump delivers, and what the
plant and the transistor loop show.

.. list-table:: Figures of ``Loop``
   :header-rows: 1
   :widths: 25 75

   * - method
     - figure
   * - ``crossover()``
     - frequency where |L| falls through 1, in Hz
   * - ``phase_margin()``
     - 180° plus the phase of L at the crossover, in degrees
   * - ``bandwidth()``
     - frequency where |H| falls through 1/√2, in Hz; an unstable loop fails
   * - ``phase_step(error, cycles)``
     - te at each reference edge after an initial phase error, in s
   * - ``frequency_step(step, cycles)``
     - te at each reference edge after the oscillator's frequency steps by ``step`` Hz
   * - ``lock_time(phase, frequency)``
     - time from release until te stays within 20 ps and the frequency over each reference period
       within 10 ppm
   * - ``transfers(frequency)``
     - transfers to the output phase in rad from the reference (rad), the pump (A into ``tune``),
       the oscillator (rad), the filter resistor (V in series with R) and the divider (s of edge delay)

The noise transfers treat each source as continuous below half the reference frequency. The
oscillator's transfer is 1 - F·e\ :sup:`-sd`/(N(1 + L)), with F = -Icp·Kvco·Z(s)/s the
continuous forward gain, and the pump and resistor transfers are their paths to the output phase
times that. The images of the sampled loop at the reference are left out.

Parameters
----------

``Parameters`` holds the nine inputs in SI units. ``Parameters.from_figures`` builds them from a
mapping. A missing, non-numeric or non-finite entry, a Kvco that is not negative, a current,
resistance, capacitance, ratio or reference that is not positive, and a negative delay each raise
``SimulationError``.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - name
     - unit
     - source at a corner in the blocks bench
   * - ``kvco``
     - Hz/V
     - slope of the VCO part's curve of the chosen band at the channel's lock point
   * - ``up_current``, ``down_current``
     - A
     - pump deck at the code that the logic wrote and at the lock point's tune
   * - ``resistance``, ``c1``
     - Ω, F
     - filter deck at the corner, C2 across R in series with C1 fitted to the admittance from 1 kHz to 1 GHz
   * - ``c2``
     - F
     - the filter's fitted C2 and the varactor's load on ``tune`` from the tune load deck at the 2.48 GHz
       lock point, at the corner and at the temperature of each temperature case
   * - ``ratio``
     - 
     - 30 or 31
   * - ``reference``
     - Hz
     - 80 MHz
   * - ``delay``
     - s
     - the divider part's latency from the tank edge to ``div_clk``

Tune load
---------

About 350 µm of varactor puts some 1.6 pF on ``tune`` beside the filter's drawn C2, so the model's
C2 is the filter's fitted C2 plus the capacitance that ``tune`` sees at the varactor with the tank
oscillating. The deck ``benches/tune_load.sp`` holds the tank, its loads and its bias as the VCO deck
does, with the filter's drawn 3.4 pF on ``tune`` at the tank's second harmonic. A bench source
steps ``tune`` through 200 Ω by 20 mV about its level and back. An ammeter on the varactor's
``tune`` pin gives its charge, averaged over ten whole tank cycles at the end of each plateau. At
ngspice's default tolerance the solver's false current into ``tune`` under the tank's swing (note
"Whole deck at ss_hot held off lock by the solver's tolerance") moves the mean charge by a fraction
of a fC a ns at a fixed tune, so the two low plateaus give a straight line through the time of the
high one, and the load is the high plateau's charge above that line over the step in mean ``tune``.
One run takes about 9 s of CPU, and the model part makes one at the 2.48 GHz lock point of the
corner and one at each temperature case's extreme. At a tolerance of 1e-4 the drift fell tenfold and
the load moved by 0.01% (1.7383 against 1.7385 pF at the tt lock point, schematic, working runs
outside CI on commit 4670de3).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - corner
     - lock point
     - filter C2
     - varactor load
     - model C2
     - C1/C2
     - margin, worst case
   * - tt
     - band 0, 1.285 V
     - 3.423 pF
     - 1.738 pF
     - 5.162 pF
     - 13.95
     - 60.80°
   * - ff_cold
     - band 2, 1.170 V
     - 3.027 pF
     - 1.492 pF
     - 4.519 pF
     - 14.09
     - 59.81°

The table is from the model bench at each corner on commit 13ee45d (model with the schematic's
filter, varactor and tank), on a provisional varactor of 350 µm. At ss_hot that run stopped in its
VCO part (note "Model bench at ss_hot stopped with the provisional varactor").

Plant
-----

``Plant`` holds the four bands' tuning curves (a cubic spline through the VCO bench's points, tabled
at 1 mV, with the frequency held at the ends of the measured range), each band's three preset taps,
the preset buffer as a first-order lag, the up and down currents of every code, the filter and the
divider's delay. ``advance()`` runs one reference period from its rising edge and returns the
``div_clk`` edges inside it. Between events the pump current is constant and the filter's state is
advanced exactly. Within a segment the oscillator's frequency is taken as linear in ``tune`` about
the segment's start, which for the few mV that ``tune`` moves in a period leaves an error below one
part per million. A divided edge comes the divider's delay after the oscillator's phase reaches the
count, and a new ratio takes effect from the next divided edge.

While held, ``tune`` approaches the selected tap of the band in use with the buffer's time constant, C1
follows it through R, the pump is off and the PFD is held in reset. Released, the tri-state PFD sets up
on a reference edge and dn on a divided edge, and clears both after the overlap once both are set. A
disabled plant has no oscillation and no pump current. ``clamp`` holds ``tune`` at a voltage, ``slip``
adds oscillator cycles, and ``trace`` keeps the time, the mean frequency over the period, the last
phase error and ``tune`` of each period. 100,000 periods take about 1.3 s.

The preset holds ``tune`` where the tank's common mode puts each tap, and the common mode moves with
the band, so each band has its own taps, up to 30 mV apart at ss_hot (blocks bench on commit
48cdb22, schematic). ``levels(band)`` gives them.

``Plant.nominal()`` carries the curves, each band's taps, the buffer time constant, the divider delay
and the filter of the model part's plant from one blocks run at tt on commit 48cdb22, and 1.25 µA a
code step. ``to_json`` and ``from_json`` carry a corner's plant to cocotb. The file holds ``curves``,
``taps`` (three for each band), ``settling``, ``up_currents`` and ``down_currents`` (64 codes),
``resistance``, ``c1``, ``c2``, ``delay``, ``reference``, ``vdd``, ``overlap`` and ``shift``. A
missing, unknown or garbled entry raises ``SimulationError``.

Model part of the blocks bench
------------------------------

The part ``model`` runs after the block parts at each corner and takes from them the VCO curves with
each band's taps and the lock point at 2.48 GHz, the preset taps and the buffer's settling, and the
divider's delay. It then runs the filter deck at the lock point's tune and the pump deck at code 37,
whose six single-bit runs give the current of every code, and writes the corner's plant. cocotb runs
``pll_ctrl`` around it in the cases ``cold_start_2g48``, ``cold_start_2g40``, ``relock_2g40_to_2g48``,
``relock_band_step`` and ``relock_band_step_2g40``.

For each channel the part takes the band and pump code that the logic wrote at cold start, the lock
point and Kvco on that band's curve, and the pump deck's up and down currents at that code and tune.
These two sets of parameters go to the noise part as ``_parameters``, and the band, code, tune, Kvco
and currents as ``_chosen``.

Each of the three relocks is taken at its final band, code and lock point: the band and code that the
logic wrote, the tune and frequency of the trace's last period, and the pump deck's currents at that
code and tune. Kvco is the slope of the band's curve at that tune scaled by the ratio of the final
frequency to the curve's, so that a band-step case, whose bands drifted by three quarters of a band
step after calibration, is judged on its drifted curve.

Before any figure is taken, each case is checked twice. The case must pass its own checks in cocotb,
and its end must pass the part's: a readable band and a code other than 0, a last period within
10 ppm of the case's channel, and a lock point between the final band's outer taps. A case that fails
either leaves its own figures unprinted (its channel's or relock's bandwidth, margin, code and lock
point, and its lock time), and with them every figure that takes a worst over it, the
``bandwidth_channels`` figures, ``bandwidth_min_mhz``, ``bandwidth_max_mhz``, ``phase_margin_deg``,
the recalibrated spread and ``lock_time_us``. The cold start at N = 30 also takes
``model_locked_2g40`` with it. The reason goes to stderr, and the rows that need those figures fail as
not measured. The part itself still ends normally, so that the band, divider and other rows of the
bench keep their figures at that corner, and the noise part still takes the band and code that the
logic wrote.

A temperature change after calibration moves the lock point along the curve. The part sweeps the four
bands at the corner's process and supply at -40 °C and at 125 °C as the VCO part does, with the
preset's taps against the tank's common mode, the filter and the pump legs at that temperature. A
corner that sits at one of the two temperatures uses its own parts there. At each channel the counts
of an exact 8192-cycle window at the calibration temperature give the band by the logic's rule and
the code from the parabola's slope at the crossing, and the loop runs in that band at the other
temperature with Kvco at its lock point there. Besides the channel's own crossing, the band is scaled
so that the channel crosses at -0.85 and at +0.85 of a tap step, which scales counts and Kvco alike.
Each count is moved by one count in the worst direction for the weights (x - ½, -2x, x + ½), both
ways, and the code by half a step either way. A case whose band no longer reaches the channel inside
the pump's compliance at the other temperature has lost lock. It is counted in ``drift_lock_lost``
and leaves the bandwidth and margin rows unprinted, so that they fail as not measured.

The lock time is read from the plant's trace of each case. It runs from the end of calibration, or
from the start of a relock, until every later period stays within 20 ps and 10 ppm of the channel that
the case ends on. ``model_locked_2g40`` is 1 when the cold start at N = 30 passes both checks and its
trace ends locked at 2.40 GHz.

The same cases are run again with the pump code recalibrated at the run temperature, as the
recalibration while locked would leave it (Control logic, Recalibration while locked). The band in use
is counted at its three taps at the run temperature, with the same scale, count error and code error,
and coded at its crossing there. A band that is no longer eligible there, because its crossing has left
the outer taps, its code the range, or the band the channel, is replaced by the rule's choice among
all four bands at the run temperature, as the relock through a new calibration does. Where no band is
eligible and the band in use still reaches the channel, the band is kept and coded at its nearer outer
tap. These cases give the ``recalibrated`` figures, which no row judges. The rows judge the cases
above, with the codes that the logic writes now.

The plant holds each band's own taps from the VCO part, and the temperature cases use each band's own
taps at their temperature. The part keeps the inputs of the temperature cases in the run folder
(``model/nominal.json``, and ``extreme.json`` in the folder of each temperature that it sweeps).
``python -m kazan.benches.model FOLDER [--constant K]`` runs the temperature cases and the recalibrated
cases again from them, with the channels and the relock on exact counts beside them, for another code
constant K. It needs no simulator.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - figure
     - meaning
   * - ``bandwidth_min_mhz``, ``bandwidth_max_mhz``
     - closed-loop -3 dB bandwidth over both channels, the three relocks and the temperature cases
   * - ``phase_margin_deg``
     - smallest phase margin over the same
   * - ``bandwidth_channels_min_mhz``, ``bandwidth_channels_max_mhz``, ``phase_margin_channels_deg``
     - both channels' cold starts alone
   * - ``lock_time_us``
     - longest lock time of the five cases
   * - ``model_locked_2g40``
     - cold start at 2.40 GHz locked
   * - ``bandwidth_2g40_mhz``, ``bandwidth_2g48_mhz`` and the like
     - each channel with the code that the logic wrote, with its crossover, margin, code, band, Kvco
       and lock tune
   * - ``bandwidth_relock_mhz``, ``phase_margin_relock_deg``, ``pump_code_relock`` and the like
     - 2.48 GHz at the final band, code and lock point of the relock from 2.40 GHz
   * - ``bandwidth_band_step_2g48_mhz``, ``bandwidth_band_step_2g40_mhz`` and the like
     - each band-step relock at its final band, code and lock point on the drifted curve
   * - ``model_cases_refused``
     - cases that fail their own checks or the part's
   * - ``bandwidth_drift_min_mhz``, ``bandwidth_drift_max_mhz``, ``phase_margin_drift_deg``
     - the temperature cases that hold lock
   * - ``drift_lock_lost``
     - temperature cases whose band no longer reaches the channel
   * - ``bandwidth_recalibrated_min_mhz``, ``bandwidth_recalibrated_max_mhz``,
       ``phase_margin_recalibrated_deg``
     - both channels, the relock and the temperature cases with the code recalibrated at the run
       temperature, printed only when none of them loses lock
   * - ``recalibrated_relocks``, ``recalibrated_kept_outside``, ``recalibrated_lock_lost``
     - recalibrated cases that take another band, that keep their band beyond its outer taps, and
       whose band no longer reaches the channel
   * - ``lock_time_CASE_us``
     - each case's lock time
   * - ``loop_filter_r_kohm``, ``loop_filter_c1_pf``, ``loop_filter_c2_pf``
     - the fitted filter
   * - ``varactor_c2_pf``, ``model_c2_pf``
     - the varactor's load on ``tune`` at the lock point, and the model's C2 with it
   * - ``varactor_c2_m40c_pf``, ``varactor_c2_125c_pf``
     - the same load at the temperature cases' extremes
   * - ``model_cpu_s``
     - CPU time of the part with its ngspice runs, without the Icarus runs of the logic cases

Model bench
-----------

The bench ``model`` of the loop's configuration (``python -m kazan.blocks --model``) runs only what the
model part needs, with the blocks bench's own part code, so that a fault that moves a model row reruns
about four minutes a corner instead of the whole blocks bench.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - part
     - runs
   * - ``vco``
     - the preset's taps against the tank's common mode, then each band at its three taps, one tap step
       beyond each outer tap within the pump's compliance, and 20 mV either side of each channel's
       crossing between the outer taps, with no two runs of a band closer than 15 mV. The taps come from
       one first run's common mode and are placed again at each band's own. 24 runs at tt and 29 at
       ss_hot, against 52 and the lock point's runs in the blocks bench.
   * - ``divider``
     - one run of the divider deck at 2.48 GHz with S = 1, for the delay
   * - ``preset``
     - the blocks bench's preset part, for the taps at the common mode and the buffer's settling
   * - ``model``
     - the model part at the corner's own temperature: the filter, the tune load at the lock point, the
       pump at code 37 and at each case's code, and the five logic cases, without the temperature cases

Closer runs would let the few ppm of error in each run's frequency bend the spline's slope. The runs
beyond the outer taps keep the plant's curve from going flat where a lock transient or a band step
takes ``tune`` past a tap.

The bench carries two rows of the project's own on the figures ``bandwidth_channels_min_mhz`` and
``bandwidth_channels_max_mhz``: the closed-loop bandwidth of the cold starts at 2.40 and 2.48 GHz with
the band and code that the logic writes, at the corner's own temperature, against the
specification's 0.7 and 1.3 MHz. The planted fault ``pump_diode_wide``, a pump input diode at the
16-unit leg's sizes, was aimed at ``bandwidth_channels_low`` until commit ce10536, and is now aimed at
the row ``pump_current`` of the shorter ``pump_dc`` bench (note "Planted pump fault not caught by a met row"). The
table's fault line is from the earlier aim.

Model bench runs (``signoff sim signoff/pll.toml model --corner X -j 1``) on a clean copy of commit
38f419a, model with the control logic on the schematic's block results, and with the fault's patch on
a copy of commit 7e456af. CPU time is that of the whole command with its ngspice and Icarus runs.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - VCO runs
     - 24
     - 29
     - not run
   * - band and code at 2.48 GHz, at 2.40 GHz
     - 1, 28 and 2, 29
     - 0, 23 and 0, 23
     - not run
   * - bandwidth at 2.48 and 2.40 GHz, MHz
     - 0.990, 1.006
     - 0.937, 0.946
     - not run
   * - smallest phase margin of the channels, °
     - 60.7
     - 60.1
     - not run
   * - ``bandwidth_channels_low`` and ``_high``
     - met
     - met
     - not run
   * - refused cases
     - none
     - ``relock_band_step``
     - not run
   * - ``lock_time_us``
     - 10.7
     - not printed
     - not run
   * - ``bandwidth_channels_min_mhz`` with ``pump_diode_wide``
     - 0.325, missed
     - 0.290, missed
     - not run
   * - CPU time, s
     - 245
     - 290
     - not run

At ss_hot the band-step relock at 2.48 GHz fails its own checks: it locks at 0.9311 V, below band 1's
low tap of 0.9328 V, with code 25 against 30.5 from the plant's slope there. The bench refuses it, so
``lock_time_us`` is not printed at ss_hot (design note "Lock time taken from a case that failed its
checks"), which is why no row of the model bench judges the lock time. The fault quarters every pump
current and leaves the codes as they are, since the logic codes from the counts alone.

On the same tt corner the blocks bench (``signoff sim signoff/pll.toml blocks --corner tt -j 1``,
in the shared working copy, with the model and prediction parts of commit 38f419a) gives 0.994 and 1.007 MHz, codes 28 and 29 and Kvco 278.6 MHz/V at
2.48 GHz against 277.3 from the model bench's runs, and ``lock_time_us`` 10.4. It took 1368 s of CPU,
89 s of it in the prediction part, which now predicts each band at every third point of the VCO
sweep, both ends included (20 tank runs against 52, 0.49% Kvco and 0.077% tuning error).

Results at the corners
----------------------

Model figures from the blocks bench (``signoff sim signoff/pll.toml blocks --corner X -j 1``), on the
schematic's block results at that corner, each from one working run of the whole bench outside CI,
on commit 48cdb22 at ss_hot and tt and on commit aedf4d5 at ff_cold. The two commits differ in the
logic's arithmetic and in the model's recalibrated case where no band is eligible, which occurs only
at ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - ss_hot
     - tt
     - ff_cold
   * - band and code at 2.48 GHz
     - 0, 22
     - 1, 28
     - 2, 32
   * - band and code at 2.40 GHz
     - 0, 24
     - 2, 29
     - 3, 33
   * - bandwidth at 2.48 and 2.40 GHz, MHz
     - 0.899, 0.986
     - 0.996, 1.009
     - 0.998, 1.000
   * - phase margin at 2.48 and 2.40 GHz, °
     - 60.3, 59.8
     - 60.7, 60.7
     - 59.8, 59.8
   * - bandwidth calibrated at -40 °C and run at 125 °C, MHz
     - 1.229 to 1.456
     - 1.196 to 1.445
     - 1.245 to 1.526
   * - bandwidth calibrated at 125 °C and run at -40 °C, MHz
     - 0.615 to 0.690, three cases unlocked
     - 0.615 to 0.859
     - 0.625 to 0.888
   * - smallest phase margin of the temperature cases, °
     - 55.9
     - 58.1
     - 54.5
   * - bandwidth with the code recalibrated at the run temperature, MHz
     - 0.746 to 1.079
     - 0.828 to 1.057
     - 0.890 to 1.087
   * - smallest phase margin with the code recalibrated, °
     - 59.3
     - 60.6
     - 59.5
   * - ``recalibrated_relocks``, ``recalibrated_lock_lost``
     - 3, 0
     - 2, 0
     - 1, 0
   * - ``lock_time_us`` (its case)
     - 18.4 (band step at 2.40 GHz)
     - 10.7 (relock from 2.40 to 2.48 GHz)
     - 15.2 (band step at 2.40 GHz)
   * - ``model_locked_2g40``
     - 1
     - 1
     - 1
   * - ``model_cpu_s``
     - 189
     - 386
     - 183

At the corner's own temperature both channels lie within 0.90 to 1.01 MHz and 59.8 to 60.7° of
margin. In the temperature cases the lock point slides along the curve between the extremes, and the
gain with it, which leaves ``bandwidth_min_mhz`` and ``bandwidth_max_mhz`` outside their limits at
every corner and ``phase_margin_deg`` below 55° at ff_cold. With the code recalibrated at the run
temperature every case lies inside 0.7 to 1.3 MHz with at least 59.3° of margin, and no case is left
without a band. At ff_cold one case keeps its band beyond the top tap (``recalibrated_kept_outside`` is
1) and reads 0.960 to 1.033 MHz. The logic does not recalibrate yet, so the rows judge the codes that
it writes now (design note "Loop gain after a temperature change").

These runs predate the refusal of failed cases. Since commit 7e456af a case that fails its checks
leaves ``lock_time_us``, ``bandwidth_min_mhz``, ``bandwidth_max_mhz`` and ``phase_margin_deg``
unprinted. The model bench at ss_hot refuses the band-step relock at 2.48 GHz (Model bench). The blocks
bench has been run since only at tt, where no case is refused.

Design point
------------

At |Kvco| = 333 MHz/V, N = 31, R = 8.04 kΩ, C1 = 120.6 pF, C2 = 8.67 pF (the drawn 6.8 pF and the varactor's load) and Icp = 0.93 × 50 µA the model
gives a 0.601 MHz crossover, 60.8° of margin, a 0.929 MHz bandwidth and 1.7 dB of peaking (model,
no divider delay). The 564 ps of divider delay at tt costs 0.2°. The rows' limits of 0.7 and 1.3 MHz
lie at 0.741 and 1.411 times this loop gain, whose geometric mean of 1.023 gives 0.950 MHz. The filter is the first one, of 13.4 kΩ, 72 pF and 5.2 pF at 200 MHz/V, scaled by 0.6 in impedance for the 400 µm varactor's Kvco, so the loop and these figures are unchanged.
