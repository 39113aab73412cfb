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
| 95dcbe8 | C_A and C_B spaced apart in the array, narrow plate stubs | 0.094 | 1.207, 0.976, 0.969, 0.851 | not run |
| f76f60b | held-side switch stubs stepped apart, x and H on one track, crossings bridged | 0.073 | 1.183, 0.968, 0.958, 0.894 | not run |

nhold_spread is now met at tt (0.073 LSB against 0.1). The other corners were not run on the
extracted core. The last two rows come from the section below.

The fine steps do not show the pre-step pattern (3 : -1 : -1 : -1). Every level with a pulse
sits higher by about the same amount (0.21, 0.18 and 0.16 LSB for m = 1 to 3), so the first
step is long by 0.21 LSB and the last short by 0.16 LSB. That is the shape that one fixed shortening of every pulse corrects, which is what
lowering the start threshold by k_s does. The pulse generator was not changed.

## Coupling into the held plate and H

With the layout of commit f348545, the hold bench of signoff/katri.toml at ff_hot on the
extracted core moved VOUT by +0.42 LSB (0.21 mV at H) while C_A held and C_B precharged from
0.125 V to 0.375 V, and the step came back at the swap. drift_lsb was 0.506 against 0.5. The
held node is ta (or tb) joined to H by S_out, about 4.2 pF, so every femtofarad from a node
that swings by 0.25 V moves VOUT by about 0.12 LSB. We set a target of 0.3 fF for each
coupling from the converting side (x, VB, the other plate pair, D, db, p, rn and the driver
gates) into ta, tb and H.

Windowed extractions of the flattened layout (everything outside one region erased, labels
on every stub, track and lane) placed the couplings:

- Plates of C_A and C_B side by side in the array, 2 um apart, gave ta-bb and tb-ba.
- Source and drain stubs of MTA, MTB, MOA, MOB and MTRK ran 0.2 um apart from the row down
  to the nearer of their two tracks, about 17 um for MTRK (H-VB).
- The source and drain contacts of MTA and MTB themselves: a lone 4 um finger of the kit's
  nfet extracts 0.66 fF from source to drain with full vias, 0.37 fF with vias on a quarter
  of the contact, and 0.30 fF with a single via, so li alone sets a floor near 0.6 fF for
  each 8 um switch.
- Metal3 tracks of tb crossing under the metal4 lane of ta, and plate stubs of one pair
  crossing the track of the other in the top channels (ta-tb).

We changed layout/katri_core.tcl as follows:

- The gaps at columns 1|2 and 3|4 of the array, where C_A meets C_B, grow by 10 um each,
  symmetric about the axis. The trim units move to 24 um spacing. Plate stubs are 0.8 um
  wide in place of 2 um.
- x and H share the first guarded track of the transistor channel (their spans do not
  meet), so every switch on the held side has one of its stubs end there.
- The drain stub of each of those switches steps 1 um right just below its own device.
- MTA and MTB have vias on the middle quarter of each contact (viasrc and viadrn 25).
- Where a metal4 lane or plate stub of one guarded net crosses the track of another, the
  track drops to metal2 under a VSSA metal3 patch joined to its shields.

Couplings in fF, summed over every capacitor between the two nets in
build/extracted/katri_core.spice of each commit. Every other pair of the target list is at
most 0.05 fF, before and after.

| From | Into | f348545 | f76f60b |
|---|---|---|---|
| x | ta | 2.82 | 1.69 |
| x | tb | 3.21 | 1.67 |
| tb | ta | 1.45 | 0.35 |
| bb | ta | 1.61 | 0.13 |
| ba | tb | 1.80 | 0.14 |
| D | ta, tb | 0.24 | 0.05 |
| db | ta, tb | 0.16 | 0.06 |
| gta, gtb | ta, tb | 0.15 | 0.13 |
| VB | ta, tb | 0.10 | 0.02 |
| VB | H | 2.34 | 0.54 |
| ta | H | 1.00 | 0.54 |
| tb | H | 1.21 | 0.54 |

The target is met for the array, D, db, VB into the plates and the driver gates. It is not
met for x into ta and tb, ta-tb, and H into VB, ta and tb. About 0.75 fF of x into ta (and
of x into tb) sits in the contacts of MTA (MTB), and 0.17 fF of each H coupling in the
contacts of MOA, MOB and MTRK, so the layout alone cannot reach 0.3 fF there. Fewer or
narrower switch fingers would, which is a change of the schematic's device sizes. Note that
the extraction has no wire resistance, so the li left to carry MTA's and MTB's current over
part of each finger adds a few tens of ohms that the benches do not see.

Checks run on commit f76f60b, every one on the extracted core:

| Check | Result |
|---|---|
| `signoff run signoff/katri_core.toml` | SIGNOFF PASS, swap_step at most 0.025 LSB (ss_hot) |
| core_nhold of signoff/katri.toml, tt | nhold_spread 0.073 LSB (0.098 at f348545) |
| hold of signoff/katri.toml, ff_hot, 100 C | drift_lsb 0.228 LSB (0.506 at f348545) |

The hold bench was not run at the other corners, and the ideal-pulse deck was not run.

