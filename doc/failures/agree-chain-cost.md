# agree chain: no cheaper than the whole circuit, and its steps follow the time grid

**Case.** The agree chain (netlist/katri_chain.spice) was to run at about 3 CPU-s per simulated
us, against 5 to 7 for the whole circuit, and to give fine steps that a 0.1 LSB row can trust.
Part 1 at tt (44.6 us, work tree of commit c61bed8 with the bench added) took 170 to 296 s of
analysis time at the fine bench's 2 ns largest step, 3.8 to 6.6 CPU-s/us as the machine's load
changed, while fine part 1 took 231 s for 45.6 us in the same period. Its single fine steps
moved by up to 0.12 LSB between the 2 ns and 1 ns grids.

**Cause.** The chain drops katri_obuf and the d_cosim bridges, but the blocks that it keeps
(string, tap matrix, extracted core, four comparators) are most of the whole circuit, so a time
point costs about as much. Its time points are fewer only because no XSPICE device lowers trtol.
At a 2 ns largest step the grid sets most time points, and the levels depend on where they
fall around the switch edges (doc/failures/fine-time-grid.md).

**Attempt 1.** Tap selects straight from their PWL sources, no kit buffers, on the first 8 us:
25.4 s against 25.7 s. The buffers cost nothing measurable, so the chain keeps a real driver on
every control.

**Attempt 2.** A 4 ns largest step with a PWL source that puts a time point every 0.5 ns from
cycle 23 to cycle 33 of each conversion, where the pulse and the switch edges are. Each
breakpoint restarts the integration at first order: the run had used more than 600 s when
it was stopped, more than the uniform 0.5 ns grid.

**Attempt 3.** Uniform grids, part 1 at tt:

| Largest step | Analysis time | CPU-s/us | Largest step change against 0.25 ns | chain_err_lsb |
|---|---|---|---|---|
| 2 ns | 296 s | 6.6 | 0.085 LSB | 0.255 |
| 1 ns | 274 s | 6.1 | 0.034 LSB | 0.241 |
| 0.5 ns | 475 s | 10.7 | 0.019 LSB | 0.228 |
| 0.25 ns | 819 s | 18.4 | | 0.244 |

The 1 ns run had 116 fF on H, before the output buffer's load was measured at the read
instant (127 fF). The other three are the committed chain.

**Attempt 4.** Conversion windows (benches/windows.py, doc/agree.md): each of a part's 20
conversions from cycle 22.5 to its read, from an operating point, at a 1 ns largest step. A part
is 13 us in place of 51 us, and fine and agree both run on it. On the machine of these runs
(work tree at f750337, where the whole circuit costs about three times as much a time point as
in the runs above) a part took 347 to 369 s of analysis at tt, ss_hot and ff_hot, against 852 s
for the full-length chain and 733 s for the whole circuit at 2 ns. The windows keep every switch
edge, so a time point costs about 21 ms against 15 ms on the full-length chain, and the time
falls to 0.43 of it, not to a quarter.

**Still open.** fine and agree run the windows at 1 ns. One run of fine takes about 370 CPU-s
and one of agree about 475 CPU-s with the model's deck, so the 16 runs of each take about 99
and 127 CPU-minutes against the 30 and 40 of the CI budget. At ff_hot a single step at 1 ns
still lies up to 0.052 LSB from a 0.25 ns run of the windows, and up to 0.078 LSB on the
full-length chain.
