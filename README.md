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

Every figure below comes from one clean-clone run of `.ci/run` (commit c0f301a, 2026-12-26,
8 cores, empty HOME), which ended in SIGNOFF PASS for katri_core.toml and SIGNOFF OPEN for
katri.toml: everything that failed there is on the pending list. katri.toml simulates katri_core
extracted from its drawn layout (capacitance only) and every other block from its schematic.
fine and agree run the core-level chain's conversion windows at reltol 1e-4 and a 2 ns largest
step (doc/agree.md, Newton tolerance). The other whole-circuit rows run the sequencer through
d_cosim (the current bench runs its gates) at ngspice's default reltol of 1e-3, which has not
been checked against a tighter run (whole-circuit-reltol in the pending list). dnl, inl and
dnl_nominal come from the model, whose parameters its bench simulates at the same corner and
sample (doc/model.md).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Margin | Status |
|---|---|---|---|---|---|---|---|
| fine_step, parts 1 to 4 (fine.err_lsb) | at most 0.35 LSB | 0.088, 0.119, 0.123, 0.148 | 0.093, 0.115, 0.119, 0.138 | 0.070, 0.090, 0.095, 0.115 | 0.098, 0.096, 0.120, 0.137 | 0.202 | met |
| dnl, model, mean + 3 sigma of 30 samples | at most 0.5 LSB | 0.333 | 0.313 | 0.284 | 0.340 | 0.160 | met |
| inl, model, mean + 3 sigma of 30 samples | at most 1.5 LSB | 0.622 | 0.611 | 0.593 | 0.660 | 0.840 | met |
| dnl_stretch (stretch) | at most 0.25 LSB | 0.333 | 0.313 | 0.284 | 0.340 | -0.090 | missed, printed |
| dnl_nominal, model without mismatch (own row) | at most 0.27 LSB | 0.187 | 0.164 | 0.138 | 0.203 | 0.067 | met |
| agree, parts 1 to 4 | at most 0.1 LSB | 0.092, 0.074, 0.054, 0.046 | 0.067, 0.054, 0.039, 0.046 | 0.062, 0.062, 0.039, 0.033 | 0.108, 0.097, 0.080, 0.072 | -0.008 | missed at ff_hot part 1, pending (doc/failures/agree-model-error.md) |
| settle (settle.t_us) | at most 2.5 us | 2.16 | 2.16 | 2.21 | 2.16 | 0.29 | met |
| hold at 100 C (hold.drift_lsb) | at most 0.5 LSB | 0.193 | | 0.210 | 0.274 | 0.226 | met |
| hold_m0, code 0 at 100 C (own row) | at most 0.5 LSB | | | | 0.259 | 0.241 | met |
| hold_m3, code 1023 at 100 C (own row) | at most 0.5 LSB | | | | 0.366 | 0.134 | met |
| wake (wake.t_us) | at most 4 us | 2.56 | 1.77 | 2.53 | 2.60 | 1.40 | met |
| wake_overshoot (own row) | at most 2 LSB | 1.65 | 0.74 | 1.12 | 2.43 | -0.43 | missed at ff_hot, pending |
| update_band (own row, settle.band_lsb) | at most 2 LSB | 1.51 | 1.63 | 1.73 | 1.35 | 0.27 | met |
| i_active (current.active_ua) | at most 300 uA | 268.3 | | | | 31.7 | met |
| i_pd (current.pd_ua), reported | | 10.9 | | | | | string current included; a lower bound, since the sequencer's gates on the kit's cell netlists carry no layout capacitance and understate its VDDD current |
| function_tt, function (func.err_lsb) | at most 1.5 LSB | 0.178 | 0.240 | 0.119 | 0.166 | 1.26 | met |
| stab_sbuf (stability.sbuf_pm_deg) | at least 60 deg | 78.3 | 96.0 | 82.4 | 64.4 | 4.4 | met, H on vb in the load |
| stab_obuf (stability.obuf_pm_deg) | at least 60 deg | 79.2 | 80.5 | 80.7 | 77.3 | 17.3 | met |
| noise (stretch, estimate from .noise plus kT/C) | at most 0.15 LSB | 0.274 | 0.221 | 0.296 | 0.341 | -0.191 | missed, printed (doc/noise.md) |
| flow_drc, flow_setup, flow_hold | 0, at least 0 ns, at least 0 ns | 0, 30.8 ns, 0.086 ns | | | | 0.086 ns | met (slow and fast corners in one run) |
| obuf_overshoot (own row) | at most 1 LSB | 0 | 0 | 0 | 0.001 | 0.999 | met |
| interlock_gap (own row) | at least 0.02 ns | 1.03 | 1.54 | 1.29 | 0.73 | 0.71 | met |
| cmp_delay_spread (own row) | within 1 ns | 0.177 | 0.507 | 0.119 | 0.009 | 0.49 | met |
| pulse_width (own row) | at most 1.5 ns | 0.731 | 1.22 | 1.30 | 0.736 | 0.20 | met |
| nhold_spread (own row) | at most 0.1 LSB | 0.056 | 0.050 | 0.058 | 0.072 | 0.028 | met |
| seq_bench, seq_reset | 0 | 0, 0 | | | | | met |
| swap_step (katri_core.toml, own row) | at most 0.1 LSB | 0.028 | 0.032 | 0.041 | 0.034 | 0.059 | met |
| string_sigma, 30 samples at tt (own row) | at most 0.5 % | 0.396 to 0.490 | | | | 0.010 | met |
| tau_ratio_a, 30 samples (own row) | within 3 % | -0.31 to 0.92 | | | | 2.08 | met |
| tau_ratio_b, 30 samples (own row) | within 3 % | -0.30 to 0.67 | | | | 2.33 | met |
| tau_ab, 30 samples (own row) | within 1 % | -0.59 to 0.23 | | | | 0.41 | met |
| pulse_match, 30 samples (own row) | at most 1.5 ns | 0.46 to 9.05 | | | | -7.55 | missed, pending |
| ladder_taps, 30 samples (own row) | at most 0.2 % | 0.011 to 0.123 | | | | 0.077 | met |
| sbuf_offset, 30 samples (stretch) | within 7.3 mV | -6.7 to 4.9 | | | | 0.6 | reported |
| obuf_offset, 30 samples (stretch) | within 5.8 mV | -7.4 to 9.0 | | | | -3.2 | reported, set by the mirror load M6 and M7 (doc/mismatch.md) |
| vout_offset, 30 samples (stretch) | within 18.6 mV | -27.5 to 22.7 | | | | -8.9 | reported |

The three planted faults of katri.toml (seq_row_boundary, obuf_half_miller and ladder_unit,
which leaves R16 of katri_ladder out and is caught by dnl_nominal) and the layout fault of
katri_core.toml were caught in that run. `signoff run --release` on katri_core.toml (the same
clean clone of c0f301a, after CI) ended in SIGNOFF PASS. On katri.toml (another clean clone of
c0f301a, after CI, 39.9 minutes) it ended in SIGNOFF FAIL: a release admits no open row, and
agree at ff_hot part 1, wake_overshoot at ff_hot and pulse_match stand in signoff/pending. Its
figures and the caught faults were those of the CI run.

At 100 C the corners ss_cold and ss_hot are the same, so hold runs at three corners. Offset
at VOUT is -0.99 to +0.01 mV untrimmed and the gain 0.9759 to 0.9761 mV a code (func). `doc/func_tt.png` is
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

The latest clean-clone run, of 6c83faf (2026-12-27, empty HOME, 8 cores, nothing else running),
passed in 49.7 minutes (2979 s), and its `times` line gave 374.9 CPU-minutes (371.6 user, 3.3
system), 351.4 of them ngspice analysis (`benches/cpu_report.py`). Its benches and decks are
those of c0f301a, and each row's worst figure is that of c0f301a. Hold, settle and wake at
ss_hot took 59,585, 86,929 and 43,158 Newton iterations, as in the whole-circuit table below,
but hold took 4.0 ms an iteration, where the runs of that table took 2.0 to 3.6 ms: the machine
ran slower that day, and the same decks cost a quarter more CPU time than in the run of c0f301a,
from which the rest of this note comes.

`.ci/run` in a clean clone with an empty HOME took 39.7 minutes on 8 cores (2380 s, commit
c0f301a, 2026-12-26), with nothing else running on the machine. The `times` line that it prints
at its end gave 298.9 CPU-minutes for everything that it ran (296.2 user, 2.7 system), the build,
the tests and both signoff runs included. That is inside the 45 minutes that we hold CI to on 8
cores, but over the 200 CPU-minutes in which a 2-core machine would finish inside CI's 120
minutes: on 2 cores this run would take about two and a half hours, so ci-time stays in
`signoff/pending`. The ngspice analysis time of its runs, from each run's own log
(`python3 benches/cpu_report.py build/signoff/katri/spec`; seq and flow run no ngspice):

| Bench | Runs | Runs without an ngspice log | Least (s) | Greatest (s) | Slowest run | Sum (CPU-min) |
|---|---|---|---|---|---|---|
| agree | 16 | 0 | 196 | 280 | ss_cold_part_4 | 61.8 |
| cmp | 4 | 0 | 2 | 2 | ss_hot | 0.1 |
| core_nhold | 4 | 0 | 48 | 54 | tt | 3.5 |
| core_swap | 4 | 0 | 25 | 67 | ss_cold | 2.4 |
| core_tau | 30 | 0 | 8 | 11 | tt_sample_10 | 4.6 |
| current | 1 | 0 | 568 | 568 | tt | 9.5 |
| fine | 16 | 0 | 174 | 211 | tt_part_4 | 50.4 |
| flow | 1 | 1 | | | | |
| func | 4 | 0 | 180 | 219 | tt | 13.1 |
| hold | 3 | 0 | 170 | 182 | tt_temp_100 | 8.9 |
| hold_m0 | 1 | 0 | 129 | 129 | ff_hot_temp_100 | 2.2 |
| hold_m3 | 1 | 0 | 148 | 148 | ff_hot_temp_100 | 2.5 |
| ladder | 30 | 0 | 0 | 0 | tt_sample_23 | 0.0 |
| model | 124 | 0 | 32 | 68 | ff_hot_sample_22 | 87.9 |
| noise | 4 | 0 | 3 | 4 | ss_cold | 0.2 |
| obuf_step | 4 | 0 | 2 | 3 | tt | 0.2 |
| offset | 30 | 0 | 0 | 0 | tt_sample_1 | 0.0 |
| pulse_match | 30 | 0 | 6 | 9 | tt_sample_14 | 3.4 |
| pulsegen | 4 | 0 | 35 | 37 | ss_cold | 2.4 |
| seq | 1 | 1 | | | | |
| settle | 4 | 0 | 233 | 283 | tt | 17.0 |
| stability | 4 | 0 | 0 | 0 | ss_hot | 0.0 |
| string | 30 | 0 | 0 | 0 | tt_sample_17 | 0.0 |
| wake | 4 | 0 | 107 | 134 | tt | 8.0 |

ngspice analysis time in all: 277.9 CPU-minutes

The run before it (e73b570, the same benches but for 5 ns more at the end of the model's later
conversions) took 45.7 minutes and 342.8 CPU-minutes while other runs still finished on the
machine, and failed, because 3 of 120 model samples stopped 0.2 to 0.3 ns short of their read.
The clean-clone run of 3c6e5de summed 804 CPU-minutes of analysis on a machine about twice as
slow a time point. Since then:

- The model sample (32 to 68 CPU-s in this run, 29 planned) runs its conversions at a charge
  tolerance that moves no term by more than 0.003 LSB, and shorter swap runs (doc/model.md).
- fine and agree drive the tap selects and static controls from sources with the kit buffer's
  edge and resistance, and open each window at cycle 22.9. They now run at reltol 1e-4 and a
  2 ns largest step, which costs half as much again as reltol 1e-3 at 1 ns, because at 1e-3 a
  held level lay up to 100 uV off (doc/agree.md). fine costs 174 to 211 CPU-s a part and agree
  196 to 280 with the model's deck, against the plan's 110 and 150.
- The whole-circuit benches merge the update cases into the settle deck and take an 8 ns
  largest step where their figures do not move (below), 61 CPU-minutes in all here against the
  plan's 50.
- The block benches take a larger step or reltol where their figures move by less than 1 ps or
  0.01 % (core_swap, core_tau, pulse_match, core_nhold), and print their own analysis time.

Getting under 200 CPU-minutes needs the model sample, and fine and agree, each about half as
costly again, which no option measured here gives without moving the figures (doc/agree.md,
doc/model.md).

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
those of 06800d6) and after, from the work tree at a6b654a:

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
