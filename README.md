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

RESULTS_TABLE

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

CI_NOTE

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
