Katri whole circuit: fine steps against a quarter coarse step at 16 coarse codes
.include $ROOT/netlist/katri_pulsegen.spice
.include $ROOT/netlist/katri_top.spice
* tap selects without their kit buffers, a quarter less CPU time (README, CI note)
.include $ROOT/build/rtl/katri_seq_cosim_taps.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/pins.spice
* four coarse codes of the 16, picked by the row's parameter part
.param fine_part={part}
.include $ROOT/build/stim/fine.spice

.control
set num_threads=1
save v(xdut.h) v(vout)
* XSPICE lowers trtol to 1 for the whole run. 6 moved fine.err_lsb by 0.007 LSB on one part
* at tt and saved a third of the time; 7 moved it by 0.022 (README, CI note).
set xtrtol=6
run
rusage time tranpoints traniter
set wr_singlescale
set wr_vecnames
wrdata fine.dat v(xdut.h) v(vout)
.endc
.end
