# katri_obuf pulses VOUT to 0.45 V as it starts

**Case.** wake bench at tt (`signoff sim signoff/katri.toml wake --corner tt`, work tree,
schematic). After every release VOUT rises from its pulled-low level to about 0.45 V within
0.5 us and falls back to near 0 V, before the first conversion has touched H. On the power-up
to code 0 it reaches 0.443 V against a final 0.247 V (200 LSB over), and on the wakes to code 0
it reaches 0.453 V (210 LSB over). wake.overshoot_lsb is 246 at ss_cold, 206 at ss_hot and 171
at ff_hot, always on a wake to code 0 (`signoff sim signoff/katri.toml wake --corner ...`, work
tree). wake.t_us stays between 2.56 and 2.59 us at the four corners, within its 4 us. On the wakes to 1020 the pulse stays below the final value
and only the overshoot of doc/failures/katri_obuf-slew-overshoot.md remains. The row
wake_overshoot allows 2 LSB.

**Cause.** The pulse is katri_obuf's own start-up. H is held at VSSA by the clamp from
reset or PD until TRK takes it at cycle 8 of the first conversion, so the buffer starts from a
defined input, and still VOUT rises. In power-down M10 holds OUT low and M11 holds the gate of
the output nfet M8 low. Our reading, which no run with the inner nodes saved has checked yet, is
that when EN rises both let go while the bias of the pfet source M9 is already coming up, so M9
lifts OUT until the first stage pulls M8's gate back up.

On katri_obuf alone, in the hand-run deck of doc/failures/katri_obuf-slew-overshoot.md (its
input held at 0 V, EN rising through 1 kOhm), VOUT peaks at 0.444 V, the same pulse as in the
whole circuit. In the wake run H stays below 1 mV until TRK takes it.

**Attempt 1.** The H clamp (HCLR, MHL in katri_core) from reset and PD until TRK first takes H.
It removes the float of H that gave 0.6 V on the power-up to code 0 in the first cut, and leaves
the 0.45 V pulse above.

**Attempt 2.** M11 becomes a pfet from N1 to VDDA with EN on its gate, so in power-down the
output nfet M8 is held fully on rather than off. M9 is off with its bias, so nothing flows,
and when EN rises the output stage starts by pulling VOUT low, until the first stage takes N1
down to its operating point. On obuf_step, whose input is held at 0 V while EN rises, VOUT
now peaks at 17, 8, 25 and 33 mV at tt, ss_cold, ss_hot and ff_hot (commit aee2793,
schematic), against 443 mV before.

**Fix.** Attempt 2. The whole-circuit figure is wake.overshoot_lsb in the README.
