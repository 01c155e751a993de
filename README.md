# kazan-tank

kazan-tank is a 2.4 GHz integer-N charge-pump PLL for SKY130. It generates the sampling clock of a 2.40 or 2.48 GS/s ADC. An 80 MHz reference is multiplied by N = 30 or 31. The oscillator is an LC tank. It is tuned by inversion-mode pfet_01v8_lvt varactors and a 2-bit MIM bank. Its tuning curve and gain are predicted from the large-signal effective capacitance of the varactors: the fundamental of C(v(t)) over a tank cycle, with the tank's harmonics. This prediction is compared with the small-signal and step-approximation averages. The IP runs from 1.8 V ±5% over -40 to 125 °C. Its users read the kazan-tank datasheet, in the `doc` folder beside the other documents.

## Block diagram

```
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
```

Kvco is negative, because the varactor capacitance rises with tune. The PFD's `up` output (reference leads) therefore drives the pump's sink and `dn` its source. Each block is a hand-written SPICE subcircuit in `analog/`. The top level `analog/pll.sp` joins them with an estimated wire capacitance on every net between blocks. The TSPC prescaler is the one drawn block. The Magic script `layout/prescaler.tcl` draws it from the kit's device generators, and every bench of the loop simulates its extracted netlist in place of its schematic (Prescaler layout). The coil is a pi model of ideal elements and stays outside any drawn block. The control logic `pll_ctrl` in `rtl/` is synthesisable SystemVerilog clocked by the reference. It calibrates each band at three preset taps over 8192-cycle windows, chooses the band and writes the pump code from the local slope, releases `tune_hold`, and reports lock and loss of lock from a gapless Gray-coded count of `div_clk`.


## Results

Figures are from one CI run, `.ci/run` on a fresh clone of commit ae36a48 with an empty HOME on eight cores, unless a row says otherwise. `signoff/pll.toml` ended in SIGNOFF OPEN, with 35 of 38 items passed and every failed item on the pending list, and its three planted faults caught. `signoff/prescaler.toml` and `signoff/crossings.toml` ended in SIGNOFF PASS. Each row gives the worst of tt, ss_hot and ff_cold, or of the mismatch samples where the row has them, as signoff's report of that run gives it (`make datasheet` writes the same table to the datasheet). Figures marked schematic come from transistor simulation of the blocks' schematics with estimated wire loads, with the extracted prescaler wherever the bench holds the divider. Figures marked model come from the z-domain loop model with parameters from the blocks of the same bench at the same corner. The jitter is an estimate from simulated sensitivities and device noise.

| row | limit | worst figure | where | from | status |
|---|---|---|---|---|---|
| band_low | at most 2.38 GHz | 2.239 GHz | ff_cold | schematic, extracted prescaler | met |
| band_high | at least 2.5 GHz | 2.655 GHz | ss_hot | schematic, extracted prescaler | met |
| band_overlap | at least 30% | 61.47% | ss_hot | schematic, extracted prescaler | met |
| lock_tt | at least 1 | locked | tt | schematic, extracted prescaler | met |
| lock_corners | at least 1 | locked | tt | schematic, extracted prescaler | met |
| lock_2g40 | at least 1 | locked | tt | model with the control logic | met |
| bandwidth_low | at least 0.7 MHz | not measured: 1 of 3 runs gave no value: at ss_hot, no line 'bandwidth_min_mhz = number' was printed (only: band_low_ghz, band_high_ghz, band_overlap_pct, band_span_min_pct, steepest_tune_low_v, steepest_tune_high_v, tap_band0_low_v, tap_band0_middle_v and 236 more) | model | not measured, pending |
| bandwidth_high | at most 1.3 MHz | not measured: 1 of 3 runs gave no value: at ss_hot, no line 'bandwidth_max_mhz = number' was printed (only: band_low_ghz, band_high_ghz, band_overlap_pct, band_span_min_pct, steepest_tune_low_v, steepest_tune_high_v, tap_band0_low_v, tap_band0_middle_v and 236 more) | model | not measured, pending |
| phase_margin | at least 55 deg | not measured: 1 of 3 runs gave no value: at ss_hot, no line 'phase_margin_deg = number' was printed (only: band_low_ghz, band_high_ghz, band_overlap_pct, band_span_min_pct, steepest_tune_low_v, steepest_tune_high_v, tap_band0_low_v, tap_band0_middle_v and 236 more) | model | not measured, pending |
| jitter | at most 1.5 ps rms | 0.8117 ps rms | ss_hot | model | met |
| jitter_stretch | at most 1.2 ps rms | 0.8117 ps rms | ss_hot | model | met on the schematic, stretch |
| lock_time | at most 20 µs | 14.04 µs | ss_hot | model with the control logic | met |
| spur | at most -40 dBc | -97.28 dBc | ss_hot | schematic | met |
| static_phase_error | at most 30 ps | 9.916 ps | ss_hot | schematic | met |
| static_phase_error_mismatch | at most 30 ps | 14.24 ps | tt sample 7 | schematic | met |
| power | at most 36 mW | 15.36 mW | tt | schematic, extracted prescaler | met |
| model_kvco | at most 20% | 1.37% | tt | schematic, extracted prescaler | met |
| model_step | at most 20% | 6.139% | tt | schematic, extracted prescaler | met |
| kvco_prediction | at most 20% | 0.8823% | ss_hot | schematic, extracted prescaler | met |
| tuning_prediction | at most 1% | 0.1721% | tt | schematic, extracted prescaler | met on the schematic, stretch |
| divider_margin | at least 2.75 GHz | 2.75 GHz | tt | schematic, extracted prescaler | met |
| output_swing | at least 0.6 V | 1.022 V | ss_hot | schematic | met |
| logic_bench | at most 0 | 0 | tt | logic simulation | met |
| logic_reset | at most 0 | 0 | tt | logic simulation | met |
| flow_route | at most 0 | 0 | tt | flow | met |
| flow_setup_slow | at least 0 ns | 0.2005 ns | tt | flow | met |
| flow_hold_slow | at least 0 ns | 0.2921 ns | tt | flow | met |
| flow_setup_fast | at least 0 ns | 2.307 ns | tt | flow | met |
| flow_hold_fast | at least 0 ns | 0.105 ns | tt | flow | met |
| bias_temperature_pump | at most 5% | 2.145% | ff_cold | schematic | met |
| bias_temperature_vco | at most 5% | 1.771% | ss_hot | schematic | met |
| kvco_temperature_drift | at most 10% | 6.959% | ff_cold | schematic | met |
| divide_ratio_30 | exactly 30 | 30 | tt | schematic, extracted prescaler | met |
| divide_ratio_31 | exactly 31 | 31 | tt | schematic, extracted prescaler | met |
| hold_charge | within -1 and 1 fC | 0.1453 fC | tt | schematic | met |
| static_phase_error_ends | at most 30 ps | 17.63 ps | ff_cold | schematic | met |
| static_phase_error_ends_mismatch | at most 30 ps | 29.14 ps | tt sample 8 | schematic | met |
| release_step | at most 5 mV | 1.565 mV | ff_cold | schematic | met |
| bandwidth_channels_low | at least 0.7 MHz | 1.015 MHz | ff_cold | model with the control logic | met |
| bandwidth_channels_high | at most 1.3 MHz | 1.145 MHz | ss_hot | model with the control logic | met |
| prescaler_max_input | at least 2.75 GHz | 3.225 GHz | ss_hot | extracted layout | met |

The feed that holds the tank amplitude and the re-centred tank meet `kvco_temperature_drift` at every corner, and with the confirm step on the planner's eligibility test every band-step relock passes, at ss_hot too. At ss_hot two temperature cases calibrated at 125 °C at +0.85 of a tap step lose lock at -40 °C, where the channel needs about 1.53 V of `tune` against the pump's ceiling of 1.51 V, so the blocks bench prints no `bandwidth_min_mhz`, `bandwidth_max_mhz` or `phase_margin_deg` there and those three rows stay open (note "Kvco drift at ss_hot from a lock point on band 0's shoulder"). The model takes the pump's gain from the pulse deck, which reads 1.27 to 1.40 times the DC current with the reworked PFD, and the code constant of 6880 is centred for it (note "Loop bandwidth above its limit with the pulse gain"). Every open item is on the pending list `signoff/pending`, with its best figure and reason, the lines of the jitter budget that are over their share among them.

### Lock on transistors at the corners

The `loop` bench takes the specification's two-run form at every corner. It takes the VCO near its lock points, finds the preset from short open-loop runs of the whole deck with `tune` held, then runs the settling run `settle` (a stand-in oscillator and divider fitted at the corner, with the transistor PFD, pump, filter, preset and bias) and ten reference cycles of the whole transistor deck, `check` with a 100 ps phase step and `check_lock` without it. The model is compared with the difference of the two. The model's C2 is the filter's own plus the varactor's load on `tune`, read by one run of the tune load deck at the preset's band and `tune` with the tank oscillating, and the stand-in oscillator carries the same load as a capacitor on its `tune` pin, so that the settling run sees the C2 of the whole deck. Lock needs a phase error under 20 ps over the last 40 reference cycles, the mean of the last 20 within 3 ps of the 20 before, the right count in every cycle, and a run at least 3 µs long that lasts until the model with its gain 20% low passes the same test. Every deck that holds the dividers or the PFD starts their dynamic nodes from the state that tt and ss_hot settle in, and the simulation runner fails a deck that falls back to ngspice's transient operating point (note "Runs at ff_cold stopped in the transient operating point").

| corner | settle, worst of the last 40 cycles | preset error | power | Kvco against the model | step against the model |
|---|---|---|---|---|---|
| tt | 5.24 ps | 7.14 ppm | 15.38 mW | 0.058% | 0.688% |
| ss_hot | 18.96 ps | -0.42 ppm | 13.19 mW | 0.883% | 2.85% |
| ff_cold | 12.40 ps | 5.88 ppm | 18.15 mW | 0.836% | 9.96% |

The whole-deck run to settling is `make loop-settle CORNER=x`, outside CI. Lock there needs every phase error of the last 40 cycles under 20 ps and the means of the last two groups of 20 within 3 ps. Since commit 1c2530a the run uses a relative tolerance of 1e-4. At ngspice's default of 1e-3 the varactors' charge under the tank's swing drove a false current of tens of nA into `tune` and held ss_hot 26 ps off (note "Whole deck at ss_hot held off lock by the solver's tolerance"). The runs were not repeated on the design of this CI run.

| corner | commit, tolerance | verdict | worst of the last 40 cycles | mean | change of the half means | time steps | CPU |
|---|---|---|---|---|---|---|---|
| tt | a92a73e, 1e-4 | locked | 14.8 ps | -13.8 ps | 0.82 ps | 440,784 | 2280 s |
| ss_hot | a92a73e, 1e-4 | locked | 7.96 ps | 7.42 ps | 0.68 ps | 384,105 | 1947 s |
| ff_cold | a92a73e, 1e-4 | not run, its start run stopped in the transient operating point before the dividers and the PFD got their initial state | | | | | |
| ff_cold | 0e98450, 1e-3 | locked | 14.9 ps | -14.7 ps | 0.38 ps | 381,716 | 1559 s |
| ss_hot | 0e98450, 1e-3 | not locked | 26.2 ps | 25.7 ps | 0.75 ps | 381,758 | 1453 s |

The CPU times of a92a73e were taken on a machine that also carried a CI run, so they are upper bounds.

![lock transient at tt](doc/lock_tt.png)

![lock transient at ss_hot](doc/lock_ss_hot.png)

![lock transient at ff_cold](doc/lock_ff_cold.png)

The lock plots are written by `make lock-plots` from the whole-deck runs above, tt and ss_hot from those of a92a73e and ff_cold from that of 0e98450. They give the cycle mean of `tune`, because the tank's second harmonic reaches `tune` through the varactors, and the up and dn widths at half supply.

### Tuning and phase noise

![tuning curves at tt](doc/tuning_tt.png)

![phase noise by source at ss_hot](doc/phase_noise.png)

`make plots` writes the tuning plot from the typical-corner run of the blocks bench that `make` leaves, and `make phase-noise-plot` the phase noise by source from the blocks bench at ss_hot that `make check` leaves. Both plots above are from the CI run of ae36a48, the tuning curves at tt and the phase noise at ss_hot, written by `python -m kazan.plots` and `python -m kazan.benches.noise --plot` from that run's folders. The jitter by source at every corner and channel, against the budget, is in the datasheet (section Phase noise and jitter), from the same run. At ss_hot and 2.48 GHz it gives 0.365 ps for the oscillator devices, 0.338 ps for the feed and bias flicker, 0.370 ps for the pump and 0.601 ps for the filter resistor, an estimate from simulated sensitivities and device noise (noise part of the blocks bench, model on the schematic), so three lines are over their share of the budget while the total of 0.812 ps meets the row.


### Prescaler layout

![prescaler layout](doc/prescaler_layout.png)

The prescaler is drawn by `layout/prescaler.tcl` (`make layout`), and the plot above is written from its GDS by `layout/plot.py` (`make layout-plot`). The flip-flops are mirror images about a metal2 clock spine, with the pmos in one n-well row and the nmos below, under continuous well and substrate taps (Prescaler layout). In the CI run of commit 73e4ec7 the configuration `signoff/prescaler.toml` passed DRC in both decks and LVS, with a cell area of 180.19 um² (`prescaler.area_um2`, 15.50 um by 11.63 um), and LVS caught its planted fault.

| corner | extracted, CI run of 73e4ec7 | schematic, `signoff sim --schematic` on 107c3e1 | extracted to schematic |
|---|---|---|---|
| tt | 4.000 GHz | 4.888 GHz | 0.82 |
| ss_hot | 3.225 GHz | 4.388 GHz | 0.73 |
| ff_cold | 4.575 GHz | 5.200 GHz | 0.88 |

The table gives `prescaler.max_input_ghz`, the lower of the highest frequencies at which the prescaler divides by 2 and by 3. The division by 3 sets it at every corner, because its path crosses the cell twice (note "Prescaler's division by 3 slowed by its drawn wire"). The blocks bench's divider margin runs 2.75 GHz outright for each swallow count and searches no higher, so `divider_margin` reads 2.75 GHz wherever the divider divides there, and one bisection step toward 2.48 GHz where it does not. It does not show how far above that the divider works (3.612 GHz at ss_hot on the prescaler's schematic and 2.905 GHz on its extracted layout, blocks bench, CI runs of 6ce42b0 and 0e98450).

### Control logic flow

`pll_ctrl` goes through the stock OpenROAD-flow-scripts on sky130hd with `flow/run.sh`, its `flow/config.mk` and `flow/constraint.sdc`, at a slow corner (ss, 1.60 V, 100 °C) and a fast corner (ff, 1.95 V, -40 °C) with a 5% derate (Control logic flow). The bench `flow` read these figures from the flow's reports in the two-core CI run of commit a95d6ab. The earlier column is the flow of commit 964cab1, before the planner's registers were narrowed, run by the same bench outside CI.

| figure | a95d6ab | 964cab1 |
|---|---|---|
| router violations | 0 | 0 |
| worst setup slack, slow | 0.3388 ns | 0.2005 ns |
| worst hold slack, slow | 0.2421 ns | 0.2921 ns |
| worst setup slack, fast | 2.3611 ns | 2.3073 ns |
| worst hold slack, fast | 0.1091 ns | 0.105 ns |
| cells, tap cells excluded | 10,224 | 12,651 |
| flip-flops | 983 | 1,118 |
| cell area | 77,300 um² | 88,156 um² |
| core area | 138,173 um² | 257,159 um² |
| utilisation | 55.9% | 34.3% |
| CPU time of the flow's steps | 1,748 s | 2,047 s |

The cell area is 12% under that of 964cab1, where finding 61 of the design review asks for at most half. Most of it is the planner's adders rather than its registers, and this stays on the pending list as `controller_area`. The core is sized for 50% utilisation in place of 30%. Detailed routing takes 1,217 s of the flow's CPU and global routing with its timing repair 268 s.

### CI time

The CI run of a95d6ab ran on a fresh clone with an empty HOME and ../shared beside it, pinned to two cores (`taskset -c 0,1`) of a machine whose other cores were idle, under `../shared/tools/cpu-by-bench`: 77.4 minutes of wall time and 150.7 CPU minutes for the whole of `.ci/run`, against 80 minutes and 150 CPU minutes. The table gives the CPU of each bench, sampled every 2 s from each process's working folder, 136.1 of the 150.7 minutes. The flow's processes work in the flow's own folder, so its row is that folder's.

| bench | corners and samples | CPU | budget |
|---|---|---|---|
| blocks | tt, ss_hot, ff_cold | 14.7, 12.8 and 13.4 min | 12 a corner |
| loop | tt, ss_hot, ff_cold | 8.0, 7.5 and 8.4 min | 7 a corner |
| model | tt, ss_hot, ff_cold | 3.7, 3.3 and 3.7 min | 4 a corner |
| flow | slow and fast, `NUM_CORES` 2 | 28.8 min | 15 |
| pump_ends | three corners and ten samples at tt | 9.7 min | 10 |
| pump | three corners and ten samples at tt | 4.8 min | |
| logic | all cases and the reset check | 3.1 min | |
| faults | `swallow_from_tc`, `pump_diode_wide`, `lock_sample_rising` | 1.2, 0.6 and 0.1 min | 9 together |
| prescaler (`signoff/prescaler.toml`) | tt, ss_hot, ff_cold | 4.7 min | |
| crossings (`signoff/crossings.toml`) | bands and pump_ends at two crossings | 2.4 min | |
| divider, pump_dc, pump_hold, pump_release, slip | three corners, slip once | 1.4, 0.7, 0.4, 1.0 and 0.1 min | |
| pytest, the environment and the layout | | 1.6 min | 15 |

The blocks, loop and flow benches are over their budgets, and the whole is 0.7 CPU minutes over 150 (pending row `ci_cpu_budget`). The cuts of this run are in the notes "Blocks and model benches over their CPU budgets", "Blocks bench parts' CPU", "Loop bench over its CPU budget", "Pump benches' CPU time", "Logic cases' CPU" and "CI over its CPU budget".

The whole-deck settling runs of `make loop-settle` take 1500 to 2300 s of CPU a corner (Loop model). `make` on a fresh clone of commit 7690894 built the layout, ran the blocks, divider, pump and loop benches at tt in turn, each with two cores, and drew the tuning and lock plots in 47.4 minutes of wall time and 78.8 minutes of CPU on this machine, and then exited with an error, because the blocks bench missed `bandwidth_low` and `bandwidth_high` at tt. Its benches have changed since that run.

## Ports

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5% |
| ref_in | in | 80 MHz reference at CMOS levels from a pad, driven from 50 Ω with 200 ps edges into about 1 pF of pad and ESD. The static phase error is given for this source. In schematic runs outside the project's benches, a faster edge at `ref_in`, such as an on-chip buffer's, missed 30 ps at the high tap of the lock window |
| clk_out_p, clk_out_n | out | CML sampling clock to the ADC |
| div_clk | out | divided clock to the control logic |
| pll_en | in | enables the bias, and through it the VCO, buffers and dividers |
| band1, band0 | in | MIM bank code, 0 is the highest band |
| pump_code5 to pump_code0 | in | pump current, 1.25 µA a step |
| tune_hold | in | high: the preset buffer drives `tune` from the tap that `tune_sel` selects, both pump switches are off and the PFD is held in reset; both are released together when it falls |
| tune_sel1, tune_sel0 | in | 00 low tap, 01 middle tap, 10 high tap, 11 middle tap |
| program3 to program0, swallow | in | P and S, N = 2P + S |

## Set-up

The project needs ngspice, Icarus Verilog, Yosys with `read_slang`, Magic and Netgen with the SKY130 kit under `$PDK_ROOT`, OpenROAD with the OpenROAD-flow-scripts under `$FLOW_HOME` for the flow bench, KLayout's Python module in `$PYTHON_EXE` for the layout plot, Python 3.11 with `venv`, GNU make, and the sign-off command `signoff`, which is installed on the design machines and is not part of this repository. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is on the pending list `signoff/pending`.

```
make          # the layout, the typical-corner benches (blocks, divider, pump, loop) and the tuning and lock plots from them
make check    # the test command: pytest, then the layout and signoff run on every configuration in signoff/, failing at the end if any failed
make layout   # build/layout/prescaler.gds from layout/prescaler.tcl, failing unless the kit's Magic rc file is there and Magic writes a new GDS
make layout-plot  # doc/prescaler_layout.png from that GDS, by layout/plot.py
```

`make` builds a virtual environment in `build/venv` from `requirements.txt`. The specification names the packages numpy, scipy and control for the model, and all three are served, with cocotb for the logic bench and matplotlib for the plots. `.ci/run` installs what CI needs and calls `make check`.

## Verification

The configuration `signoff/pll.toml` is of kind models. It includes the locked limits `signoff/pll.limits.toml` and lists the fourteen leaf blocks as cells with their schematics, and the prescaler with its layout, so that its benches simulate the prescaler's extracted netlist. Its benches are:

| bench | kind | what it runs |
|---|---|---|
| blocks | command, `python -m kazan.blocks` | VCO bands and Kvco within the pump's compliance with each band's slope at its taps, varactor C-V sweeps and the large-signal prediction, divider margin, output swing, preset taps and settling, bias currents, the pump's spur, then the loop model with `pll_ctrl` in cocotb around the plant at that corner's parameters (bandwidth, margin, lock time, lock at 2.40 GHz), and the jitter estimate |
| loop | command, `python -m kazan.blocks --loop` | the VCO near its lock points, the preset from open-loop runs of the whole deck, the settling run and the ten whole-deck cycles against the model |
| model | command, `python -m kazan.blocks --model` | the VCO near its taps and lock points, one divider run for the delay, the preset, then the model and the logic's cases at the corner's own temperature (rows `bandwidth_channels_low` and `bandwidth_channels_high`), short so that the fault that moves a model row reruns it alone |
| divider | command, `python -m kazan.blocks --parts ratio` | tank cycles in each `div_clk` period with S = 0 and S = 1 |
| pump | deck, `benches/pump.sp` | PFD, pump and filter at the lock point, the divided edge servoed to the pump's charge balance, with ten fixed-seed mismatch samples at tt |
| pump_ends | deck, `benches/pump_ends.sp` | the same at the low and the high preset tap, the ends of the lock window |
| pump_hold | deck, `benches/pump_hold.sp` | charge on `tune` while `tune_hold` is high |
| pump_dc | deck, `benches/pump_dc.sp` | the pump's DC source and sink currents at code 40 against 40 steps of 1.25 µA |
| pump_release | deck, `benches/pump_release.sp` | the step of `tune` when `tune_hold` falls, at the low and the high tap |
| logic | command, `python -m kazan.logic` | the cocotb cases of `pll_ctrl` in Icarus around the plant, and the reset check |
| slip | command, `python -m kazan.logic --case ...` | the logic bench's three slip cases alone, one divider cycle lost while locked |
| flow | command, `python -m kazan.flow` | `pll_ctrl` through the stock OpenROAD flow on sky130hd (`flow/run.sh`), read from the flow's own reports: router violations, the worst setup and hold slack at the slow and fast corners, cells, flip-flops, cell area and core area (Control logic flow) |

The configuration `signoff/prescaler.toml` is of kind analog. It includes the locked limits `signoff/prescaler.limits.toml`, holds the prescaler as its one cell with its layout from `build/layout/` and its schematic, extracts capacitance only, and runs DRC in both decks, LVS and the bench `prescaler` (command, `python -m kazan.blocks --parts prescaler`). That bench clocks the prescaler from the converter `cml_to_cmos`, driven by the tank's sine through the coil's 210 ohm, loads it with both counters and their wire, and searches the highest input frequency at which it divides by exactly 2 with `mc` low and by exactly 3 with `mc` high. Its planted fault `layout_missing_via` leaves out one via in the layout script and is caught by LVS.

The configuration `signoff/crossings.toml` is of kind models, with the same cells as `signoff/pll.toml` and only the crossings `ss_cold` and `ss_cold_passives_low` (ss, 1.71 V, -40 °C, high and low passives). Its bench `bands` (command, `python -m kazan.blocks --parts bands`) runs each band at the ends of the pump's compliance and halfway, and its rows of the project's own `crossing_band_low`, `crossing_band_high` and `crossing_band_overlap` hold the bands there to the specification's band rows. Its deck bench `pump_ends` holds the static phase error at the window's ends there to 30 ps in the row `crossing_ss_cold_ends`.

The rows of the project's own beside the specification's are `bias_temperature_pump`, `bias_temperature_vco`, `kvco_temperature_drift`, `divide_ratio_30`, `divide_ratio_31`, `hold_charge`, `static_phase_error_ends`, `static_phase_error_ends_mismatch`, `release_step`, `pump_current`, `bandwidth_channels_low`, `bandwidth_channels_high` and `lock_slip`. The planted faults of `signoff/pll.toml` are a swallow counter that ignores `swallow` (caught by `divide_ratio_30`), a pump input diode with the sizes of the 16-unit leg, which runs every mirror of the pump at about a quarter of its current (caught by `pump_current` of the pump_dc bench, 73.7 to 73.8% against 5%, schematic, runs of commit ce10536 on a patched copy), and a lock detector whose first synchroniser stage samples on the rising edge of `ref_clk` (caught by `lock_slip` of the slip bench, whose three cases it fails, and also by the logic bench's `jitter_skew_sweep`). The layout fault of `signoff/prescaler.toml` is a missing via, caught by LVS.

The control logic is described in Control logic, the loop model in Loop model, the jitter estimate in Jitter estimate, and the runs at the crossings of process, supply, temperature and passives in Crossings, all in the `doc` folder. Those crossings run outside CI with `make crossings`.

The behavioural stand-ins in `benches/behavioural/` have the ports of the blocks. The loop was first closed on them and then on transistors, one group of blocks at a time. The settling run uses the stand-in oscillator and divider of `benches/behavioural/settling/`, fitted at each corner.

Design failures met on the way are kept as notes in `doc/notes`. The findings of the design review and the tests that cover them are in Design review.
