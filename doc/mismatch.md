# Mismatch of the blocks

Katri's fine steps are set by ratios, not by absolute values: the replica R'C' against the
interpolation RC, the ladder's thresholds against the replica's swing, and the comparators'
crossings on the replica ramp. The coarse levels come from the string, and the buffers add
their offsets to every code. Each of these is measured on a short block bench with 30
fixed-seed mismatch samples at tt, and these are the parameters that the behavioural model
will take, one value for each sample.

All figures below are from the schematic (no block is extracted), made by `signoff sim
signoff/katri.toml BENCH --corner tt --samples 30` on the work tree of commit 3dc3100. signoff
gives sample N the kit's mismatch models (MC_MM_SWITCH = 1) and `.option seed=N`, so every
sample is repeatable. The nominal figure is the same bench with `--samples 0`.

## Parameters

| Parameter | Bench | Row | Limit | Nominal | Mean | Sigma | Range of 30 |
|---|---|---|---|---|---|---|---|
| tau'/tau_A - 1 | core_tau | tau_ratio_a | within 3 % | -1.36 % | -1.31 % | 0.26 % | -1.90 to -0.86 % |
| tau'/tau_B - 1 | core_tau | tau_ratio_b | within 3 % | -1.36 % | -1.32 % | 0.28 % | -1.93 to -0.85 % |
| tau_A/tau_B - 1 | core_tau | tau_ab | within 1 % | 0.00 % | -0.01 % | 0.14 % | -0.30 to 0.28 % |
| width error for m = 2, 3 against m = 1 | pulse_match | pulse_match | 1.5 ns | 0.73 ns | 16.5 ns | 9.6 ns | 4.3 to 41.2 ns |
| level error after m = 1 | pulse_match | | | -0.109 LSB | -0.094 LSB | 0.207 LSB | -0.66 to 0.33 LSB |
| level error after m = 2 | pulse_match | | | -0.068 LSB | -0.008 LSB | 0.157 LSB | -0.31 to 0.30 LSB |
| level error after m = 3 | pulse_match | | | -0.029 LSB | -0.020 LSB | 0.157 LSB | -0.28 to 0.29 LSB |
| largest ladder tap error | ladder | ladder_taps | 0.2 % | 0.019 % | 0.054 % | 0.028 % | 0.011 to 0.123 % |
| string segment sigma | string | string_sigma | 0.5 % | 0.00 % | 0.448 % | 0.025 % | 0.396 to 0.490 % |
| sbuf offset at 0.375 V | offset | sbuf_offset (stretch) | 7.3 mV | -0.02 mV | -0.21 mV | 2.64 mV | -6.7 to 4.9 mV |
| obuf offset at 0.375 V | offset | obuf_offset (stretch) | 5.8 mV | -0.04 mV | -0.34 mV | 4.14 mV | -7.4 to 9.0 mV |
| offset at VOUT, code 0 | offset | vout_offset (stretch) | 18.6 mV | -0.04 mV | -1.1 mV | 10.8 mV | -27.5 to 22.7 mV |

The pulse_match row misses on every sample. Every other gating row holds on all 30.

## Replica against the interpolation RC

core_tau runs katri_core with its controls from PWL sources through 1 kOhm and the string
buffer's output as a 100 Ohm source. Both bottom plates stay closed. C_A precharges at
0.375 V and charges to 0.475 V through R from 1.5 us, and C_B does the same from 4.5 us. The
replica steps at 1 us, with the four comparators of katri_pulsegen on D as its load (arm
low, so no pulse reaches the core). Each time constant is taken from the 25 % and 75 %
crossings of its charge, tau = (t75 - t25) / ln 3.

A ratio tau'/tau = 1 + e makes level m land at 1 - x^(1+e) of the coarse step, with
x = (4 - m)/4, so the error is -e x ln x of 4 LSB. The largest step error, from m = 3 to the
next coarse level, is 1.39 e LSB, which gives the budget's 0.04 LSB for e = 3 %. That 3 % is
the row's limit on each sample. The same 1.39 factor turns a difference between C_A and C_B
into a difference between the two capacitors' levels, which shows as a step at each refresh
swap. The tau_ab limit of 1 % keeps that under 0.014 LSB, a tenth of the hold budget's swap
step.

The ratio sits 1.3 % low at every corner without mismatch (nominal runs: -1.29 % at ss_cold,
-1.22 % at ss_hot, -1.45 % at ff_hot), so the spread of 0.27 % leaves a margin of more than
six sigma to the limit. C_A and C_B share R, so tau_ab is the matching of the capacitors and
their top switches alone.

## Pulse widths and the comparators

pulse_match runs one replica ramp with m = 3 and arm high, so the latch works as in a
conversion, and takes each width from the start comparator's crossing to comparator m's (at
VDDA/2 on their outputs). tau' comes from three points of the same ramp 100 ns apart,
tau' = 100 ns / ln((d1 - d0)/(d2 - d1)), which needs no settled top. Each sample takes about
20 s, against 200 s for the pulsegen bench, which runs four ramps.

The figures printed are:

- width1_err_pct to width3_err_pct, each width against tau' ln(4/(4-m)), in % of tau',
- width_err_ns, the pulse_width row's figure (m = 2 and 3 relative to m = 1),
- level1_lsb to level3_lsb, the level that each width error leaves at VOUT, 4 (dt/tau')(4-m)/4 LSB.

The nominal widths are 3 to 3.6 % of tau' short. The start tap sits half a ladder unit above
1/8 of the replica's swing, which starts every pulse about 3.6 % of tau' late, and the
pulsegen bench shows the same as shortening_ns.

Under mismatch the level errors have a sigma of 0.16 to 0.21 LSB. Each comparator's offset
moves its level by 4 V_os / (7/8 S) LSB, 0.010 LSB a millivolt with the replica's swing
S = 0.45 V at tt, so the figures mean an offset near 11 mV in each comparator against the
3 mV that the DNL budget holds. doc/failures/katri_cmp-offset.md traces it to the small loads
of the first two preamplifier stages. Adjacent levels share the start comparator, so a fine
step carries the offsets of two comparators, and DNL at 3 sigma from those comparators alone
would be 0.5 to 0.6 LSB.

katri_cmp is now the comparator of that note's attempt 3, with resistor-loaded stages and an
offset of 2.8 mV. Its level sigmas are 0.042, 0.027 and 0.030 LSB for m = 1, 2 and 3, and its
widths are still off by up to 8.8 ns over the same seeds (extracted core, work tree of
ecc0e8c), because the row's 1.5 ns takes an offset near 0.3 mV. The figures above are those of
the previous comparator.

## Ladder

The ladder bench takes the operating point of katri_ladder with 50 fF on each tap, and
prints each tap's ratio to VDDA against its unit count (10.5, 13.5, 17 and 20.5 of 64) and
the largest of the four as tap_err_pct. The first units (1.41/12.6) gave a sigma of 0.088 %
on that figure and 11 samples over 0.2 %, so the units are now 4.23/37.8
(doc/failures/katri_ladder-tap-mismatch.md). Without mismatch the largest tap error is
0.019 %, from the enable switch.

| Tap | Mean | Sigma |
|---|---|---|
| start | 0.025 % | 0.046 % |
| m = 1 | 0.024 % | 0.047 % |
| m = 2 | 0.020 % | 0.039 % |
| m = 3 | 0.020 % | 0.035 % |

## Buffer offsets

The offset bench takes a DC sweep of katri_sbuf into katri_obuf, as the level reaches the
output buffer through R and the held capacitor, at 0.125, 0.375 and 0.625 V. sbuf_offset_mv
is VB - VA and obuf_offset_mv is VOUT/2 - VB, both at 0.375 V, and vout_offset_mv is
VOUT - 2 VA at 0.125 V (code 0). Their stretch limits are 3 sigma of the two input pairs alone
by the kit's Pelgrom term, so that a miss says the pairs do not set the offset.

To find which devices do, we reran the same 30 seeds by hand with mismatch on one group of
devices at a time: a copy of each sample's deck with `mult=1e12` on every other device's
instance line. In the kit's models `mult` only scales the mismatch term, by 1/sqrt(mult), and
the draws keep their order, so each group sees the same draws as in the full run.

| Group | sbuf offset sigma | obuf offset sigma | VOUT sigma, code 0 |
|---|---|---|---|
| all devices | 2.64 mV | 4.14 mV | 10.8 mV |
| sbuf pair M4, M5 (pfet_01v8_lvt 20/2) | 2.11 mV | | 4.3 mV |
| sbuf load M6, M7 (nfet_01v8_lvt 8/4) | 1.03 mV | | 2.0 mV |
| sbuf second stage, tail and bias | 0.02 mV | | 0.04 mV |
| obuf pair M4, M5 (pfet_01v8_lvt 16/4) | | 1.58 mV | 3.2 mV |
| obuf load M6, M7 (nfet_01v8_lvt 8/2) | | 3.93 mV | 7.6 mV |
| obuf cascodes M14 to M17 | | 0.04 mV | 0.09 mV |
| obuf second stage and tail | | | 0.03 mV |
| obuf feedback R2, R3 | | 0.41 mV | 0.27 mV |
| katri_bias | | | 0.03 mV |

The output buffer's mirror load sets most of the offset at VOUT. At the operating point (tt)
its gm is 68 uS against 41 uS for the pair at the same 4 uA (gm/Id of 17 against 10), so the
load's 1.9 mV of Vth mismatch reaches the input 1.7 times larger. A longer load lowers both
its gm and its mismatch. On a copy of the tree with M6 and M7 at 8/8, the same 30 seeds
gave an obuf offset sigma of 2.0 mV and 7.5 mV at VOUT, but the obuf phase margin fell to
65.4 deg at tt and 62.3 deg at ff_hot (stability bench). We have not changed the cell: the
margin left is thin, and every whole-circuit figure would move with it.

The three-sample run of the whole circuit saw VOUT at code 0 from -18 to +23 mV, which
matches the 10.8 mV sigma of the two buffers. The core's switch injection and the tap matrix
are not in this bench and their mismatch was not measured separately.
