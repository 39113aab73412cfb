# An update first pulls VOUT toward an older code

**Case.** func at tt, in the clean-clone `signoff run signoff/katri.toml` of 2026-12-25
(schematic). From code 511 to 512, VOUT falls from 0.746 V to 0.633 V about 190 ns after the
strobe and then recovers. From 0 to 63, it overshoots to 0.539 V at 205 ns, against 0.309 V at
the end. From 1023 to 0 and from 770 to 1 there is no such excursion. No row of the
specification judges VOUT during the update, so every row is met, but a core supply whose
reference jumps by 0.1 to 0.2 V on a one-code step is not what a user of this IP expects.

**Cause.** At cycle 0 of an update, S_outY opens and TRK closes, as the plan has it. TRK ties H
to X, and X is tied through S_topX to C_X, which still holds the code it held two conversions
back. From 0 to 63, C_X held 1023; from 511 to 512, it held 64. H and the obuf input follow C_X
until the precharge through R brings C_X to V_REF(n), about 5 tau later.

**Fix.** Not made yet; the item stays in signoff/pending (update-glitch). What comes next: TRK
closes only once the precharge has brought C_X near V_REF(n), at about cycle 8 to 10, and S_outY
stays closed until then, the core's driver interlock making the break before the make. The
settle and wake benches then have to show that the later tracking still meets 2.5 us and 4 us.
