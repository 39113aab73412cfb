Katri whole circuit: fine steps against a quarter coarse step at 16 coarse codes
.include $ROOT/netlist/katri_pulsegen.spice
.include $ROOT/netlist/katri_top.spice
.include $ROOT/netlist/katri_seq_cosim.spice
.include $ROOT/benches/harness.spice
* four coarse codes of the 16, picked by the row's parameter part
.param fine_part={part}
.include $ROOT/build/stim/fine.spice

.control
set num_threads=1
save v(xdut.h) v(vout)
run
rusage cputime
set wr_singlescale
set wr_vecnames
wrdata fine.dat v(xdut.h) v(vout)
.endc
.end
