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

**Still open.** The committed bench keeps the fine bench's 2 ns grid (LARGEST_STEP in
benches/agree_stim.py), so that its steps compare with fine's, and agree stays pending. A
0.1 LSB row needs the transistor side known to a few hundredths of an LSB, which takes the
0.5 ns grid and about 11 CPU-s/us, 128 CPU-minutes for the 16 runs.
