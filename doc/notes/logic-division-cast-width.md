# Dividend sign-extended past its width

The first narrowed planner computed the division's dividend as `38'(30'(numerator) - 30'(low_derivative))`. Icarus sized both operands of the subtraction to the cast's 38 bits before subtracting, so the negative derivative, zero-extended from 30 bits, gave a dividend near 2^38 and every quotient came out 0. A random comparison against the planner of commit 964cab1 found it at once (241 594 mismatched cycles in 20 000 runs), before any bench ran.

The dividend is now a 30-bit signal of its own, the numerator less the derivative's low 30 bits, and the comparison finds no mismatch.
