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

## Fix

Not made. A comparator within 3 mV needs about 100 um2 in each matched device of the first
stage and more current to keep its delay, or an offset that is sampled and cancelled while
arm is low, which katri_cmp's ports do not carry. Either changes katri_pulsegen and the
replica's C', so it is left open with its figure in doc/mismatch.md, and the pulse_match row
misses.
