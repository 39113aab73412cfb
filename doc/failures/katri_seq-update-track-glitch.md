# An update first pulls VOUT toward an older code

**Case.** func at tt, in the clean-clone `signoff run signoff/katri.toml` of 2026-12-25
(schematic). From code 511 to 512, VOUT falls from 0.746 V to 0.633 V about 190 ns after the
strobe and then recovers. From 0 to 63, it overshoots to 0.539 V at 205 ns, against 0.309 V at
the end. From 1023 to 0 and from 770 to 1 there is no such excursion. No row of the
specification judged VOUT during the update, so every row was met, but a core supply whose
reference jumps by 0.1 to 0.2 V on a one-code step is not what a user of this IP expects.

**Cause.** At cycle 0 of an update, S_outY opened and TRK closed. TRK tied H to X, and X is tied
through S_topX to C_X, which still held the code it held two conversions back. From 0 to 63,
C_X held 1023; from 511 to 512, it held 64. H and the obuf input followed C_X until the
precharge through R brought C_X to V_REF(n), about 5 tau later.

**Fix.** The core now joins H to vb through TRK, and the sequencer keeps the old S_out closed
until cycle 8 of an update, when the precharge current has died away. At cycle 8 S_outY opens
and TRK closes on the same edge (the core's drivers break before the make), and TRK opens at
cycle 23 as before. A restart past cycle 8 of an update keeps TRK closed from cycle 0, and a
restart before cycle 8 keeps the old S_out. The own row update_band judges VOUT during updates
(benches/update.sp).

**Attempt 1.** The sequence above, run as `signoff sim signoff/katri.toml update --corner tt`
(work tree, schematic). VOUT no longer moves toward the older code: it holds the old value to
cycle 8 in every case, the downward updates 1023 to 0 and 1020 to 0 stay inside the band, and
the stream of writes every 6 cycles keeps VOUT on the old code until the last write reaches
cycle 8. From 0 to 8, VOUT follows 2 V_REF(n) and then falls by 3.3 mV at the swap, where the
injection of S_topX reaches the held value, which leaves 1.4 LSB outside the band.
update.band_lsb is still 117 LSB, from two other failures:

- every large upward update overshoots its new value after cycle 8, by 66 mV from 0 to 1023,
  24 mV from 512 to 1020 and 19 mV from 0 to 512 (doc/failures/katri_obuf-slew-overshoot.md)
- in the stream of writes every 28 cycles, each restart lands in cycle 27 of the one before, so
  TRK is closed while the taps change, and H follows a dip of vb to 0.02 V
  (doc/failures/katri_seq-restart-track-dip.md)

At ss_hot the same bench gives 86.8 LSB, again from the restart in the stream, and at ff_hot
112.6 LSB, from the overshoot from 0 to 1023 (`signoff sim signoff/katri.toml update --corner
ss_hot` and `--corner ff_hot`).

A third cause shows at ff_hot. From 0 to 8 VOUT tracks 0.2585 V and settles at 0.2543 V after
the swap, 4.2 mV lower (3.3 mV at tt), so it leaves the band by 2.25 LSB with no overshoot at
all. Any small upward update does the same, because H tracks V_REF(n) without the offset that
the held value carries, which the plan puts down to the injection of S_topX. This one lies in
the core (that injection, or a compensation of it) and not in the sequence.

The item stays in signoff/pending as the row update_band.
