.subckt katri_chain VDDA VSSA VDDD VSSD VREFL VREFH IBIAS H row0_src row1_src row2_src row3_src
+ row4_src row5_src row6_src row7_src row8_src row9_src row10_src row11_src row12_src row13_src
+ row14_src row15_src row16_src col0_src col1_src col2_src col3_src col4_src col5_src col6_src
+ col7_src col8_src col9_src col10_src col11_src col12_src col13_src col14_src col15_src topa_src
+ topb_src bota_src botb_src outa_src outb_src trk_src selb_src step_src arm_src msel0_src
+ msel1_src en_src hclr_src
+ params: r_drive=1

* SELECT AND STATIC CONTROL DRIVERS
* Each comes through the output resistance of the kit's sky130_fd_sc_hd__buf_2 from a source that
* carries the cell's delay and edge at VDDD (benches/windows.py). r_drive is the corner's mean of
* the cell's pull-up and pull-down resistances. msel, en and hclr never switch inside a window.
rdrv_row0 row0_src row0 {r_drive}
rdrv_row1 row1_src row1 {r_drive}
rdrv_row2 row2_src row2 {r_drive}
rdrv_row3 row3_src row3 {r_drive}
rdrv_row4 row4_src row4 {r_drive}
rdrv_row5 row5_src row5 {r_drive}
rdrv_row6 row6_src row6 {r_drive}
rdrv_row7 row7_src row7 {r_drive}
rdrv_row8 row8_src row8 {r_drive}
rdrv_row9 row9_src row9 {r_drive}
rdrv_row10 row10_src row10 {r_drive}
rdrv_row11 row11_src row11 {r_drive}
rdrv_row12 row12_src row12 {r_drive}
rdrv_row13 row13_src row13 {r_drive}
rdrv_row14 row14_src row14 {r_drive}
rdrv_row15 row15_src row15 {r_drive}
rdrv_row16 row16_src row16 {r_drive}
rdrv_col0 col0_src col0 {r_drive}
rdrv_col1 col1_src col1 {r_drive}
rdrv_col2 col2_src col2 {r_drive}
rdrv_col3 col3_src col3 {r_drive}
rdrv_col4 col4_src col4 {r_drive}
rdrv_col5 col5_src col5 {r_drive}
rdrv_col6 col6_src col6 {r_drive}
rdrv_col7 col7_src col7 {r_drive}
rdrv_col8 col8_src col8 {r_drive}
rdrv_col9 col9_src col9 {r_drive}
rdrv_col10 col10_src col10 {r_drive}
rdrv_col11 col11_src col11 {r_drive}
rdrv_col12 col12_src col12 {r_drive}
rdrv_col13 col13_src col13 {r_drive}
rdrv_col14 col14_src col14 {r_drive}
rdrv_col15 col15_src col15 {r_drive}
rdrv_msel0 msel0_src msel0 {r_drive}
rdrv_msel1 msel1_src msel1 {r_drive}
rdrv_en en_src en {r_drive}
rdrv_hclr hclr_src hclr {r_drive}

* SWITCH CONTROL DRIVERS
* A source and resistance in place of these ten moves a held level by up to 25 uV through the
* injection of the core's switches, so they keep the cell itself.
xdrv_topa topa_src VSSD VSSD VDDD VDDD topa sky130_fd_sc_hd__buf_2
xdrv_topb topb_src VSSD VSSD VDDD VDDD topb sky130_fd_sc_hd__buf_2
xdrv_bota bota_src VSSD VSSD VDDD VDDD bota sky130_fd_sc_hd__buf_2
xdrv_botb botb_src VSSD VSSD VDDD VDDD botb sky130_fd_sc_hd__buf_2
xdrv_outa outa_src VSSD VSSD VDDD VDDD outa sky130_fd_sc_hd__buf_2
xdrv_outb outb_src VSSD VSSD VDDD VDDD outb sky130_fd_sc_hd__buf_2
xdrv_trk trk_src VSSD VSSD VDDD VDDD trk sky130_fd_sc_hd__buf_2
xdrv_selb selb_src VSSD VSSD VDDD VDDD selb sky130_fd_sc_hd__buf_2
xdrv_step step_src VSSD VSSD VDDD VDDD step sky130_fd_sc_hd__buf_2
xdrv_arm arm_src VSSD VSSD VDDD VDDD arm sky130_fd_sc_hd__buf_2

* BIAS
xbias VDDA VSSA IBIAS en ib_sbuf ib_obuf ib_cmp0 ib_cmp1 ib_cmp2 ib_cmp3 katri_bias

* STRING AND TAP MATRIX
xstring VREFL t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46
+ t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69
+ t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92
+ t93 t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112
+ t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127 t128 t129 t130 t131
+ t132 t133 t134 t135 t136 t137 t138 t139 t140 t141 t142 t143 t144 t145 t146 t147 t148 t149 t150
+ t151 t152 t153 t154 t155 t156 t157 t158 t159 t160 t161 t162 t163 t164 t165 t166 t167 t168 t169
+ t170 t171 t172 t173 t174 t175 t176 t177 t178 t179 t180 t181 t182 t183 t184 t185 t186 t187 t188
+ t189 t190 t191 t192 t193 t194 t195 t196 t197 t198 t199 t200 t201 t202 t203 t204 t205 t206 t207
+ t208 t209 t210 t211 t212 t213 t214 t215 t216 t217 t218 t219 t220 t221 t222 t223 t224 t225 t226
+ t227 t228 t229 t230 t231 t232 t233 t234 t235 t236 t237 t238 t239 t240 t241 t242 t243 t244 t245
+ t246 t247 t248 t249 t250 t251 t252 t253 t254 t255 VREFH VSSA katri_string
xtapsel VREFL t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46
+ t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69
+ t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92
+ t93 t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112
+ t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127 t128 t129 t130 t131
+ t132 t133 t134 t135 t136 t137 t138 t139 t140 t141 t142 t143 t144 t145 t146 t147 t148 t149 t150
+ t151 t152 t153 t154 t155 t156 t157 t158 t159 t160 t161 t162 t163 t164 t165 t166 t167 t168 t169
+ t170 t171 t172 t173 t174 t175 t176 t177 t178 t179 t180 t181 t182 t183 t184 t185 t186 t187 t188
+ t189 t190 t191 t192 t193 t194 t195 t196 t197 t198 t199 t200 t201 t202 t203 t204 t205 t206 t207
+ t208 t209 t210 t211 t212 t213 t214 t215 t216 t217 t218 t219 t220 t221 t222 t223 t224 t225 t226
+ t227 t228 t229 t230 t231 t232 t233 t234 t235 t236 t237 t238 t239 t240 t241 t242 t243 t244 t245
+ t246 t247 t248 t249 t250 t251 t252 t253 t254 t255 VREFH row0 row1 row2 row3 row4 row5 row6
+ row7 row8 row9 row10 row11 row12 row13 row14 row15 row16 col0 col1 col2 col3 col4 col5 col6
+ col7 col8 col9 col10 col11 col12 col13 col14 col15 va VSSA katri_tapsel

* INTERPOLATOR
xsbuf VDDA VSSA en ib_sbuf va vb katri_sbuf
xcore VDDA VSSA en vb H topa topb bota botb outa outb trk selb pulse step d hclr katri_core
xpulse VDDA VSSA en ib_cmp0 ib_cmp1 ib_cmp2 ib_cmp3 d arm msel0 msel1 pulse katri_pulsegen

* OUTPUT BUFFER'S PLACE
* katri_obuf is left out. By the read of a fine step, 52.5 ns after S_out closes, its input has
* drawn the charge of 121 to 134 fF from H (benches/obuf_load.sp at tt, H at 0.13 to 0.62 V),
* and the middle value stands in for it.
cobuf H VSSA 127f
vobuf_bias ib_obuf VSSA 0

.ends katri_chain
