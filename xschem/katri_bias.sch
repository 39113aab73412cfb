v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=NB}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=EN}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {W/L 4/0.5: enable switch, 20 mV drop} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2 L=4 W=2 nf=1 mult=5 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=NB}
C {lab_pin.sym} 620 30 0 1 {name=l6 lab=VSSA}
C {lab_pin.sym} 580 0 0 0 {name=l7 lab=NB}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=VSSA}
T {W/L 2/4 x5: input diode, 10 uA} 660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M3 L=0.5 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 lab=NB}
C {lab_pin.sym} 1220 30 0 1 {name=l10 lab=VSSA}
C {lab_pin.sym} 1180 0 0 0 {name=l11 lab=ENB}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=VSSA}
T {W/L 1/0.5: gate clamp in power-down} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 1820 30 0 1 {name=l14 lab=ENB}
C {lab_pin.sym} 1780 0 0 0 {name=l15 lab=EN}
C {lab_pin.sym} 1820 0 0 1 {name=l16 lab=VDDA}
T {W/L 1/0.15: enable inverter} 1860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M5 L=0.15 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l17 lab=ENB}
C {lab_pin.sym} 2420 30 0 1 {name=l18 lab=VSSA}
C {lab_pin.sym} 2380 0 0 0 {name=l19 lab=EN}
C {lab_pin.sym} 2420 0 0 1 {name=l20 lab=VSSA}
T {W/L 0.5/0.15: enable inverter} 2460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=M6 L=4 W=2 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l21 lab=IB_SBUF}
C {lab_pin.sym} 3020 30 0 1 {name=l22 lab=VSSA}
C {lab_pin.sym} 2980 0 0 0 {name=l23 lab=NB}
C {lab_pin.sym} 3020 0 0 1 {name=l24 lab=VSSA}
T {W/L 2/4 x2: 4 uA sink, long L for output resistance} 3060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M7 L=4 W=2 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=IB_OBUF}
C {lab_pin.sym} 20 290 0 1 {name=l26 lab=VSSA}
C {lab_pin.sym} -20 260 0 0 {name=l27 lab=NB}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VSSA}
T {W/L 2/4 x2: 4 uA sink, long L for output resistance} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=M8 L=4 W=2 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l29 lab=IB_CMP0}
C {lab_pin.sym} 620 290 0 1 {name=l30 lab=VSSA}
C {lab_pin.sym} 580 260 0 0 {name=l31 lab=NB}
C {lab_pin.sym} 620 260 0 1 {name=l32 lab=VSSA}
T {W/L 2/4 x2: 4 uA sink, long L for output resistance} 660 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=M9 L=4 W=2 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l33 lab=IB_CMP1}
C {lab_pin.sym} 1220 290 0 1 {name=l34 lab=VSSA}
C {lab_pin.sym} 1180 260 0 0 {name=l35 lab=NB}
C {lab_pin.sym} 1220 260 0 1 {name=l36 lab=VSSA}
T {W/L 2/4 x2: 4 uA sink, long L for output resistance} 1260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=M10 L=4 W=2 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l37 lab=IB_CMP2}
C {lab_pin.sym} 1820 290 0 1 {name=l38 lab=VSSA}
C {lab_pin.sym} 1780 260 0 0 {name=l39 lab=NB}
C {lab_pin.sym} 1820 260 0 1 {name=l40 lab=VSSA}
T {W/L 2/4 x2: 4 uA sink, long L for output resistance} 1860 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 260 0 0 {name=M11 L=4 W=2 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 230 0 1 {name=l41 lab=IB_CMP3}
C {lab_pin.sym} 2420 290 0 1 {name=l42 lab=VSSA}
C {lab_pin.sym} 2380 260 0 0 {name=l43 lab=NB}
C {lab_pin.sym} 2420 260 0 1 {name=l44 lab=VSSA}
T {W/L 2/4 x2: 4 uA sink, long L for output resistance} 2460 300 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=EN}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=IB_SBUF}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=IB_OBUF}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=IB_CMP0}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=IB_CMP1}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=IB_CMP2}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=IB_CMP3}
