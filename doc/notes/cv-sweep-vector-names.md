# C-V sweep wrote node voltages as bias

The first varactor_cv sweep wrote 1 V as the gate bias of every point. Its control loop named the bias vectors `gate` and `tune`, the same as two nodes, and inside the AC plot those names resolve to the node's small-signal voltage. The loop vectors are now `gatebias` and `tunebias`, read from the const plot, and the bias is computed from an integer index so that the grid carries no rounding drift.
