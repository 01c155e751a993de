# kazan-tank

kazan-tank is a 2.4 GHz integer-N charge-pump PLL for SKY130. It generates the sampling clock of a 2.40 or 2.48 GS/s ADC. An 80 MHz reference is multiplied by N = 30 or 31. The oscillator is an LC tank. It is tuned by inversion-mode pfet_01v8_lvt varactors and a 2-bit MIM bank. Its tuning curve and gain are predicted from the large-signal effective capacitance of the varactors: the fundamental of C(v(t)) over a tank cycle, with the tank's harmonics. This prediction is compared with the small-signal and step-approximation averages. The IP runs from 1.8 V ±5% over -40 to 125 °C.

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
```

Kvco is negative, because the varactor capacitance rises with tune. The PFD's `up` output (reference leads) therefore drives the pump's sink and `dn` its source. Each block is a hand-written SPICE subcircuit in `analog/`. The top level `analog/pll.sp` joins them with an estimated wire capacitance on every net between blocks. The coil is a pi model of ideal elements and stays outside any drawn block.

## Results

Figures are from the schematic with estimated wire loads, from the CI run of `signoff run signoff/pll.toml` on commit 5e6e70b (verdict SIGNOFF OPEN). The worst of tt, ss_hot and ff_cold is given. Nothing is from an extracted layout yet, and the rows of the model are not built.

| row | limit | figure | corner | bench |
|---|---|---|---|---|
| band_low | at most 2.38 GHz | 2.350 GHz | ff_cold | blocks (VCO bench) |
| band_high | at least 2.50 GHz | 2.553 GHz | ss_hot | blocks (VCO bench) |
| band_overlap | at least 30% | 47.0% | ss_hot | blocks (VCO bench) |
| lock_tt | locked | locked, 2.7 ps over the last 40 cycles | tt | loop, whole transistor deck |
| lock_corners | locked | 39.6 ps off after 3 µs, unmet | ss_hot | loop, whole transistor deck (ff_cold locked, 3.3 ps) |
| spur | at most -40 dBc | -94.8 dBc | ss_hot | blocks (PFD, pump and filter with the VCO bench's Kvco) |
| static_phase_error | at most 30 ps | 13.7 ps | ff_cold | pump |
| static_phase_error_mismatch | at most 30 ps | 33.2 ps, unmet | tt, sample 1 of 10 | pump |
| power | at most 36 mW | 15.1 mW | tt | loop, whole transistor deck |
| kvco_prediction | at most 20% | 1.14% | tt | blocks, varactor library against the VCO bench |
| tuning_prediction (stretch) | at most 1% | 0.086% | tt | blocks, varactor library against the VCO bench |
| divider_margin | at least 2.75 GHz | 3.61 GHz | ss_hot | blocks (divider bench) |
| output_swing | at least 0.6 V | 0.976 V | ss_hot | blocks (output bench) |
| bias_temperature_pump (own) | at most 5% | 2.14% | ff_cold | blocks (bias bench) |
| divide_ratio_30, divide_ratio_31 (own) | exactly 30 and 31 | 30 and 31 | every corner | blocks (divider bench) |
| hold_charge (own) | within ±1 fC a cycle | 0.042 fC | ff_cold | pump_hold |

The rows of bandwidth, phase margin, jitter, lock time, lock at 2.40 GHz and the model's agreement with the transistors wait for the z-domain model and the control logic, and the logic and flow rows for the logic itself. Every open item is in `signoff/pending`.

The whole transistor deck at tt took 1518 s of CPU for 3 µs in 377,775 time steps (KLU solver), under the 30 minutes beyond which the specification's two-run form replaces it. The CI run took 1820 s of wall time on 8 cores.

![tuning curves at tt](doc/tuning_tt.png)

![lock transient at tt](doc/lock_tt.png)

The two plots are written by `make plots` from the typical-corner runs of the blocks and loop benches. Those shown are from the CI run above. The lock plot gives the cycle mean of `tune`, because the tank's second harmonic reaches `tune` through the varactors, and the up and dn widths at half supply, where the skew of the PFD's drivers makes up read longer than dn.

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

The project needs ngspice, Python 3.11 with `venv`, GNU make, and the sign-off command `signoff`, which is installed on the design machines and is not part of this repository. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is on the pending list `signoff/pending`.

```
make          # typical-corner benches (blocks, pump, loop) and the plots
make check    # the test command: pytest, then signoff run on each configuration in signoff/
```

`make` builds a virtual environment in `build/venv` from `requirements.txt`. The specification names the packages numpy, scipy and control for the model, and all three are served. `.ci/run` installs what CI needs and calls `make check`.

## Verification

The configuration `signoff/pll.toml` is of kind models. It includes the locked limits `signoff/pll.limits.toml` and lists the fourteen leaf blocks as cells with their schematics. Its benches are:

| bench | kind | what it runs |
|---|---|---|
| blocks | command, `python -m kazan.blocks` | VCO bands and Kvco within the pump's compliance, varactor C-V sweeps and the large-signal prediction, divider ratio and margin, output swing, preset taps and settling, bias currents |
| loop | command, `python -m kazan.blocks --loop` | the VCO sweep for the lock voltage, then the whole transistor deck at 2.48 GHz for 3 µs |
| pump | deck, `benches/pump.sp` | PFD, pump and filter held at lock, with ten fixed-seed mismatch samples at tt |

The loop bench presets `tune` and the filter's integrating node to the lock voltage that the VCO bench finds at that corner, within 0.1% in frequency, and starts the reference 100 ps ahead of the first divided edge. Lock means a phase error under 20 ps over the last 40 reference cycles, with 31 tank cycles in each. The bench prints its time steps (`loop_time_steps`) and its CPU time (`loop_cpu_s`).

The behavioural stand-ins in `benches/behavioural/` have the ports of the blocks. The loop was first closed on them and then on transistors, one group of blocks at a time (`kazan.benches.loop --behavioural`).

Design failures met on the way are kept in `doc/notes/`. The findings of the design review and the tests that cover them are in `doc/design_review.rst`.
