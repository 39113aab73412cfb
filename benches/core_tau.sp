Katri core: time constants of R with C_A, R with C_B and the replica R'C'
.include $ROOT/netlist/katri_pulsegen.spice

.param tr=1n rsrc=1k
.param vfrom=0.375 vto=0.475

* SUPPLIES AND BIAS
vdda VDDA 0 {vdd}
vssa VSSA 0 0
ibias VDDA ibias 10u
xbias VDDA VSSA ibias en ib_sbuf ib_obuf ib0 ib1 ib2 ib3 katri_bias
rsbuf ib_sbuf VDDA 100k
robuf ib_obuf VDDA 100k

* STRING BUFFER OUTPUT, 100 OHM CLOSED LOOP
* C_A precharges at vfrom and charges to vto from 1.5 us, C_B likewise from 4.5 us.
rvb vb_src vb 100
vvb vb_src 0 pwl(0 {vfrom} 1.5u {vfrom} {1.5u+tr} {vto} 3u {vto} {3u+tr} {vfrom}
+ 4.5u {vfrom} {4.5u+tr} {vto})

* CONTROLS
* Both bottom plates stay closed, so each capacitor charges through R and its top switch
* exactly as during a pulse. The replica steps at 1 us with the comparators as its load and
* arm low, so no pulse reaches the core.
vhigh high 0 {vdd}
vlow low 0 0
ren high en {rsrc}
vtopa topa_src 0 pwl(0 {vdd} 2.9u {vdd} {2.9u+tr} 0)
vtopb topb_src 0 pwl(0 0 3u 0 {3u+tr} {vdd})
rtopa topa_src topa {rsrc}
rtopb topb_src topb {rsrc}
rbota high bota {rsrc}
rbotb high botb {rsrc}
routa low outa {rsrc}
routb low outb {rsrc}
rtrk low trk {rsrc}
rhclr low hclr {rsrc}
rselb low selb {rsrc}
rarm low arm {rsrc}
rm0 low m0 {rsrc}
rm1 low m1 {rsrc}
vstep step_src 0 pwl(0 0 1u 0 {1u+tr} {vdd})
rstep step_src step {rsrc}

* CORE, ITS COMPARATOR LOAD AND THE OUTPUT BUFFER INPUT
xcore VDDA VSSA en vb h topa topb bota botb outa outb trk selb pulse step d hclr katri_core
xpg VDDA VSSA en ib0 ib1 ib2 ib3 d arm m0 m1 pulse katri_pulsegen
cobuf h VSSA 100f

.options reltol=1e-5 vntol=1e-8 abstol=1e-13 method=gear
.control
set num_threads=1
save v(xcore.ta) v(xcore.ba) v(xcore.tb) v(xcore.bb) v(d)
* A 2 ns largest step moved each ratio by 0.01 % at most against 0.5 ns, for half the time
tran 0.5n 6u 0 2n

* TIME CONSTANTS FROM 25 % TO 75 % OF EACH CHARGE
let va = v(xcore.ta) - v(xcore.ba)
let vb_cap = v(xcore.tb) - v(xcore.bb)
meas tran a_start find va at=1.49u
meas tran a_end find va at=2.89u
meas tran b_start find vb_cap at=4.49u
meas tran b_end find vb_cap at=6u
meas tran r_start find v(d) at=0.99u
meas tran r_end find v(d) at=2.89u
let a25 = a_start + 0.25*(a_end - a_start)
let a75 = a_start + 0.75*(a_end - a_start)
let b25 = b_start + 0.25*(b_end - b_start)
let b75 = b_start + 0.75*(b_end - b_start)
let r25 = r_start + 0.25*(r_end - r_start)
let r75 = r_start + 0.75*(r_end - r_start)
meas tran ta25 when va=$&a25 rise=1 from=1.5u
meas tran ta75 when va=$&a75 rise=1 from=1.5u
meas tran tb25 when vb_cap=$&b25 rise=1 from=4.5u
meas tran tb75 when vb_cap=$&b75 rise=1 from=4.5u
meas tran tr25 when v(d)=$&r25 rise=1 from=1u
meas tran tr75 when v(d)=$&r75 rise=1 from=1u
let tau_a_ns = 1e9*(ta75 - ta25)/log(3)
let tau_b_ns = 1e9*(tb75 - tb25)/log(3)
let tau_r_ns = 1e9*(tr75 - tr25)/log(3)

* RATIOS AGAINST THEIR NOMINAL OF ONE
let ratio_a_err_pct = 100*(tau_r_ns/tau_a_ns - 1)
let ratio_b_err_pct = 100*(tau_r_ns/tau_b_ns - 1)
let tau_ab_pct = 100*(tau_a_ns/tau_b_ns - 1)
print tau_a_ns tau_b_ns tau_r_ns ratio_a_err_pct ratio_b_err_pct tau_ab_pct
rusage time
.endc
.end
