Katri whole circuit: codes written through UPD, largest error from the endpoint line
.include $ROOT/netlist/katri_pulsegen.spice
.include $ROOT/netlist/katri_top.spice
.include $ROOT/netlist/katri_seq_cosim.spice
.include $ROOT/benches/harness.spice
.include $ROOT/build/stim/func.spice

.control
set num_threads=1
save v(vout) v(xdut.h)
run
rusage cputime
set wr_singlescale
set wr_vecnames
wrdata func.dat v(vout) v(xdut.h)
.endc
.end
