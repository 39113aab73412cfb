Katri ladder: tap ratios of the four thresholds against their unit counts

vdda VDDA 0 {vdd}
vssa VSSA 0 0
ven en 0 {vdd}
xladder VDDA VSSA en vts vt1 vt2 vt3 katri_ladder

* COMPARATOR GATES AS LOAD
cts vts 0 50f
ct1 vt1 0 50f
ct2 vt2 0 50f
ct3 vt3 0 50f

.control
set num_threads=1
op

* NOMINAL TAPS, IN UNITS OF 64 ABOVE THE ENABLE SWITCH
let ts_err_pct = 100*(v(vts)/v(vdda)/(11/64) - 1)
let t1_err_pct = 100*(v(vt1)/v(vdda)/(13.5/64) - 1)
let t2_err_pct = 100*(v(vt2)/v(vdda)/(17/64) - 1)
let t3_err_pct = 100*(v(vt3)/v(vdda)/(20.5/64) - 1)
let worst = vector(4)
let worst[0] = abs(ts_err_pct)
let worst[1] = abs(t1_err_pct)
let worst[2] = abs(t2_err_pct)
let worst[3] = abs(t3_err_pct)
let tap_err_pct = vecmax(worst)
print ts_err_pct t1_err_pct t2_err_pct t3_err_pct tap_err_pct
rusage time
.endc
.end
