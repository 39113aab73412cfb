# Agree: the transistor side

The agree row compares the Python model's fine steps with the transistors' at the 16 coarse
codes of the fine bench, in the same four parts, to 0.1 LSB. The transistor side is a
core-level chain, not the whole circuit, and only each conversion's window of it is simulated.
The fine row runs on the same windows.

## Chain

`netlist/katri_chain.spice` holds the blocks that set a fine step, wired exactly as in
`katri_top`: katri_bias, katri_string, katri_tapsel, katri_sbuf, katri_core and
katri_pulsegen. signoff gives katri_core as its extraction (capacitance only) and the other
blocks as schematics, as in fine. Two blocks are left out:

- The sequencer. Every control comes from a PWL source (see below). The ten switch controls
  (topa, topb, bota, botb, outa, outb, trk, selb, step, arm) pass through the kit's
  sky130_fd_sc_hd__buf_2 on VDDD, as in the d_cosim view. The 33 tap selects (row[16:0],
  col[15:0]) and the four controls that never switch inside a window (msel0, msel1, en, hclr)
  are driven as that cell drives them, by a source at VDDD through its output resistance.
- The output buffer. H carries 127 fF to VSSA in its place, which draws as much charge from H
  by the read as katri_obuf's input does (see below). The buffer's bias output is tied to VSSA.

The supplies, the string references with their 50 ohm source resistance and the 10 uA bias
mirror are those of `benches/harness.spice`.

### Control waveforms

`benches/agree_stim.py` (run by `make stimuli`) runs `rtl/katri_seq.sv` in Icarus with
`benches/agree_tb.sv` on the inputs of `stimulus.fine(part)`, and writes
`build/agree/agree_partN.spice`. The testbench applies each input where the fine bench's PWL
crosses the adc_bridge threshold (half way up its 1 ns edge) and clocks the RTL where the deck's
clock crosses it, so every output edge lands where d_cosim puts it. Each output change becomes
a PWL edge 20 ps later (bridge and cosim delays) with the dac_bridge's 100 ps ramp to 1.8 V.

### Control drivers

The source of a tap select or a static control carries the kit cell's delay and edge at the
corner's VDDD, and a resistor `r_drive` in the chain gives the cell's output resistance. The
select line's own gates (16 row switches on a row line, one column switch on a column line)
add their load to it. `benches/driver_edge.py` measures the cell with no load of its own at
each corner (`signoff sim benches/checks.toml driver_edge --corner CORNER`, work tree at
5f64f60, schematic kit cell): the delay from the bridge's mid-ramp to half of VDDD, the 10 to
90 % edge, and the resistance from a 20 uA step at each resting level.

| Corner | Delay, rise | Delay, fall | Edge, rise | Edge, fall | Pull-up | Pull-down | r_drive |
|---|---|---|---|---|---|---|---|
| tt | 65.7 ps | 96.7 ps | 17.7 ps | 18.7 ps | 2138 ohm | 712 ohm | 1425 ohm |
| ss_cold | 79.6 ps | 146.0 ps | 20.1 ps | 25.8 ps | 2641 ohm | 703 ohm | 1672 ohm |
| ss_hot | 81.8 ps | 121.1 ps | 23.3 ps | 24.2 ps | 2659 ohm | 1082 ohm | 1870 ohm |
| ff_hot | 56.5 ps | 72.7 ps | 18.5 ps | 16.8 ps | 1785 ohm | 712 ohm | 1248 ohm |

`benches/windows.py` holds these figures. Every edge takes the mean delay and the mean edge of
the two directions, as a linear ramp of 1.25 times the edge, so the edges that the sequencer
makes at one instant keep one pair of breakpoints. `r_drive` is the mean of the two
resistances. A figure for a corner that the table lacks, or a control that the table calls
static switching inside a window, stops the run.

The ten switch controls keep the cell. A run of fine part 1 at ss_hot by hand with all 47
controls on sources (the switch controls with the delay and edge of each direction, `r_drive`
on every line, work tree at 5f64f60) moved the held levels of coarse codes 63 and 64 on C_B by
23 uV against the cell, which H takes up when S_out closes, and fine.err_lsb from 0.113 to
0.141. Keeping the cell on outa, outb and trk alone moved them by as much.

The chain drops the first 14 reset cycles, in which every output is constant and en is low.
The generator refuses a change there, and it refuses an unknown output after it. Every
conversion keeps the sequencer's own timing, and the run ends 20 ns after the last read.

### Load on H

`benches/obuf_load.sp` steps the input of katri_obuf (gain 2, 5 pF load, bias from katri_bias)
by 2 mV and integrates the input current. It has no row and runs by hand (`signoff sim
signoff/katri.toml obuf_load --corner tt`, 1.1 s of analysis). Both blocks are schematics.
At tt, in the work tree of commit c61bed8:

| H | Charge by the read (52.5 ns) | Charge after 1 us |
|---|---|---|
| 0.13 V | 121 fF | 80 fF |
| 0.375 V | 127 fF | 83 fF |
| 0.62 V | 134 fF | 87 fF |

The read of a fine step comes 52.5 ns after S_out closes, so the middle value at that instant
is used. The spread of 13 fF against C_X of 4 pF moves a fine step by under 0.01 LSB.

## Conversion windows

`benches/windows.py` simulates the chain only where a fine step is made. Each of the 20 reads
of a part gets one window, from cycle 22.9 of its conversion (6 ns before TRK opens) to 2 ns
past the read, which lies 52.5 ns after S_out closes. A window is about 0.62 us long, and a
part adds up to 12.5 us. Nothing switches between the operating point and TRK, so an earlier
start would add time points and change nothing.

Every window starts from its own operating point, with each control at the level that the
sequencer holds at that instant:

- C_X is precharged to V_REF(n) through R, with S_topX and S_botX closed and the taps at n.
- H sits on vb(n) through TRK.
- arm is low, so the pulse latch and the replica are cleared.
- The idle capacitor's top plate holds the code written before. It floats at cycle 22.9, and an
  operating point would leave it at a leakage balance, so a B source holds it there through
  100 ohm at t = 0 and carries no current afterwards.

The controls of each window are cut from `build/agree/agree_partN.spice`, so every edge is the
sequencer's own. All 20 windows run in one ngspice process: `alter` sets each control's PWL and
the idle plate, and `tran` runs at reltol 1e-4 and a 2 ns largest step (see Newton tolerance
below). Plain Newton does not converge on the
chain, so `.option noopiter` starts gmin stepping at once (about 0.5 s an operating point).

The schedule of `stimulus.fine` gives every read a conversion of its own. Two opening writes
put both capacitors near the first code, and where two reads hold the same code (512 at coarse
codes 127 and 128) another code is written between them.

| Script | Bench | Prints |
|---|---|---|
| `benches/fine.py` | fine (katri.toml) | held levels, each step against a quarter coarse step, `err_lsb` |
| `benches/agree.py` | agree (katri.toml) | held levels, the chain's and the model's steps, `chain_err_lsb` (the fine statistic), `err_lsb` (largest difference between a model step and the chain's) |
| `benches/windows_check.py` | windows_check (benches/checks.toml) | the windows against the full-length chain, `diff_lsb` |

fine also leaves `levels.csv` in its run folder (coarse code, m, code, held level in V), which
`benches/plot_datasheet.py` reads for the datasheet's fine curve. agree runs the model's own
deck in the same folder at the same corner and sample, and takes each model level on the
capacitor whose S_out is closed at its read (`agree_stim.holding_capacitors`). A failed run or
read exits non-zero and prints no figure.

## Newton tolerance

At ngspice's default reltol of 1e-3, Newton's iteration stops once a node moves by less than
0.4 mV on a 0.4 V plate, about one LSB at the capacitors. The held levels then carry errors of
up to 100 uV whatever the largest step, and a single fine step moved by up to 0.28 LSB against
a run at reltol 1e-5 and 0.25 ns. Until then the windows ran at 1e-3 and a 1 ns grid, and every
check of their accuracy above and below compared grids at that reltol only.

Part 1 at tt, the windows deck of `signoff sim signoff/katri.toml fine --corner tt --at part=1`
from the work tree at e5b7960, run by hand in copies of its run folder with only the options and
the largest step changed. Each row is set against the run at 1e-5 and 0.25 ns. Analysis times
were taken under changing load and compare only roughly; the last two rows of the table below
ran side by side.

| reltol | Largest step | err_lsb | Largest level difference | Largest step difference | Time points a window | Analysis time |
|---|---|---|---|---|---|---|
| 1e-5 | 0.25 ns | 0.116 | reference | reference | 3692 | 462 s |
| 1e-4 | 1 ns | 0.095 | 6.4 uV | 0.023 LSB | 1231 | 176 s |
| 1e-4 | 4 ns | 0.095 | 6.4 uV | 0.023 LSB | 851 | 143 s |
| 1e-4 | 10 ns | 0.096 | 6.5 uV | 0.023 LSB | 794 | 173 s |
| 3e-4 | 4 ns | 0.146 | 36.8 uV | 0.094 LSB | 583 | 124 s |
| 1e-4, trtol 30 | 4 ns | 0.161 | 48.2 uV | 0.128 LSB | 516 | 95 s |
| 1e-4, chgtol 1e-13 | 4 ns | 0.108 | 50.3 uV | 0.048 LSB | 445 | 100 s |
| 1e-3 | 0.25 ns | 0.278 | 101.0 uV | 0.245 LSB | 2671 | 223 s |
| 1e-3 | 1 ns (committed until e5b7960) | 0.311 | 89.9 uV | 0.278 LSB | 849 | 178 s |

At 1e-4 and tt the step control sets the grid, so the largest step barely matters between 1 and
10 ns. Loosening reltol, trtol or chgtol from there moves the levels by 37 to 50 uV again. At
ff_hot, where tau is shortest, the grid still counts at 1e-4. Part 2 at ff_hot, the windows deck
of `signoff sim signoff/katri.toml fine --corner ff_hot --at part=2` from the work tree at
06bdb30, run the same way:

| reltol | Largest step | err_lsb | Largest level difference | Largest step difference | Analysis time |
|---|---|---|---|---|---|
| 1e-5 | 0.25 ns | 0.114 | reference | reference | 444 s |
| 1e-5 | 4 ns | 0.114 | 0.6 uV | 0.001 LSB | 360 s |
| 1e-4 | 1 ns | 0.109 | 6.3 uV | 0.014 LSB | 282 s |
| 1e-4 | 2 ns | 0.108 | 6.7 uV | 0.015 LSB | 195 s |
| 1e-4 | 4 ns | 0.103 | 32.7 uV | 0.045 LSB | 235 s |

The windows therefore run at 1e-4 and 2 ns. At ff_hot that lies within 6.7 uV a level and
0.015 LSB a step of the reference, and at tt both 1 ns and 4 ns lie within 6.4 uV and 0.023 LSB
(2 ns itself was not run against the reference at tt). Run side by side on part 1 at tt, the windows took 182.5 s at 1e-4
and 4 ns against 123.2 s at 1e-3 and 1 ns, half as much again: the edges of the switch controls
each take 100 to 250 time points at the tighter tolerance.

The old tolerance lowered the first step of each coarse code and raised the fourth, most at
coarse code 0 (first step 0.84 against 1.11 LSB, fourth 1.31 against 1.03), and that was most of
the agree miss of doc/failures/agree-model-error.md: the model's deck has run at 1e-4 all along.
With the windows at 1e-4 and 4 ns (work tree at e5b7960 with this change), agree gave 0.039 to
0.092 LSB at every part at tt, ss_cold and ss_hot, and 0.072 to 0.108 at ff_hot, where part 1
missed. fine gave 0.089 at tt part 1 and 0.103 at ff_hot part 2.

## Runs

Each run below is `signoff sim signoff/katri.toml BENCH --corner CORNER --at part=N -j 1`, with
katri_core extracted and every other block a schematic. The first column of figures is the work
tree at 06800d6, where all 47 controls ran through the kit cell and a window opened at cycle
22.5, and the second is the work tree at 5f64f60. CPU time is ngspice's analysis time for the
20 windows, with the whole ngspice process in brackets. Every run shared the machine with other
workers' simulations (load average 4 to 7 on 8 cores), and pairs that ran side by side are named.

| Bench, corner, part | Figure, 06800d6 | Figure, 5f64f60 | Largest level change | CPU, 06800d6 | CPU, 5f64f60 |
|---|---|---|---|---|---|
| fine, tt, 1 | err_lsb 0.3111 | err_lsb 0.3106 | 1.0 uV | 193.0 s (195.5 s) | 130.9 s (133.0 s) |
| fine, ss_hot, 1 | err_lsb 0.1135 | err_lsb 0.1131 | 0.7 uV | 150.0 s (152.1 s) | 126.5 s (128.9 s) |
| fine, ss_cold, 1 | err_lsb 0.2860 | err_lsb 0.2871 | 2.1 uV | 184.0 s (186.3 s) | 147.2 s (149.0 s) |
| fine, ff_hot, 2 | err_lsb 0.1572 | err_lsb 0.1573 | 0.4 uV | 187.1 s (189.4 s) | 116.4 s (118.9 s) |
| agree, tt, 1 | err_lsb 0.3041, chain_err_lsb 0.3111 | err_lsb 0.3033, chain_err_lsb 0.3106 | 1.0 uV | 188.0 s (190.3 s), model deck 57.5 s | 123.9 s (125.7 s), model deck 50.7 s |
| fine, ss_hot, 1, the two work trees side by side | err_lsb 0.1135 | err_lsb 0.1131 | 0.7 uV | 196.9 s (199.6 s) | 156.9 s (159.1 s) |

In the first five rows the two fine runs at tt and ss_hot of each work tree ran side by side,
and so did agree and ff_hot at 06800d6. The same runs cost up to a quarter more or less as the
other workers' load changed, so the last row, in which both work trees ran at once, is the
fairer measure of the change: 20 % less CPU time.

The held levels of every run lie within 2.1 uV of the same run at 06800d6, and no step against
a quarter coarse step moved by more than 0.005 LSB. agree's model side is the model of 06800d6
in both columns. The whole circuit (extracted core) gave fine.err_lsb 0.148 (tt, part 2) and
0.122 (ss_hot, part 1) in the clean-clone run of eb58cc3 at its 2 ns largest step.

The first run with the model, on the full-length chain at 2 ns (part 1 at tt, work tree of
commit e110b17), gave err_lsb 0.345. The model's steps at coarse codes 0, 15, 40 and 63 were
about 1.07, 1.00, 0.99 and 0.92 LSB, the chain's 1.07, 0.90, 0.95 and 1.07, and at the row
boundaries (coarse codes 15 and 63) the chain's fourth step was 1.27 and 1.15 LSB. The model
missed a shortening of the second pulse and the residual of the row change as the chain sees
it. Both are open, with the agree row in signoff/pending.

## Windows against the full-length chain

A window leaves out the precharge before its start and every state that the conversions
before it leave behind. The runs of this section were made at the default reltol of 1e-3, before
the windows moved to 1e-4. `make windows-check` runs part 2 through the windows and through the
full-length chain (51 us, from cycle 14 of reset to 20 ns past the last read) on the same
control edges and the same 1 ns largest step, and prints the largest difference of a single
fine step as diff_lsb (stretch row windows_check in benches/checks.toml, 0.034 LSB). Both
decks take the same control sources, with the tap selects and static controls driven as in
the windows. katri_core extracted:

| Work tree | Corner | Command | diff_lsb | err_lsb, windows | err_lsb, full length | Levels at m = 0 and 4 | Levels at m = 1 to 3 |
|---|---|---|---|---|---|---|---|
| f750337 | tt | `make windows-check` | 0.018 | 0.135 | 0.129 | within 0.6 uV | within 9.6 uV |
| f750337 | ff_hot | `make windows-check CHECK_CORNER=ff_hot` | 0.031 | 0.157 | 0.159 | within 1.3 uV | within 15.4 uV |
| 5f64f60 | tt | `make windows-check` | 0.022 | 0.134 | 0.130 | within 2.3 uV | within 9.6 uV |

At 5f64f60 the windows took 125.4 s of analysis and the full-length chain 306.9 s. The largest
difference is still the second step of coarse code 111, now 0.022 LSB against 0.018 LSB, inside
the grid's own 0.034 LSB. The table of steps below is that of f750337.

Steps in LSB at H, part 2:

| Coarse code | Step | tt, windows | tt, full length | Difference | ff_hot, windows | ff_hot, full length | Difference |
|---|---|---|---|---|---|---|---|
| 80 | 0 to 1 | 1.0101 | 1.0006 | +0.0095 | 1.0081 | 1.0030 | +0.0052 |
| 80 | 1 to 2 | 0.9408 | 0.9493 | -0.0085 | 0.9363 | 0.9521 | -0.0157 |
| 80 | 2 to 3 | 0.9108 | 0.9181 | -0.0073 | 0.9156 | 0.9057 | +0.0099 |
| 80 | 3 to 4 | 1.1342 | 1.1279 | +0.0064 | 1.1369 | 1.1366 | +0.0003 |
| 111 | 0 to 1 | 1.0157 | 1.0164 | -0.0008 | 0.9843 | 0.9535 | +0.0308 |
| 111 | 1 to 2 | 0.9367 | 0.9544 | -0.0178 | 0.9374 | 0.9648 | -0.0274 |
| 111 | 2 to 3 | 0.9298 | 0.9202 | +0.0096 | 0.9187 | 0.9233 | -0.0046 |
| 111 | 3 to 4 | 1.1178 | 1.1023 | +0.0155 | 1.1565 | 1.1587 | -0.0022 |
| 127 | 0 to 1 | 1.1016 | 1.0999 | +0.0017 | 1.0521 | 1.0652 | -0.0131 |
| 127 | 1 to 2 | 0.9438 | 0.9441 | -0.0003 | 0.9357 | 0.9358 | -0.0001 |
| 127 | 2 to 3 | 0.9174 | 0.9250 | -0.0077 | 0.9231 | 0.9014 | +0.0217 |
| 127 | 3 to 4 | 1.0341 | 1.0276 | +0.0065 | 1.0872 | 1.0955 | -0.0083 |
| 128 | 0 to 1 | 1.1207 | 1.1251 | -0.0044 | 1.0570 | 1.0777 | -0.0207 |
| 128 | 1 to 2 | 0.9420 | 0.9365 | +0.0055 | 0.9351 | 0.9278 | +0.0073 |
| 128 | 2 to 3 | 0.9104 | 0.9181 | -0.0078 | 0.9212 | 0.9009 | +0.0204 |
| 128 | 3 to 4 | 1.0241 | 1.0176 | +0.0065 | 1.0852 | 1.0927 | -0.0075 |

No state is lost at the window's start. The conversions without a pulse (m = 0 and 4) land
within 1.3 uV (0.003 LSB) of the full-length run at both corners at f750337, and within 2.3 uV
at tt at 5f64f60, and they carry everything that a window could lose: the precharge residual,
the idle plate and its leakage at 100 C, H and the bias. The differences sit on the pulsed codes
alone, where a held level moves by 5 to 16 uV for each ns of pulse width at tt, and they are as
large as the 1 ns grid's own error. To see that, we ran the same two scripts by hand on the run
folders of the check (work tree at bc6c422, whose windows are those of f750337), with the
windows' `tran` and the full-length deck's `.tran` at a 0.25 ns largest step and ngspice's
default reltol on both:

| Part 2, largest single-step difference | tt | ff_hot |
|---|---|---|
| windows against the full-length chain, both at 1 ns (`make windows-check`) | 0.018 LSB | 0.031 LSB |
| windows at 1 ns against windows at 0.25 ns | 0.019 LSB | 0.052 LSB |
| full-length chain at 1 ns against the full-length chain at 0.25 ns | | 0.078 LSB |
| windows against the full-length chain, both at 0.25 ns | | 0.003 LSB |

At 0.25 ns the windows and the full-length chain agree to 0.003 LSB a step and 1.6 uV a level
at ff_hot, so the 0.031 LSB of the check at 1 ns is the grid's and not a lost state. At
0.25 ns the windows gave err_lsb 0.139 at tt and 0.110 at ff_hot, and the full-length chain
0.112 at ff_hot. The 1 ns grid sets every pulsed level of the windows low, by 0.5 to 9 uV at
tt and by 12 to 22 uV at ff_hot, where tau is shortest and a level moves fastest at the pulse's
end. At ff_hot it also moves both unpulsed levels of coarse code 111 by 10 uV at the swap. The
first step of each coarse code loses 0.014 to 0.018 LSB at tt and 0.041 to 0.046 LSB at ff_hot,
and the other three gain it back. A single step at 1 ns is therefore known to about 0.05 LSB
at ff_hot on the windows (0.08 LSB on the full-length chain), not to the 0.034 LSB that part 1
at tt gave, and fine.err_lsb of part 2 at ff_hot reads 0.047 LSB above its value at 0.25 ns.

The whole circuit at tt (`make fine-circuit`, `signoff sim benches/checks.toml fine_circuit
--corner tt --at part=2`, work tree at f750337, 2 ns largest step, `xtrtol=6`) gave
fine_circuit.err_lsb 0.185 in 733 s of analysis (12 min 20 s of wall time). Its held levels lie
within 23 uV of the windows' and its steps within 0.069 LSB, inside the 0.12 LSB by which a 2
ns grid moves a single step.

## Chain against the whole circuit

Part 1 at tt, work tree at commit c61bed8 with this bench added, katri_core extracted.
Fine is `signoff sim signoff/katri.toml fine --corner tt --at part=1`. The chain columns are
runs of the same chain deck by hand at other largest steps, and one with katri_obuf and its
5 pF in place of the capacitor. Steps are in LSB at H.

| Coarse code | Step | Fine, 2 ns | Chain, 2 ns | Difference | Chain, 1 ns | Chain, 0.5 ns | Chain with katri_obuf, 2 ns |
|---|---|---|---|---|---|---|---|
| 0 | 0 to 1 | 1.193 | 0.972 | -0.221 | 0.963 | 0.987 | 0.985 |
| 0 | 1 to 2 | 0.890 | 0.909 | +0.019 | 0.908 | 0.910 | 0.941 |
| 0 | 2 to 3 | 0.876 | 0.865 | -0.011 | 0.887 | 0.881 | 0.886 |
| 0 | 3 to 4 | 1.195 | 1.255 | +0.059 | 1.241 | 1.221 | 1.206 |
| 15 | 0 to 1 | 1.202 | 1.233 | +0.030 | 1.137 | 1.158 | 1.177 |
| 15 | 1 to 2 | 0.858 | 0.857 | -0.001 | 0.925 | 0.927 | 0.920 |
| 15 | 2 to 3 | 0.924 | 0.911 | -0.013 | 0.895 | 0.882 | 0.888 |
| 15 | 3 to 4 | 1.013 | 1.029 | +0.017 | 1.041 | 1.029 | 1.011 |
| 40 | 0 to 1 | 1.087 | 1.034 | -0.053 | 1.016 | 1.049 | 1.019 |
| 40 | 1 to 2 | 0.885 | 0.903 | +0.018 | 0.907 | 0.904 | 0.938 |
| 40 | 2 to 3 | 0.882 | 0.874 | -0.009 | 0.886 | 0.877 | 0.888 |
| 40 | 3 to 4 | 1.143 | 1.186 | +0.044 | 1.188 | 1.166 | 1.151 |
| 63 | 0 to 1 | 1.178 | 1.252 | +0.075 | 1.134 | 1.161 | 1.179 |
| 63 | 1 to 2 | 0.863 | 0.871 | +0.008 | 0.922 | 0.921 | 0.932 |
| 63 | 2 to 3 | 0.922 | 0.897 | -0.026 | 0.913 | 0.899 | 0.888 |
| 63 | 3 to 4 | 1.037 | 1.002 | -0.035 | 1.021 | 1.018 | 0.999 |
| err_lsb | | 0.203 | 0.255 | | 0.241 | 0.221 | 0.202 |

The 2 ns chain column is the committed bench (`signoff sim signoff/katri.toml agree --corner tt
--at part=1`, printed as chain_err_lsb). The last three columns ran before the load on H was
measured at the read instant, with 116 fF in place of 127 fF. At 0.5 ns the two loads give
steps within 0.008 LSB of each other.

The chain's fine steps follow the whole circuit's within 0.075 LSB, and its held levels within
0.06 LSB, except at coarse code 0. Code 0 is also the reset code, so the first write of part 1
changes nothing, and the level for m = 0 is the wake conversion's, read 24 cycles after its
swap. That level sits 0.21 LSB higher in the chain, which shortens the first step by 0.22 LSB.
Short runs of the first 4.3 us, each with one change to the chain, trace it to the integration
and not to the circuit.

| Difference between the netlists | What it moved (part 1, tt) |
|---|---|
| output buffer against 127 fF (chain with katri_obuf, 2 ns) | steps by up to 0.07 LSB, within the grid's own scatter, and the wake level by under 5 uV |
| tap selects through kit buffers (fine drives them from the bridge) | the wake level by 0.0 uV, CPU time by 1 % on 8 us |
| 14 reset cycles dropped, and fine's unknown outputs at 0.9 V for its first 31.75 ns | the wake level by 0.1 uV |
| trtol (fine has XSPICE devices and `xtrtol=6`, the chain keeps the default 7) | the wake level by 80 uV (0.16 LSB): with a dummy XSPICE device and `xtrtol=6` the chain lands 23 uV from fine |
| largest step 2 ns against 1 ns, 0.5 ns and 0.25 ns | single steps by up to 0.12 LSB (2 ns against 1 ns), 0.085 LSB (2 ns against 0.25 ns), 0.034 LSB (1 ns against 0.25 ns) and 0.019 LSB (0.5 ns against 0.25 ns) |

The circuit differences between the two netlists move the steps by less than the integration
does. They are as large as the row's limit: at the fine bench's 2 ns grid a
single step of the chain is known to about 0.1 LSB, so agree cannot yet tell a model error of
0.1 LSB from the simulator's. The same holds for fine (doc/failures/fine-time-grid.md). At
0.5 ns the steps lie within 0.02 LSB of a 0.25 ns run (chain_err_lsb 0.228 and 0.244), which
is the grid that the row needs.

## Cost

| Run | Simulated | Analysis time | Time points | CPU-s per us |
|---|---|---|---|---|
| fine part 1, tt, whole circuit | 45.6 us | 231 s | 42,922 | 5.1 |
| agree part 1, tt, committed (2 ns) | 44.6 us | 296 s | 30,593 | 6.6 |
| agree part 4, ss_hot, committed (2 ns) | 44.6 us | 239 s | 30,471 | 5.4 |
| chain part 1, tt, 2 ns, first run (116 fF) | 44.6 us | 257 s | 30,593 | 5.8 |
| chain with katri_obuf, part 1, tt, 2 ns | 44.6 us | 170 s | 30,635 | 3.8 |
| chain part 1, tt, 1 ns | 44.6 us | 274 s | 52,706 | 6.1 |
| chain part 1, tt, 0.5 ns | 44.6 us | 480 s | 96,683 | 10.8 |
| chain part 1, tt, 0.5 ns (127 fF) | 44.6 us | 475 s | 96,683 | 10.7 |
| chain part 1, tt, 0.25 ns (127 fF) | 44.6 us | 819 s | 185,123 | 18.4 |

Every run shared the machine with other ngspice runs, and the same chain took 170 s to 296 s
at the 2 ns grid as the load changed. The chain saves a third of the time points, since no
XSPICE device lowers trtol, but not the cost of each: the blocks that it keeps (string, tap
matrix, extracted core, comparators) are most of the whole circuit, and the kit buffers on the
33 tap selects cost nothing measurable on 8 us (doc/failures/agree-chain-cost.md). An
instruction count of the windows later put all 47 buffers at a fifth of each Newton iteration
(see below). The 3 CPU-s/us that the CI budget assumed is not reached. Sixteen runs at the 2 ns
grid take about 70 CPU-minutes, and at 0.5 ns about 128.

The windows and the runs against which they were checked (part 2 unless named, work tree at
f750337, on a machine on which the whole circuit now costs about three times as much a time
point as in the rows above):

| Run | Simulated | Analysis time | Time points | CPU-s per us |
|---|---|---|---|---|
| windows, fine part 2, tt, 1 ns | 12.96 us in 20 windows | 369 s | 17,387 | 28.5 |
| windows, fine part 1, ss_hot, 1 ns | 12.96 us | 350 s | 17,221 | 27.0 |
| windows, ff_hot, 1 ns (windows_check) | 12.96 us | 347 s | 17,143 | 26.8 |
| windows, tt, 0.25 ns | 12.96 us | 737 s | 55,321 | 56.9 |
| windows, ff_hot, 0.25 ns | 12.96 us | 807 s | 55,112 | 62.3 |
| full-length chain, tt, 1 ns (windows_check) | 51.0 us | 852 s | 57,829 | 16.7 |
| full-length chain, ff_hot, 1 ns (windows_check) | 51.0 us | 862 s | 57,515 | 16.9 |
| full-length chain, ff_hot, 0.25 ns | 51.0 us | 2446 s | 208,928 | 48.0 |
| whole circuit, fine_circuit, tt, 2 ns | 52.0 us | 733 s | 48,900 | 14.1 |

The windows hold a quarter of the full-length chain's simulated time but cost 0.43 of its
analysis time, since they keep every switch edge and leave out only the quiet precharge. A time
point of a window costs about 21 ms against 15 ms on the full-length chain, with its operating
point about 1 s of each window. One run of fine takes about 370 CPU-s and one of agree about
475 CPU-s with the model's deck, so sixteen runs take about 99 and 127 CPU-minutes, against the
30 and 40 of the CI budget.

### Where a window's time goes

Profile of one run of fine part 1 at ss_hot, work tree at 06800d6 unless named. The instruction
counts are from cachegrind on copies of the deck with window 4 alone, taken as the difference
between a run to 120 ns and one to 240 ns, so that reading the deck and the operating point
drop out.

| Part of the cost | Figure |
|---|---|
| Time points | 862 a window on average, of which about 600 are held to the 1 ns largest step and the rest follow the switch edges (TRK, the freeze, the pulse, S_top, S_bot, S_out) |
| Newton iterations | 2.5 to 3.2 a time point |
| One Newton iteration, 47 kit cells | 13.3 M instructions |
| The same, no kit cells | 10.0 M instructions |
| The same, 47 kit cells and `.option bypass=1` | 10.7 M instructions |
| The same, 10 kit cells (work tree at 5f64f60) | 10.5 M instructions |
| Operating point | about 0.5 s a window, 8 % of the run |
| Reading the deck | about 2 s a run |

Matrix load is two thirds of ngspice's own analysis time and factoring an eighth. The 37 kit
cells that 5f64f60 replaces cost a fifth of each iteration, and the window's later start saves
about 20 time points of each window (16,839 in place of 17,241 in all at ss_hot). Four further
levers were tried on the same run and left out, because each moved the held levels more than the
grid's own error:

| Lever, against the run it was copied from | Held levels moved by | fine.err_lsb | Time points | Analysis time |
|---|---|---|---|---|
| `.option bypass=1`, against the 33 selects alone on sources at cycle 22.5 (run side by side) | up to 31 uV | 0.113 to 0.166 | 17,339 to 17,353 | 123.5 s to 116.5 s |
| `.option trtol=10`, against 5f64f60 | up to 43 uV | 0.113 to 0.181 | 16,839 to 16,240 | 126.5 s to 96.0 s |
| the ten switch controls on sources too, against 5f64f60 | up to 23 uV | 0.113 to 0.141 | 16,839 to 16,902 | 126.5 s to 97.6 s |
| seven of them on sources (outa, outb and trk keep the cell), against 5f64f60 (run side by side) | up to 25 uV | 0.113 to 0.139 | 16,839 to 16,753 | 145.8 s to 141.0 s |

The analysis times of the second and third rows came under another load than 5f64f60's own run
and compare only roughly: the deck of 5f64f60 took 126.5 s in one run and 145.8 s in another.
Each lever ran by hand on a copy of the deck of a fine run.

ngspice keeps one largest step through a whole `tran`, so the quiet stretches of a window (the
hold after a pulse, the whole of cycles 24 to 30 at m = 0 and 4) run at 1 ns like the pulse
itself. At 5f64f60 one run of fine takes about 125 to 160 CPU-s at ss_hot on this machine, so
sixteen take about 33 to 43 CPU-minutes, against the 30 of the CI budget. agree runs the same
windows and its model's deck (50.7 s at tt here), so it stays above its 40 as well.
