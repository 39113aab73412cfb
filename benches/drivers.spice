* INPUT DRIVERS
* Kit buffers give the gate-level sequencer's input pins a real driver's edges. They run
* from their own supply, so i(vddd) holds only Katri's current.
vdrv vdrv 0 {vdd}
xdrv_clk clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
xdrv_rst_n rst_n_src 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2
xdrv_pd pd_src 0 0 vdrv vdrv pd sky130_fd_sc_hd__buf_2
xdrv_upd upd_src 0 0 vdrv vdrv upd sky130_fd_sc_hd__buf_2
xdrv_d0 d0_src 0 0 vdrv vdrv d0 sky130_fd_sc_hd__buf_2
xdrv_d1 d1_src 0 0 vdrv vdrv d1 sky130_fd_sc_hd__buf_2
xdrv_d2 d2_src 0 0 vdrv vdrv d2 sky130_fd_sc_hd__buf_2
xdrv_d3 d3_src 0 0 vdrv vdrv d3 sky130_fd_sc_hd__buf_2
xdrv_d4 d4_src 0 0 vdrv vdrv d4 sky130_fd_sc_hd__buf_2
xdrv_d5 d5_src 0 0 vdrv vdrv d5 sky130_fd_sc_hd__buf_2
xdrv_d6 d6_src 0 0 vdrv vdrv d6 sky130_fd_sc_hd__buf_2
xdrv_d7 d7_src 0 0 vdrv vdrv d7 sky130_fd_sc_hd__buf_2
xdrv_d8 d8_src 0 0 vdrv vdrv d8 sky130_fd_sc_hd__buf_2
xdrv_d9 d9_src 0 0 vdrv vdrv d9 sky130_fd_sc_hd__buf_2
