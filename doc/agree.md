# Agree: the transistor side

The agree row compares the Python model's fine steps with the transistors' at the 16 coarse
codes of the fine bench, in the same four parts, to 0.1 LSB. The transistor side is a
core-level chain, not the whole circuit, so that 16 runs fit the CI budget.

## Chain

`netlist/katri_chain.spice` holds the blocks that set a fine step, wired exactly as in
`katri_top`: katri_bias, katri_string, katri_tapsel, katri_sbuf, katri_core and
katri_pulsegen. signoff gives katri_core as its extraction (capacitance only) and the other
blocks as schematics, as in fine. Two blocks are left out:

- The sequencer. Every control (row[16:0], col[15:0], topa, topb, bota, botb, outa, outb, trk,
  selb, step, arm, msel0, msel1, en, hclr) comes from a PWL source through the kit's
  sky130_fd_sc_hd__buf_2 on VDDD, as in the d_cosim view.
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

## Bench

`agree` in `signoff/katri.toml` is a command bench (`benches/agree.py`), one run for each part
at each corner. It writes a deck that includes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, runs
ngspice in `$SIGNOFF_DIR`, reads H at the 20 instants where bench_fine reads the whole
circuit, and prints the held levels, the fine steps and the CPU time. A failed run or read exits
non-zero and prints no figure.

| Function | Returns |
|---|---|
| `chain_steps(part, directory)` | held levels (V) and fine steps (LSB at H, 0.488 mV) by coarse code |
| `fine_error(steps)` | the statistic of fine.err_lsb, printed as `chain_err_lsb` |
| `model_steps(part, directory)` | the model's fine steps by coarse code, from the model's own deck run in the same folder at the same corner and sample, each level on the capacitor whose S_out is closed at its read |
| `agreement(model, chain)` | the largest difference between a model step and the chain's, printed as `err_lsb` |

The capacitor of each read comes from the chain's own control waveforms
(`agree_stim.holding_capacitors`), so a write of the code already held (512 at coarse codes 127
and 128) keeps the pairing that the sequencer gives.

The first run with the model (part 1 at tt, work tree of commit e110b17 with this bench) gave
err_lsb 0.345 against 0.1. The model's steps at coarse codes 0, 15, 40 and 63 are about 1.07,
1.00, 0.99 and 0.92 LSB, the chain's 1.07, 0.90, 0.95 and 1.07, and at the row boundaries
(coarse codes 15 and 63) the chain's fourth step is 1.27 and 1.15 LSB. The model therefore
misses a shortening of the second pulse and the residual of the row change as the chain sees
it. Both are open, with the agree row in signoff/pending.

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
33 tap selects cost nothing measurable (doc/failures/agree-chain-cost.md). The 3 CPU-s/us that
the CI budget assumed is not reached. Sixteen runs at the 2 ns grid take about 70 CPU-minutes,
and at 0.5 ns about 128.
