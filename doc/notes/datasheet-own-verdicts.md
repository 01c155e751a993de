# Datasheet results judged beside sign-off

The datasheet's results table compared each row's figures with its limits itself. Signoff keeps no figure for a row when any of its runs gave none, so the generator went on to the bench logs and judged the corners it found there. A figure that signoff refused, such as one inside a lone maximum only by its sign, was judged as printed. Every row whose name began with `lock` was printed as locked or not locked, `lock_time` among them.

Fix: `kazan.datasheet` reads the verdict, worst figure and place of each row from the `report.json` of the run, with signoff's own reason where it kept no figure, and stops on a report that is missing, garbled, of another configuration or without a spec check. Only a row whose figure is a lock flag reads as locked.
