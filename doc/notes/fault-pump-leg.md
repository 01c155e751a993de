# Planted pump fault not caught by a met row

The first planted circuit fault for a row of the loop model gave pump code bit 4 the mirror legs of bit 3, so that the bit adds 10 uA in place of 20 uA on both sides. On a copy of commit dadd13d the blocks bench at ss_hot (model) moved the channel bandwidths to 0.588 and 0.672 MHz, from 0.898 and 0.985 MHz in the CI run of commit 0e98450, but every model row that the clean design meets held: `jitter_ps` rose to 1.090 ps against 1.5 ps, from 0.906 ps in that CI run, and `lock_time_us` stayed at 17.5 us, which the logic's count windows set rather than the loop's settling. The bandwidth rows cannot catch it, since the clean design misses them already in the cases calibrated at one temperature extreme and run at the other, and a fault must turn a passing item into a failing one.

The fault now in the configuration, `pump_diode_wide`, gives the pump's input diode the sizes of the 16-unit sink leg, so that every mirror of the pump runs at about a quarter of its current. On a copy of commit 3d0f398 the blocks bench at ss_hot (model) gave 0.280 and 0.311 MHz of bandwidth, `lock_time_us` 23.9 us against 20 us, and `jitter_ps` 1.522 ps against 1.5 ps. The entry names `lock_time`, the clearer of the two misses.
