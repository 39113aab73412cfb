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

Every figure below comes from one clean-clone run of `.ci/run` (commit f5566eb, 2026-12-25,
8 cores), which ended in SIGNOFF PASS for katri_core.toml and SIGNOFF OPEN for katri.toml:
everything that failed is on the pending list. katri.toml simulates katri_core extracted from
its drawn layout (capacitance only) and every other block from its schematic; the sequencer
runs through d_cosim (the current bench runs its gates). The margin is the distance to the
limit at the worst corner, negative where the row is missed. Rows not met or not built are
listed in `signoff/pending`. The commits after that run change only documents and the
pending list.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Margin | Status |
|---|---|---|---|---|---|---|---|
| fine_step, parts 1 to 4 (fine.err_lsb) | at most 0.35 LSB | 0.131, 0.226, 0.240, 0.266 | 0.259, 0.290, 0.250, 0.275 | 0.187, 0.267, 0.205, 0.217 | 0.309, 0.304, 0.247, 0.218 | 0.041 | met; the figure follows the time grid by up to 0.1 LSB (doc/failures/fine-time-grid.md) |
| settle (settle.t_us) | at most 2.5 us | 2.16 | 2.16 | 2.21 | 2.16 | 0.29 | met |
| hold at 100 C (hold.drift_lsb) | at most 0.5 LSB | 0.228 | | 0.192 | 0.268 | 0.232 | met |
| hold_m0, code 0 at 100 C (own row) | at most 0.5 LSB | | | | 0.322 | 0.178 | met |
| hold_m3, code 1023 at 100 C (own row) | at most 0.5 LSB | | | | 0.357 | 0.143 | met |
| wake (wake.t_us) | at most 4 us | 2.56 | 1.77 | 2.53 | 2.59 | 1.41 | met |
| wake_overshoot (own row) | at most 2 LSB | 1.73 | 0.74 | 1.15 | 2.43 | -0.43 | missed at ff_hot, pending |
| update_band (own row) | at most 2 LSB | 1.48 | 1.74 | 1.77 | 1.34 | 0.23 | met |
| i_active (current.active_ua) | at most 300 uA | 268.4 | | | | 31.6 | met |
| i_pd (current.pd_ua), reported | | 12.4 | | | | | string current included |
| function_tt, function (func.err_lsb) | at most 1.5 LSB | 0.154 | 0.155 | 0.146 | 0.209 | 1.29 | met |
| stab_sbuf (stability.sbuf_pm_deg) | at least 60 deg | 78.3 | 96.0 | 82.4 | 64.4 | 4.4 | met, H on vb in the load |
| stab_obuf (stability.obuf_pm_deg) | at least 60 deg | 79.2 | 80.5 | 80.7 | 77.3 | 17.3 | met |
| obuf_overshoot (own row) | at most 1 LSB | 0 | 0 | 0 | 0.001 | 0.999 | met |
| interlock_gap (own row) | at least 0.02 ns | 1.03 | 1.54 | 1.29 | 0.73 | 0.71 | met |
| cmp_delay_spread (own row) | within 1 ns | 0.177 | 0.507 | 0.119 | 0.009 | 0.49 | met |
| pulse_width (own row) | at most 1.5 ns | 0.762 | 1.27 | 1.33 | 0.765 | 0.17 | met |
| nhold_spread (own row) | at most 0.1 LSB | 0.053 | 0.048 | 0.058 | 0.067 | 0.033 | met |
| seq_bench, seq_reset | 0 | 0, 0 | | | | | met |
| swap_step (katri_core.toml, own row) | at most 0.1 LSB | 0.028 | 0.032 | 0.041 | 0.034 | 0.059 | met |
| string_sigma, 30 samples at tt (own row) | at most 0.5 % | 0.396 to 0.490 | | | | 0.010 | met |
| tau_ratio_a, 30 samples (own row) | within 3 % | -0.33 to 0.89 | | | | 2.11 | met |
| tau_ratio_b, 30 samples (own row) | within 3 % | -0.33 to 0.64 | | | | 2.36 | met |
| tau_ab, 30 samples (own row) | within 1 % | -0.60 to 0.23 | | | | 0.40 | met |
| pulse_match, 30 samples (own row) | at most 1.5 ns | 0.47 to 9.08 | | | | -7.58 | missed, pending |
| ladder_taps, 30 samples (own row) | at most 0.2 % | 0.011 to 0.123 | | | | 0.077 | met |
| sbuf_offset, 30 samples (stretch) | within 7.3 mV | -6.7 to 4.9 | | | | 0.6 | reported |
| obuf_offset, 30 samples (stretch) | within 5.8 mV | -7.4 to 9.0 | | | | -3.2 | reported, set by the mirror load M6 and M7 (doc/mismatch.md) |
| vout_offset, 30 samples (stretch) | within 18.6 mV | -27.5 to 22.7 | | | | -8.9 | reported |
| dnl, inl, agree, noise, flow | | | | | | | not built (model, flow) |

At 100 C the corners ss_cold and ss_hot are the same, so hold runs at three corners. Offset
at VOUT is -1.06 to +0.05 mV untrimmed and the gain 0.9761 mV a code (func). `doc/func_tt.png` is
VOUT of func at tt in that run: updates move from the old code to the new coarse level and
then to the new code, with no swing toward an older one, and the write of 333 in the pulse
window of 701 returns VOUT toward the code before it until its own cycle 8.

The drawn core (`doc/katri_core.png`, made by `make layout-png`) covers 0.246 mm2
(katri_core.area_um2 of that run): the common-centroid capacitor array with its ring of
dummies, the row of R and R' units, and the switches and drivers. katri_core.toml passes DRC
(KLayout and Magic), LVS (136 devices after netgen merges parallel fingers, 17 ports) and its
own row, and catches its planted fault (C' one unit short) by LVS.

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

`.ci/run` in a clean clone with an empty HOME took 56.5 minutes on 8 cores (3392 s, commit
f5566eb), against the 45 minutes that we hold CI to and under its 120-minute limit, so it stays
open in `signoff/pending` as ci-time. The spec check of katri.toml took 3232 s of it. signoff
ran up to eight simulations at a time, and the first eight fine runs shared the machine with
each other, so they took half as long again as the eight after them. Analysis time of each
whole-circuit run in that CI (`rusage time` in its log), extracted core:

| Bench | Simulated | Runs | Analysis time of one run | CPU-s per us |
|---|---|---|---|---|
| fine, one part | 45.6 us | 16 | 590 to 998 s (tt part 4 the longest) | 12.9 to 21.9 |
| func | 36.6 us | 4 | 455 to 480 s | 12.4 to 13.1 |
| update | 37.3 us | 4 | 344 to 383 s | 9.2 to 10.3 |
| wake | 27.9 us | 4 | 331 to 347 s | 11.9 to 12.5 |
| hold | 29.6 us | 3 | 359 to 381 s | 12.1 to 12.9 |
| hold_m0, hold_m3 | 29.6 us | 1 + 1 | 231 s, 206 s | 7.8, 7.0 |
| settle | 21.3 us | 4 | 227 to 262 s | 10.7 to 12.3 |
| current (sequencer as gates) | 13.6 us | 1 | 756 s | 55.6 |

The fine runs at tt and ss_cold, the first eight, took 938 to 998 s, over the 15 minutes that
one run may take; at ss_hot and ff_hot they took 590 to 663 s. A second clean-clone run, of
commit 3e1c178 (documents and the pending list changed), gave the same figures and took
44.3 minutes (2656 s), with no single run over 704 s. For part of it a `make crossings` and one
fine run shared the machine. The two runs bracket CI at 44 to 57 minutes on this machine. The clean-clone run of commit
059c0e2, before the tap selects below and the shorter settle and wake windows, took
79 minutes on a loaded machine.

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

### Estimate against the run

Before the run, the figures above put the whole-circuit benches at about 342 CPU-minutes and
CI at about 44 minutes on an idle machine. The run took 56.5 minutes: the first eight fine
runs, started together, ran about 50 % slower than the eight after them.
The model, agree and flow benches still to come add about 100 CPU-minutes. The whole-circuit
benches lost about 29 % of their CPU time, not half.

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
