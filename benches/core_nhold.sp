Katri core: held level with the n+1 tap held at n, and fine steps against a quarter coarse step
.include $ROOT/netlist/katri_pulsegen.spice

.param tc=62.5n tr=1n rsrc=1k
.param vn=0.375 dstep=1.953m

* SUPPLIES AND BIAS
vdda VDDA 0 {vdd}
vssa VSSA 0 0
ibias VDDA ibias 10u
xbias VDDA VSSA ibias en ib_sbuf ib_obuf ib0 ib1 ib2 ib3 katri_bias
rsbuf ib_sbuf VDDA 100k
robuf ib_obuf VDDA 100k

* STRING BUFFER OUTPUT, 100 OHM CLOSED LOOP
* Conversions 1 to 4 keep VB at n for m = 0 to 3. Conversions 5 to 9 convert 4n to 4n + 4,
* stepping VB by one coarse step at cycle 24 when m is not 0. Conversion 0 only settles.
rvb vb_src vb 100
vvb vb_src 0 pwl(
+ 0 {vn} {216*tc} {vn} {216*tc+tr} {vn+dstep} {224*tc} {vn+dstep} {224*tc+tr} {vn}
+ {248*tc} {vn} {248*tc+tr} {vn+dstep} {256*tc} {vn+dstep} {256*tc+tr} {vn}
+ {280*tc} {vn} {280*tc+tr} {vn+dstep})

* CODE, M CHANGES AT CYCLE 0
vm0 m0_src 0 pwl(
+ 0 0 {64*tc} 0 {64*tc+tr} {vdd} {96*tc} {vdd} {96*tc+tr} 0 {128*tc} 0
+ {128*tc+tr} {vdd} {160*tc} {vdd} {160*tc+tr} 0 {192*tc} 0 {192*tc+tr} {vdd}
+ {224*tc} {vdd} {224*tc+tr} 0 {256*tc} 0 {256*tc+tr} {vdd} {288*tc} {vdd}
+ {288*tc+tr} 0)
vm1 m1_src 0 pwl(
+ 0 0 {96*tc} 0 {96*tc+tr} {vdd} {160*tc} {vdd} {160*tc+tr} 0 {224*tc} 0
+ {224*tc+tr} {vdd} {288*tc} {vdd} {288*tc+tr} 0)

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
varm arm_src 0 pulse(0 {vdd} {26*tc} {tr} {tr} {4*tc-tr} {32*tc})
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
rarm arm_src arm {rsrc}
rm0 m0_src m0 {rsrc}
rm1 m1_src m1 {rsrc}

* CORE, PULSE GENERATOR AND THE OUTPUT BUFFER INPUT
xcore VDDA VSSA en vb h topa topb bota botb outa outb trk selb pulse step d hclr katri_core
xpg VDDA VSSA en ib0 ib1 ib2 ib3 d arm m0 m1 pulse katri_pulsegen
cobuf h VSSA 100f

.options reltol=1e-4 vntol=1e-8 abstol=1e-13 method=gear
.control
set num_threads=1
save v(xcore.ta) v(xcore.ba) v(xcore.tb) v(xcore.bb)
* A 2 ns largest step moved nhold_spread_lsb by 0.0002 LSB at most against 0.2 ns, at a quarter of the time.
* reltol 1e-4 moved it by 0.00001 LSB and each fine step by 0.003 LSB at most against 1e-5 at ff_hot,
* for two thirds of the time.
tran 0.2n 20u 0 2n

* capacitor voltage just before the swap of each conversion, cycle 30.9
meas tran top1 find v(xcore.tb) at=3.9312u
meas tran bottom1 find v(xcore.bb) at=3.9312u
meas tran top2 find v(xcore.ta) at=5.9313u
meas tran bottom2 find v(xcore.ba) at=5.9313u
meas tran top3 find v(xcore.tb) at=7.9312u
meas tran bottom3 find v(xcore.bb) at=7.9312u
meas tran top4 find v(xcore.ta) at=9.9312u
meas tran bottom4 find v(xcore.ba) at=9.9312u
meas tran top5 find v(xcore.tb) at=11.931u
meas tran bottom5 find v(xcore.bb) at=11.931u
meas tran top6 find v(xcore.ta) at=13.931u
meas tran bottom6 find v(xcore.ba) at=13.931u
meas tran top7 find v(xcore.tb) at=15.931u
meas tran bottom7 find v(xcore.bb) at=15.931u
meas tran top8 find v(xcore.ta) at=17.931u
meas tran bottom8 find v(xcore.ba) at=17.931u
meas tran top9 find v(xcore.tb) at=19.931u
meas tran bottom9 find v(xcore.bb) at=19.931u
let level1 = top1 - bottom1
let level2 = top2 - bottom2
let level3 = top3 - bottom3
let level4 = top4 - bottom4
let level5 = top5 - bottom5
let level6 = top6 - bottom6
let level7 = top7 - bottom7
let level8 = top8 - bottom8
let level9 = top9 - bottom9

* held levels in LSB at VOUT, twice the capacitor voltage
let lsb = 0.977e-3
let high12 = (level1 + level2 + abs(level1 - level2))/2
let high34 = (level3 + level4 + abs(level3 - level4))/2
let low12 = (level1 + level2 - abs(level1 - level2))/2
let low34 = (level3 + level4 - abs(level3 - level4))/2
let highest = (high12 + high34 + abs(high12 - high34))/2
let lowest = (low12 + low34 - abs(low12 - low34))/2
let nhold_spread_lsb = 2*(highest - lowest)/lsb

* fine steps against a quarter of the converted coarse step
let quarter = (level9 - level5)/4
let error1 = 2*abs(level6 - level5 - quarter)/lsb
let error2 = 2*abs(level7 - level6 - quarter)/lsb
let error3 = 2*abs(level8 - level7 - quarter)/lsb
let error4 = 2*abs(level9 - level8 - quarter)/lsb
let worst12 = (error1 + error2 + abs(error1 - error2))/2
let worst34 = (error3 + error4 + abs(error3 - error4))/2
let step_err_lsb = (worst12 + worst34 + abs(worst12 - worst34))/2
let step1_lsb = 2*(level6 - level5)/lsb
let step2_lsb = 2*(level7 - level6)/lsb
let step3_lsb = 2*(level8 - level7)/lsb
let step4_lsb = 2*(level9 - level8)/lsb
print nhold_spread_lsb step_err_lsb step1_lsb step2_lsb step3_lsb step4_lsb
rusage time
.endc
.end
