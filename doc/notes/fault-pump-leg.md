# Planted pump fault not caught by a met row

The first planted circuit fault for a row of the loop model gave pump code bit 4 the mirror legs of bit 3, so that the bit adds 10 uA in place of 20 uA on both sides. On a copy of commit dadd13d the blocks bench at ss_hot (model) moved the channel bandwidths to 0.588 and 0.672 MHz, from 0.898 and 0.985 MHz in the CI run of commit 0e98450, but every model row that the clean design meets held: `jitter_ps` rose to 1.090 ps against 1.5 ps, from 0.906 ps in that CI run, and `lock_time_us` stayed at 17.5 us, which the logic's count windows set rather than the loop's settling. The bandwidth rows cannot catch it, since the clean design misses them already in the cases calibrated at one temperature extreme and run at the other, and a fault must turn a passing item into a failing one.

The fault now in the configuration, `pump_diode_wide`, gives the pump's input diode the sizes of the 16-unit sink leg, so that every mirror of the pump runs at about a quarter of its current. On a copy of commit 3d0f398 the blocks bench at ss_hot (model) gave 0.280 and 0.311 MHz of bandwidth, `lock_time_us` 23.9 us against 20 us, and `jitter_ps` 1.522 ps against 1.5 ps. The entry names `lock_time`, the clearer of the two misses.

The model bench took 15.1 CPU minutes of the two-core run for this fault at three corners. The fault now names `pump_current`, a row of the project's own on the `pump_dc` bench, which holds the pump's DC sink and source currents at code 40 and tune at 1.0 V to within 5% of 50 uA with an ideal 10 uA bias. Without the fault the corners read 0.47% at tt, 0.41% at ss_hot and 0.45% at ff_cold, and the ten fixed-seed samples at tt 0.23 to 2.88%, the source's current spreading by 1.25% (sigma) about its design value and the sink's by 0.34%. With the fault's patch on a copy of the files of commit ce10536 both currents read 13.10 to 13.16 uA and the row 73.7 to 73.8% at all three corners (schematic). The bound of 5% is about four times the source's sigma and sits far inside the ±30% of the bandwidth rows' window, over which the loop's bandwidth moves about in proportion to the pump's current. The three fault runs take about 47 s of CPU on a loaded core. Of the pump's other benches only pump_ends missed with the patch, at tt, where the servo's gain fell with the current and the high tap's edge still drifted 9.6 ps over its last five cycles, so that bench's row printed nothing. pump, pump_hold and pump_release met their rows there (copy of commit 964cab1 with the patch, tt).
