# kazan-tank

kazan-tank is a 2.4 GHz integer-N charge-pump PLL for SKY130. It generates the sampling clock of a 2.40 or 2.48 GS/s ADC. An 80 MHz reference is multiplied by N = 30 or 31. The oscillator is an LC tank. It is tuned by inversion-mode pfet_01v8_lvt varactors and a 2-bit MIM bank. Its tuning curve and gain are predicted from the large-signal effective capacitance of the varactors: the fundamental of C(v(t)) over a tank cycle, with the tank's harmonics. This prediction is compared with the small-signal and step-approximation averages. The IP runs from 1.8 V ±5% over -40 to 125 °C. The datasheet for its users is `doc/datasheet.rst`.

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

Kvco is negative, because the varactor capacitance rises with tune. The PFD's `up` output (reference leads) therefore drives the pump's sink and `dn` its source. Each block is a hand-written SPICE subcircuit in `analog/`. The top level `analog/pll.sp` joins them with an estimated wire capacitance on every net between blocks. The TSPC prescaler is the one drawn block. The Magic script `layout/prescaler.tcl` draws it from the kit's device generators, and every bench of the loop simulates its extracted netlist in place of its schematic (`doc/layout.rst`). The coil is a pi model of ideal elements and stays outside any drawn block. The control logic `pll_ctrl` in `rtl/` is synthesisable SystemVerilog clocked by the reference. It calibrates each band at three preset taps over 8192-cycle windows, chooses the band and writes the pump code from the local slope, releases `tune_hold`, and reports lock and loss of lock from a gapless Gray-coded count of `div_clk`.

## Results

Figures are from the CI run of `.ci/run` on a fresh clone of commit 0138b17 with an empty HOME, unless a row says otherwise. That run ended in SIGNOFF FAIL for `signoff/pll.toml`: at ff_cold the loop bench's start runs and the blocks bench's noise part were stopped by the simulation runner's 30-minute wall-time limit. Both decks fell back to ngspice's transient operating point after gmin and source stepping failed, and in separate runs the start runs had used 25 minutes and the divider edges 15 minutes of their own CPU without ending, so the cause lies in the decks at ff_cold and not in the load of the machine. Both commands exited with an error at ff_cold and signoff took none of their figures there. Every row of the blocks and loop benches therefore failed in that run for want of ff_cold (16 of 35 items passed), and the planted fault `pump_diode_wide` could not be judged, because its row `lock_time` failed without the fault too. The other two planted faults were caught. Where a row below gives an ff_cold figure of the blocks bench, it is the figure that the bench printed before its noise part stopped. `lock_corners`, `model_kvco`, `model_step`, `jitter` and `jitter_stretch` have no ff_cold figure from that run. Commit 53dbacb limits each simulation by its own CPU time instead of wall time, but the operating point at ff_cold is open (note "Runs at ff_cold stopped in the transient operating point", pending item `ff_cold_operating_point`), and CI has not been run again since. Each row gives the worst of tt, ss_hot and ff_cold, or of the mismatch samples where the row has them. Figures marked schematic come from transistor simulation of the blocks' schematics with estimated wire loads. Where the bench holds the divider (the oscillator and divider parts of the blocks bench, the loop and the divider bench), the prescaler in it is its extracted layout, with capacitance only, and the row says so. Figures marked model come from the z-domain loop model with parameters from the blocks bench at the same corner. The jitter is an estimate from simulated sensitivities and device noise. The prescaler's row is from the CI run of 0e98450.

| row | limit | worst figure | where | bench | from | status |
|---|---|---|---|---|---|---|
| band_low | at most 2.38 GHz | 2.328 GHz | ff_cold | blocks | schematic, extracted prescaler | met as printed, failed in CI for want of ff_cold |
| band_high | at least 2.5 GHz | 2.553 GHz | ss_hot | blocks | schematic, extracted prescaler | met as printed, failed in CI for want of ff_cold |
| band_overlap | at least 30% | 51.61% | ss_hot | blocks | schematic, extracted prescaler | met as printed, failed in CI for want of ff_cold |
| lock_tt | at least 1 | locked | tt | loop | schematic, extracted prescaler | met |
| lock_corners | at least 1 | locked at tt and ss_hot, not measured at ff_cold in CI (wall-time limit) | ff_cold | loop | schematic, extracted prescaler | failed in CI |
| lock_2g40 | at least 1 | locked | tt, ss_hot and ff_cold | blocks | model with the control logic | met as printed, failed in CI for want of ff_cold |
| bandwidth_low | at least 0.7 MHz | 0.6143 MHz, and not printed at ss_hot | tt | blocks | model | missed |
| bandwidth_high | at most 1.3 MHz | 1.523 MHz, and not printed at ss_hot | ff_cold | blocks | model | missed |
| phase_margin | at least 55 deg | 54.42 deg, and not printed at ss_hot | ff_cold | blocks | model | missed |
| jitter | at most 1.5 ps rms | 0.9772 ps rms at 2.40 GHz, not measured at ff_cold in CI (wall-time limit) | ss_hot | blocks | model | failed in CI |
| jitter_stretch | at most 1.2 ps rms | 0.9772 ps rms, not measured at ff_cold in CI | ss_hot | blocks | model | failed in CI |
| lock_time | at most 20 us | 18.85 us, and 15.4 us printed at ff_cold | ss_hot | blocks | model with the control logic | met at tt and ss_hot, failed in CI at ff_cold |
| spur | at most -40 dBc | -84.98 dBc | ff_cold | blocks | schematic | met as printed, failed in CI for want of ff_cold |
| static_phase_error | at most 30 ps | 13.35 ps | ss_hot | pump | schematic | met |
| static_phase_error_mismatch | at most 30 ps | 23.00 ps | tt, sample 1 of 10 | pump | schematic | met |
| power | at most 36 mW | 15.38 mW | tt, where the specification sets it | loop | schematic, extracted prescaler | met |
| model_kvco | at most 20% | 0.9854%, not measured at ff_cold in CI | ss_hot | loop | schematic, extracted prescaler | failed in CI |
| model_step | at most 20% | 3.560%, not measured at ff_cold in CI | tt | loop | schematic, extracted prescaler | failed in CI |
| kvco_prediction | at most 20% | 0.7755% | ss_hot | blocks | schematic, extracted prescaler | met as printed, failed in CI for want of ff_cold |
| tuning_prediction | at most 1% | 0.08413% | tt | blocks | schematic, extracted prescaler | met as printed, failed in CI for want of ff_cold |
| divider_margin | at least 2.75 GHz | 2.905 GHz | ss_hot | blocks | schematic, extracted prescaler | met as printed, failed in CI for want of ff_cold |
| output_swing | at least 0.6 V | 0.9758 V | ss_hot | blocks | schematic | met as printed, failed in CI for want of ff_cold |
| logic_bench | at most 0 | 0 failures of 20 cases | no corner | logic | logic simulation | met |
| logic_reset | at most 0 | 0 unknown outputs | no corner | logic | logic simulation | met |
| flow_route | at most 0 | 0 | slow and fast | flow | routed layout | met |
| flow_setup_slow | at least 0 ns | 0.2355 ns | slow | flow | routed layout, OpenRCX | met |
| flow_hold_slow | at least 0 ns | 0.2332 ns | slow | flow | routed layout, OpenRCX | met |
| flow_setup_fast | at least 0 ns | 2.3511 ns | fast | flow | routed layout, OpenRCX | met |
| flow_hold_fast | at least 0 ns | 0.0775 ns | fast | flow | routed layout, OpenRCX | met |
| bias_temperature_pump | at most 5% | 2.145% | ff_cold | blocks | schematic | met as printed, failed in CI for want of ff_cold |
| bias_temperature_vco | at most 5% | 1.771% | ss_hot | blocks | schematic | met as printed, failed in CI for want of ff_cold |
| divide_ratio_30 | exactly 30 | 30 | tt, ss_hot and ff_cold | divider | schematic, extracted prescaler | met |
| divide_ratio_31 | exactly 31 | 31 | tt, ss_hot and ff_cold | divider | schematic, extracted prescaler | met |
| hold_charge | within ±1 fC | -0.3318 fC | tt | pump_hold | schematic | met |
| static_phase_error_ends | at most 30 ps | 16.02 ps | ss_hot | pump_ends | schematic | met |
| static_phase_error_ends_mismatch | at most 30 ps | 30.00 ps | tt, sample 5 of 10 | pump_ends | schematic | missed |
| release_step | at most 5 mV | 2.234 mV | ff_cold | pump_release | schematic | met |
| prescaler_max_input (`signoff/prescaler.toml`) | at least 2.75 GHz | 3.225 GHz | ss_hot | prescaler | extracted layout | met |

The bandwidth and margin rows miss only in the cases of the model that are calibrated at one temperature extreme and run at the other. At each corner's own temperature the two channels read 0.90 to 1.00 MHz with 59.8 to 60.7° of margin (blocks bench, model). At ss_hot three of those cases lose lock, so the bench prints no figure for the three rows there. The varactor's transition moves about 0.25 V over temperature, and a channel held through the change slides along the curve, where Kvco changes by about 40% (`doc/loop.rst`). Every open item is in `signoff/pending`, with its best figure and reason.

### Lock on transistors at the corners

The `loop` bench takes the specification's two-run form at every corner. It finds the preset from short open-loop runs of the whole deck with `tune` held, then runs the settling run `settle` (a stand-in oscillator and divider fitted at the corner, with the transistor PFD, pump, filter, preset and bias) and ten reference cycles of the whole transistor deck, `check` with a 100 ps phase step and `check_lock` without it. The model is compared with the difference of the two. Lock needs a phase error under 20 ps over the last 40 reference cycles, the mean of the last 20 within 3 ps of the 20 before, the right count in every cycle, and a run at least 3 µs long that lasts until the model with its gain 20% low passes the same test.

The whole-deck run to settling is `make loop-settle CORNER=x`, outside CI. Lock needs every phase error of the last 40 cycles under 20 ps and the means of the last two groups of 20 within 3 ps. Since commit 1c2530a the run uses a relative tolerance of 1e-4. At ngspice's default of 1e-3 the varactors' charge under the tank's swing drove a false current of tens of nA into `tune` and held ss_hot 26 ps off (note "Whole deck at ss_hot held off lock by the solver's tolerance"). The runs on commit a92a73e hold the extracted prescaler, the preset with its ceiling and the pump with its stable replica loop (`make loop-settle CORNER=x SETTLE_RUNS=build/settle_a92a73e`).

| corner | commit, tolerance | verdict | worst of the last 40 cycles | mean | change of the half means | time steps | CPU |
|---|---|---|---|---|---|---|---|
| tt | a92a73e, 1e-4 | locked | 14.8 ps | -13.8 ps | 0.82 ps | 440,784 | 2280 s |
| ss_hot | a92a73e, 1e-4 | locked | 7.96 ps | 7.42 ps | 0.68 ps | 384,105 | 1947 s |
| ff_cold | a92a73e, 1e-4 | not run, its loop bench stopped on the wall-time limit (note "Runs at ff_cold stopped in the transient operating point") | | | | | |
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

`make plots` writes the tuning plot from the typical-corner run of the blocks bench, and `make phase-noise-plot` the phase noise by source from a blocks run at ss_hot. The jitter is an estimate from simulated sensitivities and device noise (`doc/noise.rst`).

### Prescaler layout

![prescaler layout](doc/prescaler_layout.png)

The prescaler is drawn by `layout/prescaler.tcl` (`make layout`), and the plot above is written from its GDS by `layout/plot.py` (`make layout-plot`). The flip-flops are mirror images about a metal2 clock spine, with the pmos in one n-well row and the nmos below, under continuous well and substrate taps (`doc/layout.rst`). In the CI run of commit 0e98450 the configuration `signoff/prescaler.toml` passed DRC in both decks and LVS, with a cell area of 180.19 um² (`prescaler.area_um2`, 15.50 um by 11.63 um) and 53.3 fF of extracted wiring (`prescaler.wiring_fF`).

| corner | extracted, CI run of 0e98450 | schematic, `signoff sim --schematic` on 107c3e1 | extracted to schematic |
|---|---|---|---|
| tt | 4.000 GHz | 4.888 GHz | 0.82 |
| ss_hot | 3.225 GHz | 4.388 GHz | 0.73 |
| ff_cold | 4.575 GHz | 5.200 GHz | 0.88 |

The table gives `prescaler.max_input_ghz`, the lower of the highest frequencies at which the prescaler divides by 2 and by 3. The division by 3 sets it at every corner, because its path crosses the cell twice (`doc/notes/prescaler-divide-by-three-wire.md`). With the extracted prescaler in the loop's divider, `divider_margin` fell from 3.612 to 2.905 GHz at ss_hot (blocks bench, CI runs of 6ce42b0 and 0e98450).

### Control logic flow

`pll_ctrl` goes through the stock OpenROAD-flow-scripts on sky130hd with `flow/run.sh`, its `flow/config.mk` and `flow/constraint.sdc`, at a slow corner (ss, 1.60 V, 100 °C) and a fast corner (ff, 1.95 V, -40 °C) with a 5% derate (`doc/flow.rst`). The bench `flow` read these figures from the flow's reports in the CI run of commit 0138b17.

| figure | value |
|---|---|
| router violations | 0 |
| worst setup slack, slow | 0.2355 ns |
| worst hold slack, slow | 0.2332 ns |
| worst setup slack, fast | 2.3511 ns |
| worst hold slack, fast | 0.0775 ns |
| cells, tap cells included | 13,640 |
| cell area | 93,963 um² |
| core area | 276,496 um² |
| utilisation | 34.0% |

The worst slow path runs from `reg_address` to `reg_read_data`, inside the 3.5 ns that the port delays leave. The arithmetic of the band planner and the confirm window holds one wide operation in each reference cycle, and synthesis skips Yosys's own ABC pass before the flow's mapping (note "Setup slack at the slow corner").

### CPU time of the benches

| bench | run | CPU time |
|---|---|---|
| blocks | every part, one run at each corner on the design before commit 9cff1f1 | 23.7 to 25.4 min |
| blocks, every part | commit 4a0d0ab at tt, parts started as soon as those they need have ended (build/work/rtl/blocks) | 26 min, in 14.8 min of wall time |
| blocks, model part | CI run of 0138b17, tt, ss_hot, ff_cold | 428, 220 and 205 s |
| blocks, noise part, both channels | CI run of 0138b17, tt and ss_hot, stopped at ff_cold by the wall-time limit | 264 and 365 s |
| loop | CI run of 0e98450, tt, ss_hot, ff_cold | 759, 777 and 771 s |
| loop, whole deck to settling (`make loop-settle`) | commit a92a73e at a relative tolerance of 1e-4, tt and ss_hot | 2280 and 1947 s |
| pump | one run, tt, ss_hot, ff_cold (commit 9cff1f1) | 208, 245 and 226 s |
| pump_ends | one run | about 2 min |
| logic | all 20 cases and the reset check, commit ee3b6e4 (build/work/rtl/logic2) | about 3.7 min |
| flow | commit ee3b6e4 with NUM_CORES = 2 (build/work/rtl/flow2) | 2,291 s, in 1,356 s of wall time, 994 s of it in detailed routing |
| prescaler | CI run of 0e98450, the three corners side by side, two ngspice runs at a time each | 167 s of wall time in all |

The CI run judges 10 mismatch samples of the pump and pump_ends benches at tt and every other row at three corners, and reruns the divider bench, the blocks bench at every corner and the logic bench for the three planted faults of `signoff/pll.toml`. The CI run of 0e98450 took 2012 s of wall time on 8 cores. The CI run of 0138b17 ran on a machine that carried other simulations too, and started the flow 36 minutes in, so its wall time is not a measure of CI. The run of `signoff/prescaler.toml` rebuilds the layout with its planted fault and runs LVS on it (3 s).

## Ports

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5% |
| ref_in | in | 80 MHz reference, CMOS levels |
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
make          # typical-corner benches (blocks, pump, loop) and the plots
make check    # the test command: pytest, then the layout and signoff run on each configuration in signoff/
make layout   # build/layout/prescaler.gds from layout/prescaler.tcl
make layout-plot  # doc/prescaler_layout.png from that GDS, by layout/plot.py
```

`make` builds a virtual environment in `build/venv` from `requirements.txt`. The specification names the packages numpy, scipy and control for the model, and all three are served, with cocotb for the logic bench and matplotlib for the plots. `.ci/run` installs what CI needs and calls `make check`.

## Verification

The configuration `signoff/pll.toml` is of kind models. It includes the locked limits `signoff/pll.limits.toml` and lists the fourteen leaf blocks as cells with their schematics, and the prescaler with its layout, so that its benches simulate the prescaler's extracted netlist. Its benches are:

| bench | kind | what it runs |
|---|---|---|
| blocks | command, `python -m kazan.blocks` | VCO bands and Kvco within the pump's compliance with each band's slope at its taps, varactor C-V sweeps and the large-signal prediction, divider margin, output swing, preset taps and settling, bias currents, the pump's spur, then the loop model with `pll_ctrl` in cocotb around the plant at that corner's parameters (bandwidth, margin, lock time, lock at 2.40 GHz), and the jitter estimate |
| loop | command, `python -m kazan.blocks --loop` | the VCO sweep, the preset from open-loop runs of the whole deck, the settling run and the ten whole-deck cycles against the model |
| divider | command, `python -m kazan.blocks --parts ratio` | tank cycles in each `div_clk` period with S = 0 and S = 1 |
| pump | deck, `benches/pump.sp` | PFD, pump and filter held at lock, with ten fixed-seed mismatch samples at tt |
| pump_ends | deck, `benches/pump_ends.sp` | the same at the low and the high preset tap, the ends of the lock window |
| pump_hold | deck, `benches/pump_hold.sp` | charge on `tune` while `tune_hold` is high |
| pump_release | deck, `benches/pump_release.sp` | the step of `tune` when `tune_hold` falls, at the low and the high tap |
| logic | command, `python -m kazan.logic` | the cocotb cases of `pll_ctrl` in Icarus around the plant, and the reset check |
| flow | command, `python -m kazan.flow` | `pll_ctrl` through the stock OpenROAD flow on sky130hd (`flow/run.sh`), read from the flow's own reports: router violations and the worst setup and hold slack at the slow and fast corners (`doc/flow.rst`) |

The configuration `signoff/prescaler.toml` is of kind analog. It includes the locked limits `signoff/prescaler.limits.toml`, holds the prescaler as its one cell with its layout from `build/layout/` and its schematic, extracts capacitance only, and runs DRC in both decks, LVS and the bench `prescaler` (command, `python -m kazan.blocks --parts prescaler`). That bench clocks the prescaler from the converter `cml_to_cmos`, driven by the tank's sine through the coil's 210 ohm, loads it with both counters and their wire, and searches the highest input frequency at which it divides by exactly 2 with `mc` low and by exactly 3 with `mc` high. Its planted fault `layout_missing_via` leaves out one via in the layout script and is caught by LVS.

The rows of the project's own beside the specification's are `bias_temperature_pump`, `bias_temperature_vco`, `divide_ratio_30`, `divide_ratio_31`, `hold_charge`, `static_phase_error_ends`, `static_phase_error_ends_mismatch` and `release_step`. The planted faults of `signoff/pll.toml` are a swallow counter that ignores `swallow` (caught by `divide_ratio_30`), a pump input diode with the sizes of the 16-unit leg, which runs every mirror of the pump at about a quarter of its current (caught by `lock_time`, a row of the model with the control logic), and a lock detector whose first synchroniser stage samples on the rising edge of `ref_clk` (caught by `logic_bench`). The layout fault of `signoff/prescaler.toml` is a missing via, caught by LVS.

The control logic is described in `doc/control.rst`, the loop model in `doc/loop.rst`, the jitter estimate in `doc/noise.rst`, and the runs at the crossings of process, supply, temperature and passives in `doc/crossings.rst`. Those crossings run outside CI with `make crossings`.

The behavioural stand-ins in `benches/behavioural/` have the ports of the blocks. The loop was first closed on them and then on transistors, one group of blocks at a time. The settling run uses the stand-in oscillator and divider of `benches/behavioural/settling/`, fitted at each corner.

Design failures met on the way are kept in `doc/notes/`. The findings of the design review and the tests that cover them are in `doc/design_review.rst`.
