Katri output buffer: start-up from power-down and full-scale steps into 5 pF

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vssa vssa 0 0
ven_src en_src 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_src en 1k
ibias vdda ibias 10u
xbias vdda vssa ibias en ib_sbuf ib_obuf ib_cmp0 ib_cmp1 ib_cmp2 ib_cmp3 katri_bias
vsbuf ib_sbuf vdda 0
vcmp0 ib_cmp0 vdda 0
vcmp1 ib_cmp1 vdda 0
vcmp2 ib_cmp2 vdda 0
vcmp3 ib_cmp3 vdda 0

* HELD NODE
* H is clamped to 0 V until 4 us, then jumps as fast as TRK or S_out can move it:
* full scale up at 8 us and down at 12 us, half scale up at 20 us.
vin in_src 0 pwl(0 0 4u 0 4.002u 0.125 8u 0.125 8.002u 0.625 12u 0.625 12.002u 0.125
+ 16u 0.125 16.002u 0.375 20u 0.375 20.002u 0.625)
rin in_src h 2k
ch h 0 30f
xobuf vdda vssa en ib_obuf h out katri_obuf
cload out 0 5p

.option method=gear
.control
set num_threads=1
save v(out)
tran 1n 24u
meas tran startup_peak max v(out) from=1u to=4u
meas tran up_peak max v(out) from=8u to=12u
meas tran up_final find v(out) at=11.9u
meas tran down_low min v(out) from=12u to=16u
meas tran down_final find v(out) at=15.9u
meas tran half_peak max v(out) from=20u to=24u
meas tran half_final find v(out) at=23.9u
let lsb = 0.977m
let up_over = (up_peak - up_final)/lsb
let down_over = (down_final - down_low)/lsb
let half_over = (half_peak - half_final)/lsb
let worst = up_over
if down_over > worst
  let worst = down_over
end
if half_over > worst
  let worst = half_over
end
let overshoot_lsb = worst
let startup_v = startup_peak
print overshoot_lsb up_over down_over half_over startup_v
rusage time
.endc
.end
