# Pump spur read before the ripple settles

The pump spur deck runs the pfd, pump and filter at lock for 2.5 us and reads the tune ripple at the reference over the last 16 periods, 2.3 to 2.5 us. Run alone at tt on commit 99d3fa4 (schematic, the header and cells of the blocks run at tt, the deck's own Kvco of -200 MHz/V and lock at 1.0 V), with the same transient written from 0, the ripple over 16 periods still falls at the end of the run.

| window ends at | ripple | above the reading at 2.5 us |
|---|---|---|
| 1.0 us | 18.98 uV | 200% |
| 1.5 us | 13.11 uV | 107% |
| 2.0 us | 8.71 uV | 37% |
| 2.2 us | 7.74 uV | 22% |
| 2.3 us | 7.29 uV | 15% |
| 2.4 us | 6.80 uV | 7.4% |
| 2.5 us | 6.33 uV | 0 |

The mean of tune stays within 30 uV of the lock voltage from 1 us on, but the ripple falls by about 0.47 uV each 100 ns to the end. So the spur figure reads a transient and depends on the run's length, and the run cannot be shortened. The figure overstates the settled ripple, by an amount this run does not show.

## Cause

Not found yet. The run starts with tune and the filter's integrator at the lock voltage, and the ripple falls for longer than the mean of tune takes to settle.

## Fix

Open. The deck needs its start at the settled phase offset, or a run long enough that the ripple over its last windows stops moving, shown by the same comparison of windows.
