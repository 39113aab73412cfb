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

**Fix.** The start tap now sits at 11 units, half a unit higher (xschem/katri_ladder.sch, the
tap moved from between the second and third quarter units of the eleventh unit to its top).
Runs of the work tree at commit 9a65730, katri_core extracted:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| core_nhold step_err_lsb, tap 10.5 (clean-clone run of 3e13a41) | 0.244 | 0.225 | 0.205 | 0.273 |
| core_nhold step_err_lsb, tap 11 | 0.129 | 0.110 | 0.090 | 0.158 |
| pulse_width, tap 11 | 0.731 | 1.223 | 1.297 | 0.736 |
| nhold_spread, tap 11 | 0.057 | 0.047 | 0.056 | 0.072 |
| fine part 1, tap 10.5 (clean-clone run of 3e13a41) | 0.203 | | | 0.328 |
| fine part 1, tap 11, with the opening write of fine | 0.225 | | | 0.123 |
| model dnl_nominal, tap 11 (work tree after the merge of the model) | 0.097 | 0.087 | 0.067 | 0.118 |
| model dnl_nominal, tap 11, R16 left out | 0.288 | 0.288 | 0.293 | 0.299 |

The planted fault is still caught at every corner. The figures of the whole specification with
the new tap are those of the README.

**Attempts.**

1. Ladder as drawn: nominal DNL 0.210 (tt), 0.202 (ss_cold), 0.180 (ss_hot), 0.220 LSB
   (ff_hot), model bench, work tree.
2. R12 left out (the first choice of planted fault), which lowers VT1 to VT3 by one unit
   against the start tap: 0.128 LSB at tt, model bench in a patched copy. This is what showed
   that shorter pulses help.
