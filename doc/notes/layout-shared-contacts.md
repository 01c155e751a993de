# Shared contact columns across cells

With each transistor left as its own generator cell, the stacks' shared contact columns were two overlapping contacts in two cells, and Magic's DRC refused all 672 overlaps ("can't abut or partially overlap between subcells").

The script flattens every device cell in place once the rows are placed, so each shared column is one contact of the top cell.
