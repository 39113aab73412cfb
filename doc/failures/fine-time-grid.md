# fine.err_lsb followed the time grid by up to 0.1 LSB

**Case.** fine part 1 at tt on the extracted core moved by 0.02 to 0.1 LSB, against the
0.35 LSB limit, whenever the time points or the edges at the core's switches changed (work
tree of commit ecc0e8c, one change of the bench at a time):

| Change | fine.err_lsb | Against the deck as committed |
|---|---|---|
| none | 0.27411 | |
| largest step 4 ns instead of 2 ns | 0.17882 | -0.095 |
| dac_bridge edges 1 ns instead of 100 ps | 0.28084 | +0.007 |
| all sequencer outputs from the bridge, no kit buffers | 0.29774 | +0.024 |
| output buffer replaced by 83 fF on H | 0.24420 | -0.030 |

The clean-clone run of commit f5566eb gave 0.1311 at the deck's 2 ns largest step, and the
same run folder at 1 ns gave 0.1508.

**Cause.** The kit buffers (sky130_fd_sc_hd__buf_2) that the harness put between the stimulus
and the 14 digital input pins. In the d_cosim benches these pins end in adc_bridge, so the
buffers drove nothing. The clock buffer switched twice a cycle, and with the buffers the figure
had not settled even at a 1 ns step, so we take it that their edges set where ngspice placed
its time points. Without them, the figure lies within 0.016 LSB of its value at 0.5 ns. Runs of
fine part 1 at tt in the work tree of commit 0432f21, four or five side by side:

| Input pins | Largest step | reltol | xtrtol | fine.err_lsb | Analysis time | Time points |
|---|---|---|---|---|---|---|
| kit buffers | 2 ns | 1e-3 | 6 | 0.1311 (clean-clone runs of f5566eb and 3e1c178) | 649 s in the second, 8 side by side | 47,595 |
| kit buffers | 1 ns | 1e-3 | 6 | 0.1508 | | |
| kit buffers | 0.5 ns | 1e-3 | 6 | 0.2011 | 671 s | 113,270 |
| driven straight | 2 ns | 1e-3 | 6 | 0.2059 | 219 s | 42,908 |
| driven straight | 1 ns | 1e-3 | 6 | 0.1901 | 305 s | 64,397 |
| driven straight | 0.5 ns | 1e-3 | 6 | 0.2041 | 491 s | 108,103 |
| driven straight | 2 ns | 1e-3 | none (trtol 1) | 0.1986 | 285 s | 54,564 |
| driven straight | 2 ns | 1e-4 | 6 | 0.2101 | 332 s | 59,274 |
| driven straight | 2 ns | 1e-5 | 6 | 0.2298 | 514 s | 90,152 |

At 0.5 ns the two decks agree within 0.003 LSB, so the buffers changed the numerics and not
the circuit. The row with the pins driven straight at 2 ns ran with a 1 ohm resistor in each
pin; the committed deck has none and gave 0.2032 in its own run.

**Fix.** The stimulus drives the input pins straight (benches/harness.spice,
benches/stimulus.py), which also takes the buffers' own supply current out of i_active. Every
whole-circuit bench costs about a third as much as before.

**Still open.** A single step of the fine bench moves by up to 0.12 LSB between the 2 ns and
the 0.5 ns grids, while the largest step, the figure, moves by 0.016 LSB. reltol 1e-5 moves the
figure by +0.024 LSB. The figure is therefore known to about 0.025 LSB, and at ff_hot part 1
(0.328 in the clean-clone run of commit 3e13a41) that is as large as its margin. The item stays in
signoff/pending as fine-accuracy.
