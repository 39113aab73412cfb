.subckt katri_pulsegen VDDA VSSA EN IB0 IB1 IB2 IB3 D ARM M0 M1 PULSE

* THRESHOLDS
xladder VDDA VSSA EN vts vt1 vt2 vt3 katri_ladder

* COMPARATORS, RAMP ON THE PLUS INPUT
xstart VDDA VSSA EN IB0 D vts cs katri_cmp
xcmp1 VDDA VSSA EN IB1 D vt1 c1 katri_cmp
xcmp2 VDDA VSSA EN IB2 D vt2 c2 katri_cmp
xcmp3 VDDA VSSA EN IB3 D vt3 c3 katri_cmp

* PULSE LATCH
xlogic VDDA VSSA ARM M0 M1 cs c1 c2 c3 PULSE katri_plogic

.ends katri_pulsegen
