# katri_plogic: the end latch flipped under the trapezoidal rule

**Case.** func at ss_cold (`signoff sim signoff/katri.toml func --corner ss_cold`, schematic):
err_lsb 2.57 LSB. Every code lay on one line except 1023, the first update after power-up,
which came out as 1020: H 0.62200 V instead of 0.62343 V. A copy of the deck with the pulse
logic's nodes saved, run with signoff's own .spiceinit, showed the start comparator firing and
arm high, but no pulse. The end latch of katri_plogic had flipped 2 ns before the start
comparator fired, within one 0.8 ns time step, while its inputs (end_n, arm) stayed still, and
its outputs then rang by tens of mV from point to point.

**Cause.** The integration method, not the circuit: the same copy with `.option method=gear`
gives the pulse and H 0.62343 V, and so does a run without the kit's hsa mode. A cross-coupled
pair with nothing driving it cannot change state in a real circuit.

**Fix.** The whole-circuit benches take Gear through benches/harness.spice, as the block
benches (pulsegen, core_nhold) already did.
