# fine.err_lsb follows the time grid by up to 0.1 LSB

**Case.** fine part 1 at tt on the extracted core (work tree of commit ecc0e8c), with one
change of the bench at a time (README, CI note). Whenever the time points or the edges at the
core's switches changed, the figure moved by 0.02 to 0.1 LSB, against the 0.35 LSB limit:

| Change | fine.err_lsb | Against the deck as committed |
|---|---|---|
| none | 0.27411 | |
| largest step 4 ns instead of 2 ns | 0.17882 | -0.095 |
| dac_bridge edges 1 ns instead of 100 ps | 0.28084 | +0.007 |
| all sequencer outputs from the bridge, no kit buffers | 0.29774 | +0.024 |
| output buffer replaced by 83 fF on H | 0.24420 | -0.030 |

**Cause.** Not separated. 0.01 LSB is 5 uV at H. Each fine level ends on a comparator crossing
that falls between time points, and the edges at the switches set the charge they inject, so
both the step control and the drivers' edges reach the figure at this scale.

**Check at 1 ns.** fine part 1 at tt from the clean-clone run of commit f5566eb gave 0.1311 LSB
at the deck's 2 ns largest step. The same run folder with the largest step at 1 ns, run by
hand with `ngspice -b` and read by `benches/measure.py fine`, gave 0.1508 LSB (+0.020). The
two ran under different loads, so their times are not compared. So the figure at 2 ns is within about 0.02 LSB of a finer
grid, not within the 0.01 LSB that the levers of the CI note were held to.

**Open.** A run at 0.5 ns has not been made. The item stays in signoff/pending as
fine-accuracy.
