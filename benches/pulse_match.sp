Katri pulse generator: comparator crossings of one replica ramp against tau' ln(4/(4-m))
.include $ROOT/netlist/katri_pulsegen.spice

.param tr=1n rsrc=1k tstart=0.3u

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
rm0 high m0 {rsrc}
rm1 high m1 {rsrc}
cobuf h VSSA 100f

* ONE RAMP WITH M = 3, SO THE LATCH RUNS AS IN A CONVERSION
vstep step_src 0 pwl(0 0 {tstart} 0 {tstart+tr} {vdd})
rstep step_src step {rsrc}
rarm step_src arm {rsrc}

xcore VDDA VSSA en vb h topa topb bota botb outa outb trk selb pulse step d hclr katri_core
xpg VDDA VSSA en ib0 ib1 ib2 ib3 d arm m0 m1 pulse katri_pulsegen

.options reltol=1e-5 vntol=1e-7 method=gear
.control
set num_threads=1
save v(d) v(xpg.cs) v(xpg.c1) v(xpg.c2) v(xpg.c3) v(vdda)
* A 0.5 ns largest step moved width_err_ns by 4 ps at most against 0.1 ns, for a third of the time
tran 0.1n 0.9u 0 0.5n

* REPLICA TIME CONSTANT FROM THREE EQUALLY SPACED POINTS OF THE RAMP
meas tran d0 find v(d) at=0.36u
meas tran d1 find v(d) at=0.46u
meas tran d2 find v(d) at=0.56u
let tau = 100n/log((d1 - d0)/(d2 - d1))

* COMPARATOR CROSSINGS
let half = v(vdda)/2
meas tran ts when v(xpg.cs)=half rise=1
meas tran t1 when v(xpg.c1)=half rise=1
meas tran t2 when v(xpg.c2)=half rise=1
meas tran t3 when v(xpg.c3)=half rise=1

* WIDTHS AGAINST TAU' LN(4/(4-M))
let error1 = (t1 - ts) - tau*log(4/3)
let error2 = (t2 - ts) - tau*log(2)
let error3 = (t3 - ts) - tau*log(4)
let width1_err_pct = 100*error1/tau
let width2_err_pct = 100*error2/tau
let width3_err_pct = 100*error3/tau

* width_err_ns is the largest |error_m - error_1| for m = 2, 3, as in the pulse_width row
let relative2 = abs(error2 - error1)
let relative3 = abs(error3 - error1)
let width_err_ns = 1e9*(relative2 + relative3 + abs(relative2 - relative3))/2

* Level error at the end of each pulse, in LSB at VOUT: a width error dt leaves
* dt/tau' of the remaining (4-m)/4 of a 4 LSB coarse step.
let level1_lsb = 4*(error1/tau)*(3/4)
let level2_lsb = 4*(error2/tau)*(2/4)
let level3_lsb = 4*(error3/tau)*(1/4)
let tau_replica_ns = 1e9*tau
print tau_replica_ns width1_err_pct width2_err_pct width3_err_pct width_err_ns level1_lsb level2_lsb level3_lsb
rusage time
.endc
.end
