# Katri

Katri is a 10-bit voltage DAC IP on SKY130 that sets the per-core supply reference of a
processor's voltage-scaling loop. VOUT is 0.25 V + code x 0.977 mV (0.25 V to 1.249 V) into
5 pF. It stays live while its core is powered and is valid again within 4 us of power-down
release.

Katri interpolates in time. A 256-segment res_high_po string and a 16 x 16 tap matrix give the
coarse level V_REF(n). The string buffer precharges an interpolation capacitor to V_REF(n)
through the resistor R, then steps to V_REF(n+1), and the capacitor charges through R for a
time t_m = tau' ln(4/(4-m)) that a replica R'C' measures out, so the quarter steps follow the
ratio of R'C' to RC and not its absolute value. Two capacitors take turns: one holds the code
for the output buffer (gain 2) while the other converts, and they swap on every update and
every 8 us to refresh the held code.

```
VREFH ─┐ 256 x Ru, taps t0..t256                   katri_core
       ├──► katri_tapsel ── VA ─► katri_sbuf ─ VB ─ R ─ X ─┬─ S_topA ─ C_A ─ S_botA ─ VSSA
VREFL ─┘ katri_string  ▲ row[16:0], col[15:0]       │       └─ S_topB ─ C_B ─ S_botB ─ VSSA
                       │                            └─ TRK ─┐   S_outA, S_outB
CLK RST_N PD ─► katri_seq ─ phases, arm, step ──┐            ▼        ▼
UPD D[9:0]                                      │            H ─► katri_obuf (x2) ─ VOUT ─ 5 pF
                                                │            └─ clamp to VSSA (HCLR) in power-down
                                                ▼
               katri_pulsegen: katri_ladder, 4 x katri_cmp (start, m = 1, 2, 3), katri_plogic
               replica in katri_core: STEP ─ driver ─ R' ─ D ─ C'; D feeds the comparators
IBIAS 10 uA ─► katri_bias ─► every amplifier and comparator
```

## Results

Every figure below comes from one clean-clone run of `.ci/run` (commit 059c0e2, 2026-12-25,
8 cores). katri.toml simulates katri_core extracted from its drawn layout (capacitance only)
and every other block from its schematic; the sequencer runs through d_cosim (the current
bench runs its gates). The margin is the distance to the limit at the worst corner, negative
where the row is missed. Rows not met or not built are listed in `signoff/pending`.
That run ended in SIGNOFF FAIL on two items of the pending list: fine_step was not yet listed,
and the row for hold was stale, since hold now passes. The pending list was then set to the
items that run left open; the whole CI has not been run again on the commits after it, which
change only documents, the pending list and fine's time-out.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Margin | Status |
|---|---|---|---|---|---|---|---|
| fine_step, parts 1 to 4 (fine.err_lsb) | at most 0.35 LSB | 0.274, 0.232, 0.323, 0.192 | 0.292, 0.362, 0.264, 0.132 | 0.201, 0.187, 0.196, 0.123 | 0.259, 0.336, 0.316, 0.238 | -0.012 | missed at ss_cold part 2, pending |
| settle (settle.t_us) | at most 2.5 us | 2.21 | 2.18 | 2.27 | 2.24 | 0.23 | met |
| hold at 100 C (hold.drift_lsb) | at most 0.5 LSB | 0.181 | | 0.183 | 0.283 | 0.217 | met |
| hold_m0, code 0 at 100 C (own row) | at most 0.5 LSB | | | | 0.215 | 0.285 | met |
| hold_m3, code 1023 at 100 C (own row) | at most 0.5 LSB | | | | 0.308 | 0.192 | met |
| wake (wake.t_us) | at most 4 us | 2.66 | 2.64 | 2.71 | 2.69 | 1.29 | met |
| wake_overshoot (own row) | at most 2 LSB | 7.35 | 5.85 | 6.27 | 9.19 | -7.19 | missed, pending |
| update_band (own row) | at most 2 LSB | 5.21 | 3.54 | 4.12 | 7.01 | -5.01 | missed, pending |
| i_active (current.active_ua) | at most 300 uA | 197.7 | | | | 102.3 | met; VDDD 8.5 uA of it |
| i_pd (current.pd_ua), reported | | 12.4 | | | | | string current included |
| function_tt, function (func.err_lsb) | at most 1.5 LSB | 0.177 | 0.172 | 0.156 | 0.209 | 1.29 | met |
| stab_sbuf (stability.sbuf_pm_deg) | at least 60 deg | 78.3 | 96.0 | 82.4 | 64.4 | 4.4 | met, H on vb in the load |
| stab_obuf (stability.obuf_pm_deg) | at least 60 deg | 79.2 | 80.5 | 80.7 | 77.3 | 17.3 | met |
| obuf_overshoot (own row) | at most 1 LSB | 0 | 0 | 0 | 0.001 | 0.999 | met |
| interlock_gap (own row) | at least 0.02 ns | 2.14 | 3.24 | 2.71 | 1.45 | 1.43 | met |
| cmp_delay_spread (own row) | within 1 ns | 0.038 | -0.368 | -0.101 | 0.389 | 0.61 | met |
| pulse_width (own row) | at most 1.5 ns | 0.630 | 0.595 | 1.408 | 0.629 | 0.092 | met, little margin at ss_hot |
| nhold_spread (own row) | at most 0.1 LSB | 0.073 | 0.055 | 0.059 | 0.093 | 0.007 | met, little margin at ff_hot |
| seq_bench, seq_reset | 0 | 0, 0 | | | | | met |
| swap_step (katri_core.toml, own row) | at most 0.1 LSB | 0.019 to 0.031 over the four corners | | | | 0.069 | met |
| string_sigma, 30 samples at tt (own row) | at most 0.5 % | 0.396 to 0.490 | | | | 0.010 | met |
| tau_ratio_a, 30 samples (own row) | within 3 % | -0.59 to 0.93 | | | | 2.07 | met, extracted core |
| tau_ratio_b, 30 samples (own row) | within 3 % | -0.67 to 0.82 | | | | 2.18 | met, extracted core |
| tau_ab, 30 samples (own row) | within 1 % | -0.62 to 0.33 | | | | 0.38 | met, extracted core |
| pulse_match, 30 samples (own row) | at most 1.5 ns | 2.8 to 46 | | | | -44.5 | missed on every sample, pending |
| ladder_taps, 30 samples (own row) | at most 0.2 % | 0.011 to 0.123 | | | | 0.077 | met |
| sbuf_offset, 30 samples (stretch) | within 7.3 mV | -6.7 to 4.9 (sigma 2.6) | | | | 0.6 | reported |
| obuf_offset, 30 samples (stretch) | within 5.8 mV | -7.4 to 9.0 (sigma 4.1) | | | | -3.2 | reported, set by the mirror load M6 and M7 (doc/mismatch.md) |
| vout_offset, 30 samples (stretch) | within 18.6 mV | -27.5 to 22.7 (sigma 10.7) | | | | -8.9 | reported |
| dnl, inl, agree, noise, flow | | | | | | | not built (model, flow) |

At 100 C the corners ss_cold and ss_hot are the same, so hold runs at three corners. Offset
at VOUT is -1.4 to -2.1 mV untrimmed and the gain 0.9764 mV a code (func). `doc/func_tt.png` is
VOUT of func at tt in that run: updates move from the old code to the new coarse level and
then to the new code, with no swing toward an older one, and the write of 333 in the pulse
window of 701 returns VOUT toward the code before it until its own cycle 8.

The drawn core (`doc/katri_core.png`, made by `make layout-png`) covers 0.217 mm2 (katri_core.area_um2 of that run):
the common-centroid capacitor array with its ring of dummies, the row of R and R' units, and
the switches and drivers. katri_core.toml passes DRC (KLayout and Magic), LVS (199 devices,
17 ports) and its own row, and catches its planted fault (C' one unit short) by LVS.

## Setting up and running

Katri needs, on the machine: ngspice 45 with its d_cosim bridge to Icarus, xschem, Icarus
Verilog, Yosys with read_slang, the SKY130 PDK (sky130A under `$PDK_ROOT`), and the sign-off
command `signoff`. Python 3 with numpy, matplotlib and pytest comes from PyPI
(`requirements.txt`).

On a fresh machine, the first command installs the Python packages, builds everything from
source (netlists from the schematics, the generated string and tap matrix, the sequencer for
d_cosim and as gates, the drawn core from layout/katri_core.tcl in Magic) and passes the tests,
which end in `signoff run` on both configurations in `signoff/`: katri_core.toml (the drawn
core's DRC, LVS, extraction and its own row) and katri.toml (every row of the specification,
with the core extracted). The second runs the main job, the whole circuit at the typical corner, and plots
VOUT into `doc/func_tt.png`.

    bash .ci/run
    make main

Two longer jobs are outside CI. `make crossings` runs each block's shortest bench at the four
crossings of process, supply, temperature and passives (doc/crossings.md). `make layout-png`
redraws doc/katri_core.png from the built layout.

`signoff` is the project's sign-off. Its last line is its verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`,
which CI prints.

## CI note

`.ci/run` in a clean clone with an empty HOME took 79 minutes on 8 cores (commit 059c0e2),
against the 45 minutes that we hold CI to and under its 120-minute limit, so it stays open in
`signoff/pending` as ci-time. signoff ran eight simulations at a time. Under that load one
whole-circuit microsecond cost 21 to 24 CPU-seconds in fine and 16 to 22 in the other benches,
and no bench was slower at ss_hot than at its other corners:

| Bench | Simulated | Runs | Wall of one run, worst corner | CPU-s per us, ss_hot |
|---|---|---|---|---|
| fine, one part | 45.6 us | 16 | 18.0 min (tt) | 21.3 to 22.5 |
| func | 36.6 us | 4 | 13.3 min (ff_hot) | 18.3 |
| update | 37.3 us | 4 | 10.7 min (tt) | 15.4 |
| wake | 34.9 us | 4 | 11.1 min (tt) | 16.9 |
| hold, hold_m0, hold_m3 | 29.6 us | 3 + 1 + 1 | 9.1 min | 18.5 |
| settle | 25.3 us | 4 | 8.3 min (ff_hot) | 18.7 |
| current (sequencer as gates) | 13.6 us | 1 | 14.6 min (tt) | 64 at tt |
| core_nhold, pulsegen (extracted core) | 20 us, 10.5 us | 4 each | 6.0 min, 5.3 min | |

Each fine run takes about 18 minutes under a full load, over the 15 minutes a single run may
take; with nothing else running the same part took 18 to 27 minutes of CPU at tt on the
schematic core, depending on the load of the machine.

`set xtrtol=6` in every deck that runs the sequencer through d_cosim restores most of the
time step that XSPICE takes away. It was chosen on fine part 1 at tt (schematic core, commit
a3ac0fe, three runs side by side so that they share one load):

| xtrtol | fine.err_lsb | Against none | CPU time |
|---|---|---|---|
| none (trtol 1) | 0.1078 | | 1602 s |
| 6 | 0.1013 | -0.0065 | 1091 s |
| 7 | 0.1293 | +0.0215 | 1054 s |

7 moved the figure by more than 0.01 LSB and 6 did not. Runs at other times gave 0.0972 for 2,
0.0897 for 3 and 0.1101 for 5, so the figure moves by up to 0.02 LSB with any change of the
step control. The CPU times of runs made at different times differed by up to a factor of two
for the same deck, so only runs made side by side are compared.

### Cost of the whole-circuit benches

The whole-circuit benches that run the sequencer through d_cosim take its 33 tap selects
(row[16:0], col[15:0]) straight from the dac_bridge. The 15 controls of the core and the pulse
generator keep their kit buffers. `benches/seq_taps.py` writes that view of the sequencer into
build/rtl/ from netlist/katri_seq_cosim.spice. The settle window is 3 us after the strobe (it was
4 us) and the wake window 4.5 us after the release (it was 6.25 us). Every deck prints its
analysis time and time points (`rusage time tranpoints traniter`), because `rusage cputime`
names no resource of ngspice and printed nothing.

Each lever was tried on fine part 1 at tt, extracted core, in the work tree at ecc0e8c, one
change at a time. Runs in one row of the table below ran side by side; the load of the machine
is that of the other runs on it (load average).

| Lever | fine.err_lsb | Against baseline | Analysis time | Time points | Runs side by side, load |
|---|---|---|---|---|---|
| none (baseline) | 0.27411 | | 627 s | 47,036 | with the next row, 3 to 5 |
| output buffer replaced by its bias diode and 83 fF at H | 0.24420 | -0.0299 | 585 s | 47,036 | with the baseline, 3 to 5 |
| dac_bridge edges 1 ns (100 ps) | 0.28084 | +0.0067 | 637 s | 48,019 | with the next row, 5 |
| largest step 4 ns (2 ns) | 0.17882 | -0.0953 | 554 s | 36,749 | with the row above, 5 |
| all 48 sequencer outputs from the bridge, no kit buffers | 0.29774 | +0.0236 | 363 s | 46,903 | with settle at tt, 3 to 4 |
| the 33 tap selects from the bridge | 0.27409 | -0.00002 | 485 s | 47,043 | with wake at tt, 5 |
| none (baseline), again | 0.27411 | | 915 s | 47,036 | with the next row, 7 to 8 |
| the 33 tap selects from the bridge, again | 0.27409 | -0.00002 | 659 s | 47,043 | with the baseline, 7 to 8 |
| tap selects from the bridge, and the stimulus on the input pins without kit buffers | 0.30195 | +0.0278 | 392 s | 42,053 | with func at tt, 4 to 7 |

Only the tap selects from the bridge held within 0.01 LSB; side by side they cut the analysis
time by 28 %. The tap selects only set VA, which settles early in each conversion, and the
figure moved by 0.00002 LSB. Every lever that changed the time points or the
edges at the core's switches moved fine.err_lsb by 0.02 to 0.1 LSB:

- The output buffer costs 7 % of the analysis time. A fixed 83 fF in its place (the closed-loop
  input capacitance of katri_obuf at 100 kHz and tt) moved the figure by 0.03 LSB, so the bench
  keeps the buffer.
- Slower bridge edges added time points and saved nothing.
- A 4 ns largest step cut the time points by 22 % and moved the figure by 0.095 LSB. 0.01 LSB
  is 5 uV at H, and each fine level ends on a comparator crossing that falls between time
  points, so we take it that the figure follows the time grid at this scale.
- Without the kit buffers on the 15 controls, the edges at the gates of S_top, S_bot, S_out and
  TRK change, and with them, we expect, the charge that these switches inject. That was not
  separated further.
- The stimulus straight on the input pins removed 11 % of the time points and the clock edges
  of the input buffers, and moved the figure by 0.028 LSB.

Other waits stay as they are. Each update case waits the 2.5 us that a full-scale update needs
before the next strobe, and the first case waits for the first refresh at cycle 154. Every read
of func lies 2.55 us after its strobe, just past the slowest settle (2.27 us at ss_hot). The hold
rows name three refresh swaps, 8 us apart, and fine reads H one cycle after S_out connects.
core_nhold and pulsegen stay on the extracted core: the configuration holds one view for each
cell, and signoff has no key for one bench to take the schematic of a cell.

The changed benches met their rows as before. These runs used the decks of commit 3df0ca9 in
the work tree (fine at tt an equal copy of its deck), extracted core, next to other runs at a
load of 4 to 8 on the 8 cores:

| Bench | Corner | Simulated | Figures (clean-clone run of 059c0e2) | Analysis time | CPU-s per us |
|---|---|---|---|---|---|
| fine, part 1 | tt | 45.6 us | err_lsb 0.27409 (0.274) | 659 s | 14.4 |
| fine, part 1 | ss_hot | 45.6 us | err_lsb 0.20106 (0.201) | 519 s | 11.4 |
| fine, part 2 | ss_hot | 45.6 us | err_lsb 0.18655 (0.187) | 541 s | 11.9 |
| func | tt | 36.6 us | err_lsb 0.17595 (0.177) | 427 s | 11.7 |
| update | tt | 37.3 us | band_lsb 5.21 (5.21), pending | 465 s | 12.5 |
| wake | tt | 27.9 us | t_us 2.663 (2.66), overshoot_lsb 7.35 (7.35) | 387 s | 13.9 |
| hold | tt, 100 C | 29.6 us | drift_lsb 0.1808 (0.181) | 427 s | 14.4 |
| settle | tt | 21.3 us | t_us 2.209 (2.21) | 281 s | 13.2 |
| hold_m0 | ff_hot, 100 C | 29.6 us | drift_lsb 0.2155 (0.215) | 381 s | 12.9 |
| hold_m3 | ff_hot, 100 C | 29.6 us | drift_lsb 0.3082 (0.308) | 333 s | 11.3 |
| current (sequencer as gates, deck unchanged but for its rusage line) | tt | 13.6 us | active_ua 197.7 (197.7), pd_ua 12.43 (12.4) | 765 s | 56.1 |

The fine run at tt is the one side by side with the baseline above. Before the tap selects
changed, settle and wake at tt with the new windows alone (work tree at ecc0e8c) gave the same
figures: 2.209 us, and 2.663 us with 7.35 LSB.

### Estimate of the CI time

We have not run `.ci/run` since these changes. From the clean-clone run of 059c0e2, the
whole-circuit benches cost about 481 CPU-minutes under a full load (the CPU-seconds per
microsecond at ss_hot in the first table, times the simulated length and the runs, and 870 s
for current). With the tap selects from the bridge (0.72 of the analysis time, side by side
under a load of 7 to 8) and the shorter settle and wake windows, that becomes about 342
CPU-minutes. At eight simulations at once, 140 CPU-minutes less is about 17 minutes of wall
time, so the 79 minutes of that run become about 62 on a loaded machine. The longest single
run is now current (14.6 minutes under a full load in that run, 12.7 minutes of analysis in the
run above), close to the 15 minutes that one run may take; a fine part takes about 13.

That does not meet the 45 minutes with the model, agree and flow benches still to come
(about 100 CPU-minutes more, about 12 minutes of wall time). The whole-circuit benches lost
about 29 % of their CPU time, not half.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics |
| netlist/ | the generated string and tap matrix with their script, katri_pulsegen, katri_top, the sequencer's views |
| layout/ | the Magic script that draws katri_core, and the script of its picture |
| rtl/ | katri_seq.sv, its d_cosim wrapper and the synthesis script |
| benches/ | ngspice decks, their stimulus and measurement scripts, the script of their sequencer view, the Icarus bench |
| signoff/ | both configurations, the copies of the locked limits, the pending list |
| doc/ | the design review table, design failures, mismatch and crossing figures, the core's picture |
| tests/ | tests of the measurement and stimulus code, planted faults |
