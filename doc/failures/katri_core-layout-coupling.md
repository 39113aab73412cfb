# katri_core layout: wiring couples edges into the converting plate

## Case

The first drawn core (layout/katri_core.tcl at commit 391b5f9) was DRC clean and matched the
schematic, but core_nhold of signoff/katri.toml at tt on the extracted core gave an
nhold_spread of 2.67 LSB against 0.012 LSB on the schematic, with fine steps of
3.36, -1.08, 3.45 and -1.73 LSB. The levels held by C_A sat 1.05 mV above those held by C_B.

## Cause

The layout runs every net that leaves its row on one track of a channel and joins the
channels on metal4 lanes left of the blocks. The first lanes were sorted by name, so the lane
of ta lay between those of step_n and ta_n, and tb between ta_n and tb_n, and the tracks of
these nets ran side by side through the transistor channel. The extraction gave 6.9 fF from
ta to step_n and 36.5 fF from ta to tb. STEP falls at cycle 30, when the plate is let go.

Once the lanes were guarded, what was left grew with the pulse width, which points at charge
integrated while S_bot is closed. Hand runs of the ideal-pulse deck (benches/core_alone.sp of
commit efbe59c, the extraction in place of the schematic, tt) split the extracted capacitors
into groups. With every wiring capacitor to a rail kept and every coupling capacitor removed,
the spread was 0.024 LSB. Keeping only the couplings of x, ta, tb, ba, bb, H, VB and the nodes
inside R brought it back to 0.106 LSB. The couplings that mattered were a fraction of a
femtofarad each, from the heads and tracks of the replica's R', which ramps during the pulse,
into R and X, and 10 fF from ba_n into VB. At 4.3 pF, 0.21 fC is 0.1 LSB at VOUT.

## Fix

Each attempt, with its figure. nhold is core_nhold of signoff/katri.toml at tt on the
extracted core, ideal is the ideal-pulse deck above, also at tt.

| Commit | Change | nhold (LSB) | fine steps (LSB) | ideal (LSB) |
|---|---|---|---|---|
| 391b5f9 | first layout | 2.671 | 3.356, -1.083, 3.455, -1.726 | 2.666 |
| 87c8845 | VSSA lane and tracks beside ta, tb, ba, bb, D, db, x and H | 0.469 | 1.346, 1.189, 1.013, 0.454 | 0.464 |
| e01b93a | R's inner nodes guarded, a dummy beside every unit of R, X at R's leftmost unit | 0.127 | 1.237, 0.972, 0.998, 0.795 | 0.122 |
| aa4eb93 | VB guarded | 0.115 | 1.236, 0.975, 0.986, 0.805 | 0.111 |
| 399474f | guarded tracks of the row channels on metal3, shields on metal2 and metal3 | 0.098 | 1.209, 0.972, 0.979, 0.842 | 0.093 |

nhold_spread is now met at tt (0.098 LSB against 0.1), with little margin. The other corners
were not run on the extracted core.

The fine steps do not show the pre-step pattern (3 : -1 : -1 : -1). Every level with a pulse
sits higher by about the same amount (0.21, 0.18 and 0.16 LSB for m = 1 to 3), so the first
step is long by 0.21 LSB and the last short by 0.16 LSB. That is the shape that one fixed shortening of every pulse corrects, which is what
lowering the start threshold by k_s does. The pulse generator was not changed.
