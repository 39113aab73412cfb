# agree: the model's fine steps miss the chain's by more than 0.1 LSB

**Case.** The agree row compares the model's 16 fine steps of each part with those of the
core-level chain, to 0.1 LSB. Three attempts have been run, and none meets it.

**Attempt 1.** The model read the plate at cycle 29.9, before S_top opens, with P, J and the
tap-change residuals from code 128 and the row change 127 to 128 only. The chain ran its whole
stimulus at a 2 ns largest step. The clean-clone run of eb58cc3 gave 0.127 to 0.389 LSB over
four parts at four corners. The model's second step was about 0.1 LSB long, and its fourth step
at the row boundaries (coarse codes 15 and 63) up to 0.3 LSB short.

**Attempt 2.** The model reads H where fine does, 52.5 ns after S_out closes: S_top's step, the
share of the top plate's parasitic when S_bot closes (zero for m = 0), and the swap onto H with
eps_X and S_out's own offset, each measured in the model's deck. P, J, the freeze offset, the
post-pulse share and both residuals come from conversions at three levels and three row
boundaries (near coarse codes 8, 128 and 248), with each m's own logic delay, at reltol 1e-4
(doc/model.md). Against the same 2 ns chain, part 3 at tt gave 0.153 LSB (0.187 in attempt 1),
and the row-change code 175 agreed within 0.02 LSB (work tree at dfdbfc7).

**Attempt 3.** The same model against the chain's conversion windows at a 1 ns largest step
(doc/agree.md), where a single step lies within 0.019 LSB (tt) and 0.052 LSB (ff_hot) of a
0.25 ns run. `signoff sim signoff/katri.toml agree`, work tree at the merge of the windows
(2026-12-26):

| Corner, part | agree.err_lsb | chain_err_lsb (the fine statistic) |
|---|---|---|
| tt, 1 | 0.304 | 0.311 |
| tt, 2 | 0.126 | 0.135 |
| ss_cold, 1 | 0.337 | 0.286 |
| ff_hot, 3 | 0.147 | 0.176 |

The pulsed levels (m = 1, 2, 3) of a coarse code now agree among themselves within 0.013 LSB at
tt part 1. What is left is one offset between them and the unpulsed levels (m = 0 and the next
code's m = 0). Taking the chain minus the model, with m = 1 as the reference, the two m = 0
levels sit 0.30, 0.24, 0.13 and 0.11 LSB high at coarse codes 0, 40, 80 and 111 (in a row), and
0.11, 0.07 and 0.02 LSB high at 15, 63 and 127 (row changes). It shrinks with the level and is
smaller over a row change.

**Cause, narrowed by two runs.** Two differences between the model's deck and the chain fit the
pattern:

- The model takes the m = 0 level 6 ns after S_bot opens and carries it to where X settles by
  the floating bottom plate's share. In the chain the m = 0 plate floats for six cycles before
  S_top opens, with X still settling through R.
- Only the pulsed conversions change taps at the freeze. The model's deck drives the tap selects
  straight from PWL sources with 1 ns edges, while the chain drives them through the kit's
  sky130_fd_sc_hd__buf_2 on VDDD with the sequencer's edges, so the tap change's charge on VA,
  and through the string buffer on X and the floating bottom plate, is not the chain's.

The first was run and ruled out. Window 1 of fine part 1 at tt (code 0 on C_A, m = 0), rerun by
hand from the deck of the clean-clone run of 3c6e5de with the plates saved, moves the plate by
-12 uV (-0.025 LSB) from 6 ns after S_bot opens to cycle 30, while the top plate moves by
-340 uV. That is the floating bottom plate's share (about 0.035) which the model already
applies, so the m = 0 read accounts for under 0.01 LSB of the 0.30 LSB at that code.

The second was run too, and moves the figure by 0.02 LSB at most. The model's deck of agree part
1 at tt (clean-clone run of 3c6e5de) was rerun by hand with each of the 33 tap selects driven
through sky130_fd_sc_hd__buf_2 on VDDD, as the chain does, with the PWL edges left at 1 ns. The
largest step difference against the chain went from 0.304 to 0.321 LSB, and the offset of the
m = 0 levels stayed at 0.31, 0.12, 0.24 and 0.06 LSB at coarse codes 0, 15, 40 and 63.

A third run splits the level into its steps. Windows 1 and 2 of agree part 1 at tt (code 0 on
C_A with m = 0, code 1 on C_B with m = 1), rerun by hand with the plates saved, against the
model of the same agree run (levels in mV):

| Step | Chain, code 0 | Model, code 0 | Chain, code 1 | Model, code 1 |
|---|---|---|---|---|
| plate before S_top opens, L | 125.2544 | 124.9738 | 125.7770 | 125.5026 |
| S_top opens (t) | -0.2833 | -0.4226 | -0.3620 | -0.4329 |
| S_bot closes (C_t share) | -0.2639 | 0 | -0.2700 | +0.0529 |
| S_out closes (swap onto H) | +0.2495 | +0.1884 | +0.2341 | +0.1741 |
| H at the read | 124.9567 | 124.7395 | 125.3790 | 125.2967 |

The step in L from code 0 to code 1 agrees within 6 uV (0.013 LSB), so P, J, c and the residual
are right there. The miss comes after S_top opens. In the chain S_top's opening drags the
floating bottom plate to -7.5 mV (code 0) and -7.7 mV (code 1, from +1.44 mV, a kick of -9.2 mV),
and S_bot's closing then moves the plate by that bottom level times C_t / (C_X + C_t). The
model's share takes the bottom plate at (1 - f) s alone, and its S_top step from a swap run in
which nothing else switches. For every pulsed code the sequencer drops STEP and ARM at the same
edge as S_top (cycle 30, 469.27 ns in these windows), and for m = 0 it does not, which fits an
offset common to m = 1, 2 and 3.

Moving STEP's and ARM's fall in window 2 from 469.27 ns to 440 ns, and nothing else, shrinks
S_top's step from -0.3620 to -0.3353 mV and the bottom plate's level from -7.72 to -7.06 mV,
and raises H at the read by 49 uV (0.10 LSB). The coincident edge is therefore about 0.10 LSB
of the 0.26 LSB offset between code 1 and code 0 here. The rest lies in S_top's step and the
share at S_bot's closing too, and has not yet been split between the capacitor (A or B) and the
bottom plate's level at S_top's opening.

**Next.** The model's swap runs open S_top with STEP and ARM falling at the same edge, as the
sequencer does for m = 1 to 3, with a second opening for m = 0, on both capacitors, and take
the C_t share from the bottom plate's level after S_top's kick. The row stays in signoff/pending with its best figure.

## The chain's Newton tolerance

The chain's windows ran at ngspice's default reltol of 1e-3, and the model's deck at 1e-4. At
1e-3 a held level of the chain lies up to 100 uV from a run at 1e-5 and 0.25 ns, and a single
step up to 0.28 LSB, most at the first and fourth steps of coarse code 0, where the miss was
largest (doc/agree.md, Newton tolerance). The split above and the STEP edge's 0.10 LSB were
measured at 1e-3 as well and have not been rerun.

With the windows at reltol 1e-4 and a 4 ns largest step, and the model unchanged (work tree at
e5b7960 with that change, `signoff sim signoff/katri.toml agree -j 8`), agree gave 0.039 to
0.092 LSB at every part at tt, ss_cold and ss_hot (0.092 at tt part 1, 0.304 before), and
0.072 to 0.108 at ff_hot. With the 2 ns grid that ff_hot needs (work tree at eba77b5 with it),
ff_hot gave 0.108, 0.097, 0.080 and 0.072 for parts 1 to 4. Part 1 at ff_hot still misses:
the model puts the first step of the row codes 15 and 63 at 1.16 LSB against the chain's
1.06, and their fourth at 0.97 against 1.08, so the model's row-change residual is too large
at the fastest corner. The coincident STEP edge is still missing from the model's swap runs.
