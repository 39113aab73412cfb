# katri_cmp: offset far above the 3 mV of the DNL budget

## Case

The pulse_match bench runs one replica ramp with the four comparators of katri_pulsegen and
takes each width from the start comparator's crossing to comparator m's. On 30 fixed-seed
mismatch samples at tt, the widths for m = 2 and 3 relative to m = 1 are off by up to tens of
nanoseconds against the 1.5 ns of the pulse_width row, and the level that each width leaves
on the capacitor moves by a sigma of 0.14 to 0.22 LSB at VOUT (doc/mismatch.md has the
figures). The DNL budget assumes a comparator offset of 3 mV, which is a level sigma of about
0.03 LSB.

## Cause

An offset V_os moves the crossing on the replica ramp by V_os over the ramp's slope. Because
the slope falls with the remaining charge exactly as the capacitor's does, the level error is
the same for every m, 4 V_os / (7/8 S) LSB with the swing S = 0.45 V at tt, or 0.010 LSB a
millivolt. Each level carries the offsets of two comparators.

Input-referred offset of one comparator, from the kit's Pelgrom terms (10.89 mV um for
pfet_01v8_lvt, 5.456 mV um for nfet_01v8_lvt) and the gm of each device at a balanced input
(op at tt, a hand-run copy of the cmp deck):

| Devices | Size | gm against the pair | Sigma at the input |
|---|---|---|---|
| stage 1 pair M4, M5 | 4/1 | 1 | 7.7 mV |
| stage 1 diode loads M6, M7 | 1.2/0.5 | 0.88 | 8.8 mV |
| stage 1 cross loads M8, M9 | 0.54/0.5 | 0.50 | 7.5 mV |
| stage 2 pair M11, M12, over a stage gain of 2.7 | 2/0.5 | | 5.8 mV |
| stage 2 loads | 1.2/0.5, 0.54/0.5 | | 4.7 mV |
| in all, with later stages | | | about 16 mV |

The small loads, which keep each stage fast and out of clipping, set more of the offset than
the pair. The pair itself cannot grow much: its gate capacitance sits on the replica node D
and is part of C', and the core holds tau'/tau to 3 %.

A DC sweep of one comparator at tt (INN at 0.3 V, INP swept, 30 fixed seeds, a hand-run copy
of the cmp deck on the work tree of ecc0e8c) gives an input offset sigma of 17.2 mV, from
-36.7 to 32.5 mV, which matches the sum above.

## Attempts

Attempts 1 and 2 were run on a copy of the tree with only katri_cmp changed, with the cmp
bench at the four locked corners and pulse_match on seeds 1 to 10 at tt. On those seeds the
present comparator gives level sigmas of 0.23, 0.13 and 0.13 LSB for m = 1, 2 and 3.

1. Loads of the first two stages and the second pair at four times the area and the same
   W/L (diodes 2.4/1, cross loads 1.08/1, pair 4/1). Level sigmas 0.16, 0.11 and 0.15 LSB.
   The comparator slowed from 14 to 19 to 20 ns and its delay spread grew to -1.4 to -2.1 ns,
   against 1 ns.
2. As 1, with every stage's tail doubled to 4 uA. Level sigmas 0.16, 0.12 and 0.18 LSB. The
   delay fell to 10 to 11.5 ns but the spread grew to -2.1 to -2.7 ns.

Neither is kept: each breaks cmp_delay_spread and leaves the offset near 10 mV.

### Attempt 3: resistor-loaded stages with a pfet_01v8 pair

Two facts of the kit's continuous models set this attempt. pfet_01v8 has a Pelgrom term of
5.856 mV um against 10.89 mV um for pfet_01v8_lvt, so the same offset needs 3.5 times less
gate area, and so less capacitance on D. res_high_po matches to 2.06 % um, so a resistor
load of some tens of square micrometres adds a fraction of a millivolt where the small MOS
loads added several. The comparator became three resistor-loaded pfet stages and a
five-transistor output stage, followed by the present power-down pull-down and inverters:

| Devices | Size | Reason |
|---|---|---|
| M3, M6, M9 | pfet_01v8 1/1 x8 | stage tails of 8 uA, so the loads stay near 100 kOhm and each stage answers in 1 to 2 ns |
| M4, M5 | pfet_01v8 20/0.5, 4 fingers | input pair, 10 um2 each for 2.6 mV, W/L 40 keeps it near weak inversion for gain |
| R1, R2 | res_high_po 0.35/100, about 101 kOhm | stage 1 loads, 0.40 V at balance |
| M7, M8 | pfet_01v8 4/0.5 | stage 2 pair, its offset divided by the gain of stage 1 |
| R3 to R6 | res_high_po 0.35/110, about 111 kOhm | stage 2 and 3 loads, 0.44 V at balance |
| M10, M11 | pfet_01v8_lvt 4/0.5 | stage 3 pair |
| M12 | pfet_01v8 1/1 x2 | output tail, 2 uA |
| M13, M14 | pfet_01v8_lvt 2/0.5 | output pair |
| M15, M16 | nfet_01v8_lvt 2/1 | output mirror, L of 1 for a flat delay against the ramp rate |

The runs below are on the work tree of ecc0e8c with only katri_cmp changed, the core
extracted as signoff simulates it. The first three rows come from hand-run decks at tt: a DC
sweep of one comparator with INN at 0.3 V over seeds 1 to 30, an ac run at 1 MHz of
katri_pulsegen with D driven from 0.225 to 0.675 V and its four comparators the only load,
and a transient of one comparator with INP 50 mV either side of INN.

| Figure | Present comparator | Attempt 3 |
|---|---|---|
| input offset, sigma and range of 30 seeds | 17.2 mV, -36.7 to 32.5 mV | 2.81 mV, -6.4 to 6.3 mV |
| capacitance of the four comparators on D, tt | 24 to 29 fF | 71 to 124 fF |
| current of one comparator from VDDA, tt | 12.0 to 14.0 uA | 29.5 uA |
| cmp_delay_spread at tt, ss_cold, ss_hot, ff_hot | 0.038, -0.368, -0.101, 0.389 ns | 0.177, 0.507, 0.119, 0.009 ns |
| delay at 1.6 mV/ns, tt | 14.0 ns | 7.8 ns |
| pulse_width at tt, ss_cold, ss_hot, ff_hot | 0.630, 0.595, 1.408, 0.629 ns | 0.762, 1.267, 1.329, 0.765 ns |
| pulse_match, nominal at tt | 0.708 ns | 0.727 ns |
| pulse_match, 30 samples at tt | 2.8 to 46 ns | 0.71 to 8.76 ns, 23 over 1.5 ns |
| level sigma after m = 1, 2, 3, 30 samples | 0.21, 0.16, 0.16 LSB | 0.042, 0.027, 0.030 LSB |
| tau'/tau_A - 1 at tt, nominal and 30 samples | 0.20 %, -0.59 to 0.93 % | 2.04 %, 1.26 to 2.77 % |
| tau'/tau_B - 1 at tt, nominal and 30 samples | 0.01 %, -0.67 to 0.82 % | 1.85 %, 1.17 to 2.66 % |

The present comparator's cmp_delay_spread, pulse_width, pulse_match and core_tau samples are
those of the clean-clone run in the README (commit 059c0e2), its level sigmas those of
doc/mismatch.md (schematic core). Its delay and its nominal pulse_match and core_tau
figures, and every further row of attempt 3, are runs of `signoff sim` on the work tree.

The same DC deck rerun with mismatch on one group of devices at a time (`mult=1e12` on every
other instance, as in doc/mismatch.md) shows that the input pair now sets the offset:

| Group | Offset sigma, 30 seeds |
|---|---|
| input pair M4, M5 | 3.21 mV |
| stage 2 pair and loads | 0.86 mV |
| stage 1 loads R1, R2 | 0.27 mV |
| stage 3 pair and loads | 0.25 mV |
| output stage | 0.11 mV |
| tails and bias | 0.04 mV |

The delay against the ramp rate took most of the work. Resistor-loaded stages are close to
linear and their delays barely depend on the rate, but the output node integrates the
difference current, so it switches later for slow ramps. The first cut of the chain (the same
three stages, with an output stage of 4 uA and a mirror of L 0.5) met cmp_delay_spread at
0.43 to 0.67 ns. A hand-run copy of the cmp deck at ss_hot, with the rates that m = 3 and
m = 1 see in pulsegen, put its delay 0.63 ns longer at 0.69 mV/ns than at 2.06 mV/ns, against
0.18 ns for the present comparator. pulse_width then missed at ss_hot and ff_hot (1.91 and
1.66 ns) and pulse_match gave 0.20 to 9.07 ns. A 2 uA output stage with a mirror of L 1
brought that difference to 0.04 ns. A fourth resistor-loaded stage also helped (0.31 ns, and
pulse_width 1.60 ns at ss_hot), but it costs 4 to 8 uA more in each comparator.

The larger pair adds capacitance to D that grows as each comparator turns off, from 16 fF
while its pair conducts to 35 fF just past its threshold. The ramp therefore slows a little
after each crossing, which lengthens the later pulses. It also raises tau' at tt from 105.5
to 107.5 ns (1.8 %, about 75 fF of the 4.1 pF of C'). The 107 fF trims on C_A and C_B were
sized for the present comparator, so tau'/tau moves up by the same 1.8 %.

Attempt 3 is kept although pulse_match still misses, because it cuts the level sigma that
enters every fine step by a factor of five. Every other row it was run on holds at all four
corners, pulse_width with more margin at ss_hot than the previous comparator. It costs 15.5 to
17.5 uA more in each comparator, about 66 uA for the four.

## Fix

katri_cmp is the comparator of attempt 3. The trims on C_A and C_B grew from 7.16 to 9.25 um
(107 to 178 fF) to follow the 75 fF that the larger pairs add to C'. With them, core_tau at tt
over 30 samples gives tau'/tau_A - 1 from -0.33 to 0.89 % and tau'/tau_B - 1 from -0.33 to
0.64 % (`signoff sim`, work tree of commit 14281c5 with this comparator and these trims).

The pulse_match row asks for far less offset than the comparator now has. Its nominal figure
is 0.73 ns, so the 30 samples must stay within another 0.77 ns, while attempt 3 at 2.8 mV
reaches 8.8 ns. The width errors scale with the offset, so the row needs about 0.3 mV, a tenth
of the 3 mV in the DNL budget. By the Pelgrom term alone that is an input pair of about
760 um2 on each side, some 6 pF of gate on D. Such an offset has to be sampled and cancelled
while arm is low, which katri_cmp's ports do not carry and which changes katri_pulsegen. The
row stays open in signoff/pending with its figure.
