* katri_sbuf and katri_obuf loop gain with their real loads

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vssa vssa 0 0
ven en 0 {vdd}
ibias vdda ibias 10u
xbias vdda vssa ibias en ib_sbuf ib_obuf ib_cmp0 ib_cmp1 ib_cmp2 ib_cmp3 katri_bias
vcmp0 ib_cmp0 vdda 0
vcmp1 ib_cmp1 vdda 0
vcmp2 ib_cmp2 vdda 0
vcmp3 ib_cmp3 vdda 0

* STRING BUFFER
* Column output VA: string Thevenin resistance, tap switches and column capacitance.
.param vlevel=0.375
vcol col 0 dc {vlevel} ac 1
rcol col va 22.5k
cva va 0 0.5p
xsbuf vdda vssa en ib_sbuf va sout katri_sbuf
xrint x sout vssa sky130_fd_pr__res_high_po W=1.41 L=95
cx x 0 0.3p
xstop x vdda top vssa sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xcint top vssa sky130_fd_pr__cap_mim_m3_1 W=44 L=44 MF=1

* H ON VB THROUGH TRK
* From cycle 8 to 22 of an update TRK joins H to the string buffer's output, so H, the open
* S_out, dummy and clamp devices on it, and a second output buffer's input load sout as well.
xtrk sout vdda htrk vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xtrkd htrk vssa htrk vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
xouta held_a vssa htrk vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xoutb held_b vssa htrk vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xclamp htrk vssa vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69047619047619 nrs=0.69047619047619 sa=0 sb=0 sd=0
cheld_a held_a 0 4p
cheld_b held_b 0 4p
cwire_h htrk 0 30f
ibias_h vdda ibias_h 10u
xbias_h vdda vssa ibias_h en ib_sbuf_h ib_obuf_h ib_cmp0_h ib_cmp1_h ib_cmp2_h ib_cmp3_h katri_bias
vsbuf_h ib_sbuf_h vdda 0
vcmp0_h ib_cmp0_h vdda 0
vcmp1_h ib_cmp1_h vdda 0
vcmp2_h ib_cmp2_h vdda 0
vcmp3_h ib_cmp3_h vdda 0
xobuf_h vdda vssa en ib_obuf_h htrk oout_h katri_obuf
cload_h oout_h 0 5p

* OUTPUT BUFFER
vhold hs 0 dc {vlevel} ac 1
rhold hs h 1k
chold h 0 4p
xobuf vdda vssa en ib_obuf h oout katri_obuf
cload oout 0 5p

.control
set num_threads=1
save v(va) v(sout) v(h) v(oout) v(xobuf.fb)
let sbuf_worst = 180
let obuf_worst = 180

* LOOP GAIN OVER THE INPUT RANGE
* The feedback of both cells closes inside the cell, so the loop gain is taken as the
* ratio of the feedback node to the differential input, T = fb / (in - fb).
foreach level 0.125 0.375 0.625
  alterparam vlevel = $level
  reset
  ac dec 40 1k 1g
  let tsbuf = v(sout) / (v(va) - v(sout))
  let tobuf = v(xobuf.fb) / (v(h) - v(xobuf.fb))
  let gsbuf = db(tsbuf)
  let gobuf = db(tobuf)
  let psbuf = 180 + 180 / pi * cph(tsbuf)
  let pobuf = 180 + 180 / pi * cph(tobuf)
  let pm_s = 0
  let pm_o = 0
  let fu_s = 0
  let fu_o = 0
  meas ac pm_s find psbuf when gsbuf=0
  meas ac pm_o find pobuf when gobuf=0
  meas ac fu_s when gsbuf=0
  meas ac fu_o when gobuf=0
  echo "level $level: sbuf $&pm_s deg at $&fu_s Hz, obuf $&pm_o deg at $&fu_o Hz"
  if pm_s < sbuf_worst
    let sbuf_worst = pm_s
  end
  if pm_o < obuf_worst
    let obuf_worst = pm_o
  end
end

echo "sbuf_pm_deg = $&sbuf_worst"
echo "obuf_pm_deg = $&obuf_worst"
rusage time
.endc
.end
