# Model of the conversion

The model (`model/katri_model.py`) computes the level that every code leaves on H, converted on
C_A and on C_B, and from those DNL over all 1024 codes, INL after endpoint correction and the
fine steps that fine and agree read. Its parameters come from one ngspice run of the blocks
themselves (`model/bench.py`, the `model` bench) at the corner and mismatch sample that signoff
gives. The rows dnl, inl, dnl_nominal and dnl_stretch judge the model, and agree compares its
fine steps with those of the core-level chain.

## Level equation

For code k = 4n + m converted on capacitor X, vb(n) is string tap n through the string buffer
and s = vb(n+1) - vb(n) is the coarse step. Once X has settled after the pulse, before S_top
opens at cycle 30, the plate holds

    L_X(k) = vb(n) + c_X                                                       (m = 0)
    L_X(k) = vb(n) + c_X + s (f_X(m) + r(n, m)) + (P_X + b_X s) (1 - f_X(m)) + J_X   (m = 1, 2, 3)

    f_X(m) = 1 - exp(-w_m / tau_X)
    w_m    = tau' ln((1 - theta_s) / (1 - theta_m)) + (d_m - d_s) + w_logic,m

P_X is the plate's error when the pulse starts: S_bot's injection at the freeze and the charge
that the floating bottom plate's parasitic C_b draws while X moves by s. The same parasitic acts
once more after the pulse. S_bot opens while X still has (1 - f) s to go, and the plate then
takes the share b_X = C_b / (C_X + C_b) of that move. J_X is what the pulse's two edges add.
r(n, m) is the share of the coarse step that vb still lacks while the pulse runs, weighted by
the RC charge. It is the in-row value inside a row of the tap matrix and the row-change value
where n + 1 starts a new row (n = 15, 31, ... 255).

S_top then opens (step t_X), and S_bot closes at cycle 31 onto the isolated top plate, whose
parasitic to VSSA is C_t. The bottom plate still holds the part of the step that the pulse did
not charge, so

    Q_X(k) = L_X(k) + t_X + (1 - f_X(m)) s C_t / (C_X + C_t)

The last term is zero for m = 0, where the taps never move and the bottom plate has nothing
to hand over. S_out closes at cycle 32 and joins the plate to H, which held V_H:

    H = Q_X + eps_X (V_H - Q_X) + d_X,        eps_X = C_H / (C_X + C_H)

d_X is S_out's own charge. The two kinds of swap differ only in V_H:

- After an update, TRK left H on vb(n) at cycle 23, so V_H = vb(n). This is what fine and agree
  read, 52.5 ns after S_out closes (`update_level`, `fine_levels`).
- A refresh swaps onto the level that the other capacitor left. Refreshes alternate, so the
  static level that DNL and INL judge solves both swaps at once (`held_level`, `held_levels`):

      H_X = ((1 - eps_X) Q_X + d_X + eps_X ((1 - eps_Y) Q_Y + d_Y)) / (1 - eps_X eps_Y)

VOUT is H through the output buffer's transfer. Consecutive updates convert on alternate
capacitors, so DNL at each code is the worse of the two pairings (k on C_A with k + 1 on C_B,
and the reverse), and INL at each code is the worse of the two capacitors. `fine_steps` gives
the four steps of 4n .. 4n + 4 with C_A first and the capacitors alternating. agree takes
`update_level` of each read on the capacitor that its stimulus puts there.

## Parameters

Every parameter comes from one deck that holds one instance of each block: katri_string,
katri_tapsel, katri_sbuf, katri_core (extracted), katri_pulsegen (katri_ladder, four katri_cmp,
katri_plogic), katri_obuf with 5 pF, and katri_bias.

| Parameter | Meaning | From |
|---|---|---|
| taps | V_REF(0) to V_REF(256), every segment loaded by the tap matrix | operating point of the first swap run |
| sbuf and obuf transfer | (va, vb) and (H, VOUT) | operating points of the six conversions, H held at V_REF(n) |
| theta_s, theta_1..3 | ladder taps as parts of the replica's swing | ladder at the operating point, replica base and final level from an exponential fit of its ramp |
| tau' | R'C' | the same fit, mean of the six conversions |
| d_s, d_1..3 | each comparator's crossing against the ideal ramp's | the six conversions |
| w_logic,m | pulse width minus the crossing interval of m | m = 3 from the conversions, m = 1 and 2 from pulses timed during the swap runs |
| tau_A, tau_B | R with each capacitor | one fit of the three pulse trajectories of the capacitor |
| c_X | m = 0's level against vb(n) | plate after S_bot opens, before the taps move |
| P_X | plate error when the pulse starts | fit of the trajectory while the pulse runs |
| J_X | level added by the pulse's edges | plate after the pulse, less the fitted charge and b_X (1 - f) s |
| b_X | C_b / (C_X + C_b) | plate against top plate while X moves over the tap change |
| r, in row | vb's error per volt of step, from the pulse's start to the end of the pulse for m = 3 | C_A's conversions from taps 8, 128 and 248 |
| r, row change | the same over a row change | C_B's conversions from taps 15, 127 and 239 |
| t_X | S_top's step, as the plate holds it after S_bot closes | swap run of X |
| C_t / (C_X + C_t) | S_bot closing onto the isolated top plate | swap run of X, bottom plate about 15 mV above VSSA |
| eps_X, d_X | the swap | swap run of X, onto H about 20 mV above and 17 mV below the plate |

c, P and J are interpolated by level between the three conversions of their capacitor, and r
between the three levels of its kind, each held beyond the outer levels. vb's residual is taken
from the same run as P, so C_A's terms from in-row conversions and C_B's from row changes
describe the capacitor and not the kind of tap change.

## Deck

Separate ngspice runs of one sample do not draw a device's mismatch alike: the ladder bench and
the model deck, both at tt, sample 1, put the start tap 0.006 % low and 0.065 % high. The deck
therefore holds every block once, reads the circuit once and changes its sources with `alter`
between eight transients, all with Gear, a 1 ns largest step and reltol 1e-4.

| Run | Starts from | Events | Simulated at tt |
|---|---|---|---|
| swap run of C_A, then of C_B | operating point at cycle 29.9: S_top closed on a plate whose bottom is held 20 mV above VSSA, H held at V_REF(128), the other top plate held | S_top opens at 2 ns, S_bot closes at 8 ns, S_out closes at 14 ns (read at 66.5 ns), opens, vb moves 40 mV down and TRK carries H there, S_out closes again at 92 ns (read at 144.5 ns) | 146 ns |
| six conversions for m = 3 | operating point with C_X precharged at tap n, the other top plate and H held | S_bot opens at 2 ns, the taps move to n + 1 at 9 ns, STEP two cycles later, stop 5 ns after the pulse | 311 ns (364 ns at ss_hot) |

Notes on the deck:

- S_bot opens 7 ns before the taps move, so the plate shows m = 0's level first. The bottom
  plate floats from then on and keeps its charge in either order, so P is that of the
  sequencer, where both come at cycle 24. vb's residual keeps the sequencer's timing, with
  the taps moving two cycles before STEP.
- While S_bot is open the plate level is b_X times the top plate plus a constant. Every level
  read with S_bot open is carried to where X settles, so c and J do not depend on the instant
  of the read.
- During the swap runs the replica times the pulse for m = 1 (run of C_A) or m = 2 (run of
  C_B), routed to the other capacitor, whose S_bot is already closed. STEP comes after S_bot
  closes, because its edge moved the floating bottom plate by 0.35 mV when it came first. The
  pulses then move the two reads on H by about 3 uV.
- The first conversion stops 8 ns after the end of its pulse for m = 3 as the swap run of C_B
  predicts it (the replica ramp's crossing of VT3, with the delays and logic of m = 2), the
  others 5 ns after the end of the first one's pulse. A run whose pulse ends less than 4 ns
  before its stop fails. A fixed ratio to the pulse for m = 2 (2.15) fell short on a mismatch
  sample and on the planted ladder fault, which moves that ratio from 2.10 to 2.19.
- At reltol 1e-3 the deck costs a third less, but S_top's step on C_A moved by 0.1 LSB, which
  put 0.13 LSB between the capacitors against 0.02 LSB, and vb's residual at the pulse start
  moved by 0.03 of a coarse step.
  At reltol 1e-4 every term lies within 0.002 LSB of reltol 1e-5 (conversions from taps 8,
  128 and 127 and both swap runs at tt, work tree at a393c71), except S_top's step, which
  moves by 0.02 LSB on both capacitors alike.

## Cost of a sample

A sample costs 112 to 119 CPU-s at tt, ss_cold and ss_hot (`cpu_s`, the bench's own rusage of
ngspice and Python), four times the 29 CPU-s of the plan. The runs below are `signoff sim
signoff/katri.toml model --corner CORNER --samples 0 -j 1 --out build/model-CORNER`, model
bench with katri_core extracted, work tree at dfdbfc7, each run alone while the machine
carried a load of about 3.

| Run | Terms | tt (CPU-s) | ss_cold (CPU-s) | ss_hot (CPU-s) |
|---|---|---|---|---|
| swap run of C_A | t_A, C_t share, eps_A, d_A, w_logic,1 | 17.7 | 15.2 | 15.4 |
| swap run of C_B | t_B, C_t share, eps_B, d_B, w_logic,2 | 16.6 | 17.3 | 16.4 |
| C_A from taps 8, 128, 248 | c_A, P_A, J_A, b_A, tau_A, r in row, tau', d, w_logic,3 | 13.1, 13.6, 12.9 | 13.6, 13.8, 12.4 | 12.9, 12.6, 13.0 |
| C_B from taps 15, 127, 239 | c_B, P_B, J_B, b_B, tau_B, r row change | 13.5, 13.2, 12.4 | 12.5, 11.6, 12.3 | 12.7, 12.5, 11.1 |
| reading the deck, Python | | 6.3 | 4.5 | 5.0 |
| sample | | 119.3 | 113.2 | 111.6 |

Runs that share the machine with five or six others cost up to a third more (149 CPU-s at tt
and ss_hot, 159 CPU-s at ss_cold, mismatch samples at ss_hot 136 to 139 CPU-s).

A conversion cannot start after cycle 24 without losing P and vb's residual, and cannot stop
before its pulse for m = 3 ends, so each one simulates at least 125 ns plus that pulse. The six
of them cost 75 to 79 CPU-s, which is already more than twice the plan's sample, and the two
swap runs 32 to 34 CPU-s. At reltol 1e-3 a sample cost 74 CPU-s at tt (work tree at a393c71),
with the errors given above. Only fewer levels or boundaries would bring a sample to 29 CPU-s.

Most of a run's time goes into time points that the truncation-error control places at the
switch and comparator edges: the first swap run takes 1109 time points, 295 of them rejected,
over 145 ns. A looser trtol cuts that, but moves the crossings. The same nominal run at tt with
trtol 20 took 57.8 s of analysis (48.6 s with trtol 50) against 113 s, and moved tau' by 1.1 ns,
the comparator delays by up to 2.1 ns, DNL from 0.181 to 0.206 LSB and the fine error from
0.141 to 0.166 LSB (deck of the tt run above, rerun by hand with only trtol changed). The
default is kept.

In the clean-clone CI run of 3c6e5de, with eight runs at once, the 112 runs that finished cost
138 to 217 CPU-s each (`cpu_s`; README, CI note).

## What the model leaves out

- The precharge residual. Every conversion starts from an exact precharge, so the hold
  budget's 0.03 LSB is not in the figures.
- TRK's step on H when it opens at cycle 23 (0.5 to 1 mV, doc/failures/katri_core-h-float-step.md).
  V_H is vb(n) exactly, so an update's level lacks eps_X times that step, under 0.07 LSB and
  nearly the same for every code.
- S_top's step, C_t's share and the swap are measured at one level (V_REF(128)). Their change
  with the level is part of the gain error.
- The controls come from PWL sources with 1 ns edges through 1 kOhm, and the tap selects
  straight from their sources, where the chain drives every control through the kit's buffer.
- After the pulse the plate takes b_X (1 - f) s, where the exact move of X is s minus what the
  plate holds at the pulse's end. The difference is b_X P_X (1 - f), under 0.01 LSB.

## Results

Nominal runs (no mismatch) of the cost table, and ff_hot from the work tree at 159e719, whose
bench differed only in where the first conversion stopped. Model bench, katri_core extracted.
Levels are in LSB at the capacitor (0.4885 mV).

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| dnl_lsb | 0.181 | 0.217 | 0.193 | 0.197 |
| inl_lsb | 0.186 | 0.195 | 0.170 | 0.180 |
| fine_err_lsb (fine's 16 codes) | 0.141 | 0.186 | 0.162 | 0.151 |
| tau_A, tau_B (ns) | 105.05, 105.23 | 128.70, 128.88 | 140.51, 140.74 | 84.10, 84.27 |
| tau' (ns) | 106.78 | 130.27 | 141.89 | 85.78 |
| w_logic for m = 1, 2, 3 (ns) | 0.071, 0.047, 0.005 | 0.026, 0.007, -0.025 | 0.102, 0.060, 0.000 | 0.104, 0.077, 0.041 |
| c_A, c_B at taps 128 and 127 | -0.041, -0.043 | -0.024, -0.025 | -0.026, -0.028 | -0.061, -0.063 |
| P_A at taps 8, 128, 248 | 0.199, 0.196, 0.197 | 0.193, 0.191, 0.196 | 0.184, 0.182, 0.185 | 0.198, 0.193, 0.192 |
| P_B at taps 15, 127, 239 | 0.220, 0.209, 0.218 | 0.211, 0.189, 0.213 | 0.202, 0.172, 0.200 | 0.222, 0.216, 0.215 |
| J_A, J_B over the three levels | -0.001 to 0.004, 0.002 to 0.005 | -0.002 to 0.008, -0.001 to 0.007 | -0.006 to 0.002, -0.003 to 0.002 | 0.000 to 0.003, 0.002 |
| b_A, b_B | 0.0353, 0.0374 | 0.0317, 0.0335 | 0.0317, 0.0336 | 0.0396, 0.0419 |
| t_A, t_B | -0.865, -0.886 | -0.537, -0.559 | -0.628, -0.639 | -1.196, -1.232 |
| C_t share, A and B | 0.0321, 0.0340 | 0.0291, 0.0308 | 0.0293, 0.0310 | 0.0354, 0.0375 |
| eps_A, eps_B | 0.0337, 0.0334 | 0.0294, 0.0277 | 0.0305, 0.0290 | 0.0401, 0.0399 |
| d_A, d_B | 0.355, 0.365 | 0.276, 0.345 | 0.325, 0.386 | 0.378, 0.382 |

dnl_nominal (0.27 LSB) is met at the four corners. Two mismatch samples at ss_hot (`--samples
2 -j 2`, work tree at dfdbfc7) gave dnl_lsb 0.227 and 0.129 and inl_lsb 0.394 and 0.397. No
mismatch run of 30 samples has been made with this model.

The fine steps at tt start long at every coarse code (about 1.14, 0.93, 0.92, 1.01 LSB). The
first step holds P_X + b_X s and the C_t share, which together scale with 1 - f and which the
start tap at 11 units does not fully cancel.

### Agreement with the chain

`signoff sim signoff/katri.toml agree --corner tt --at part=3 -j 1 --out build/agree-tt-3`,
work tree at dfdbfc7, gave err_lsb 0.153 (0.1 LSB allowed), against 0.187 in the README's
clean-clone run with the model that read the plate. The chain ran at agree's 2 ns largest step
of this work tree, where a single step moves by up to 0.12 LSB, so this figure cannot yet
judge the model to 0.1 LSB. Steps in LSB at H:

| Coarse code | Chain | Model |
|---|---|---|
| 150 | 0.993, 0.960, 0.898, 1.151 | 1.135, 0.947, 0.919, 0.998 |
| 175 | 1.133, 0.933, 0.932, 1.002 | 1.129, 0.932, 0.919, 1.020 |
| 191 | 1.036, 0.962, 0.898, 1.102 | 1.130, 0.949, 0.919, 1.002 |
| 200 | 1.094, 0.923, 0.936, 1.048 | 1.136, 0.931, 0.917, 1.016 |

At 150 and 191 the chain's first step is shorter and its last one longer than the model's, as
if both m = 0 levels sat 0.1 to 0.15 LSB higher in the chain.

## Planted fault

`tests/faults/ladder_unit.patch` leaves R16 of katri_ladder out, between VT1 and VT2. VT2 and
VT3 move one unit down against the start tap, and the pulse for m = 3 then lasts 2.19 times
that for m = 2 instead of 2.10. The row dnl_nominal (model.dnl_lsb without mismatch, at most
0.27 LSB, the systematic part of the DNL budget) catches it: at tt dnl_lsb is 0.296 against
0.181 as designed (`signoff sim` of the model bench at tt in a patched copy of the work tree at
dfdbfc7, with katri_ladder's netlist rebuilt). The other corners have not been run with this
model. The faults check of `signoff run` was not run, because it first runs the whole
specification on a clean copy.

R12 (between VTS and VT1) was tried first. Leaving it out lowers VT1, VT2 and VT3 alike
against the start tap, so every pulse ends early, and that shortening offsets the long first
step: 0.128 LSB at tt with the model of commit 95b56b1, below the clean figure, so no limit on
the DNL could catch that unit.

## Mismatch

The block below was written by `model/report.py` from the ff_hot samples of the clean-clone
CI run, not by `make model-mc`. The 300 samples of `make model-mc` have not been run with this
model: at 125 to 210 CPU-s a sample that is 10 to 17 CPU-hours. Samples 7 and 9 stopped short of
their read in that run (the first conversion's stop, since given more room), so 28 samples
make the figures. The nominal curve is the run of dnl_nominal at ff_hot in the same CI run.

<!-- model-mc begin -->
Mismatch run of the model bench at ff_hot, 28 samples (the 28 of 30 samples that finished in the clean-clone run of 3c6e5de; samples 7 and 9 stopped short).

| Figure | Mean | Sigma | Mean + 3 sigma | Largest sample |
|---|---|---|---|---|
| dnl_lsb | 0.227 | 0.036 | 0.335 | 0.294 |
| inl_lsb | 0.375 | 0.096 | 0.663 | 0.642 |

`doc/model_mc.png` shows DNL and INL over all codes for the same run.
<!-- model-mc end -->
