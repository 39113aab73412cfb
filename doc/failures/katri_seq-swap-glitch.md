# katri_seq: a swap glitch of 17 to 45 mV at VOUT

**Case.** func bench at tt, first version of the sequencer: every swap dipped H by up to 36 mV
(VOUT by up to 45 mV) for about 100 ns, for example H at 0.0888 V against a held 0.1225 V at the
first swap after reset. A refresh swap of a held code did the same, which alone would break the
0.5 LSB hold row.

**Cause.** S_topX opens at cycle 30 with the bottom plate already floating. Its channel charge
moves the floating capacitor and both plates go down together, the bottom plate to about
-0.1 V. At cycle 31 S_botX and S_outX closed on the same edge, so H was connected to the top
plate while the bottom plate was still coming back to VSSA, and the output buffer followed.

**Fix.** S_outX now closes at cycle 32, one cycle after S_botX. H floats for two cycles on a
refresh (about 0.05 LSBi of droop at 100 C), and the charge it shares with C_X on connection is
only the difference between the old and new value. The sequencer bench checks the new order.
