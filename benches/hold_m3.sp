Katri whole circuit: a held code with m = 3 across three refresh swaps
.include $ROOT/netlist/katri_pulsegen.spice
.include $ROOT/netlist/katri_top.spice
.include $ROOT/netlist/katri_seq_cosim.spice
.include $ROOT/benches/harness.spice
.include $ROOT/build/stim/hold_m3.spice

.control
set num_threads=1
save v(vout)
run
rusage cputime
set wr_singlescale
set wr_vecnames
wrdata hold_m3.dat v(vout)
.endc
.end
