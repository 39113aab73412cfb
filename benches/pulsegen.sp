Katri pulse generator: pulse widths against the replica time constant
.include $ROOT/netlist/katri_pulsegen.spice

.param tr=1n rsrc=1k
.param t1=0.5u tp=2.5u ton=1.5u

* SUPPLIES AND BIAS
vdda VDDA 0 {vdd}
vssa VSSA 0 0
ibias VDDA ibias 10u
xbias VDDA VSSA ibias en ib_sbuf ib_obuf ib0 ib1 ib2 ib3 katri_bias
rsbuf ib_sbuf VDDA 100k
robuf ib_obuf VDDA 100k

* CORE IDLE, ONLY THE REPLICA RUNS
vvb vb_src 0 0.375
rvb vb_src vb 100
vhigh high 0 {vdd}
vlow low 0 0
ren high en {rsrc}
rtopa low topa {rsrc}
rtopb low topb {rsrc}
rbota high bota {rsrc}
rbotb high botb {rsrc}
routa low outa {rsrc}
routb low outb {rsrc}
rtrk low trk {rsrc}
rhclr low hclr {rsrc}
rselb low selb {rsrc}
cobuf h VSSA 100f

* STEP AND ARM, ONE LONG RAMP FOR EACH M IN THE ORDER 1, 2, 3, 0
vstep step_src 0 pulse(0 {vdd} {t1} {tr} {tr} {ton} {tp})
varm arm_src 0 pulse(0 {vdd} {t1} {tr} {tr} {ton} {tp})
vm0 m0_src 0 pwl(0 {vdd} {t1+tp-0.3u} {vdd} {t1+tp-0.3u+tr} 0 {t1+2*tp-0.3u} 0
+ {t1+2*tp-0.3u+tr} {vdd} {t1+3*tp-0.3u} {vdd} {t1+3*tp-0.3u+tr} 0)
vm1 m1_src 0 pwl(0 0 {t1+tp-0.3u} 0 {t1+tp-0.3u+tr} {vdd} {t1+3*tp-0.3u} {vdd}
+ {t1+3*tp-0.3u+tr} 0)
rstep step_src step {rsrc}
rarm arm_src arm {rsrc}
rm0 m0_src m0 {rsrc}
rm1 m1_src m1 {rsrc}

xcore VDDA VSSA en vb h topa topb bota botb outa outb trk selb pulse step d hclr katri_core
xpg VDDA VSSA en ib0 ib1 ib2 ib3 d arm m0 m1 pulse katri_pulsegen

.options reltol=1e-5 vntol=1e-7 method=gear
.control
set num_threads=1
save v(d) v(pulse)
* A 1 ns largest step moved width_err_ns by 0.008 ns at most against 0.1 ns, at a quarter of the time
tran 0.1n 10.5u 0 1n
meas tran width1 trig v(pulse) val=0.9 rise=1 targ v(pulse) val=0.9 fall=1
meas tran width2 trig v(pulse) val=0.9 rise=2 targ v(pulse) val=0.9 fall=2
meas tran width3 trig v(pulse) val=0.9 rise=3 targ v(pulse) val=0.9 fall=3
meas tran m0_pulse_v max v(pulse) from=7.9u to=10.5u

* replica time constant from the first ramp, 25 % to 75 % of its swing
meas tran base find v(d) at=0.49u
meas tran top find v(d) at=1.99u
let d25 = base + 0.25*(top - base)
let d75 = base + 0.75*(top - base)
meas tran t25 when v(d)=$&d25 rise=1
meas tran t75 when v(d)=$&d75 rise=1
let tau = (t75 - t25)/log(3)

* width_err_ns is the largest |(width_m - width_1) - tau' ln((4/(4-m))/(4/3))| for m = 2, 3, so the common shortening and delay cancel.
let error2 = abs((width2 - width1) - tau*log(1.5))
let error3 = abs((width3 - width1) - tau*log(3))
let width_err_ns = 1e9*(error2 + error3 + abs(error2 - error3))/2
let width1_ns = 1e9*width1
let width2_ns = 1e9*width2
let width3_ns = 1e9*width3
let tau_replica_ns = 1e9*tau
let shortening_ns = 1e9*(tau*log(4/3) - width1)
let replica_base_v = base
let replica_swing_v = top - base
print width1_ns width2_ns width3_ns width_err_ns tau_replica_ns shortening_ns replica_base_v replica_swing_v m0_pulse_v
rusage time
.endc
.end
