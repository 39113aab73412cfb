* katri_cmp delay for slow and fast input ramps

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vssa vssa 0 0
vhalf half 0 {vdd/2}
ven en 0 {vdd}
ibias vdda ibias 10u
xbias vdda vssa ibias en ib_sbuf ib_obuf ib_cmp0 ib_cmp1 ib_cmp2 ib_cmp3 katri_bias
vsbuf ib_sbuf vdda 0
vobuf ib_obuf vdda 0
vcmp1 ib_cmp1 vdda 0
vcmp2 ib_cmp2 vdda 0
vcmp3 ib_cmp3 vdda 0

* RAMP ON INP, FIXED INN
* The ramp starts 150 mV below INN so that every stage starts fully overdriven.
.param level=0.25 slope=1.6 span=0.3 rise={span / slope * 1e-6}
vthreshold thresholds 0 {level}
rthreshold thresholds inn 1k
vramp ramp 0 pwl(0 {level - span / 2} 100n {level - span / 2} {100n + rise} {level + span / 2})
rramp ramp inp 1k
xcmp vdda vssa en ib_cmp0 inp inn out katri_cmp
cout out 0 5f

.control
set num_threads=1
save v(ramp) v(out) v(half)
set worst = -1

* DELAY AT BOTH ENDS OF THE INPUT RANGE
* Results are kept in shell variables because every transient opens a new plot.
foreach cm 0.25 0.65
  alterparam level = $cm
  foreach rate 1.6 10
    alterparam slope = $rate
    reset
    tran 20p 350n
    let tcross = 0
    let tout = 0
    meas tran tcross when v(ramp)=$cm rise=1
    meas tran tout when v(out)=v(half) rise=1
    let delay = (tout - tcross) * 1e9
    set delay_$rate = "$&delay"
  end
  let spread = $delay_1.6 - $delay_10
  echo "common mode $cm V: $delay_1.6 ns at 1.6 mV/ns, $delay_10 ns at 10 mV/ns"
  if abs(spread) > $worst
    let magnitude = abs(spread)
    set worst = "$&magnitude"
    set slow = $delay_1.6
    set fast = $delay_10
    set signed = "$&spread"
  end
end

echo "delay_slow_ns = $slow"
echo "delay_fast_ns = $fast"
echo "delay_spread_ns = $signed"
rusage time
.endc
.end
