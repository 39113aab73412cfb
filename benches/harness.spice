* INTEGRATION
* Gear, as in the block benches. With the trapezoidal rule the end latch of katri_plogic
* flipped inside one 0.8 ns step with nothing at its inputs, and rang afterwards, at the first
* pulse of func at ss_cold (doc/failures/katri_plogic-trapezoidal-latch-flip.md).
.option method=gear

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vssa vssa 0 0
vssd vssd 0 0

* STRING REFERENCES THROUGH THEIR SOURCE RESISTANCE
vrefl vrefl_src 0 0.125
rrefl vrefl_src vrefl 50
vrefh vrefh_src 0 0.625
rrefh vrefh_src vrefh 50
* Reference current from a bench mirror, so the pin can float in power-down; vibias
* reads the pin's current.
vbench vbench 0 {vdd}
iref iref 0 10u
xmref iref iref vbench vbench sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xmout ibias_src iref vbench vbench sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
vibias ibias_src ibias 0

* INPUT DRIVERS
xdrv_clk clk_src vssd vssd vddd vddd clk sky130_fd_sc_hd__buf_2
xdrv_rst_n rst_n_src vssd vssd vddd vddd rst_n sky130_fd_sc_hd__buf_2
xdrv_pd pd_src vssd vssd vddd vddd pd sky130_fd_sc_hd__buf_2
xdrv_upd upd_src vssd vssd vddd vddd upd sky130_fd_sc_hd__buf_2
xdrv_d0 d0_src vssd vssd vddd vddd d0 sky130_fd_sc_hd__buf_2
xdrv_d1 d1_src vssd vssd vddd vddd d1 sky130_fd_sc_hd__buf_2
xdrv_d2 d2_src vssd vssd vddd vddd d2 sky130_fd_sc_hd__buf_2
xdrv_d3 d3_src vssd vssd vddd vddd d3 sky130_fd_sc_hd__buf_2
xdrv_d4 d4_src vssd vssd vddd vddd d4 sky130_fd_sc_hd__buf_2
xdrv_d5 d5_src vssd vssd vddd vddd d5 sky130_fd_sc_hd__buf_2
xdrv_d6 d6_src vssd vssd vddd vddd d6 sky130_fd_sc_hd__buf_2
xdrv_d7 d7_src vssd vssd vddd vddd d7 sky130_fd_sc_hd__buf_2
xdrv_d8 d8_src vssd vssd vddd vddd d8 sky130_fd_sc_hd__buf_2
xdrv_d9 d9_src vssd vssd vddd vddd d9 sky130_fd_sc_hd__buf_2

* DEVICE AND LOAD
xdut vdda vssa vddd vssd vrefl vrefh ibias clk rst_n pd upd
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vout ready katri_top
cload vout vssa 5p
