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
| eps_X, d_X | the swap | swap run of X onto H about 20 mV above the plate, and a run of its own onto H 20 mV below it |

c, P and J are interpolated by level between the three conversions of their capacitor, and r
between the three levels of its kind, each held beyond the outer levels. vb's residual is taken
from the same run as P, so C_A's terms from in-row conversions and C_B's from row changes
describe the capacitor and not the kind of tap change.

## Deck

Separate ngspice runs of one sample do not draw a device's mismatch alike: the ladder bench and
the model deck, both at tt, sample 1, put the start tap 0.006 % low and 0.065 % high. The deck
therefore holds every block once, reads the circuit once and changes its sources with `alter`
between ten transients, all with Gear, a 1 ns largest step and reltol 1e-4.

| Run | Starts from | Events | Simulated |
|---|---|---|---|
| swap run of C_A, then of C_B | operating point at cycle 29.9: S_top closed on a plate whose bottom is held 20 mV above VSSA, H held at V_REF(128), the other top plate held | S_top opens at 2 ns, S_bot closes at 8 ns, S_out closes at 14 ns (read at 66.5 ns), the pulse for m = 1 or 2 ends | 85.5 ns, 145.5 ns |
| run below of C_A, then of C_B | operating point at cycle 31.5: S_top open on a top plate held at 0.355 V, S_bot closed, H held 20 mV below the plate | S_out closes at 2 ns (read at 54.5 ns) | 55.5 ns |
| six conversions for m = 3 | operating point with C_X precharged at tap n, the other top plate and H held | S_bot opens at 2 ns, the taps move to n + 1 at 9 ns, STEP two cycles later, stop 5 ns after the pulse | 311 ns at tt, 364 ns at ss_hot |

Notes on the deck:

- S_bot opens 7 ns before the taps move, so the plate shows m = 0's level first. The bottom
  plate floats from then on and keeps its charge in either order, so P is that of the
  sequencer, where both come at cycle 24. vb's residual keeps the sequencer's timing, with
  the taps moving two cycles before STEP. On a row change vb still lacks a quarter of the
  coarse step at STEP (487 uV from tap 127 at ss_hot, against 35 uV inside a row), so a
  conversion cannot start from an operating point closer to the pulse.
- While S_bot is open the plate level is b_X times the top plate plus a constant. Every level
  read with S_bot open is carried to where X settles, so c and J do not depend on the instant
  of the read.
- Each swap starts from an operating point, with H quiet and the output buffer settled, as
  fine, agree and a refresh see it (TRK opens nine cycles before an update's swap). The swap
  onto H below the plate used to follow in the swap run, 4 ns after TRK had carried H 14 mV
  down. That swap gave S_out's own charge d_X as 0.325 and 0.386 LSB (C_A, C_B) at ss_hot and
  0.378 and 0.382 LSB at ff_hot. A run below with H held at the plate's own level reads d_X
  directly (decks of 9275d1f, rerun by hand): 0.314 and 0.314 LSB at ss_hot, 0.488 and 0.487 at ff_hot, 0.384 at tt and 0.300
  at ss_cold on both, and 0.311 and 0.321 on sample 2 at ss_hot. The two swaps from their own
  operating points give these within 0.002 LSB (Results).
- During the swap runs the replica times the pulse for m = 1 (run of C_A) or m = 2 (run of
  C_B), routed to the other capacitor, whose S_bot is already closed. STEP comes after S_bot
  closes, because its edge moved the floating bottom plate by 0.35 mV when it came first. The
  pulse moves the read on H by 3.6 uV on C_A and 3.9 uV on C_B at ss_hot. A swap run ends once
  its pulse has, which is 78 ns and 136 ns into the run at ss_hot.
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
- The conversions and the runs below use chgtol 1e-13, ten times the default, which relaxes
  the truncation-error control on small nodes only. Their terms are charges on the plates, H
  and vb. In the deck of 06800d6 at ss_hot, rerun with only this change in the conversions,
  c, P, J and b moved by at most 0.0022 LSB, tau' by 0.03 ns, the comparator delays by up to
  0.07 ns and m = 3's logic delay by 0.25 ns (0.002 LSB in the step), and the conversions took
  28 % fewer Newton iterations. The swap runs keep the default: with chgtol 1e-13 there, S_top's
  step moved by 0.06 LSB on both capacitors and m = 1's logic delay by 0.37 ns. In the
  conversions chgtol 1e-12 moved P by up to 0.0085 LSB and DNL by 0.009 LSB, and chgtol 2e-13
  moved m = 3's logic delay by 0.63 ns.

## Cost of a sample

A sample costs 42.8 CPU-s at ss_hot and 38.2 CPU-s at tt, against 52.4 and 56.3 CPU-s for the
deck of 06800d6 (`cpu_s`, the bench's own rusage of ngspice and Python), and 25 % fewer Newton
iterations. This is more than the plan's 29 CPU-s. Each pair was run at the same time,
`signoff sim signoff/katri.toml model --corner CORNER --samples 0 -j 1` in a copy of 06800d6 and
in this work tree at 9275d1f (katri_core extracted), while the machine carried a load of about 5.
Mismatch samples 1 and 2 at ss_hot, run the same way (`--samples 2 -j 1`, both trees at once),
cost 42.9 and 48.8 CPU-s against 63.0 and 57.8. The CPU time of one Newton iteration varies by
a third with the load, so the table below (ss_hot) gives the iterations of each run as well,
from the same decks rerun with `rusage all`.

| Run | Terms | ss_hot, 06800d6 (CPU-s, iterations) | ss_hot, now (CPU-s, iterations) |
|---|---|---|---|
| swap run of C_A | t_A, C_t share, eps_A and d_A above, w_logic,1 | 6.7, 4144 (with the swap below) | 4.0, 2514 |
| swap run of C_B | t_B, C_t share, eps_B and d_B above, w_logic,2 | 8.9, 4148 (with the swap below) | 4.9, 2942 |
| runs below of C_A and C_B | eps_X and d_X below | | 1.4, 803 and 1.4, 789 |
| C_A from taps 8, 128, 248 | c_A, P_A, J_A, b_A, tau_A, r in row, tau', d, w_logic,3 | 6.0, 5.5, 6.5; 3305, 3276, 3437 | 4.5, 4.3, 4.6; 2446, 2291, 2411 |
| C_B from taps 15, 127, 239 | c_B, P_B, J_B, b_B, tau_B, r row change | 5.7, 5.1, 5.0; 3295, 3345, 3456 | 6.0, 4.7, 4.3; 2475, 2405, 2479 |
| reading the deck, Python | | 3.0 | 2.7 |
| sample | | 52.4, 28833 | 42.8, 21555 |

Each operating point takes about 430 Newton iterations (dynamic gmin stepping), a conversion
about 2,000 more and a swap run 2,100 to 2,500 more. Most of a run's time goes into time
points that the truncation-error control places at the switch and comparator edges, and the 1 ns
largest step sets the rest: a conversion takes about 560 time points over 364 ns. A conversion
cannot start after cycle 24 without losing P and vb's residual, and cannot stop before its pulse
for m = 3 ends. The six conversions therefore take 28 of the 43 CPU-s, and only fewer levels or
boundaries, or a larger step, would bring a sample to 29 CPU-s.

A looser trtol cuts time points, but moves the crossings. The nominal run at tt with trtol 20
took 57.8 s of analysis (48.6 s with trtol 50) against 113 s, and moved tau' by 1.1 ns, the
comparator delays by up to 2.1 ns, DNL from 0.181 to 0.206 LSB and the fine error from 0.141 to
0.166 LSB (deck of dfdbfc7 at tt, rerun by hand with only trtol changed). reltol 2e-4 in the
conversions as well as chgtol 1e-13 saves another 14 % of their iterations and moved the
comparator delays by up to 0.19 ns and DNL by 0.004 LSB (ss_hot, deck of 06800d6). Neither is
used. Other options gave nothing: itl4 30 left the iterations of a swap run alike (no time
point fails to converge), bypass moved J by 0.025 LSB, and gmin or source stepping with fixed
steps took 780 to 1030 iterations for an operating point against 434.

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

Nominal runs (no mismatch), `signoff sim signoff/katri.toml model --corner CORNER --samples 0`,
work tree at 9275d1f, model bench with katri_core extracted. Levels are in LSB at the capacitor
(0.4885 mV).

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| dnl_lsb | 0.187 | 0.164 | 0.138 | 0.203 |
| inl_lsb | 0.179 | 0.161 | 0.139 | 0.183 |
| fine_err_lsb (fine's 16 codes) | 0.148 | 0.130 | 0.102 | 0.160 |
| tau_A, tau_B (ns) | 105.04, 105.22 | 128.69, 128.88 | 140.51, 140.74 | 84.09, 84.26 |
| tau' (ns) | 106.67 | 130.18 | 141.86 | 85.72 |
| w_logic for m = 1, 2, 3 (ns) | 0.070, 0.048, -0.201 | 0.025, 0.008, 0.026 | 0.099, 0.059, 0.247 | 0.104, 0.077, 0.003 |
| c_A, c_B at taps 128 and 127 | -0.040, -0.043 | -0.022, -0.027 | -0.025, -0.028 | -0.063, -0.064 |
| P_A at taps 8, 128, 248 | 0.202, 0.199, 0.200 | 0.194, 0.193, 0.198 | 0.186, 0.184, 0.187 | 0.199, 0.194, 0.193 |
| P_B at taps 15, 127, 239 | 0.222, 0.211, 0.220 | 0.209, 0.188, 0.211 | 0.202, 0.172, 0.200 | 0.224, 0.217, 0.217 |
| J_A, J_B over the three levels | 0.000 to 0.004, 0.001 to 0.003 | -0.004 to 0.005, 0.001 to 0.007 | -0.008 to -0.001, -0.003 to 0.001 | 0.001 to 0.004, 0.003 to 0.004 |
| b_A, b_B | 0.0353, 0.0374 | 0.0317, 0.0335 | 0.0317, 0.0336 | 0.0396, 0.0419 |
| t_A, t_B | -0.866, -0.886 | -0.546, -0.559 | -0.627, -0.639 | -1.194, -1.232 |
| C_t share, A and B | 0.0321, 0.0340 | 0.0291, 0.0308 | 0.0293, 0.0310 | 0.0354, 0.0375 |
| eps_A, eps_B | 0.0330, 0.0329 | 0.0288, 0.0287 | 0.0308, 0.0308 | 0.0374, 0.0374 |
| d_A, d_B | 0.384, 0.383 | 0.301, 0.301 | 0.314, 0.313 | 0.486, 0.485 |

dnl_nominal (0.27 LSB) is met at the four corners. The table replaces one from the deck of
06800d6 and its predecessors (tt and ss_hot rerun from a copy of 06800d6 for this comparison).
The swap terms moved most. d_X now agrees on both capacitors with the direct read of a swap onto
H at the plate's own level (Deck), where the swap below after TRK's window had put 0.004 to
0.07 LSB between the capacitors and read 0.11 LSB low at ff_hot. eps_X moved by up to 0.0027
(ff_hot). DNL moved from 0.181 to 0.187 at tt, 0.217 to 0.164 at ss_cold, 0.193 to 0.138 at
ss_hot and 0.197 to 0.203 at ff_hot, and the fine error from 0.141 to 0.148, 0.186 to 0.130,
0.162 to 0.102 and 0.151 to 0.160. The other terms moved by at most 0.003 LSB (c, P and J), tau'
by up to 0.11 ns (tt) and m = 3's logic delay by up to 0.25 ns (0.002 LSB in the step), from the
charge tolerance of the conversions. S_top's step moved by 0.009 LSB on C_A at ss_cold and by
under 0.001 LSB elsewhere, inside the 0.02 LSB that the step control already moves it by.

Two mismatch samples at ss_hot (`--samples 2 -j 1`, work tree at 9275d1f) gave dnl_lsb 0.165
and 0.169 and inl_lsb 0.364 and 0.416, against 0.227 and 0.129 and 0.394 and 0.397 from
06800d6. d_X of sample 2 was 0.309 and 0.319 LSB (direct read 0.311 and 0.321), where 06800d6
gave 0.265 and 0.340. No mismatch run of 30 samples has been made with this model.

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

Part 1 at tt (`--at part=1 -j 1`) gave err_lsb 0.291 with the work tree at 9275d1f, against
0.304 from a copy of 06800d6, and chain_err_lsb 0.311 in both.
The largest difference lies at coarse code 0, where the chain's steps are 0.837 and 1.311 LSB
and the model's 1.128 and 1.025. The model's steps moved by up to 0.014 LSB, alternately up and
down, as d_X of the two capacitors came together.

Those chain figures were made at ngspice's default reltol of 1e-3, at which the chain's held
levels lie up to 100 uV off (doc/agree.md, Newton tolerance). With the windows at 1e-4, the
same part gave err_lsb 0.092 and chain_err_lsb 0.089 (work tree at e5b7960 with that change),
and at coarse code 0 the chain's first and fourth steps became 1.072 and 1.083 LSB against the
model's 1.128 and 1.025.

## Planted fault

`tests/faults/ladder_unit.patch` leaves R16 of katri_ladder out, between VT1 and VT2. VT2 and
VT3 move one unit down against the start tap, and the pulse for m = 3 then lasts 2.19 times
that for m = 2 instead of 2.10. The row dnl_nominal (model.dnl_lsb without mismatch, at most
0.27 LSB, the systematic part of the DNL budget) catches it: at tt dnl_lsb is 0.290 against
0.187 as designed (`signoff sim` of the model bench at tt in a patched copy of the work tree at
9275d1f, with katri_ladder's netlist rebuilt; 0.296 against 0.181 at dfdbfc7). The faults
check of the clean-clone run of c0f301a caught it at every corner, with dnl_lsb 0.290, 0.293,
0.292 and 0.297 at tt, ss_cold, ss_hot and ff_hot against 0.187, 0.164, 0.138 and 0.203.

R12 (between VTS and VT1) was tried first. Leaving it out lowers VT1, VT2 and VT3 alike
against the start tap, so every pulse ends early, and that shortening offsets the long first
step: 0.128 LSB at tt with the model of commit 95b56b1, below the clean figure, so no limit on
the DNL could catch that unit.

## Mismatch

The block below was written by `model/report.py` from the 30 ff_hot samples of the clean-clone
CI run of c0f301a, not by `make model-mc`. ff_hot gave that run's largest DNL and INL (mean + 3
sigma 0.333, 0.313, 0.284 and 0.340 LSB DNL, 0.622, 0.611, 0.593 and 0.660 LSB INL at tt,
ss_cold, ss_hot and ff_hot). The 300 samples of `make model-mc` have not been run with this
model: at 32 to 68 CPU-s a sample in that run, about 3 to 6 CPU-hours. The nominal curve is the
run of dnl_nominal at ff_hot in the same CI run.

<!-- model-mc begin -->
Mismatch run of the model bench at ff_hot, 30 samples (the ff_hot samples of the clean-clone CI run of c0f301a).

| Figure | Mean | Sigma | Mean + 3 sigma | Largest sample |
|---|---|---|---|---|
| dnl_lsb | 0.231 | 0.036 | 0.340 | 0.298 |
| inl_lsb | 0.379 | 0.094 | 0.660 | 0.644 |

`doc/model_mc.png` shows DNL and INL over all codes for the same run.
<!-- model-mc end -->
