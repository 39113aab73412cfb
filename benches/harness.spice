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

* INPUT PINS
* The stimulus drives PIN_src. The d_cosim benches reach the pins through benches/pins.spice,
* the current bench through the kit drivers of benches/drivers.spice.

* DEVICE AND LOAD
xdut vdda vssa vddd vssd vrefl vrefh ibias clk rst_n pd upd
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vout ready katri_top
cload vout vssa 5p
