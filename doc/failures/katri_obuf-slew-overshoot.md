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

**Fix.** Not made, because katri_obuf is outside the sequencer work. A larger M9, as in
attempt 1, is the first candidate. It has to be checked in the whole circuit (update, wake,
i_active and the stability rows), and at ff_hot it leaves little of the 2 LSB. A slower edge at
H instead, from TRK's gate or a series resistance in the core, would have to be well over
400 ns to help, which eats into the 2.5 us of the settle row.

The item stays in signoff/pending as the rows update_band and wake_overshoot.
