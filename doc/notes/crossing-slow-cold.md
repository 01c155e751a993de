# Bands too narrow at slow process and -40 C

At the crossing of ss models with -40 C, 1.71 V and high passives the vco part stopped before it printed the bands (vco bench, ss_cold, schematic). Each band's high tap lay at 1.56 to 1.57 V, above the pump's compliance of vdd - 0.2 V (1.51 V), and the part refuses a band whose outer taps leave it. With low passives at the same process, supply and temperature it stopped with taps of 1.33 to 1.63 V (ss_cold_passives_low).

Read back from the same runs past that check, the bands cover 2.175 to 2.540 GHz at ss_cold, with neighbours overlapping by 14.7% of the narrower span against the 30% of the specification. At ss_cold_passives_low they cover 2.419 to 2.787 GHz, so the lowest band no longer reaches 2.38 GHz and 2.40 GHz is out of reach, and neighbours overlap by 8.2% (vco bench, commit dadd13d).

## Cause

The replica is right. The middle tap is the tank's common mode plus the source-gate voltage of one varactor finger, and slow devices and cold raise both that voltage and the varactor's own transition. At ss_cold the middle taps sat at 1.38 V while every band's steepest segment lies at 1.46 V, so the replica even sits below the steep part. At ss_cold_passives_low the bias's low resistors raise the VCO's current from 3.8 to 5.0 mA, and the tank's common mode rises from 0.64 to 0.73 V with it.

The tap generator had no bound of its own. The outer taps stand 0.2 V either side of the middle tap, so the high tap went wherever the transition put it, while the architecture asks the taps to stay inside the pump's compliance at 1.71 V (Architecture, Loop).

The overlap is a separate matter. The vco part sweeps each band from 0.3 V to vdd - 0.2 V whatever the taps, and at these crossings each curve is still at its steepest at 1.51 V. No change to the taps moves it.

## Attempts

Each attempt adds a ceiling to the tap generator. A second finger, of the replica's size, sits beside the replica with its source on the replica's source and its drain on the replica's diode. Its gate is one source-gate voltage, from a diode-connected finger at the same current, below a level that a resistor carrying half the string current drops from vdd. The replica's source then follows the lower of the two gates, and the whole window moves down with its spacing kept. The candidates were simulated through `benches/crossings.toml` with `-D preset=PATH`, with the pump of commit 7d30ec2 and the rest of the design as of commit dadd13d.

| attempt | change | result |
|---|---|---|
| 1 | ceiling resistor 376.6 um (88 kOhm, 0.44 V below vdd) | ss_cold accepted, taps 1.090 to 1.502 V, least slope at a tap 133 MHz/V (vco bench). At ss_cold_passives_low the preset's DC sweep still gave 1.516 V at a common mode of 0.75 V (scratch ngspice run of the preset_common deck with the bench's models and settings), since the second finger's source sits about 18 mV above its diode's once it carries the current. The ss_hot and ff_cold runs were stopped for the second attempt. |
| 2 | ceiling resistor 398 um (93 kOhm, 0.465 V below vdd) | both slow and cold crossings accepted, taps 1.072 to 1.484 V at ss_cold and 1.073 to 1.494 V at ss_cold_passives_low (vco bench), with the sign-off corners as below |

With the second attempt the vco bench gives these taps and least slopes over the four bands, against the same runs' curves read at the taps of the unchanged preset (its DC sweep in the same scratch deck).

| corner | middle taps before | after | least slope at a tap before | after |
|---|---|---|---|---|
| tt | 1.191 to 1.205 V | 1.186 to 1.199 V | 205 MHz/V | 202 MHz/V |
| ss_hot | 1.162 to 1.191 V | 1.138 to 1.158 V | 148 MHz/V | 173 MHz/V |
| ff_cold | 1.251 to 1.280 V | 1.250 to 1.277 V | 192 MHz/V | 192 MHz/V |

The band rows do not depend on the taps, and they stay as in the CI run of 0e98450. The lock point at 2.48 GHz is unchanged at each corner. The ceiling's pull is soft, because the two fingers share their current over about 0.1 V of difference in weak inversion, so it lowers the window by about 30 mV at ss_hot. That moves the ss_hot window onto the middle of its steep part (steepest segment at 1.157 V), where it had stood about 20 mV high (note "Preset window above the steep part at ss_hot"). At ss, 125 C and low passives the pull is about 55 mV.

## What remains

The ceiling ends the refusals, but the overlap stays at 14.7% at ss_cold and 8.2% at ss_cold_passives_low, and the lowest band at ss_cold_passives_low stays at 2.419 GHz. By the slopes at 1.51 V both need the pump's ceiling at about 1.61 V (vdd - 0.1 V), or the varactor's transition about 0.1 V lower in tune at these crossings. The pump's compliance lies in the charge pump, and the varactor and the tank's common mode lie outside the preset and the bias, so no attempt was made on them here. A bank step 16% smaller would give the overlap, but by an estimate from the band spacing it lifts the lowest band at ss with 125 C and low passives from 2.350 to about 2.396 GHz, above 2.38 GHz.

The 400 um varactor of commit 5ca27af, with five 10.4 um fixed squares, gives 46.6% overlap and 2.135 to 2.553 GHz at ss_cold and 44.9% and 2.373 to 2.790 GHz at ss_cold_passives_low (signoff run of signoff/crossings.toml, schematic), so both crossings now meet the band rows (note "Varactor of 350 um leaves 2.48 GHz below band 0's taps at ss_hot").
