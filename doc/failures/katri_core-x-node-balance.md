# katri_core: load balance on X acted as a pre-step error

## Case

The replica runs about 2 % slower than the main path from the distributed capacitance of R', plus
the load of four comparator inputs on D. A first balance of 170 fF from X to VSSA matched the two
time constants in a step test (101.1 ns both), but the tt core bench then gave a first fine step
0.21 LSB high and the other three 0.06 to 0.09 LSB low.

## Cause

X sits at V_REF(n+1) before the pulse. When S_bot closes, the charge on every capacitance at X
moves into C within a few hundred picoseconds, which adds Cx/C of the coarse step before the ramp
starts. That is the same (4-m)/4 pattern as the floating plate's parasitic, and 170 fF made it
4 % of the step.

## Fix

The balance moved in parallel with C as a trim MIM (CTA, CTB) from the top plate to the bottom
plate. It charges with C and adds no initial charge. What is left of the X node (wire, switch
junctions, the end of R) is cancelled by the start threshold.
