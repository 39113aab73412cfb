Katri core alone: C_A against C_B holding the same code, m = 0
.param tc=62.5n tr=1n rsrc=1k
.param vn=0.375

* SUPPLY
vdda VDDA 0 {vdd}
vssa VSSA 0 0

* STRING BUFFER OUTPUT, 100 OHM CLOSED LOOP, HELD AT N
rvb vb_src vb 100
vvb vb_src 0 {vn}

* NO FINE STEP: m = 0 in every conversion
vpulse pulse_src 0 0

* SEQUENCER LEVELS, REFRESH ORDER, C_A CONVERTS IN EVEN CONVERSIONS
ven en_src 0 {vdd}
vtopa topa_src 0 pulse(0 {vdd} 0 {tr} {tr} {30*tc-tr} {64*tc})
vtopb topb_src 0 pulse(0 {vdd} {32*tc} {tr} {tr} {30*tc-tr} {64*tc})
vbota bota_src 0 pulse({vdd} 0 {24*tc} {tr} {tr} {7*tc-tr} {64*tc})
vbotb botb_src 0 pulse({vdd} 0 {56*tc} {tr} {tr} {7*tc-tr} {64*tc})
vouta outa_src 0 pulse(0 {vdd} {31*tc} {tr} {tr} {31*tc-tr} {64*tc})
voutb outb_src 0 pulse(0 {vdd} {63*tc} {tr} {tr} {31*tc-tr} {64*tc})
vselb selb_src 0 pulse(0 {vdd} {31*tc} {tr} {tr} {32*tc-tr} {64*tc})
vtrk trk_src 0 0
vstep step_src 0 pulse(0 {vdd} {26*tc} {tr} {tr} {4*tc-tr} {32*tc})
ren en_src en {rsrc}
rtopa topa_src topa {rsrc}
rtopb topb_src topb {rsrc}
rbota bota_src bota {rsrc}
rbotb botb_src botb {rsrc}
routa outa_src outa {rsrc}
routb outb_src outb {rsrc}
rselb selb_src selb {rsrc}
rtrk trk_src trk {rsrc}
rhclr trk_src hclr {rsrc}
rstep step_src step {rsrc}
rpulse pulse_src pulse {rsrc}

* CORE, THE COMPARATOR INPUTS ON D AND THE OUTPUT BUFFER INPUT ON H
xcore VDDA VSSA en vb h topa topb bota botb outa outb trk selb pulse step d hclr katri_core
cd d VSSA 200f
cobuf h VSSA 100f

.options reltol=1e-5 vntol=1e-8 abstol=1e-13 method=gear
.control
set num_threads=1
save v(xcore.ta) v(xcore.ba) v(xcore.tb) v(xcore.bb)
tran 0.2n 10u

* capacitor voltage just before the swap of each conversion, cycle 30.9
meas tran top1 find v(xcore.tb) at=3.9312u
meas tran bottom1 find v(xcore.bb) at=3.9312u
meas tran top2 find v(xcore.ta) at=5.9313u
meas tran bottom2 find v(xcore.ba) at=5.9313u
meas tran top3 find v(xcore.tb) at=7.9312u
meas tran bottom3 find v(xcore.bb) at=7.9312u
meas tran top4 find v(xcore.ta) at=9.9312u
meas tran bottom4 find v(xcore.ba) at=9.9312u
let level1 = top1 - bottom1
let level2 = top2 - bottom2
let level3 = top3 - bottom3
let level4 = top4 - bottom4

* held levels in LSB at VOUT, twice the capacitor voltage: B, A, B, A
let lsb = 0.977e-3
let step12 = 2*(level2 - level1)/lsb
let step23 = 2*(level3 - level2)/lsb
let step34 = 2*(level4 - level3)/lsb
let worst12 = (abs(step12) + abs(step23) + abs(abs(step12) - abs(step23)))/2
let swap_step_lsb = (worst12 + abs(step34) + abs(worst12 - abs(step34)))/2
print swap_step_lsb step12 step23 step34
rusage time
.endc
.end
