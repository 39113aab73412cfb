Katri buffers: offset of katri_sbuf and katri_obuf over the input range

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

* STRING BUFFER INTO THE OUTPUT BUFFER, AS THROUGH R AND A HELD CAPACITOR
vcol col 0 0.125
rcol col va 22.5k
xsbuf vdda vssa en ib_sbuf va vb katri_sbuf
xobuf vdda vssa en ib_obuf vb vout katri_obuf
cload vout 0 5p

.control
set num_threads=1
save v(va) v(vb) v(vout)

* OFFSETS AT THE ENDS AND MIDDLE OF THE STRING RANGE
* Input-referred offsets in mV. vout_offset_mv is what both buffers add at VOUT.
dc vcol 0.125 0.625 0.25
let sbuf_mv = 1e3*(v(vb) - v(va))
let obuf_mv = 1e3*(v(vout)/2 - v(vb))
let total_mv = 1e3*(v(vout) - 2*v(va))
let sbuf_offset_mv = sbuf_mv[1]
let obuf_offset_mv = obuf_mv[1]
let vout_offset_mv = total_mv[0]
let sbuf_low_mv = sbuf_mv[0]
let sbuf_high_mv = sbuf_mv[2]
let obuf_low_mv = obuf_mv[0]
let obuf_high_mv = obuf_mv[2]
let vout_top_mv = total_mv[2]
print sbuf_offset_mv obuf_offset_mv vout_offset_mv sbuf_low_mv sbuf_high_mv obuf_low_mv obuf_high_mv vout_top_mv
rusage time
.endc
.end
