# katri_sbuf: low phase margin with the follower output

## Case

With the follower output stage and a 3 kOhm nulling resistor in series with the Miller
capacitor, the phase margin was 26 to 33 deg at tt, ss_cold and ff_hot.

## Cause

The gain stage runs at 6 uA, so 1/gm of its device is 14 kOhm (gm 69 uS at tt). A 3 kOhm
resistor left the Miller zero in the right half plane, near 14 MHz, which is close to the
unity-gain frequency.

## Fix

The nulling resistor is 20 kOhm, which moves the zero into the left half plane. The Miller
capacitor is 0.8 pF (MIM 20 um by 20 um). The phase margin is now 65 deg or more at every
corner and input level (benches/stability.sp).
