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
                                                ▼
               katri_pulsegen: katri_ladder, 4 x katri_cmp (start, m = 1, 2, 3), katri_plogic
               replica in katri_core: STEP ─ driver ─ R' ─ D ─ C'; D feeds the comparators
IBIAS 10 uA ─► katri_bias ─► every amplifier and comparator
```

## Results

All figures are from the schematic (every leaf cell netlisted from its xschem schematic, the
string and matrix from their script, the sequencer through d_cosim or as gates), made by one
`signoff run signoff/katri.toml` in a clean clone of commit 4ae6991 on 2026-12-25 (a second
clean-clone CI run, of commit aee416e, gave the same figures). Nothing is
extracted yet and the model is not built. Rows not met, or not built, are listed in
`signoff/pending`.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| fine_step (fine.err_lsb) | 0.35 LSB | 0.064 | 0.120 | 0.073 | 0.080 | met, schematic; the core is not extracted |
| settle (settle.t_us) | 2.5 us | 2.10 | 2.08 | 2.12 | 2.11 | met |
| hold at 100 C (hold.drift_lsb) | 0.5 LSB | 0.325 | 0.227 | 0.227 | 0.448 | met, little margin at ff_hot |
| wake (wake.t_us) | 4 us | 2.57 | 2.56 | 2.58 | 2.59 | met |
| i_active (current.active_ua) | 300 uA | 196.2 | | | | met, the IBIAS pin's 10 uA included; VDDD 8.2 uA of it |
| i_pd (current.pd_ua), reported | | 11.9 | | | | string current included |
| function (func.err_lsb) | 1.5 LSB | 0.074 | 0.107 | 0.066 | 0.064 | met |
| stab_sbuf (stability.sbuf_pm_deg) | 60 deg | 79.3 | 97.1 | 83.3 | 65.6 | met |
| stab_obuf (stability.obuf_pm_deg) | 60 deg | 71.6 | 73.1 | 73.9 | 69.1 | met |
| seq_bench, seq_reset | 0 | 0, 0 | | | | met |
| string_sigma (own row, 30 samples) | 0.5 % | 0.396 to 0.490 | | | | met |
| cmp_delay_spread (own row) | 1 ns | 0.038 | | | | met |
| pulse_width (own row) | 1.5 ns | 0.62 | | | | met |
| nhold_spread (own row) | 0.1 LSB | 0.011 | | | | met |
| dnl, inl, agree, noise, flow | | | | | | not built |

At 100 C the corners ss_cold and ss_hot are the same, so hold reads the same at both. Offset
at VOUT is -2.2 to -3.8 mV untrimmed, and the gain is 0.9765 mV a code (func, schematic).
`doc/func_tt.png` is VOUT of that run's func at tt. It shows what no row judges yet: at the
start of an update VOUT swings toward an older code for about 200 ns, by 0.11 V from 511 to
512 (listed in `signoff/pending` as update-glitch).


## Setting up and running

Katri needs, on the machine: ngspice 45 with its d_cosim bridge to Icarus, xschem, Icarus
Verilog, Yosys with read_slang, the SKY130 PDK (sky130A under `$PDK_ROOT`), and the sign-off
command `signoff`. Python 3 with numpy, matplotlib and pytest comes from PyPI
(`requirements.txt`).

On a fresh machine, the first command installs the Python packages, builds everything from
source (netlists from the schematics, the generated string and tap matrix, the sequencer for
d_cosim and as gates) and passes the tests, which end in `signoff run` on every configuration in
`signoff/`. The second runs the main job, the whole circuit at the typical corner, and plots
VOUT into `doc/func_tt.png`.

    bash .ci/run
    make main

`signoff` is the project's sign-off. Its last line is its verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`,
which CI prints.

## CI note

A whole `signoff run` took 86 minutes on 8 cores (the run of 2026-12-25 above). The longest runs
are the four fine runs, 79 to 84 minutes each for 175 us of the whole circuit, which start
first. Wall times of single runs at ss_cold in that run, each on one thread: fine 84 minutes,
func 17, settle 13, hold 12, wake 14. The whole circuit costs about 27 CPU-seconds per simulated
microsecond with Gear integration (fine: 175 us in 79 to 84 minutes).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics |
| netlist/ | the generated string and tap matrix with their script, katri_pulsegen, katri_top, the sequencer's views |
| rtl/ | katri_seq.sv, its d_cosim wrapper and the synthesis script |
| benches/ | ngspice decks, their stimulus and measurement scripts, the Icarus bench |
| signoff/ | the configuration, the copy of the locked limits, the pending list |
| doc/ | the design review table, design failures |
| tests/ | tests of the measurement and stimulus code |
