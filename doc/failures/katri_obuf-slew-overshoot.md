# katri_obuf overshoots after a large rising step at H

**Case.** update bench at tt (`signoff sim signoff/katri.toml update --corner tt`, work tree,
schematic). At cycle 8 of an update TRK joins H to vb, and H moves to the new V_REF(n) within a
few nanoseconds. On the way up VOUT overshoots its new value by 66 mV from code 0 to 1023,
24 mV from 512 to 1020 and 19 mV from 0 to 512, and settles within about 0.3 us. Falling steps
do not undershoot. At ss_hot the overshoot is smaller, 18 mV from 0 to 1023 and 6.6 mV from
512 to 1020 (`signoff sim signoff/katri.toml update --corner ss_hot`). The wake bench at tt
shows the same 80 mV (82 LSB) on each wake to code 1020, where H leaves the clamp at 0 V for vb
at cycle 8. Both rows, update_band and wake_overshoot, allow 2 LSB.

**Cause.** The output stage of katri_obuf is class A: the nfet M8 pulls down, and the pfet
current source M9 alone pulls up. On a large rising step the first stage saturates and VOUT
slews, and VOUT passes its final value before the loop takes over again. That the Miller node
winds up while M8 is cut off is our reading; no run has saved the inner nodes yet. The first
cut hid the overshoot, because H then followed X, which moved with the RC of the precharge.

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

**Fix.** Not made, because katri_obuf is outside the sequencer work. One of these is needed:

- an output stage that can source more than its quiescent current (class AB), or clamping of
  the Miller node, so that VOUT does not pass its final value after slewing
- a slower edge at H, from TRK's gate or a series resistance in the core, although the table
  shows that even a 400 ns edge leaves 5.8 LSB on a full-scale step, and a slower one eats
  into the 2.5 us of the settle row

The item stays in signoff/pending as the rows update_band and wake_overshoot.
