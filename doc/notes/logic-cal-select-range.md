# CAL read unknown with tap code 3

CAL_SELECT takes a two-bit tap, and tap code 3 made the CAL read a part-select beyond the stored counts (band 3) or the next band's low tap (bands 0 to 2). In Icarus band 3 read x. The reset check now selects tap code 3 after reset and reads CAL, and counted one unknown output before the fix (`kazan.logic.reset_check`, a working run outside CI). CAL now reads 0 with tap code 3, and the same check counts none.
