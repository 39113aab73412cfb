# The update swap left H 0.3 mV above the refresh swaps (hold at ff_hot)

**Case.** hold bench at ff_hot, code 513 written by an update, then three refresh swaps. With
TRK joined to vb instead of X (commit a1cf3bc, old sequencer timing, HCLR tied low),
hold.drift_lsb was 0.626 LSB against 0.5 (`signoff sim signoff/katri.toml hold --corner
ff_hot`, schematic), and 0.487 at tt. The clean-clone run of the first cut had 0.448 and 0.325.
The new sequencer (old S_out to cycle 8, TRK from 8) gives the same figures to 0.001 LSB, so
the step comes from the core.

**Cause.** A copy of the hold deck with H, both top plates, X and vb saved shows every
conversion freezing the same level on its capacitor (373.166 mV, to 1 uV), and the step made
at the swap differing by the kind of swap:

| Swap | H before (mV) | C_X before (mV) | H after (mV) | Jump (mV) |
|---|---|---|---|---|
| update, C_A | 374.906 | 373.166 | 373.728 | +0.562 |
| refresh, C_B | 373.658 | 373.165 | 373.427 | +0.262 |
| refresh, C_A | 373.377 | 373.166 | 373.415 | +0.249 |

The two refreshes fit a charge share of 4.6 % of the difference between H and C_X plus a
common injection of +0.239 mV. The update shares the larger difference (H floats at V_REF(n)
from cycle 23, 1.74 mV above the frozen level), which accounts for 0.08 mV, and its injection
is 0.24 mV higher. On a refresh the old S_out opens on the swap edge and releases half its
channel charge onto H. On an update nothing opens at the swap: TRK opened at cycle 23, and its
half-size dummy, driven as the complement of TRK, took that charge back at once. The first
refresh after an update therefore stepped VOUT down by about 0.6 LSB.

**Attempt 1.** A core-alone deck with PWL controls, run by hand, with MTRKD given a gate of
its own that stays closed from cycle 23 to the swap of an update. Its update swap moved by
-0.38 mV against the unchanged core, in the right direction, but the deck's refresh swaps did
not agree with each other (its H started far from the held level), so its figures were only
used as a direction.

**Fix.** MTRKD's gate is the NOR of the gates of TRK, S_outA and S_outB (xschem/katri_core.sch,
MPITKD, MPTKD1, MPTKD2, MNITKD, MNTKD1, MNTKD2): the dummy is closed only while no driver holds
H. At cycle 23 of an update it closes as TRK opens and takes TRK's charge, as before; at the
swap it opens as S_outX closes and releases the same charge that the old S_out releases on a
refresh. On a refresh swap it closes and opens again inside the interlock gap, which nets to
nothing. With the same deck copy, hold.drift_lsb at ff_hot fell from 0.626 to 0.123 LSB
(schematic, same sequencer and seed), and the update swap now lands 0.07 mV above the refresh
swaps, which is the charge share alone.
