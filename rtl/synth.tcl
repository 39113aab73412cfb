yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
file mkdir build/rtl

# ELABORATE
read_slang rtl/katri_seq.sv
read_liberty -lib $liberty
hierarchy -check -top katri_seq
synth -top katri_seq -flatten

# MAP TO SKY130_FD_SC_HD
# Isolation and power-gating cells are kept out, as in the stock flow.
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge
check -assert
stat -liberty $liberty

write_verilog -noattr build/rtl/katri_seq_gates.v
write_json build/rtl/katri_seq_gates.json
exec python3 rtl/gates_to_spice.py build/rtl/katri_seq_gates.json $cells build/rtl/katri_seq_gates.spice
