# Loop bench model without the varactor's load on tune

The loop bench gave the model the filter's C2 alone and put no capacitance on the stand-in oscillator's `tune` pin, while the whole deck carries the varactor's load on `tune` beside the filter. With C2 drawn for the varactor's share that left the model 2 pF short at tt. In the loop bench's run at tt on commit 7f23e3b the model with the filter's C2 alone corrects 33.2 ps of the 99.8 ps step in ten cycles, against 22.6 ps for the whole deck, a step error of 31.9% against the 20% of `model_step`.

## Cause

The loop bench fitted C2 from the filter deck alone, as the model bench did before it took the tune load deck's figure.

## Fix

The loop bench runs the tune load deck once at the preset's band and `tune`, with the tank oscillating, and adds its load to the model's C2. The stand-in oscillator carries the same load as a capacitor on its `tune` pin, so that the settling run sees the C2 of the whole deck.

| figure at tt | filter's C2 alone | with the varactor's load |
|---|---|---|
| model C2 | 3.423 pF | 5.400 pF |
| model's correction in ten cycles | 33.2 ps | 27.3 ps |
| step against the whole deck | 31.9% | 17.0% |
| model's phase margin at the code | 65.4° | 60.2° |
| settling run, worst of the last 40 cycles | 31.4 ps | 31.2 ps |

The right column is the loop bench at tt on commit 7f23e3b (`signoff sim signoff/pll.toml loop --corner tt -j 2`, schematic, extracted prescaler), band 0, code 17, preset 1.2824 V, varactor load 1.977 pF. The left column is the model recomputed from that run's parameters less the load, and that run's `settle` deck rerun with the stand-in's capacitor at 1e-18 F. The settling run ends near -31 ps with either C2, so its miss of the lock test's 20 ps at tt comes from the charge balance of the PFD and pump at code 17, not from C2.
