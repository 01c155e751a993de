# Poly contacts of stacked gates at the contact pitch

The first prescaler layout placed the gates of each series stack 0.44 um apart, so that the nf = 1 cells of the kit's generator share their contact columns exactly. Magic's DRC found poly.2 (0.21 um) between each poly contact on the far side of the row and the plain poly end of its neighbours, which lie 0.20 um away at the corner.

The stacked gates now sit 0.475 um apart, the pitch that the generator itself uses for fingers shorter than 0.185 um with alternate contacts. The two cells' contacts overlap by all but 0.035 um and merge into one column.
