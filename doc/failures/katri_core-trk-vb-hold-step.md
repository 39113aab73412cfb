# The first refresh after an update steps VOUT since TRK tracks vb

**Case.** hold bench at 100 C (`signoff sim signoff/katri.toml hold --corner ff_hot`, work tree,
schematic). hold.drift_lsb is 0.624 LSB at ff_hot, over the 0.5 LSB limit, and 0.487 LSB at tt.
The clean-clone run of commit 4ae6991 gave 0.448 and 0.325. Almost all of it is one step at the
first refresh swap after the update to code 513: VOUT falls by 0.38 LSB at tt and 0.49 LSB at
ff_hot, and every later refresh swap returns to that lower level. The droop between swaps adds
the rest.

**Cause.** The update swap leaves H higher than a refresh swap does, by more than before.
Commit a1cf3bc changed the core in two ways that touch H: TRK joins H to vb instead of X, and
the clamp MHL with its driver sits on H. Our reading is that the charge TRK releases when it
opens at cycle 23 now splits differently, because it meets the string buffer's output on one
side instead of X with C_X behind S_topX, and the half-size dummy on H was sized for the old
split. No run has separated the two changes or saved the core's inner nodes yet.

The sequencer's new timing is not the cause. With the sequencer of commit a1cf3bc, which closes
TRK from cycle 1 of an update, on the same core and benches (a copy of the work tree, run as
`signoff sim signoff/katri.toml hold --corner tt` and `--corner ff_hot` from that copy),
hold.drift_lsb is 0.488 LSB at tt and 0.626 LSB at ff_hot, and at tt the VOUT samples before and
after each swap agree with the new sequencer's to 0.001 LSB.

**Fix.** Not made, because it lies in katri_core. The update swap and the refresh swap have to
leave H at the same level again, for example with the dummy on H matched to the charge that
TRK leaves on H when it opens next to vb. The item is listed in signoff/pending as the
row hold.
