# A restart past cycle 8 lets H follow a dip of vb

**Case.** update bench at tt (`signoff sim signoff/katri.toml update --corner tt`, work tree,
schematic), the stream of writes 51, 953 and 402 every 28 cycles, so that each write restarts
the update before it in cycle 27. At the restart that writes 953, H falls from 0.149 V to
0.020 V within 20 ns and comes back only after about 130 ns, and VOUT falls to 0.181 V. The
band of that stream starts at the level of code 51 (0.297 V), so VOUT leaves it by 117 LSB,
the worst case of update.band_lsb. At ss_hot the same restart takes H to 0.031 V and VOUT to
0.211 V, 87 LSB below the band (`signoff sim signoff/katri.toml update --corner ss_hot`).

**Cause.** A restart past cycle 8 of an update keeps TRK closed from cycle 0, so H is joined to
vb at the moment the taps move to the new code. katri_sbuf answers a large rising step on VA
with a dip of its output: in a debug run (a copy of the work tree whose update schedule was cut
to one write of 203 and the same stream, with VA, vb, X and C_A's plates saved, at tt), VA
reaches 0.59 V within 10 ns of the restart edge while vb falls from 0.150 V to 0.020 V in 20 ns,
stays below 0.15 V for about 65 ns, overshoots to 0.82 V at 140 ns and settles at its new level
after about 220 ns. X and the top plate of C_X stay above vb throughout (X falls only to 0.110
V), so the current flows out of C_X into the string buffer, and the dip is the buffer's own. H
follows vb through TRK. On every other update TRK is open at cycle 0, and the same dip never
reaches H.

**Attempt 1.** TRK closes at cycle 8 on every update, restarts included, so after a restart
past cycle 8 H floats at its last tracked level from cycle 0 to 7 (a copy of the work tree,
not committed, run as `signoff sim signoff/katri.toml update --corner tt` from that copy). In
the same stream H stays at 0.144 V or above and VOUT at 0.297 V or above, and the stream's
band figure falls from 117 to 54.9 LSB. The rest is the overshoot of katri_obuf on the way up
to code 953 (VOUT 1.233 V, doc/failures/katri_obuf-slew-overshoot.md).

**Attempt 2.** On a restart past cycle 8, TRK opens on the restart edge and H goes back to
the capacitor that held it before the first write of the stream, or to the clamp when no swap
has happened since the release, until cycle 8 of the restart (commit 6c18915). H is driven
throughout, and VOUT returns toward the value before the stream, which is inside the band.
That capacitor takes a little of H's charge (4.6 % of the difference), which moves it toward
H, also inside the band, and it is precharged afresh at its next conversion. With the
output buffer of commit aee2793, the update bench at tt on the schematic core gives
update.band_lsb 0.39 LSB, and 0 for the stream every 28 cycles (`signoff sim
signoff/katri.toml update --corner tt --schematic`, commit 6c18915).

**Fix.** Attempt 2. It departs from the plan, which tracked vb at once after such a restart
(doc/design_review.rst). The dip itself is still the string buffer's, and it still reaches X
and C_X, which precharge for 24 cycles after it.
