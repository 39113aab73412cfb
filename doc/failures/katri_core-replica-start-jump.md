# katri_core: replica start jump above the start threshold

## Case

The first cut of the replica put a copy of S_bot under C' so that the replica charges through the
same switch resistances as the main path. With the start threshold at k_s = 1/32 of the swing,
the tt core bench gave fine steps of -0.05, +0.06, +0.04 and -0.04 LSB, and the replica ran 5.7 %
slower than the main path.

## Cause

A minimum-width S_bot (two fingers of 0.42 um) has 1.35 to 1.56 kOhm at tt, about 7 % of R.
The current of the replica drops across its copy of S_bot, so D jumps by about 6 % of the swing
the moment STEP rises. The start comparator fired on that jump instead of on the ramp. The main
path also carried S_top at W = 2 um (0.6 kOhm), which the replica did not track.

## Fix

- The start threshold now sits 1/8 of the swing above the replica base, clear of the jump at every
  corner, and the other thresholds sit at 1/8 + 7/8 of m/4. A jump does not change the time between
  two crossings of one exponential, so the widths stay tau' ln(4/(4-m)).
- S_top is 8 um (two fingers), and its copy sits in series between R' and D at the same signal
  level.
- The start tap moves by quarter units above 10/64 of VDDA to set the shortening k_s.
