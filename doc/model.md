# Model of the conversion

The model (`model/katri_model.py`) computes the level that every code holds on C_A and on C_B,
and from those DNL over all 1024 codes and INL after endpoint correction. Its parameters come
from one ngspice run of the blocks themselves (`model/bench.py`, the `model` bench), at the
corner and mismatch sample that signoff gives, so the rows dnl, inl and dnl_stretch judge the
model on transistors.

## Level equation

For code k = 4n + m converted on capacitor X, with vb(n) the string tap n through the string
buffer:

    H_X(k) = vb(n) + c_X                                              (m = 0)
    H_X(k) = vb(n) + c_X + (vb(n+1) - vb(n)) (f_X(m) + r(n, m))
             + P_X (1 - f_X(m)) + J_X                                 (m = 1, 2, 3)

    f_X(m) = 1 - exp(-w_m / tau_X)
    w_m    = tau' ln((1 - theta_s) / (1 - theta_m)) + (d_m - d_s) + w_logic

With exact thresholds, no delays and tau' = tau, f_X(m) is m/4 and P_X is scaled by (4-m)/4.
r(n, m) is the share of the coarse step that vb still lacks while the pulse runs, weighted by
the RC charge. It is the in-row value inside a row of the tap matrix and the row-change value
where n + 1 starts a new row (n = 15, 31, ... 255). VOUT is H through the output buffer's
measured transfer.

Consecutive updates convert on alternate capacitors, so every 1-code step pairs one
capacitor with the other. DNL at each code is the worse of the two pairings (k on C_A with
k + 1 on C_B, and the reverse), and INL at each code is the worse of the two capacitors.
`fine_steps(params, coarse_codes)` gives the four steps of 4n .. 4n + 4 with C_A on the first
conversion and the capacitors alternating after it, as the sequencer does in the fine bench.

## Parameters

Every parameter comes from one analysis of the model bench's deck, which holds one instance
of each block: katri_string, katri_tapsel, katri_sbuf, katri_core (extracted), katri_pulsegen
(katri_ladder, four katri_cmp, katri_plogic), katri_obuf and katri_bias.

| Parameter | Meaning | Analysis |
|---|---|---|
| taps | V_REF(0) to V_REF(256), every segment loaded by the tap matrix | op |
| theta_s, theta_1..3 | ladder taps as parts of the replica's swing above its base | op (ladder), tran 1 (replica base and final level) |
| sbuf_in, sbuf_out | string buffer transfer, 0.125 to 0.625 V in 5 points | dc of a source between matrix and buffer, H on vb through TRK |
| obuf_in, obuf_out | output buffer transfer into 5 pF, gain 2 | same dc |
| tau_a, tau_b | R with C_A and with C_B: integral of (vb - level) over the rise of the level | tran 1, a 20 mV step at the buffer input for each capacitor |
| tau' | replica R'C', from three points of its ramp | tran 1 |
| d_s, d_1..3 | comparator delay and offset: each crossing against the ladder and replica's ideal crossing | tran 1, replica with m = 3 |
| w_logic | pulse width minus the interval between the start and m = 3 crossings | tran 1 |
| r (row change) | vb error per volt of step, 125 to 185 ns after tap 127 to 128 | tran 2 (after the m = 0 read) |
| r (in row) | the same for tap 128 to 129, with the pulse loading vb | tran 5 (m = 3 on C_A) |
| c_A, c_B | level of m = 0 against the precharge level | tran 2, both capacitors frozen at once |
| P_A, P_B, J_A, J_B | pre-step error and the injection of a pulse | trans 3 to 6 (m = 1 and 3 on each capacitor), solved from the level equation |

Each conversion starts from the operating point, so the capacitor is exactly precharged. The
conversions run at coarse code 128. They freeze, change the tap and step at the same instant,
start the replica two cycles later, and read the level 248 ns after that, just before S_top
would open at cycle 30. S_top's injection and S_bot's closing at cycle 31 are alike for every code,
so the offset carries them and DNL does not.

Separate ngspice runs of one sample do not see the same mismatch draw for a device: the ladder
bench and the model deck both at tt, sample 1, put the start tap 0.006 % low and 0.065 % high.
Every block is therefore one instance in one deck, and the deck changes its sources with
`alter` between analyses, so the circuit is read once.

## What the model leaves out

- The precharge residual (an exact precharge in every conversion), so the hold budget's
  0.03 LSB is not in the figures.
- S_top's injection at cycle 30 as a function of the level. It is part of the gain error and
  is read only at code 512.
- P and J are taken at coarse code 128 and applied to every code. The row-change residual is
  taken at tap 127 to 128 and applied at every row boundary.

## Results

The table below predates the start tap at 11 units (commit 9a65730), which shortened every
pulse by the drawn core's pre-step error. With that tap the nominal DNL is 0.067 to 0.118 LSB
(`doc/failures/katri_ladder-start-tap-prestep.md`), and the README gives the mismatch figures
of the clean-clone run.

Model bench, katri_core extracted and every other block from its schematic. Nominal runs have
no mismatch. Those at tt and ff_hot, and every mismatch run (30 fixed-seed samples, the rows'
statistic of mean + 3 sigma), ran with the bench of commit 06066d9. The nominal runs at
ss_cold and ss_hot come from the work tree between 95b56b1 and 54d86ca, whose bench lacked only
the check that each pulse ends before the read. CPU time is that of the
ngspice run of one sample, to which the Python side adds about 5 s.

| Corner | dnl_lsb, nominal | inl_lsb, nominal | dnl_lsb, mean + 3 sigma | inl_lsb, mean + 3 sigma | CPU time of a sample |
|---|---|---|---|---|---|
| tt | 0.210 | 0.157 | 0.364 | 0.528 | 41 s nominal, 38 to 51 s sampled |
| ss_cold | 0.202 | 0.171 | 0.355 | 0.538 | 43 s nominal, 39 to 52 s sampled |
| ss_hot | 0.180 | 0.171 | 0.332 | 0.525 | 43 s nominal, 37 to 49 s sampled |
| ff_hot | 0.220 | 0.148 | 0.381 | 0.591 | 44 s nominal, 37 to 53 s sampled |

dnl (0.5 LSB) and inl (1.5 LSB) are met. The stretch row dnl_stretch (0.25 LSB) is missed,
since the nominal DNL alone takes 0.18 to 0.22 LSB of it.

The bench first read each level 230 ns after the replica started. At ss_hot, 14 of 30 samples
then failed its check that each pulse ends before the read, with pulses for m = 3 ending up to
231 ns after the start (nominal 225 ns). The bench now reads at 248 ns, just before cycle 30.
The ss_hot mismatch figures above come from that bench (commit 172f3f9), and every other
figure from the earlier read. With the new read the nominal runs at tt and ss_hot gave the
same DNL (0.210 and 0.180 LSB), INL within 0.001 LSB, and 46 s and 45 s of CPU time.

The fine steps at tt (C_A first) are 1.21, 0.95, 0.96 and 0.88 LSB at coarse code 0. The first
step is long because k_s does not yet cancel the pre-step error of the extracted core
(`doc/failures/katri_ladder-start-tap-prestep.md`).

A sample costs more than the 30 s that the plan gave it. The five conversions, each 0.38 us
of the whole block set, take 5 to 6 s apiece, the transient of the time constants 7 s, the
dc sweep of the buffers 4.4 s (every point needs gmin stepping) and reading the circuit about
3 s. The 120 sampled runs of dnl and inl together take about 85 CPU-minutes, or 11 minutes
on 8 cores.

## Planted fault

`tests/faults/ladder_unit.patch` leaves R16 of katri_ladder out, between VT1 and VT2. The row
dnl_nominal (model.dnl_lsb without mismatch, at most 0.27 LSB, the systematic part of the
DNL budget) catches it at every corner. The faulted figures come from `signoff sim` of the
model bench in a patched copy of the work tree (tt at 95b56b1, the other corners at 54d86ca),
with `make cells` rebuilt. The faults check of `signoff run` was not run, because it first
runs the whole specification on a clean copy.

| Ladder | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| as designed | 0.210 | 0.202 | 0.180 | 0.220 |
| R16 left out | 0.313 | 0.305 | 0.312 | 0.318 |

R12 (between VTS and VT1) was tried first. Leaving it out lowers VT1, VT2 and VT3 alike
against the start tap, so every pulse ends early, and that shortening offsets the long first
step: 0.128 LSB at tt, below the clean figure, so no limit on the DNL could catch that unit.

## Mismatch

<!-- model-mc begin -->
Mismatch run of the model bench at ff_hot, 30 samples (model bench, work tree at 06066d9, katri_core extracted).

| Figure | Mean | Sigma | Mean + 3 sigma | Largest sample |
|---|---|---|---|---|
| dnl_lsb | 0.240 | 0.047 | 0.381 | 0.341 |
| inl_lsb | 0.359 | 0.077 | 0.591 | 0.564 |

`doc/model_mc.png` shows DNL and INL over all codes for the same run.
<!-- model-mc end -->
