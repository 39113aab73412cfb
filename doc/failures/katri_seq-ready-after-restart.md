# READY rises while H is still on the clamp after a restart in cycle 31

**Case.** seq bench (`sh benches/seq_run.sh`, work tree), with a test that writes a code in
cycle 31 of the first conversion after a power-down release. READY rose at cycle 11 of the
restarted conversion, 12 cycles after the swap that the write had cancelled. At that point hclr
was still high until cycle 8 and then TRK held H, and no capacitor had ever been connected to
H, so VOUT was not valid. The bench gave 32 failures, all of them READY.

**Cause.** The READY count started on the edge into cycle 31 of the first conversion, and
only PD cleared it. A write in cycle 31 turns convert_b back and restarts on the same
capacitor, so the count ran on from a swap that never connected anything.

**Attempt 1 (fix).** The count starts on the edge into cycle 32, where the first S_out closes,
and SETTLED is 11, so READY still rises 12 cycles after the swap in every other case. The seq
bench then gives failures = 0 and unknown_outputs = 0, and the fault seq_row_boundary still
fails it (65 failures, run by hand on a patched copy). A write after cycle 32 still leaves
READY where it was, as the test "update before READY" expects.
