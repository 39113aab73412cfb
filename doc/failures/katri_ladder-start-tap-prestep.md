# katri_ladder: the start tap leaves the first fine step long

**Case.** The model bench without mismatch (work tree of the model branch, katri_core
extracted) gives a first fine step of 1.18 to 1.21 LSB at every corner and a last one of 0.86
to 0.89 LSB, for a nominal DNL of 0.180 to 0.220 LSB. That is within the 0.27 LSB systematic
part of the DNL budget, but it leaves little of the stretch row's 0.25 LSB for mismatch. The
extracted core alone showed the same pattern in core_nhold (1.18, 0.97, 0.96, 0.89).

**Cause.** The pre-step error that the model solves from its conversions is 0.25 to 0.30 LSB
at the capacitor (P_A, P_B), while the start tap at 10.5 units shortens every pulse by only
about 0.036 tau'. Cancelling P needs a shortening of about P / (4 LSB) of tau', near 0.07 tau'.
The tap was set before the core was drawn, and the drawn bottom plates carry more parasitic
than the schematic did.

**Fix.** Not made here, since the ladder belongs to its own block. The model predicts that a
start tap half a unit higher (11 units of 64) lowers the nominal DNL to 0.102 (tt), 0.094
(ss_cold), 0.075 (ss_hot) and 0.112 LSB (ff_hot), and a whole unit higher gives 0.089 to
0.141 LSB. Neither figure has been simulated on transistors. The planted fault (R16 left out)
would still be caught with the half-unit tap: the model gives 0.284 LSB for it at tt,
against the dnl_nominal limit of 0.27.

**Attempts.**

1. Ladder as drawn: nominal DNL 0.210 (tt), 0.202 (ss_cold), 0.180 (ss_hot), 0.220 LSB
   (ff_hot), model bench, work tree.
2. R12 left out (the first choice of planted fault), which lowers VT1 to VT3 by one unit
   against the start tap: 0.128 LSB at tt, model bench in a patched copy. This is what showed
   that shorter pulses help.
