v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=4 W=2 nf=1 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {W/L 2/4 x4: bias diode, 4 uA} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 620 30 0 1 {name=l6 lab=IB}
C {lab_pin.sym} 580 0 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=VDDA}
T {W/L 1/0.15: bias off in power-down} 660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M3 L=4 W=2 nf=1 mult=8 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 1220 30 0 1 {name=l10 lab=TAIL}
C {lab_pin.sym} 1180 0 0 0 {name=l11 lab=IB}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=VDDA}
T {W/L 2/4 x8: tail, 8 uA} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=M4 L=4 W=16 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 1820 30 0 1 {name=l14 lab=N1}
C {lab_pin.sym} 1780 0 0 0 {name=l15 lab=INP}
C {lab_pin.sym} 1820 0 0 1 {name=l16 lab=VDDA}
T {W/L 16/4: input pair, long L for gain, 85 fF seen from the held node} 1860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=M5 L=4 W=16 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 2420 30 0 1 {name=l18 lab=N2}
C {lab_pin.sym} 2380 0 0 0 {name=l19 lab=FB}
C {lab_pin.sym} 2420 0 0 1 {name=l20 lab=VDDA}
T {W/L 16/4: input pair, long L for gain, 85 fF seen from the held node} 2460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=M6 L=2 W=8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l21 lab=N2B}
C {lab_pin.sym} 3020 30 0 1 {name=l22 lab=VSSA}
C {lab_pin.sym} 2980 0 0 0 {name=l23 lab=N2}
C {lab_pin.sym} 3020 0 0 1 {name=l24 lab=VSSA}
T {W/L 8/2: low-Vt mirror keeps the pair saturated at 0.125 V} 3060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=M7 L=2 W=8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=N1B}
C {lab_pin.sym} 20 290 0 1 {name=l26 lab=VSSA}
C {lab_pin.sym} -20 260 0 0 {name=l27 lab=N2}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VSSA}
T {W/L 8/2: low-Vt mirror keeps the pair saturated at 0.125 V} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 260 0 0 {name=M14 L=1 W=8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l29 lab=N2}
C {lab_pin.sym} 620 290 0 1 {name=l30 lab=N2B}
C {lab_pin.sym} 580 260 0 0 {name=l31 lab=VCN}
C {lab_pin.sym} 620 260 0 1 {name=l32 lab=VSSA}
T {W/L 8/1: mirror cascode for first-stage gain} 660 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 260 0 0 {name=M15 L=1 W=8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l33 lab=N1}
C {lab_pin.sym} 1220 290 0 1 {name=l34 lab=N1B}
C {lab_pin.sym} 1180 260 0 0 {name=l35 lab=VCN}
C {lab_pin.sym} 1220 260 0 1 {name=l36 lab=VSSA}
T {W/L 8/1: mirror cascode for first-stage gain} 1260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 260 0 0 {name=M16 L=4 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l37 lab=VCN}
C {lab_pin.sym} 1820 290 0 1 {name=l38 lab=VSSA}
C {lab_pin.sym} 1780 260 0 0 {name=l39 lab=VCN}
C {lab_pin.sym} 1820 260 0 1 {name=l40 lab=VSSA}
T {W/L 0.5/4: cascode bias, strong inversion} 1860 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 260 0 0 {name=M17 L=4 W=2 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 230 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 2420 290 0 1 {name=l42 lab=VCN}
C {lab_pin.sym} 2380 260 0 0 {name=l43 lab=IB}
C {lab_pin.sym} 2420 260 0 1 {name=l44 lab=VDDA}
T {W/L 2/4 x2: cascode bias, 2 uA} 2460 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 260 0 0 {name=M8 L=2 W=80 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 230 0 1 {name=l45 lab=OUT}
C {lab_pin.sym} 3020 290 0 1 {name=l46 lab=VSSA}
C {lab_pin.sym} 2980 260 0 0 {name=l47 lab=N1}
C {lab_pin.sym} 3020 260 0 1 {name=l48 lab=VSSA}
T {W/L 80/2: second stage, density of the load, 40 uA} 3060 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M9 L=4 W=2 nf=1 mult=40 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 20 550 0 1 {name=l50 lab=OUT}
C {lab_pin.sym} -20 520 0 0 {name=l51 lab=IB}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=VDDA}
T {W/L 2/4 x40: second stage source, 40 uA} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 520 0 0 {name=C1 model=cap_mim_m3_1 W=29.4 L=29.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 490 0 1 {name=l53 lab=NZ}
C {lab_pin.sym} 600 550 0 1 {name=l54 lab=OUT}
T {W/L 29.4/29.4: Miller capacitor, 1.73 pF, so the first stage slews before the output stage does and no step overshoots} 660 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 520 0 0 {name=R1 W=1.41 L=16.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 490 0 1 {name=l55 lab=N1}
C {lab_pin.sym} 1200 550 0 1 {name=l56 lab=NZ}
C {lab_pin.sym} 1180 520 0 0 {name=l57 lab=VSSA}
T {W/L 1.41/16.4: zero nulling, 4 kOhm} 1260 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 520 0 0 {name=R2 W=0.69 L=214.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 490 0 1 {name=l58 lab=OUT}
C {lab_pin.sym} 1800 550 0 1 {name=l59 lab=FB}
C {lab_pin.sym} 1780 520 0 0 {name=l60 lab=VSSA}
T {W/L 0.69/214.9: feedback unit, 100 kOhm} 1860 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 520 0 0 {name=R3 W=0.69 L=214.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 490 0 1 {name=l61 lab=FB}
C {lab_pin.sym} 2400 550 0 1 {name=l62 lab=VSSA}
C {lab_pin.sym} 2380 520 0 0 {name=l63 lab=VSSA}
T {W/L 0.69/214.9: feedback unit, 100 kOhm} 2460 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 520 0 0 {name=M10 L=0.5 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 490 0 1 {name=l64 lab=OUT}
C {lab_pin.sym} 3020 550 0 1 {name=l65 lab=VSSA}
C {lab_pin.sym} 2980 520 0 0 {name=l66 lab=ENB}
C {lab_pin.sym} 3020 520 0 1 {name=l67 lab=VSSA}
T {W/L 2/0.5: output pulled low in power-down} 3060 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l68 lab=VDDA}
C {lab_pin.sym} 20 810 0 1 {name=l69 lab=N1}
C {lab_pin.sym} -20 780 0 0 {name=l70 lab=EN}
C {lab_pin.sym} 20 780 0 1 {name=l71 lab=VDDA}
T {W/L 0.42/0.15: holds the output nfet on in power-down, so VOUT starts from 0 V and not from a pulse of M9} 60 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 780 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 750 0 1 {name=l72 lab=VDDA}
C {lab_pin.sym} 620 810 0 1 {name=l73 lab=ENB}
C {lab_pin.sym} 580 780 0 0 {name=l74 lab=EN}
C {lab_pin.sym} 620 780 0 1 {name=l75 lab=VDDA}
T {W/L 0.84/0.15: enable inverter} 660 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l76 lab=ENB}
C {lab_pin.sym} 1220 810 0 1 {name=l77 lab=VSSA}
C {lab_pin.sym} 1180 780 0 0 {name=l78 lab=EN}
C {lab_pin.sym} 1220 780 0 1 {name=l79 lab=VSSA}
T {W/L 0.42/0.15: enable inverter} 1260 820 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=IB}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=INP}
C {opin.sym} -400 -200 0 0 {name=p6 lab=OUT}
