# Preset window above the steep part at ss_hot

The middle tap is the tank's common mode, taken from the coil's centre tap, plus the source-gate voltage of a pfet_01v8_lvt replica with its bulk at VDD. The first replica was one 1 um finger at 5 uA. The DC sweep of the tap generator (preset_common bench, schematic) put the middle tap at 1.23 V at ss_hot with the tank at 0.643 V, while the VCO bench's curves at ss_hot (schematic, 13 points a band) give the largest least slope over a 0.4 V window for a middle tap of 1.13 to 1.18 V. At tt and ff_cold the same replica sat inside the best range.

The cause is the tank's amplitude. The steep part of the large-signal curve widens with the swing, and at ss_hot the swing is only 0.30 to 0.42 V against 0.51 to 0.61 V at tt and 0.71 to 0.83 V at ff_cold, so the steep part there is narrow and centred low. A threshold replica follows the common mode, process, temperature and supply, but not the swing. A 1 um finger also falls in another model bin than the varactor's 2 um fingers.

The replica is now one 2 um finger at 0.35 um, the varactor's own bin, and the middle tap sits 25 mV above its source through a 2.5 kOhm piece of the string. The VCO bench (schematic) then gives these least slopes at the taps over all four bands:

| corner | middle taps | least slope at a tap |
|---|---|---|
| tt | 1.19 to 1.21 V | 204 MHz/V |
| ss_hot | 1.16 to 1.19 V | 148 MHz/V, band 3 at its high tap |
| ff_cold | 1.25 to 1.28 V | 192 MHz/V |
| tt at 1.71 V | 1.18 to 1.19 V | 209 MHz/V |
| ff_cold at 1.71 V | 1.22 to 1.24 V | 199 MHz/V |

The ss_hot window stays about 20 mV higher than its best, which a replica without the swing cannot remove. Its least slope still lets the pump code restore the design's gain.
