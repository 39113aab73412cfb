Katri whole circuit with the gate-level sequencer: supply currents over a refresh period and in power-down
.include $ROOT/netlist/katri_pulsegen.spice
.include $ROOT/netlist/katri_top.spice
.include $ROOT/build/rtl/katri_seq_view_gates.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/drivers.spice
.include $ROOT/build/stim/current.spice

.control
set num_threads=1
save i(vdda) i(vddd) i(vrefh) i(vrefl) i(vibias)
run
rusage time tranpoints traniter
set wr_singlescale
set wr_vecnames
wrdata current.dat i(vdda) i(vddd) i(vrefh) i(vrefl) i(vibias)
.endc
.end
