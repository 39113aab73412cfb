# katri_ladder: tap ratios outside 0.2 % under mismatch

## Case

The first ladder had 64 res_high_po units of W/L 1.41/12.6 and an enable switch of W/L
32/0.15. On 30 fixed-seed mismatch samples at tt (ladder bench), the largest error of the four
threshold taps against their unit counts had a mean of 0.188 % and a sigma of 0.088 %, and 11
of the 30 samples were above the 0.2 % target. The worst sample was 0.383 %.

## Cause

The start tap sits 10.5 units above the switch, so its ratio carries the mismatch of a short
stretch of the ladder. The kit's Pelgrom term for res_high_po (2.06 % um) gives a body sigma
of 0.49 % on a 1.41 x 12.6 unit, and the contact heads, whose mismatch only falls with the
square root of the width, add about 0.4 % more. That leaves a tap sigma near 0.17 %. The
switch's 25 Ohm also lifts every tap, by 0.07 % at the start tap, with no mismatch at all.

## Fix

Units of W/L 4.23/37.8 (three times the width and the length, the same number of squares)
and a switch of W/L 128/0.15 in 32 fingers. Over the same 30 samples the worst tap is now
0.123 %, with a mean of 0.054 % and a sigma of 0.028 %. The ladder draws about 9 uA as
before.

## Attempts

1. Units of 1.41/12.6, switch 32/0.15: worst 0.383 %, 11 of 30 samples over 0.2 %.
2. Units of 4.23/37.8, switch 128/0.15: worst 0.123 %, every sample within 0.2 %.
