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

The datasheet is `doc/datasheet.md`.

Every figure below comes from one clean-clone run of `.ci/run` (commit 3c6e5de, 2026-12-26,
8 cores, empty HOME), which ended in SIGNOFF PASS for katri_core.toml and SIGNOFF FAIL for
katri.toml, so that run did not pass. The model bench stopped short on 12 of its 120 mismatch
samples (the first conversion, from tap 8 on C_A, ended 0.17 to 3.5 ns after its pulse, short of
the 4 ns its read needs, or before the pulse ended), so the rows dnl, inl and dnl_stretch gave no figure. Their columns below are the
mean + 3 sigma of the samples that finished (26 to 28 at each corner), which is not the row's
statistic. The commit that follows it gives the first conversion 25 ns of room past its
predicted pulse end in place of 3 ns. That fix was run only on samples 1 to 10 at ss_hot
(`signoff sim signoff/katri.toml model --corner ss_hot --samples 10`): all ten finished,
samples 4, 7 and 9 among them, and the seven that had finished in the CI run gave the same DNL
to four places. It has not been run in a clean clone. Everything else that failed is on the
pending list. katri.toml simulates katri_core extracted from its drawn layout (capacitance only)
and every other block from its schematic. fine and agree run the core-level chain's conversion
windows at a 1 ns largest step (doc/agree.md), and the other whole-circuit rows run the
sequencer through d_cosim (the current bench runs its gates). dnl, inl and dnl_nominal come
from the model, whose parameters its bench simulates at the same corner and sample
(doc/model.md).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Margin | Status |
|---|---|---|---|---|---|---|---|
| fine_step, parts 1 to 4 (fine.err_lsb) | at most 0.35 LSB | 0.311, 0.135, 0.145, 0.140 | 0.286, 0.179, 0.134, 0.116 | 0.114, 0.181, 0.123, 0.111 | 0.201, 0.157, 0.176, 0.209 | 0.039 | met |
| dnl, model, mean + 3 sigma of the samples that finished | at most 0.5 LSB | 0.342 | 0.406 | 0.362 | 0.335 | 0.094 | no figure: 12 of 120 samples failed |
| inl, model, mean + 3 sigma of the samples that finished | at most 1.5 LSB | 0.631 | 0.642 | 0.616 | 0.663 | 0.837 | no figure: 12 of 120 samples failed |
| dnl_stretch (stretch) | at most 0.25 LSB | 0.342 | 0.406 | 0.362 | 0.335 | -0.156 | no figure, printed |
| dnl_nominal, model without mismatch (own row) | at most 0.27 LSB | 0.181 | 0.217 | 0.193 | 0.197 | 0.053 | met |
| agree, parts 1 to 4 | at most 0.1 LSB | 0.304, 0.126, 0.135, 0.141 | 0.337, 0.227, 0.071, 0.162 | 0.147, 0.191, 0.153, 0.058 | 0.170, 0.171, 0.147, 0.183 | -0.237 | missed, pending after three attempts (doc/failures/agree-model-error.md) |
| settle (settle.t_us) | at most 2.5 us | 2.16 | 2.16 | 2.21 | 2.16 | 0.29 | met |
| hold at 100 C (hold.drift_lsb) | at most 0.5 LSB | 0.193 | | 0.210 | 0.274 | 0.226 | met |
| hold_m0, code 0 at 100 C (own row) | at most 0.5 LSB | | | | 0.259 | 0.241 | met |
| hold_m3, code 1023 at 100 C (own row) | at most 0.5 LSB | | | | 0.366 | 0.134 | met |
| wake (wake.t_us) | at most 4 us | 2.56 | 1.77 | 2.53 | 2.60 | 1.40 | met |
| wake_overshoot (own row) | at most 2 LSB | 1.77 | 0.95 | 1.14 | 2.43 | -0.43 | missed at ff_hot, pending |
| update_band (own row) | at most 2 LSB | 1.49 | 1.69 | 1.71 | 1.33 | 0.29 | met |
| i_active (current.active_ua) | at most 300 uA | 266.9 | | | | 33.1 | met |
| i_pd (current.pd_ua), reported | | 10.9 | | | | | string current included |
| function_tt, function (func.err_lsb) | at most 1.5 LSB | 0.195 | 0.213 | 0.123 | 0.114 | 1.29 | met |
| stab_sbuf (stability.sbuf_pm_deg) | at least 60 deg | 78.3 | 96.0 | 82.4 | 64.4 | 4.4 | met, H on vb in the load |
| stab_obuf (stability.obuf_pm_deg) | at least 60 deg | 79.2 | 80.5 | 80.7 | 77.3 | 17.3 | met |
| noise (stretch, estimate from .noise plus kT/C) | at most 0.15 LSB | 0.274 | 0.221 | 0.296 | 0.341 | -0.191 | missed, printed (doc/noise.md) |
| flow_drc, flow_setup, flow_hold | 0, at least 0 ns, at least 0 ns | 0, 30.8 ns, 0.086 ns | | | | 0.086 ns | met (slow and fast corners in one run) |
| obuf_overshoot (own row) | at most 1 LSB | 0 | 0 | 0 | 0.001 | 0.999 | met |
| interlock_gap (own row) | at least 0.02 ns | 1.03 | 1.54 | 1.29 | 0.73 | 0.71 | met |
| cmp_delay_spread (own row) | within 1 ns | 0.177 | 0.507 | 0.119 | 0.009 | 0.49 | met |
| pulse_width (own row) | at most 1.5 ns | 0.731 | 1.22 | 1.30 | 0.736 | 0.20 | met |
| nhold_spread (own row) | at most 0.1 LSB | 0.057 | 0.047 | 0.056 | 0.072 | 0.028 | met |
| seq_bench, seq_reset | 0 | 0, 0 | | | | | met |
| swap_step (katri_core.toml, own row) | at most 0.1 LSB | 0.028 | 0.032 | 0.041 | 0.034 | 0.059 | met |
| string_sigma, 30 samples at tt (own row) | at most 0.5 % | 0.396 to 0.490 | | | | 0.010 | met |
| tau_ratio_a, 30 samples (own row) | within 3 % | -0.31 to 0.91 | | | | 2.09 | met |
| tau_ratio_b, 30 samples (own row) | within 3 % | -0.31 to 0.66 | | | | 2.34 | met |
| tau_ab, 30 samples (own row) | within 1 % | -0.60 to 0.22 | | | | 0.40 | met |
| pulse_match, 30 samples (own row) | at most 1.5 ns | 0.46 to 9.04 | | | | -7.54 | missed, pending |
| ladder_taps, 30 samples (own row) | at most 0.2 % | 0.011 to 0.123 | | | | 0.077 | met |
| sbuf_offset, 30 samples (stretch) | within 7.3 mV | -6.7 to 4.9 | | | | 0.6 | reported |
| obuf_offset, 30 samples (stretch) | within 5.8 mV | -7.4 to 9.0 | | | | -3.2 | reported, set by the mirror load M6 and M7 (doc/mismatch.md) |
| vout_offset, 30 samples (stretch) | within 18.6 mV | -27.5 to 22.7 | | | | -8.9 | reported |

The three planted faults of katri.toml (seq_row_boundary, obuf_half_miller and ladder_unit,
which leaves R16 of katri_ladder out and is caught by dnl_nominal) and the layout fault of
katri_core.toml were caught in that run. `signoff run --release` on katri_core.toml (a clean
clone of 3c6e5de) ended in SIGNOFF PASS. On katri.toml it was not run: it takes as long as a
whole CI run (125 minutes on this machine), which did not fit after the CI run, and the rows
in signoff/pending keep it from passing.

At 100 C the corners ss_cold and ss_hot are the same, so hold runs at three corners. Offset
at VOUT is -1.06 to -0.21 mV untrimmed and the gain 0.9760 to 0.9761 mV a code (func). `doc/func_tt.png` is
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
Verilog, Yosys with read_slang, the OpenROAD flow scripts under `$FLOW_HOME`, the SKY130 PDK
(sky130A under `$PDK_ROOT`), and the sign-off command `signoff`. Python 3 with numpy, matplotlib and pytest comes from PyPI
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

`.ci/run` in a clean clone with an empty HOME took 125.3 minutes on 8 cores (7520 s, commit
3c6e5de, 2026-12-26), over the 45 minutes that we hold CI to and over CI's own limit of 120
minutes, so ci-time stands in `signoff/pending`. For its first 2.5 minutes of simulation
another signoff run shared the machine. The ngspice analysis time of its runs, from each run's
own log (`python3 benches/cpu_report.py build/signoff/katri/spec`; benches that print no
`rusage` figure have no column):

| Bench | Runs | Runs without an ngspice log | Least (s) | Greatest (s) | Slowest run | Sum (CPU-min) |
|---|---|---|---|---|---|---|
| agree | 16 | 0 | 536 | 679 | ss_cold_part_4 | 159.4 |
| cmp | 4 | 4 | | | | |
| core_nhold | 4 | 4 | | | | |
| core_swap | 4 | 4 | | | | |
| core_tau | 30 | 30 | | | | |
| current | 1 | 0 | 1159 | 1159 | tt | 19.3 |
| fine | 16 | 0 | 396 | 632 | tt_part_1 | 141.5 |
| flow | 1 | 1 | | | | |
| func | 4 | 0 | 522 | 633 | tt | 38.6 |
| hold | 3 | 0 | 358 | 379 | ss_hot_temp_100 | 18.3 |
| hold_m0 | 1 | 0 | 365 | 365 | ff_hot_temp_100 | 6.1 |
| hold_m3 | 1 | 0 | 367 | 367 | ff_hot_temp_100 | 6.1 |
| ladder | 30 | 30 | | | | |
| model | 124 | 0 | 125 | 210 | tt_sample_18 | 331.2 |
| noise | 4 | 4 | | | | |
| obuf_step | 4 | 4 | | | | |
| offset | 30 | 30 | | | | |
| pulse_match | 30 | 30 | | | | |
| pulsegen | 4 | 4 | | | | |
| seq | 1 | 1 | | | | |
| settle | 4 | 0 | 296 | 319 | ss_cold | 20.4 |
| stability | 4 | 4 | | | | |
| string | 30 | 30 | | | | |
| update | 4 | 0 | 552 | 591 | tt | 38.1 |
| wake | 4 | 0 | 358 | 393 | ff_hot | 24.6 |

ngspice analysis time in all: 803.5 CPU-minutes

This machine costs about twice the CPU time a time point of the one that made the earlier
records: func at tt took 414 s of analysis run alone, against 191 to 200 s in the run of
eb58cc3, at the same figure. With eight runs at once each run costs a further 1.3 to 1.5 times
its time alone (a model sample 112 to 119 CPU-s alone, 125 to 210 CPU-s here; a fine part 350
to 370 CPU-s alone, 396 to 632 CPU-s here).

Three benches take most of it. The model bench runs 124 times (30 samples at four corners and
the nominal run of dnl_nominal at each), and a sample now simulates six conversions and two
swap runs at reltol 1e-4 (doc/model.md, "Cost of a sample"). fine and agree each run 16 parts of
20 conversion windows at a 1 ns largest step, agree with the model's own deck besides. Windows
cost about 21 ms a time point against 15 ms on the full-length chain, since they keep every
switch edge, so a part costs 0.43 of the full-length chain rather than a quarter
(doc/failures/agree-chain-cost.md). Getting back under 45 minutes, and under 200 CPU-minutes,
needs each of the three several times cheaper.

The whole-circuit benches cost this little for three reasons:

- The stimulus drives the digital input pins straight, since in the d_cosim benches they end
  in adc_bridge, which loads nothing. With kit buffers on those pins the fine figure had not
  settled even at a 1 ns step (doc/failures/fine-time-grid.md). The current bench keeps the
  buffers, from their own supply, because there the pins reach gates.
- The 33 tap selects (row[16:0], col[15:0]) come straight from the dac_bridge
  (benches/seq_taps.py writes that view of the sequencer into build/rtl/). They only set VA,
  which settles early in each conversion, and moved fine.err_lsb by 0.00002 LSB.
- `set xtrtol=6` in every deck that runs the sequencer through d_cosim restores most of the time
  step that XSPICE takes away.

Settle reads 3 us after its strobe and wake 4.5 us after its release. The settle deck also holds
the update cases of update_band (settle.band_lsb). Each waits the 2.5 us that a full-scale
update needs before the next strobe, and the first, which is also settle's step up, lands in
cycle 12 of the first refresh at cycle 154. Every read of func lies 2.55 us after its strobe,
just past the slowest settle. The hold rows name three refresh swaps, 8 us apart. signoff takes
the rows in turn, so katri.toml lists its own rows with the longest runs first.

Earlier clean-clone runs took 53.7 minutes (eb58cc3), 25.2 minutes (3e13a41), 56.5 minutes
(f5566eb) and 44.3 minutes (3e1c178).

### Whole-circuit benches

The plan gives func, settle, wake, hold, hold_m0, hold_m3 and current 50 CPU-minutes of CI in
all. We ran one of each at ss_hot in the work tree of 06800d6 and again with the changes below,
two at a time, on this machine with other runs sharing its 8 cores. The table gives ngspice's
analysis time (CPU time of the run) and its Newton iterations, which do not depend on the load:

| Bench | Runs a CI | Before (s) | Iterations | After (s) | Iterations |
|---|---|---|---|---|---|
| func | 4 | 228.7 | 89,431 | 170.1 | 70,153 |
| settle | 4 | 141.7 | 49,163 | 232.0 | 86,929 |
| update | 4 | 202.4 | 86,244 | in settle | |
| wake | 4 | 151.3 | 59,101 | 106.1 | 43,158 |
| hold | 3 | 130.6 | 59,585 | 130.6 | 59,585 |
| hold_m0 | 1 | 144.8 | 55,238 | 144.8 | 55,238 |
| hold_m3 | 1 | 142.2 | 59,583 | 142.2 | 59,583 |
| current | 1 | 692.4 | 57,365 | 578.1 | 44,479 |
| Sum | 22, then 18 | 4,268 (71.1 min) | 1,486,697 | 3,290 (54.8 min) | 1,139,015 |

The sum is 4.8 minutes over the 50. The hold decks are those of 06800d6, so their runs before
stand for after. A run's CPU time per iteration moved between 2.0 and 3.6 ms with the load, so
the iterations are the better measure of what changed (23 % fewer). At each bench's own CPU time
per iteration before, the runs after sum to 54.3 minutes. The same decks at tt took as many
iterations as at ss_hot, within 2 %, and current at tt took 688.8 s (690.9 s before).

- The update cases run in the settle deck, after settle's four steps. Its step up moved to
  cycle 12 of the first refresh, where it is also the first update case, and its step down is
  the second. That saves the update deck's power-up and its wait for the first refresh.
- func, settle, wake and current take an 8 ns largest step in place of 2 ns. A quiet clock
  cycle of hold took 46 time points at 2 ns, 31 of them on the largest step, 34 at 4 ns and 28
  at 8 ns. The rest follow the clock's edges, where ngspice restarts from a tenth of its step.
  The hold benches keep 2 ns, because the level after each refresh swap moved with the step.
  At 4 ns hold.drift_lsb went from 0.193 to 0.250 at tt and hold_m0.drift_lsb from 0.259 to
  0.189 at ff_hot, a row's only corner, and at 8 ns hold at tt reached 0.473.
- The current bench releases reset after 4 cycles in place of 16 and asserts PD one cycle after
  its active read in place of eight. The analog blocks are off under reset, and the power-down
  read still starts 16 cycles after PD and lasts 32, so the bench simulates 199 cycles in place
  of 218.

We also measured three options and took none of them:

- `set xtrtol=7` in place of 6 saved 3 % of the iterations of settle and func at 4 ns and moved
  settle.band_lsb by 0.01 LSB.
- `.option minbreak=1.5n` merges the two corners of each clock edge. It halved the time points of
  hold, but the sequencer then reported 31 outputs scheduled in the past.
- A clock from an XSPICE oscillator through a dac_bridge gave CLK the same edges as the pulse
  source (within 1e-17 s over 52 us) and cut the iterations of hold by 24 %, since it sets no
  breakpoints. func and settle then stopped at 26 us with "Timestep too small".

Reading power-down current over 8 cycles in place of 32 would take another 12 % off current,
but it moves current.pd_ua from 9.57 to 9.78 uA at ss_hot, because VDDA's current is still
falling then. That read stays as it was.

Figures before (the runs above, or where noted the clean-clone run of 3c6e5de, whose decks are
those of 06800d6) and after, from the work tree with the changes:

| Row (figure) | Limit | Corner | Before | After |
|---|---|---|---|---|
| function, function_tt (func.err_lsb) | at most 1.5 LSB | tt | 0.195 (3c6e5de) | 0.178 |
| | | ss_cold | 0.213 (3c6e5de) | 0.240 |
| | | ss_hot | 0.123 | 0.119 |
| | | ff_hot | 0.114 (3c6e5de) | 0.166 |
| settle (settle.t_us) | at most 2.5 us | tt | 2.16 (3c6e5de) | 2.163 |
| | | ss_cold | 2.16 (3c6e5de) | 2.161 |
| | | ss_hot | 2.210 | 2.210 |
| | | ff_hot | 2.16 (3c6e5de) | 2.157 |
| update_band (update.band_lsb, now settle.band_lsb) | at most 2 LSB | tt | 1.49 (3c6e5de) | 1.505 |
| | | ss_cold | 1.69 (3c6e5de) | 1.632 |
| | | ss_hot | 1.715 | 1.728 |
| | | ff_hot | 1.33 (3c6e5de) | 1.348 |
| wake (wake.t_us) | at most 4 us | tt | 2.56 (3c6e5de) | 2.560 |
| | | ss_cold | 1.77 (3c6e5de) | 1.769 |
| | | ss_hot | 2.534 | 2.534 |
| | | ff_hot | 2.595 | 2.595 |
| wake_overshoot (wake.overshoot_lsb), pending | at most 2 LSB | tt | 1.77 (3c6e5de) | 1.654 |
| | | ss_cold | 0.95 (3c6e5de) | 0.741 |
| | | ss_hot | 1.142 | 1.120 |
| | | ff_hot | 2.433 | 2.426 |
| hold (hold.drift_lsb), 100 C | at most 0.5 LSB | tt | 0.193 (3c6e5de) | unchanged |
| | | ss_hot | 0.210 | unchanged |
| | | ff_hot | 0.274 (3c6e5de) | unchanged |
| hold_m0 (hold_m0.drift_lsb), 100 C | at most 0.5 LSB | ff_hot | 0.259 | unchanged |
| | | ss_hot | 0.167 | unchanged |
| hold_m3 (hold_m3.drift_lsb), 100 C | at most 0.5 LSB | ff_hot | 0.366 (3c6e5de) | unchanged |
| | | ss_hot | 0.265 | unchanged |
| i_active (current.active_ua) | at most 300 uA | tt | 266.92 | 268.32 |
| | | ss_hot | 262.66 | 262.71 |
| i_pd (current.pd_ua), reported | | tt | 10.88 | 10.88 |
| | | ss_hot | 9.572 | 9.544 |

Every row on these benches that was met is met at every corner of its own. func.err_lsb at
ff_hot rose by 0.052 LSB and update_band at ss_cold fell by 0.058 LSB, the largest moves, and
the row's worst corner, ss_hot, rose by 0.013. wake_overshoot fell at every corner. i_active at
tt rose by 1.4 uA (0.5 %), with the shorter reset and the 8 ns step together.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics |
| netlist/ | the generated string and tap matrix with their script, katri_pulsegen, katri_top, the sequencer's views |
| layout/ | the Magic script that draws katri_core, and the script of its picture |
| rtl/ | katri_seq.sv, its d_cosim wrapper and the synthesis script |
| flow/ | the sequencer's OpenROAD flow: script, configuration, constraints and the reader of its reports |
| benches/ | ngspice decks, their stimulus and measurement scripts, the script of their sequencer view, the Icarus bench |
| signoff/ | both configurations, the copies of the locked limits, the pending list |
| model/ | the Python model, its bench and the report of its mismatch runs |
| doc/ | the datasheet, the design review table, design failures, the model, agree, noise, mismatch and crossing notes, the curves and the core's picture |
| tests/ | tests of the measurement and stimulus code, planted faults |
