# Impulse-sensitivity, divider and tank rest runs of the blocks bench

The blocks bench at tt on commit 964cab1 spent 144 s in its four impulse-sensitivity runs, 102 s in the prediction's 20 tank rest runs, 75 s in the divider margin's four runs, 68 s in the divider noise and edge runs at both channels and 42 s in the pump spur. The bench must come to 12 CPU minutes a corner. This note takes each of those decks in turn. The pump spur cannot be shortened, since its ripple has not settled by the end of its run (see the note on the pump spur read before the ripple settles).

## Cause

The kicked impulse-sensitivity run ran on through the feed step and its windows, 28 ns of its 144 ns, though its readings stop at the feed step. Only the unkicked run reads the pushing. The feed step stays in the kicked run so that both runs take the same time steps up to it.

The first divider edge run placed the reference's edge on the divided edge and read nothing but its first divided edge, yet it ran the two reference periods of the locked run, 30 ns in all.

## Fix

The kicked run ends two periods after the feed step (deck parameter `pushing` set to 0). The reading checks that both runs took the same time steps up to a period past the feed step, and compares them over the steps they share. Only the feed step's reading and the cycle before the first kick take the unkicked run's whole length.

The first divider edge run runs one reference period past its settling, 17.5 ns, and fails where it shows no divided edge.

## Comparison

The decks ran alone on core 7 with the header and cells of the blocks run at tt (schematic, commit f8a9942 before and 9bf06ba after), at band 0, tune 1.0 V and a period of 403.2 ps. The figures are the same to the last digit, since the two decks take the same time steps up to where their readings end.

| figure | before | after |
|---|---|---|
| rms sensitivity (rad/C) | 2.27808115e11 | 2.27808115e11 |
| double-kick linearity | 2.3086% | 2.3086% |
| pushing (Hz/A) | 3.89211101e8 | 3.89211101e8 |
| frequency (Hz) | 2.70640334e9 | 2.70640334e9 |
| common mode (V) | 0.612166 | 0.612166 |
| 32 kick shifts | | the same |

| run | before | after |
|---|---|---|
| kicked impulse sensitivity | 42.1 s | 34.6 s |
| unkicked impulse sensitivity | 48.4 s | 46.1 s |

The unkicked deck did not change, so its 2.3 s is the spread of the machine. The bench runs the pair at both channels, so the cut saves about 15 s a corner.

The first divider edge run ran alone the same way (commit f8a9942 before and 8876b0b after), at the deck's own lock point of 2.48 GHz with s = 1. Its one divided edge, at 11.3105 ns, and so the reference delay of the locked run, 11.2105 ns, are the same to the last digit. It stops 6.2 ns past that edge.

| run | stop | points | CPU |
|---|---|---|---|
| first divider edge run, before | 30 ns | 3752 | 13.9 s |
| first divider edge run, after | 17.5 ns | 2190 | 8.4 s |

It runs once at each channel, so the cut saves about 11 s a corner.

## Divider noise sweep

The divider noise deck swept each of its 24 held nodes from 1 kHz to 10 GHz at five points a decade, 36 points, and the reading took only the noise current at 1 GHz and the admittance at 10 GHz. It now sweeps from 1 GHz, six points, of which both read points are part as before. Alone at the deck's own lock point, with the same header and cells (commit 8876b0b before and 3d20a18 after), the capacitance and the noise current of each of the 24 nodes are the same to the last digit.

| run | points a node | CPU |
|---|---|---|
| divider noise, before | 36 | 22.0 s |
| divider noise, after | 6 | 13.6 s |

It runs once at each channel, so the cut saves about 17 s a corner.

## Tank rest cycles

The prediction's tank rest runs drive the tank at its own waveform for 15 ns, which the bank needs to settle (see the note on the rest of the tank measured before the bank settled), and then read the fundamental of the drive current over ten cycles. The drive is periodic and the bank has settled by then, so four cycles read the same susceptance. Alone at tt, band 0, 2.45 GHz, 0.6 V, with the same header and cells (commit 3d20a18 before and 99d3fa4 after), the rest of the tank reads -458.36789 fF over ten cycles and -458.36707 fF over the first four, 6 ppm or 0.8 aF apart. The first and last single cycles of the ten differ by 23 ppm. Runs of 12 ns and 24 ns of settling agreed within 0.01 fF before, so the change lies far inside the bench's own settling error.

| run | cycles read | CPU |
|---|---|---|
| tank rest, before | 10 | 5.29 s |
| tank rest, after | 4 | 4.92 s |

The prediction makes 20 such runs at each corner, so the cut saves about 7 s a corner.

## Divider margin

The divider margin's four runs stay as they are. Each reads all it runs. The runs at 2.48 GHz give the precondition of the search, and the one with s = 1 the currents, the delay and the input capacitance as well. The runs at 2.75 GHz count four periods after one that start-up may disturb, and the half period past the last needed edge allows for where the first divided edge falls, 11.3 ns after the start at tt. A run that shared its start with another would have to change its tank source's frequency within the run, which changes what the input capacitance reads.

## Whole bench

The blocks bench ran at tt on commit 99d3fa4 (schematic, core 7 alone) and its rows were compared with the run of commit 0b8d1e3 at tt (schematic), which had none of these cuts. Every row is the same to the printed digit, the jitter and jitter_stretch rows among them, but for the two prediction rows, which move by the tank rest cycles.

| figure | 0b8d1e3 | 99d3fa4 | move |
|---|---|---|---|
| kvco_prediction_error_pct | 0.816348 | 0.816261 | 0.011% |
| tuning_prediction_error_pct | 0.172063 | 0.172406 | 0.2% |
| kvco_prediction_error_average_pct | 7.77063 | 7.77091 | 0.004% |
| kvco_prediction_error_step_pct | 11.9639 | 11.9635 | 0.003% |
| tuning_prediction_error_average_pct | 2.14619 | 2.14655 | 0.017% |
| tuning_prediction_error_step_pct | 1.10189 | 1.10205 | 0.015% |

The tuning error of 0.172% moves by 0.0003 points, 3 ppm of frequency, as the 6 ppm of the rest susceptance gives. The bench's own CPU before and after could not be told apart on this machine, since the run before shared its core with the decks run alone. The saving is the sum of the runs alone, about 50 s a corner.
