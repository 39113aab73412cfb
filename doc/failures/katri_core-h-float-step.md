# H steps up when TRK opens, on the extracted core

**Case.** wake bench at tt, whole circuit with katri_core extracted (clean-clone run of commit
059c0e2). On the power-up to code 0, VOUT tracks 2 V_REF(0) from cycle 8 of the first
conversion, and H sits at 125.26 mV. When TRK opens at cycle 23, H steps to 126.71 mV and
then drifts to 127.57 mV while it floats, until the swap brings it to the held 123.97 mV.
VOUT passes its final value by 7.3 LSB, against the 2 LSB of wake_overshoot. The wakes to
1020 show the same step (622.75 to 623.13 mV and up to 624.44 mV before the swap) and pass by
2.5 LSB. The update bench sees the same float in every update, from cycle 23 to the swap.

**Cause.** Not found yet. A hand run of the update bench at tt on the first drawn core showed
H stepping by +1.3 mV when TRK opens and drifting by +0.6 mV up to cycle 29. On the schematic
core the same TRK opening moved H by 12 uV (hold bench at ff_hot, with the inner nodes saved,
doc/failures/katri_core-update-swap-step.md), and the wake bench on the schematic core with
half-size S_top dummies gave an overshoot of 0.01 LSB at tt (`signoff sim signoff/katri.toml
wake --corner tt --schematic`, a work-tree copy with MTAD and MTBD at W 4 um). So the step is
the drawn core's: either the charge that TRK and its dummy MTRKD exchange with H, whose balance
depends on how fast each gate moves against the other, or wiring from a node that moves at
cycle 23 into H. No run has yet saved gtrk, gtrkd and H on the extracted core.

**Attempt 1.** Quarter-size dummies on the plate side of S_top (commit f4ed478), so that the
held value sits closer to the tracked V_REF(n). They reduce the step at the swap, not this one.

**Next.** Save gtrk, gtrkd, VB and H across cycle 23 on the extracted core, compare with the
schematic core, and balance MTRKD against TRK (or move the drivers' wires off H). The rows
wake_overshoot and update_band stay in signoff/pending with their figures.
