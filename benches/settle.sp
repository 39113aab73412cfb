Katri whole circuit: full-scale steps into 5 pF timed from the update strobe to 0.5 LSB, and update transients
.include $ROOT/netlist/katri_pulsegen.spice
.include $ROOT/netlist/katri_top.spice
* tap selects without their kit buffers, a quarter less CPU time (README, CI note)
.include $ROOT/build/rtl/katri_seq_cosim_taps.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/pins.spice
.include $ROOT/build/stim/settle.spice

.control
set num_threads=1
save v(vout)
* XSPICE lowers trtol to 1 for the whole run. 6 moved fine.err_lsb by 0.007 LSB on one part
* at tt and saved a third of the time; 7 moved it by 0.022 (README, CI note).
set xtrtol=6
run
rusage time tranpoints traniter
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(vout)
.endc
.end
