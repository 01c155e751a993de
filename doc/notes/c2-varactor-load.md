# C2 drawn for the varactor's load at the middle tap

With 350 µm of varactor the filter's C2 was first cut from three 1.73 pF plates to two 1.8 pF plates, for a varactor load of about 1.55 pF on `tune` at the middle tap. The model bench at tt on commit 70f09a6 gave C1/C2 of 13.5 against the design's 14.

## Cause

The varactor's load on `tune` rises with tune. The 2.48 GHz lock point at tt lies at 1.285 V, 0.09 V above band 0's middle tap, where the tune load deck read 1.74 pF.

## Fix

C2 is drawn as two plates of 1.7 pF (30 by 28.2 µm), which gives C1/C2 of 13.95 at the tt lock point.

| commit | drawn C2 fitted | varactor load | model C2 | C1/C2 | phase margin at 2.48 GHz |
|---|---|---|---|---|---|
| 70f09a6 | 3.604 pF | 1.737 pF | 5.341 pF | 13.48 | 60.37° |
| 13ee45d | 3.423 pF | 1.738 pF | 5.162 pF | 13.95 | 60.80° |

Both rows are from the model bench at tt (`signoff sim signoff/pll.toml model --corner tt -j 2`), model with the schematic's filter, varactor and tank, on the provisional 350 µm varactor. The share must be measured again once the resized varactor lands, since its lock points set the load.
