# katri_obuf overshoots after a large rising step at H

**Case.** update bench at tt (`signoff sim signoff/katri.toml update --corner tt`, work tree,
schematic). At cycle 8 of an update TRK joins H to vb, and H moves to the new V_REF(n) within a
few nanoseconds. On the way up VOUT overshoots its new value by 66 mV from code 0 to 1023,
24 mV from 512 to 1020 and 19 mV from 0 to 512, and settles within about 0.3 us. Falling steps
do not undershoot. At ss_hot the overshoot is smaller, 18 mV from 0 to 1023 and 6.6 mV from
512 to 1020 (`signoff sim signoff/katri.toml update --corner ss_hot`), and at ff_hot larger,
112 mV from 0 to 1023 (`--corner ff_hot`). The wake bench at tt
shows the same 80 mV (82 LSB) on each wake to code 1020, where H leaves the clamp at 0 V for vb
at cycle 8. Both rows, update_band and wake_overshoot, allow 2 LSB.

**Cause.** The output stage of katri_obuf is class A: the nfet M8 pulls down, and the pfet
current source M9 alone pulls up. On a large rising step the first stage saturates and VOUT
slews, and VOUT passes its final value before the loop takes over again. Attempt 1 below shows
that the pull-up current of M9 sets it. The first cut hid the overshoot, because H then
followed X, which moved with the RC of the precharge.

We checked this on katri_obuf alone, in a deck run by hand in plain ngspice on the header and
cells of the stability run at tt: katri_obuf with 5 pF, its input driven through 2 kOhm with
30 fF on H, stepped from 0.125 V to 0.625 V (full scale) and to 0.375 V (half scale), with rise
times from 1 ns to 400 ns.

| Input rise time | Full-scale overshoot (LSB) | Half-scale overshoot (LSB) | Full-scale undershoot (LSB) |
|---|---|---|---|
| 1 ns | 73.7 | 19.9 | 1.4 |
| 30 ns | 73.0 | 19.0 | 1.4 |
| 100 ns | 66.8 | 12.5 | 1.4 |
| 200 ns | 32.6 | 4.6 | 1.4 |
| 400 ns | 5.8 | 1.6 | 1.0 |

The overshoot is the buffer's own, so no order of the sequencer's switches removes it: every
driver of H that reaches the new level does so in nanoseconds.

**Attempt 1.** On katri_obuf alone, in the same hand-run deck with the header of each corner,
we doubled M9 (W 4 um instead of 2 um, L 4 um) in a copy of the cell's netlist. The schematic
was not changed. The buffer then draws 80 uA at tt instead of 54 uA (the plan's budget for it
is 80 uA), and its phase margin in the stability deck's load rises from 71.6 to 75.7 deg at tt
and from 69.1 to 73.9 deg at ff_hot. A full-scale step with a 1 ns edge then overshoots by:

| Corner | M9 W 2 um (LSB) | M9 W 4 um (LSB) |
|---|---|---|
| tt | 73.7 | 0.27 |
| ss_cold | 38.5 | 0.19 |
| ss_hot | 24.1 | 0.10 |
| ff_hot | 119.7 | 1.52 |

That points at the pull-up current of the class-A output stage, and not at the Miller node.

**Attempt 2.** The Miller capacitor from 1.15 to 1.73 pF (C1 24 x 24 um to 29.4 x 29.4 um),
M9 unchanged, so that the first stage, with 8 uA of tail current, slews at 4.6 V/us and the
output stage, with 40 uA into 5 pF and C1, can follow at 6 V/us. On the same kind of deck,
now committed as benches/obuf_step.sp (H driven through 2 kOhm with 30 fF, full-scale steps
both ways and a half-scale step up), a full-scale step overshoots by 0, 0, 0 and 0.001 LSB at
tt, ss_cold, ss_hot and ff_hot (`signoff sim signoff/katri.toml obuf_step --corner C`,
commit aee2793, schematic). It settles to 0.5 LSB in 0.61 us at tt and 0.80 us at ss_hot, where
the first cut needed 0.46 us and 0.25 us but overshot, and the phase margin into 5 pF rises to
79.2, 80.5, 80.7 and 77.3 deg at the four corners (stability, same commit).

**Fix.** Attempt 2, which keeps the buffer's current. The own row obuf_overshoot (at most 1 LSB,
every corner) holds it on the block bench, and the planted fault obuf_half_miller, which draws
C1 at half its area, is now aimed at that row: it overshoots by 229 LSB at tt and 266 LSB at
ff_hot, while its phase margin (60.7 deg at ff_hot) would no longer fail stab_obuf. Attempt 1
would have cost 26 uA more at tt.
