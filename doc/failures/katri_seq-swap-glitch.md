# Swap glitch of 45 to 70 mV at VOUT on an update

**Case.** func bench at tt. At cycle 30 of every update conversion H dips by 30 to 40 mV and
VOUT by up to 70 mV, and both come back only when S_outX closes. At the first swap after reset
H falls from 0.1253 V to 0.0935 V at the cycle 30 edge, then drifts to 0.083 V while it floats,
and returns to 0.1220 V at the swap (debug run of func at tt with the core's inner nodes saved).

**Cause.** TRK opens on the same edge as S_topX. The channel charge of S_topX (W 8 um) pushes
X down by about 80 mV, and the floating capacitor by about 115 mV, while TRK is still turning
off, so H follows X down before TRK is open. H then floats until S_outX closes and droops
further, at about 80 mV/us, which is far more than the junction leakage of its switches and is
not explained yet.

**Attempt 1.** S_outX closed one cycle after S_botX (cycle 32 instead of 31), on the reading
that H saw the top plate while its bottom plate was still coming back to VSSA. The debug run
shows the bottom plate back within 2 ns of S_botX closing, so this changed nothing measurable
(func err_lsb 0.141 before, 0.173 after, with the same glitch). The change is kept, because it
costs nothing and keeps H off a moving plate.

**Next.** Open TRK (and, on a refresh, S_outY) a cycle before S_topX, so that X is quiet when
H is released, and find what discharges the floating H node.
