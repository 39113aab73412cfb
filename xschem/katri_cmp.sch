v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=1 nf=1 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {W/L 1/1 x4: bias diode, 4 uA} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 620 30 0 1 {name=l6 lab=IB}
C {lab_pin.sym} 580 0 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=VDDA}
T {W/L 1/0.15: bias off in power-down} 660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M3 L=1 W=1 nf=1 mult=8 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 1220 30 0 1 {name=l10 lab=T1}
C {lab_pin.sym} 1180 0 0 0 {name=l11 lab=IB}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=VDDA}
T {W/L 1/1 x8: stage 1 tail, 8 uA, loads near 100k answer in 1 to 2 ns} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M4 L=0.5 W=20 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l13 lab=T1}
C {lab_pin.sym} 1820 30 0 1 {name=l14 lab=D1A}
C {lab_pin.sym} 1780 0 0 0 {name=l15 lab=INP}
C {lab_pin.sym} 1820 0 0 1 {name=l16 lab=VDDA}
T {W/L 20/0.5, 4 fingers: pfet_01v8 matches 3.5x better than lvt, 2.6 mV, weak inversion} 1860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M5 L=0.5 W=20 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l17 lab=T1}
C {lab_pin.sym} 2420 30 0 1 {name=l18 lab=D1B}
C {lab_pin.sym} 2380 0 0 0 {name=l19 lab=INN}
C {lab_pin.sym} 2420 0 0 1 {name=l20 lab=VDDA}
T {W/L 20/0.5, 4 fingers: pfet_01v8 matches 3.5x better than lvt, 2.6 mV, weak inversion} 2460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 0 0 0 {name=R1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 -30 0 1 {name=l21 lab=D1A}
C {lab_pin.sym} 3000 30 0 1 {name=l22 lab=VSSA}
C {lab_pin.sym} 2980 0 0 0 {name=l23 lab=VSSA}
T {0.35/100: 101k, 0.40 V at balance, loads match to 0.3 mV} 3060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=R2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 230 0 1 {name=l24 lab=D1B}
C {lab_pin.sym} 0 290 0 1 {name=l25 lab=VSSA}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=VSSA}
T {0.35/100: 101k, 0.40 V at balance, loads match to 0.3 mV} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=M6 L=1 W=1 nf=1 mult=8 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 620 290 0 1 {name=l28 lab=T2}
C {lab_pin.sym} 580 260 0 0 {name=l29 lab=IB}
C {lab_pin.sym} 620 260 0 1 {name=l30 lab=VDDA}
T {W/L 1/1 x8: stage 2 tail, 8 uA} 660 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=M7 L=0.5 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l31 lab=T2}
C {lab_pin.sym} 1220 290 0 1 {name=l32 lab=D2A}
C {lab_pin.sym} 1180 260 0 0 {name=l33 lab=D1A}
C {lab_pin.sym} 1220 260 0 1 {name=l34 lab=VDDA}
T {W/L 4/0.5: offset divided by the gain of stage 1} 1260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 260 0 0 {name=M8 L=0.5 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l35 lab=T2}
C {lab_pin.sym} 1820 290 0 1 {name=l36 lab=D2B}
C {lab_pin.sym} 1780 260 0 0 {name=l37 lab=D1B}
C {lab_pin.sym} 1820 260 0 1 {name=l38 lab=VDDA}
T {W/L 4/0.5: offset divided by the gain of stage 1} 1860 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 260 0 0 {name=R3 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 230 0 1 {name=l39 lab=D2A}
C {lab_pin.sym} 2400 290 0 1 {name=l40 lab=VSSA}
C {lab_pin.sym} 2380 260 0 0 {name=l41 lab=VSSA}
T {0.35/110: 111k, 0.44 V at balance} 2460 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 260 0 0 {name=R4 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 230 0 1 {name=l42 lab=D2B}
C {lab_pin.sym} 3000 290 0 1 {name=l43 lab=VSSA}
C {lab_pin.sym} 2980 260 0 0 {name=l44 lab=VSSA}
T {0.35/110: 111k, 0.44 V at balance} 3060 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M9 L=1 W=1 nf=1 mult=8 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 20 550 0 1 {name=l46 lab=T3}
C {lab_pin.sym} -20 520 0 0 {name=l47 lab=IB}
C {lab_pin.sym} 20 520 0 1 {name=l48 lab=VDDA}
T {W/L 1/1 x8: stage 3 tail, 8 uA} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 520 0 0 {name=M10 L=0.5 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 490 0 1 {name=l49 lab=T3}
C {lab_pin.sym} 620 550 0 1 {name=l50 lab=D3A}
C {lab_pin.sym} 580 520 0 0 {name=l51 lab=D2A}
C {lab_pin.sym} 620 520 0 1 {name=l52 lab=VDDA}
T {W/L 4/0.5 lvt: headroom on the 0.44 V loads} 660 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 520 0 0 {name=M11 L=0.5 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l53 lab=T3}
C {lab_pin.sym} 1220 550 0 1 {name=l54 lab=D3B}
C {lab_pin.sym} 1180 520 0 0 {name=l55 lab=D2B}
C {lab_pin.sym} 1220 520 0 1 {name=l56 lab=VDDA}
T {W/L 4/0.5 lvt: headroom on the 0.44 V loads} 1260 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 520 0 0 {name=R5 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 490 0 1 {name=l57 lab=D3A}
C {lab_pin.sym} 1800 550 0 1 {name=l58 lab=VSSA}
C {lab_pin.sym} 1780 520 0 0 {name=l59 lab=VSSA}
T {0.35/110: 111k, 0.44 V at balance} 1860 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 520 0 0 {name=R6 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 490 0 1 {name=l60 lab=D3B}
C {lab_pin.sym} 2400 550 0 1 {name=l61 lab=VSSA}
C {lab_pin.sym} 2380 520 0 0 {name=l62 lab=VSSA}
T {0.35/110: 111k, 0.44 V at balance} 2460 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 520 0 0 {name=M12 L=1 W=1 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 490 0 1 {name=l63 lab=VDDA}
C {lab_pin.sym} 3020 550 0 1 {name=l64 lab=T4}
C {lab_pin.sym} 2980 520 0 0 {name=l65 lab=IB}
C {lab_pin.sym} 3020 520 0 1 {name=l66 lab=VDDA}
T {W/L 1/1 x2: output stage tail, 2 uA} 3060 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=M13 L=0.5 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l67 lab=T4}
C {lab_pin.sym} 20 810 0 1 {name=l68 lab=PM}
C {lab_pin.sym} -20 780 0 0 {name=l69 lab=D3B}
C {lab_pin.sym} 20 780 0 1 {name=l70 lab=VDDA}
T {W/L 2/0.5 lvt: output pair} 60 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 780 0 0 {name=M14 L=0.5 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 750 0 1 {name=l71 lab=T4}
C {lab_pin.sym} 620 810 0 1 {name=l72 lab=CO}
C {lab_pin.sym} 580 780 0 0 {name=l73 lab=D3A}
C {lab_pin.sym} 620 780 0 1 {name=l74 lab=VDDA}
T {W/L 2/0.5 lvt: output pair} 660 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 780 0 0 {name=M15 L=1 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l75 lab=PM}
C {lab_pin.sym} 1220 810 0 1 {name=l76 lab=VSSA}
C {lab_pin.sym} 1180 780 0 0 {name=l77 lab=PM}
C {lab_pin.sym} 1220 780 0 1 {name=l78 lab=VSSA}
T {W/L 2/1 lvt: mirror diode, L 1 flattens the delay against the ramp rate} 1260 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 780 0 0 {name=M16 L=1 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 750 0 1 {name=l79 lab=CO}
C {lab_pin.sym} 1820 810 0 1 {name=l80 lab=VSSA}
C {lab_pin.sym} 1780 780 0 0 {name=l81 lab=PM}
C {lab_pin.sym} 1820 780 0 1 {name=l82 lab=VSSA}
T {W/L 2/1 lvt: mirror output, L 1 flattens the delay against the ramp rate} 1860 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 780 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 750 0 1 {name=l83 lab=CO}
C {lab_pin.sym} 2420 810 0 1 {name=l84 lab=VSSA}
C {lab_pin.sym} 2380 780 0 0 {name=l85 lab=ENB}
C {lab_pin.sym} 2420 780 0 1 {name=l86 lab=VSSA}
T {W/L 0.42/0.15: output low in power-down} 2460 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 780 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 750 0 1 {name=l87 lab=VDDA}
C {lab_pin.sym} 3020 810 0 1 {name=l88 lab=ENB}
C {lab_pin.sym} 2980 780 0 0 {name=l89 lab=EN}
C {lab_pin.sym} 3020 780 0 1 {name=l90 lab=VDDA}
T {W/L 0.84/0.15: enable inverter} 3060 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l91 lab=ENB}
C {lab_pin.sym} 20 1070 0 1 {name=l92 lab=VSSA}
C {lab_pin.sym} -20 1040 0 0 {name=l93 lab=EN}
C {lab_pin.sym} 20 1040 0 1 {name=l94 lab=VSSA}
T {W/L 0.42/0.15: enable inverter} 60 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1040 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1010 0 1 {name=l95 lab=VDDA}
C {lab_pin.sym} 620 1070 0 1 {name=l96 lab=CB}
C {lab_pin.sym} 580 1040 0 0 {name=l97 lab=CO}
C {lab_pin.sym} 620 1040 0 1 {name=l98 lab=VDDA}
T {W/L 0.84/0.15: first inverter} 660 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1040 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l99 lab=CB}
C {lab_pin.sym} 1220 1070 0 1 {name=l100 lab=VSSA}
C {lab_pin.sym} 1180 1040 0 0 {name=l101 lab=CO}
C {lab_pin.sym} 1220 1040 0 1 {name=l102 lab=VSSA}
T {W/L 0.42/0.15: first inverter} 1260 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1040 0 0 {name=M22 L=0.15 W=1.68 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1010 0 1 {name=l103 lab=VDDA}
C {lab_pin.sym} 1820 1070 0 1 {name=l104 lab=OUT}
C {lab_pin.sym} 1780 1040 0 0 {name=l105 lab=CB}
C {lab_pin.sym} 1820 1040 0 1 {name=l106 lab=VDDA}
T {W/L 1.68/0.15: output inverter} 1860 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1040 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1010 0 1 {name=l107 lab=OUT}
C {lab_pin.sym} 2420 1070 0 1 {name=l108 lab=VSSA}
C {lab_pin.sym} 2380 1040 0 0 {name=l109 lab=CB}
C {lab_pin.sym} 2420 1040 0 1 {name=l110 lab=VSSA}
T {W/L 0.84/0.15: output inverter} 2460 1080 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=IB}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=INP}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=INN}
C {opin.sym} -400 -160 0 0 {name=p7 lab=OUT}
