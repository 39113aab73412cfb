# Fine steps on the extracted core: the step from m = 3 to the next coarse code is long

**Case.** fine bench, whole circuit with katri_core extracted from its layout. The worst fine
step of a part reaches 0.36 to 0.39 LSB at ss_cold against 0.35, where the schematic core gave
0.06 to 0.12 at every corner. In almost every group of five conversions the level for m = 3
sits low by 0.1 to 0.36 LSB (at the capacitors), so the last step (from 4n + 3 to 4n + 4) is
long and the first three are short. The groups also scatter by about 0.1 LSB from one coarse
code to the next, which no row-boundary pattern explains.

**First findings.** What the runs before attempt 3 showed:

- The core alone (core_nhold on the extracted core, ideal vb step) gave steps of 1.21, 0.97,
  0.98 and 0.84 LSB on the first layout and 1.18, 0.97, 0.96 and 0.89 on the second: every
  level with a pulse sits 0.1 to 0.2 LSB high there, the opposite sign to the whole circuit.
- The whole circuit adds the real string, the tap matrix and the string buffer, which moves
  from V_REF(n) to V_REF(n+1) at cycle 24, two cycles before the pulse. A charging target
  that is still short of V_REF(n+1) when the pulse runs lowers each level by a share that
  grows with m, which is the shape seen; the tap matrix's row change is known to need about
  180 ns (doc/failures/katri_tapsel-row-change-settling.md). No run has saved vb during the
  pulse window on the extracted core.
- The core's wiring coupled the replica's ramp into the converting plate on the first layout
  (doc/failures/katri_core-layout-coupling.md); the second layout cut those couplings to
  0.05 fF or less.

**Attempt 1.** The first drawn core (commit f348545, clean-clone run of .ci/run, killed after
the fine runs at tt and ss_cold): fine.err_lsb by part 0.375, 0.234, 0.273, 0.267 at tt and
0.389, 0.326, 0.147, 0.178 at ss_cold.

**Attempt 2.** The core redrawn against the coupling into the held plates (layout2, commit
f76f60b), with quarter-size dummies on the plate side of S_top (commit f4ed478), which move
the held offset and not the steps: 0.274, 0.232, 0.323, 0.192 at tt and 0.292, 0.362, 0.264,
0.132 at ss_cold, 0.201, 0.187, 0.196, 0.123 at ss_hot and 0.259, 0.336, 0.316, 0.238 at ff_hot
(clean-clone run of commit 059c0e2). Only part 2 at ss_cold misses.

**Attempt 3.** The core's logic three times wider (commit a5e52d2), after core_swap showed
the drawn gate nets taking 1 to 3 ns to switch where the schematic took 0.1 ns
(doc/failures/katri_core-h-float-step.md). S_bot's gate is driven through the same logic, so
each pulse reached the plate with its edges stretched unequally. fine part 2 at ss_cold fell
from 0.362 to 0.226 LSB (`signoff sim`, commit a5e52d2), and part 2 at ff_hot from 0.336 to
0.253 LSB (commit 74b2d2c, with half-size S_top dummies). The other parts and corners were
not rerun before the clean-clone run of the README.

**Cause.** Slow gate edges of the drawn core, most likely S_bot's: the figure moved with the
drivers alone. The pulse-window waveforms were not saved, so the share of vb's settling at
cycle 24 is not separated.

**Later.** Every figure above came from decks with kit buffers on the digital input pins,
which read fine part 1 at tt 0.07 LSB low against a 0.5 ns step
(doc/failures/fine-time-grid.md). With the pins driven straight, the clean-clone run of commit
3e13a41 gave 0.168 to 0.328 LSB over all parts and corners, ff_hot part 1 the largest.
