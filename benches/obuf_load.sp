Katri output buffer: charge that its input draws from H after a small step

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vssa vssa 0 0
ven en 0 {vdd}
vbench vbench 0 {vdd}
iref iref 0 10u
xmref iref iref vbench vbench sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xmout ibias iref vbench vbench sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xbias vdda vssa ibias en ib_sbuf ib_obuf ib_cmp0 ib_cmp1 ib_cmp2 ib_cmp3 katri_bias

* BUFFER AT THE LOW, MIDDLE AND HIGH END OF H
* Each input takes a 2 mV step at 4 us, a fine step's size, as S_out would give it.
.param step=2m
vlow inl 0 pwl(0 0.13 4u 0.13 4.0001u {0.13+step})
vmid inm 0 pwl(0 0.375 4u 0.375 4.0001u {0.375+step})
vhigh inh 0 pwl(0 0.62 4u 0.62 4.0001u {0.62+step})
xlow vdda vssa en ib_obuf inl outl katri_obuf
xmid vdda vssa en ib_obuf inm outm katri_obuf
xhigh vdda vssa en ib_obuf inh outh katri_obuf
cl outl vssa 5p
cm outm vssa 5p
ch outh vssa 5p

.tran 0.1n 5u 0 1n
.option method=gear

.control
set num_threads=1
run
* fine reads H 52.5 ns after S_out closes, so the charge is taken at that instant and 1 us
* after the step.
let qlow = -integ(i(vlow))
let qmid = -integ(i(vmid))
let qhigh = -integ(i(vhigh))
meas tran q0low find qlow at=3.99u
meas tran q1low find qlow at=4.0525u
meas tran q2low find qlow at=5u
meas tran q0mid find qmid at=3.99u
meas tran q1mid find qmid at=4.0525u
meas tran q2mid find qmid at=5u
meas tran q0high find qhigh at=3.99u
meas tran q1high find qhigh at=4.0525u
meas tran q2high find qhigh at=5u
let cin_low_ff = (q1low - q0low) / 2m * 1e15
let cin_mid_ff = (q1mid - q0mid) / 2m * 1e15
let cin_high_ff = (q1high - q0high) / 2m * 1e15
let cin_low_late_ff = (q2low - q0low) / 2m * 1e15
let cin_mid_late_ff = (q2mid - q0mid) / 2m * 1e15
let cin_high_late_ff = (q2high - q0high) / 2m * 1e15
print cin_low_ff cin_mid_ff cin_high_ff cin_low_late_ff cin_mid_late_ff cin_high_late_ff
rusage time tranpoints traniter
.endc
.end
