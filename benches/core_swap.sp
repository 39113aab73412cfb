Katri core: gaps between the gates of S_outA, S_outB, TRK and the H clamp at each handover of H

.param tc=62.5n tr=1n rsrc=1k vn=0.375

* SUPPLIES
vdda VDDA 0 {vdd}
vssa VSSA 0 0

* STRING BUFFER OUTPUT, 100 OHM CLOSED LOOP
vvb vb_src 0 {vn}
rvb vb_src vb 100

* SEQUENCER LEVELS
* Wake conversion on C_A from cycle 0: the clamp hands H to TRK at cycle 8, TRK opens at 23 and
* S_outA closes at 32. Refresh on C_B from cycle 64: S_outA opens and S_outB closes at 96.
* Update on C_A from cycle 128: S_outB holds H to cycle 136, where TRK takes it; TRK opens at
* 151 and S_outA closes at 160.
ven en_src 0 {vdd}
vhclr hclr_src 0 pwl(0 {vdd} {8*tc} {vdd} {8*tc+tr} 0)
vtrk trk_src 0 pwl(0 0 {8*tc} 0 {8*tc+tr} {vdd} {23*tc} {vdd} {23*tc+tr} 0
+ {136*tc} 0 {136*tc+tr} {vdd} {151*tc} {vdd} {151*tc+tr} 0)
vouta outa_src 0 pwl(0 0 {32*tc} 0 {32*tc+tr} {vdd} {96*tc} {vdd} {96*tc+tr} 0
+ {160*tc} 0 {160*tc+tr} {vdd})
voutb outb_src 0 pwl(0 0 {96*tc} 0 {96*tc+tr} {vdd} {136*tc} {vdd} {136*tc+tr} 0)
vtopa topa_src 0 pwl(0 {vdd} {30*tc} {vdd} {30*tc+tr} 0 {128*tc} 0 {128*tc+tr} {vdd}
+ {158*tc} {vdd} {158*tc+tr} 0)
vtopb topb_src 0 pwl(0 0 {64*tc} 0 {64*tc+tr} {vdd} {94*tc} {vdd} {94*tc+tr} 0)
vbota bota_src 0 pwl(0 {vdd} {24*tc} {vdd} {24*tc+tr} 0 {31*tc} 0 {31*tc+tr} {vdd}
+ {152*tc} {vdd} {152*tc+tr} 0 {159*tc} 0 {159*tc+tr} {vdd})
vbotb botb_src 0 pwl(0 {vdd} {88*tc} {vdd} {88*tc+tr} 0 {95*tc} 0 {95*tc+tr} {vdd})
vselb selb_src 0 pwl(0 0 {31*tc} 0 {31*tc+tr} {vdd} {95*tc} {vdd} {95*tc+tr} 0)
vstep step_src 0 0
ren en_src en {rsrc}
rhclr hclr_src hclr {rsrc}
rtrk trk_src trk {rsrc}
routa outa_src outa {rsrc}
routb outb_src outb {rsrc}
rtopa topa_src topa {rsrc}
rtopb topb_src topb {rsrc}
rbota bota_src bota {rsrc}
rbotb botb_src botb {rsrc}
rselb selb_src selb {rsrc}
rstep step_src step {rsrc}
rpulse step_src pulse {rsrc}

* CORE AND THE OUTPUT BUFFER INPUT
xcore VDDA VSSA en vb h topa topb bota botb outa outb trk selb pulse step d hclr katri_core
cobuf h VSSA 100f

* THRESHOLD PROBE
* One S_out-sized device at Vds = 50 mV: its gate voltage at 100 nA per square shows where the
* fixed 0.3 V edge of the gap sits against this corner's threshold.
vprobe_d probe_d 0 0.05
vprobe_g probe_g 0 0
xprobe probe_d probe_g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

.options reltol=1e-5 vntol=1e-8 abstol=1e-13 method=gear
.control
set num_threads=1

* CONSTANT-CURRENT THRESHOLD
dc vprobe_g 0 1 1m
let id = -i(vprobe_d)
meas dc vth_cc_v find v(probe_g) when id=667n
echo "vth_cc_v = $&vth_cc_v"

save v(xcore.goa) v(xcore.gob) v(xcore.gtrk) v(xcore.ghl) v(h)
tran 0.01n 10.5u 0 1n

* GAPS
* A gap runs from the old gate falling through 0.3 V to the new one rising through 0.3 V.
* A negative gap is an overlap.
meas tran hl_off when v(xcore.ghl)=0.3 fall=1
meas tran trk_on1 when v(xcore.gtrk)=0.3 rise=1
meas tran trk_off1 when v(xcore.gtrk)=0.3 fall=1
meas tran oa_on1 when v(xcore.goa)=0.3 rise=1
meas tran oa_off1 when v(xcore.goa)=0.3 fall=1
meas tran ob_on1 when v(xcore.gob)=0.3 rise=1
meas tran ob_off1 when v(xcore.gob)=0.3 fall=1
meas tran trk_on2 when v(xcore.gtrk)=0.3 rise=2
meas tran trk_off2 when v(xcore.gtrk)=0.3 fall=2
meas tran oa_on2 when v(xcore.goa)=0.3 rise=2
let wake_ns = (trk_on1 - hl_off)*1e9
let wake_connect_ns = (oa_on1 - trk_off1)*1e9
let refresh_ns = (ob_on1 - oa_off1)*1e9
let update_ns = (trk_on2 - ob_off1)*1e9
let update_connect_ns = (oa_on2 - trk_off2)*1e9
let low1 = (wake_ns + refresh_ns - abs(wake_ns - refresh_ns))/2
let low2 = (update_ns + wake_connect_ns - abs(update_ns - wake_connect_ns))/2
let low3 = (low1 + low2 - abs(low1 - low2))/2
let gap_ns = (low3 + update_connect_ns - abs(low3 - update_connect_ns))/2

* the clamp must be on before the handover and off after it
meas tran hclr_before find v(xcore.ghl) at=0.4u
meas tran h_clamped find v(h) at=0.45u
meas tran h_tracked find v(h) at=1.4u
print wake_ns refresh_ns update_ns wake_connect_ns update_connect_ns h_clamped h_tracked
echo "gap_ns = $&gap_ns"
rusage time
.endc
.end
