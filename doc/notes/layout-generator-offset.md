# Generator cells centred on their poly contact

A device drawn with its poly contact on one side only came out with its diffusion 0.155 um (nfet) or 0.18 um (pfet) off the cell's origin, since the generator centres the whole device, contact included. Placed by their origin, the rows would not have shared an edge.

The layout script measures each generator cell's diffusion after drawing it and places the cell by its diffusion's centre.
