# H steps when TRK opens, on the extracted core

**Case.** wake bench at tt, whole circuit with katri_core extracted (clean-clone run of commit
059c0e2). On the power-up to code 0, VOUT tracks 2 V_REF(0) from cycle 8 of the first
conversion, and H sits at 125.26 mV. When TRK opens at cycle 23, H steps to 126.71 mV and
then drifts to 127.57 mV while it floats, until the swap brings it to the held 123.97 mV.
VOUT passes its final value by 7.3 LSB, against the 2 LSB of wake_overshoot. The update bench
sees the same float in every update, from cycle 23 to the swap (update_band 3.5 to 7.0 LSB).

**Cause.** The drawn core's gate nets carry 75 to 175 fF of wire each (gtrk 156 fF, gtrkd
124 fF, goa 156 fF), and every gate of the core's logic was driven by a minimum inverter
(0.65/0.15 n, 1.3/0.15 p), sized when the schematic had no wire. core_swap at tt with H, gtrk
and gtrkd saved (work tree of commit ecc0e8c, vb at 0.375 V, 100 fF on H):

| Core | gtrk 1.6 V to 0.3 V | gtrkd 0.3 V to 1.6 V | H step when TRK opens |
|---|---|---|---|
| schematic | 0.08 ns | 0.12 ns | +0.12 mV |
| extracted | 1.09 ns | 3.25 ns | +2.03 mV |

With the slow edge, TRK stays on through most of its fall, so more of its channel charge
flows back to vb and less reaches H. MTRKD, half the size of TRK, then takes back more charge
than TRK left, and H steps up.

The whole circuit adds a second part. After TRK opens, H keeps moving for about 0.5 us in the
direction of the step, by about 0.6 of it, while VOUT follows: the input pair of the output
buffer couples its tail, which follows both inputs, back onto the floating H. core_swap, with
a plain 100 fF on H, shows no such drift (under 0.02 mV over the same time).

**Fix.** Every inverter of the core's logic is three times wider (1.95/0.15 n, 3.9/0.15 p), the
NOR and NAND stacks twice as wide, in xschem/katri_core.sch and layout/katri_core.tcl (commit
a5e52d2). gtrk now falls from 1.6 V to 0.3 V in 0.40 ns, and the H step in core_swap at tt
fell from +2.03 mV to +1.12 mV with MTRKD at 0.5 um. MTRKD was then narrowed to take back
what TRK leaves.

The step still depends on the level of H. core_swap at tt, extracted from a work tree with
half-size S_top dummies, with the netlist's driver of gtrk scaled by hand (x1 is the drawn
driver):

| gtrk driver | MTRKD | H = 0.125 V | H = 0.375 V | H = 0.62 V |
|---|---|---|---|---|
| x1 | 0.42 um | +0.93 mV | -0.05 mV | -0.59 mV |
| x4 | 0.42 um | +0.06 mV | -0.48 mV | -0.72 mV |
| x16 | 0.50 um | +1.11 mV | +0.55 mV | +0.22 mV |
| x1, TRK as two 0.5 um fingers | 0.50 um | +2.11 mV | +1.00 mV | +0.35 mV |

Even a driver 16 times stronger leaves about 0.9 mV between the ends of the range, and TRK
drawn from fingers of MTRKD's width leaves as much, so neither the edge nor the device bin
sets the slope. No dummy size cancels the step at every level. In the whole circuit at tt,
MTRKD at 0.42 um left -0.3 mV at code 0 and -0.5 mV at code 1019, so it was widened (attempt 3).

## Attempts

Each figure is from one `signoff sim` of the named bench on the extracted core.

1. Quarter-size dummies on the plate side of S_top (commit f4ed478). They move the held level
   against the tracked V_REF(n), not this step. wake_overshoot 7.35 LSB and update_band 5.21 LSB
   at tt (clean-clone run of commit 059c0e2).
2. Logic three times wider, MTRKD 0.42 um (commit a5e52d2). At tt: wake_overshoot 2.70 LSB,
   update_band 1.32 LSB. At ff_hot: wake_overshoot 3.66 LSB. fine part 2 at ss_cold went from
   0.362 to 0.226 LSB (doc/failures/katri_core-fine-step-extracted.md).
3. As 2, with half-size S_top dummies (4 um), and MTRKD widened step by step (commits 74b2d2c
   and the one that carries this note). Each figure is one run on the extracted core:

   | MTRKD | wake_overshoot | update_band |
   |---|---|---|
   | 0.42 um | 0.86 (tt) | 2.61 (tt) |
   | 0.45 um | 1.32 (tt), 0.51 (ss_cold), 0.80 (ss_hot), 2.05 (ff_hot) | 1.74 (tt), 1.93 (ss_cold), 2.01 (ss_hot), 1.66 (ff_hot) |
   | 0.46 um | 1.74 (tt), 2.49 (ff_hot) | 1.71 (ss_cold), 1.75 (ss_hot) |

   0.46 um is kept. At the corners run, update_band holds with a quarter of an LSB to spare, and
   wake_overshoot misses only at ff_hot.

The last two rows trade against each other. The held level of a code with m = 0 sits below
the tracked V_REF(n) by the part of S_top's injection that its dummy leaves, and the wake
overshoot at code 0 is that offset plus the float step. The update band's worst case, the
down-step from 1020 to 1019, is set by the tracking level: V_REF(254) lies 3 LSB under the new
level, 1 LSB outside the band before any injection, and the same offset moves the band down
with the held level. A larger offset helps the band and hurts the wake, and the level slope of
the float step does the same between code 0 and code 1019.

**Open.** wake_overshoot stays in signoff/pending with its figure.
A wider margin needs the float step gone at every level, or a tracking level that does not lie
under a new code with m = 3.
