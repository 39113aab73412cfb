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

## Attempts

Both were run on a copy of the tree with only katri_cmp changed, with the cmp bench at the
four locked corners and pulse_match on seeds 1 to 10 at tt. On those seeds the present
comparator gives level sigmas of 0.23, 0.13 and 0.13 LSB for m = 1, 2 and 3.

1. Loads of the first two stages and the second pair at four times the area and the same
   W/L (diodes 2.4/1, cross loads 1.08/1, pair 4/1). Level sigmas 0.16, 0.11 and 0.15 LSB.
   The comparator slowed from 14 to 19 to 20 ns and its delay spread grew to -1.4 to -2.1 ns,
   against 1 ns.
2. As 1, with every stage's tail doubled to 4 uA. Level sigmas 0.16, 0.12 and 0.18 LSB. The
   delay fell to 10 to 11.5 ns but the spread grew to -2.1 to -2.7 ns.

Neither is kept: each breaks cmp_delay_spread and leaves the offset near 10 mV.

## Fix

Not made. A comparator within 3 mV needs matched devices of tens of square micrometres in
the first stage (about 60 um2 in each half of the pair alone) and more current to keep its
delay, or an offset that is sampled and cancelled while
arm is low, which katri_cmp's ports do not carry. Either changes katri_pulsegen and the
replica's C', so it is left open with its figure in doc/mismatch.md, and the pulse_match row
misses.
