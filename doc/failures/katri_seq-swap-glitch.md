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

**Attempt 2.** The old driver of H no longer opens early: on a refresh S_outY, and on an update
TRK, stays closed until the edge that closes S_outX (cycle 32), and the core's driver interlock
(the NOR gates in front of S_outA, S_outB and TRK in xschem/katri_core.sch) opens it before
S_outX closes. H is then never left floating while X moves. With the core's inner nodes saved
(a copy of the hold deck at tt, 100 C, run by hand without signoff's .spiceinit, so without the
kit's hsa mode and with the trapezoidal rule) the glitch is gone, and hold.drift_lsb at tt went from
10.0 to 0.79 LSB (`signoff sim signoff/katri.toml hold --corner tt`, schematic); func.err_lsb at
tt went from 0.138 to 0.116 LSB. What was left was one step at the first refresh after the
update: every refresh swap gave the same H (to 0.01 mV), and the update swap gave 0.37 mV more.
The cause is the obuf input capacitance on H. On an update TRK held H at X, which is at
V_REF(n+1) after cycle 24, about 3.1 mV above the converted value for code 513, and at the
swap H shares that charge with C_X. On a refresh H comes from the old capacitor, already at the
held value, so nothing is shared.

The 0.37 mV and 3.1 mV figures come from that hand-run copy, not from a signoff run.

**Attempt 3.** On an update TRK opens at cycle 23, when nothing else switches, so H floats at the
precharged V_REF(n) from then to the swap rather than following X to V_REF(n+1). The difference
H shares at the swap falls from 3.1 to 1.2 mV for code 513. hold.drift_lsb at tt is 0.303 LSB
(`signoff sim signoff/katri.toml hold --corner tt`, schematic), within 0.5; with Gear in the
benches the clean-clone run gives 0.325 at tt and 0.448 at ff_hot. From the saved inner nodes of
a hand-run copy as above, the part of C_H that shares charge is about 4 % of C_X, and the update swap still
leaves H about 0.2 mV higher than a refresh swap does. On a refresh the old S_out opens on the
same edge as the new one closes, and on an update nothing opens beside S_outX, so this is
probably the difference in injection; no run has separated it yet. That is what is left of the
hold figure; a code with
m = 0 has the largest difference to share (the whole offset of about 1.7 mV), which the hold
bench does not run yet.
