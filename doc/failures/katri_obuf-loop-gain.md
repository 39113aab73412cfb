# katri_obuf: loop gain too low with a plain mirror load

## Case

The first output buffer had a pfet_01v8_lvt pair (8/1) with a plain nfet_01v8_lvt mirror
load and two 50 kOhm feedback units. Its loop gain was 53 to 57 dB at tt, which leaves a
gain-2 error above 1 LSB at full scale.

## Cause

The feedback divider loads the output stage, so its gain cannot exceed gm times the
100 kOhm of the divider. The first stage, with short channels in the pair and the load, could
not make up the difference.

## Fix

Feedback units of 100 kOhm, a pair of W/L 16/4 and a low-voltage cascode on the nfet mirror,
biased from its own 2 uA branch. The loop gain is now 71 dB at 0.25 V out and 78 dB at
1.25 V out at tt, and at tt the gain-2 error after an endpoint fit is within 0.01 LSB. At ff_hot
the loop gain at 0.25 V out is 61 dB, which is still short of the target.
