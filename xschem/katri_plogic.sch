v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MPIM0 L=0.15 W=1.3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 430 0 1 {name=l2 sig_type=std_logic lab=m0_n}
C {lab_pin.sym} 380 400 0 0 {name=l3 sig_type=std_logic lab=M0}
C {lab_pin.sym} 420 400 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {logic W/L 0.65/0.15 n, 1.3/0.15 p, stacks widened} 430 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=MNIM0 L=0.15 W=0.65 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l5 sig_type=std_logic lab=m0_n}
C {lab_pin.sym} 740 430 0 1 {name=l6 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 700 400 0 0 {name=l7 sig_type=std_logic lab=M0}
C {lab_pin.sym} 740 400 0 1 {name=l8 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 660 0 0 {name=MPIM1 L=0.15 W=1.3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 690 0 1 {name=l10 sig_type=std_logic lab=m1_n}
C {lab_pin.sym} 380 660 0 0 {name=l11 sig_type=std_logic lab=M1}
C {lab_pin.sym} 420 660 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 720 660 0 0 {name=MNIM1 L=0.15 W=0.65 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 630 0 1 {name=l13 sig_type=std_logic lab=m1_n}
C {lab_pin.sym} 740 690 0 1 {name=l14 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 700 660 0 0 {name=l15 sig_type=std_logic lab=M1}
C {lab_pin.sym} 740 660 0 1 {name=l16 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 920 0 0 {name=MPRS10 L=0.15 W=2.6 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 890 0 1 {name=l17 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 950 0 1 {name=l18 sig_type=std_logic lab=s1_ps0}
C {lab_pin.sym} 380 920 0 0 {name=l19 sig_type=std_logic lab=m0_n}
C {lab_pin.sym} 420 920 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 720 920 0 0 {name=MPRS11 L=0.15 W=2.6 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 890 0 1 {name=l21 sig_type=std_logic lab=s1_ps0}
C {lab_pin.sym} 740 950 0 1 {name=l22 sig_type=std_logic lab=s1}
C {lab_pin.sym} 700 920 0 0 {name=l23 sig_type=std_logic lab=M1}
C {lab_pin.sym} 740 920 0 1 {name=l24 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1040 920 0 0 {name=MNRS10 L=0.15 W=0.65 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 890 0 1 {name=l25 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1060 950 0 1 {name=l26 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1020 920 0 0 {name=l27 sig_type=std_logic lab=m0_n}
C {lab_pin.sym} 1060 920 0 1 {name=l28 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1360 920 0 0 {name=MNRS11 L=0.15 W=0.65 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 890 0 1 {name=l29 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1380 950 0 1 {name=l30 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1340 920 0 0 {name=l31 sig_type=std_logic lab=M1}
C {lab_pin.sym} 1380 920 0 1 {name=l32 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 1180 0 0 {name=MPRS20 L=0.15 W=2.6 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1150 0 1 {name=l33 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 1210 0 1 {name=l34 sig_type=std_logic lab=s2_ps0}
C {lab_pin.sym} 380 1180 0 0 {name=l35 sig_type=std_logic lab=M0}
C {lab_pin.sym} 420 1180 0 1 {name=l36 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 720 1180 0 0 {name=MPRS21 L=0.15 W=2.6 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1150 0 1 {name=l37 sig_type=std_logic lab=s2_ps0}
C {lab_pin.sym} 740 1210 0 1 {name=l38 sig_type=std_logic lab=s2}
C {lab_pin.sym} 700 1180 0 0 {name=l39 sig_type=std_logic lab=m1_n}
C {lab_pin.sym} 740 1180 0 1 {name=l40 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1180 0 0 {name=MNRS20 L=0.15 W=0.65 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1150 0 1 {name=l41 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1060 1210 0 1 {name=l42 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1020 1180 0 0 {name=l43 sig_type=std_logic lab=M0}
C {lab_pin.sym} 1060 1180 0 1 {name=l44 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1180 0 0 {name=MNRS21 L=0.15 W=0.65 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1150 0 1 {name=l45 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1380 1210 0 1 {name=l46 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1340 1180 0 0 {name=l47 sig_type=std_logic lab=m1_n}
C {lab_pin.sym} 1380 1180 0 1 {name=l48 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 1440 0 0 {name=MPRS30 L=0.15 W=2.6 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1410 0 1 {name=l49 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 1470 0 1 {name=l50 sig_type=std_logic lab=s3_ps0}
C {lab_pin.sym} 380 1440 0 0 {name=l51 sig_type=std_logic lab=m0_n}
C {lab_pin.sym} 420 1440 0 1 {name=l52 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 720 1440 0 0 {name=MPRS31 L=0.15 W=2.6 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1410 0 1 {name=l53 sig_type=std_logic lab=s3_ps0}
C {lab_pin.sym} 740 1470 0 1 {name=l54 sig_type=std_logic lab=s3}
C {lab_pin.sym} 700 1440 0 0 {name=l55 sig_type=std_logic lab=m1_n}
C {lab_pin.sym} 740 1440 0 1 {name=l56 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1440 0 0 {name=MNRS30 L=0.15 W=0.65 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1410 0 1 {name=l57 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1060 1470 0 1 {name=l58 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1020 1440 0 0 {name=l59 sig_type=std_logic lab=m0_n}
C {lab_pin.sym} 1060 1440 0 1 {name=l60 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1440 0 0 {name=MNRS31 L=0.15 W=0.65 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1410 0 1 {name=l61 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1380 1470 0 1 {name=l62 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1340 1440 0 0 {name=l63 sig_type=std_logic lab=m1_n}
C {lab_pin.sym} 1380 1440 0 1 {name=l64 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 1700 0 0 {name=MPDNZ0 L=0.15 W=1.3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1670 0 1 {name=l65 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 1730 0 1 {name=l66 sig_type=std_logic lab=nonzero}
C {lab_pin.sym} 380 1700 0 0 {name=l67 sig_type=std_logic lab=m0_n}
C {lab_pin.sym} 420 1700 0 1 {name=l68 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 720 1700 0 0 {name=MPDNZ1 L=0.15 W=1.3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1670 0 1 {name=l69 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 740 1730 0 1 {name=l70 sig_type=std_logic lab=nonzero}
C {lab_pin.sym} 700 1700 0 0 {name=l71 sig_type=std_logic lab=m1_n}
C {lab_pin.sym} 740 1700 0 1 {name=l72 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1700 0 0 {name=MNDNZ0 L=0.15 W=1.3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1670 0 1 {name=l73 sig_type=std_logic lab=nonzero}
C {lab_pin.sym} 1060 1730 0 1 {name=l74 sig_type=std_logic lab=nz_ns0}
C {lab_pin.sym} 1020 1700 0 0 {name=l75 sig_type=std_logic lab=m0_n}
C {lab_pin.sym} 1060 1700 0 1 {name=l76 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1700 0 0 {name=MNDNZ1 L=0.15 W=1.3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1670 0 1 {name=l77 sig_type=std_logic lab=nz_ns0}
C {lab_pin.sym} 1380 1730 0 1 {name=l78 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1340 1700 0 0 {name=l79 sig_type=std_logic lab=m1_n}
C {lab_pin.sym} 1380 1700 0 1 {name=l80 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 1960 0 0 {name=MPDSET0 L=0.15 W=1.3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1930 0 1 {name=l81 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 1990 0 1 {name=l82 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 380 1960 0 0 {name=l83 sig_type=std_logic lab=CS}
C {lab_pin.sym} 420 1960 0 1 {name=l84 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 720 1960 0 0 {name=MPDSET1 L=0.15 W=1.3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1930 0 1 {name=l85 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 740 1990 0 1 {name=l86 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 700 1960 0 0 {name=l87 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 740 1960 0 1 {name=l88 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1960 0 0 {name=MPDSET2 L=0.15 W=1.3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1930 0 1 {name=l89 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 1990 0 1 {name=l90 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1020 1960 0 0 {name=l91 sig_type=std_logic lab=nonzero}
C {lab_pin.sym} 1060 1960 0 1 {name=l92 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1960 0 0 {name=MNDSET0 L=0.15 W=1.95 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1930 0 1 {name=l93 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1380 1990 0 1 {name=l94 sig_type=std_logic lab=set_ns0}
C {lab_pin.sym} 1340 1960 0 0 {name=l95 sig_type=std_logic lab=CS}
C {lab_pin.sym} 1380 1960 0 1 {name=l96 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1960 0 0 {name=MNDSET1 L=0.15 W=1.95 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1930 0 1 {name=l97 sig_type=std_logic lab=set_ns0}
C {lab_pin.sym} 1700 1990 0 1 {name=l98 sig_type=std_logic lab=set_ns1}
C {lab_pin.sym} 1660 1960 0 0 {name=l99 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 1700 1960 0 1 {name=l100 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1960 0 0 {name=MNDSET2 L=0.15 W=1.95 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1930 0 1 {name=l101 sig_type=std_logic lab=set_ns1}
C {lab_pin.sym} 2020 1990 0 1 {name=l102 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1980 1960 0 0 {name=l103 sig_type=std_logic lab=nonzero}
C {lab_pin.sym} 2020 1960 0 1 {name=l104 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 2220 0 0 {name=MPDQS0 L=0.15 W=1.3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2190 0 1 {name=l105 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 2250 0 1 {name=l106 sig_type=std_logic lab=start}
C {lab_pin.sym} 380 2220 0 0 {name=l107 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 420 2220 0 1 {name=l108 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 720 2220 0 0 {name=MPDQS1 L=0.15 W=1.3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2190 0 1 {name=l109 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 740 2250 0 1 {name=l110 sig_type=std_logic lab=start}
C {lab_pin.sym} 700 2220 0 0 {name=l111 sig_type=std_logic lab=start_n}
C {lab_pin.sym} 740 2220 0 1 {name=l112 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2220 0 0 {name=MNDQS0 L=0.15 W=1.3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2190 0 1 {name=l113 sig_type=std_logic lab=start}
C {lab_pin.sym} 1060 2250 0 1 {name=l114 sig_type=std_logic lab=qs_ns0}
C {lab_pin.sym} 1020 2220 0 0 {name=l115 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1060 2220 0 1 {name=l116 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2220 0 0 {name=MNDQS1 L=0.15 W=1.3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2190 0 1 {name=l117 sig_type=std_logic lab=qs_ns0}
C {lab_pin.sym} 1380 2250 0 1 {name=l118 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1340 2220 0 0 {name=l119 sig_type=std_logic lab=start_n}
C {lab_pin.sym} 1380 2220 0 1 {name=l120 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 2480 0 0 {name=MPDQSB0 L=0.15 W=1.3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2450 0 1 {name=l121 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 2510 0 1 {name=l122 sig_type=std_logic lab=start_n}
C {lab_pin.sym} 380 2480 0 0 {name=l123 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 420 2480 0 1 {name=l124 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 720 2480 0 0 {name=MPDQSB1 L=0.15 W=1.3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2450 0 1 {name=l125 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 740 2510 0 1 {name=l126 sig_type=std_logic lab=start_n}
C {lab_pin.sym} 700 2480 0 0 {name=l127 sig_type=std_logic lab=start}
C {lab_pin.sym} 740 2480 0 1 {name=l128 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2480 0 0 {name=MNDQSB0 L=0.15 W=1.3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2450 0 1 {name=l129 sig_type=std_logic lab=start_n}
C {lab_pin.sym} 1060 2510 0 1 {name=l130 sig_type=std_logic lab=qsb_ns0}
C {lab_pin.sym} 1020 2480 0 0 {name=l131 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 1060 2480 0 1 {name=l132 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2480 0 0 {name=MNDQSB1 L=0.15 W=1.3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2450 0 1 {name=l133 sig_type=std_logic lab=qsb_ns0}
C {lab_pin.sym} 1380 2510 0 1 {name=l134 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1340 2480 0 0 {name=l135 sig_type=std_logic lab=start}
C {lab_pin.sym} 1380 2480 0 1 {name=l136 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 2740 0 0 {name=MNE1a L=0.15 W=1.95 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2710 0 1 {name=l137 sig_type=std_logic lab=end_n}
C {lab_pin.sym} 420 2770 0 1 {name=l138 sig_type=std_logic lab=e1}
C {lab_pin.sym} 380 2740 0 0 {name=l139 sig_type=std_logic lab=C1}
C {lab_pin.sym} 420 2740 0 1 {name=l140 sig_type=std_logic lab=VSSA}
T {end select: 3-high stacks at 3x width} 430 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2740 0 0 {name=MNE1b L=0.15 W=1.95 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2710 0 1 {name=l141 sig_type=std_logic lab=e1}
C {lab_pin.sym} 740 2770 0 1 {name=l142 sig_type=std_logic lab=e0}
C {lab_pin.sym} 700 2740 0 0 {name=l143 sig_type=std_logic lab=s1}
C {lab_pin.sym} 740 2740 0 1 {name=l144 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2740 0 0 {name=MNE2a L=0.15 W=1.95 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2710 0 1 {name=l145 sig_type=std_logic lab=end_n}
C {lab_pin.sym} 1060 2770 0 1 {name=l146 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1020 2740 0 0 {name=l147 sig_type=std_logic lab=C2}
C {lab_pin.sym} 1060 2740 0 1 {name=l148 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2740 0 0 {name=MNE2b L=0.15 W=1.95 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2710 0 1 {name=l149 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1380 2770 0 1 {name=l150 sig_type=std_logic lab=e0}
C {lab_pin.sym} 1340 2740 0 0 {name=l151 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1380 2740 0 1 {name=l152 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2740 0 0 {name=MNE3a L=0.15 W=1.95 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2710 0 1 {name=l153 sig_type=std_logic lab=end_n}
C {lab_pin.sym} 1700 2770 0 1 {name=l154 sig_type=std_logic lab=e3}
C {lab_pin.sym} 1660 2740 0 0 {name=l155 sig_type=std_logic lab=C3}
C {lab_pin.sym} 1700 2740 0 1 {name=l156 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2740 0 0 {name=MNE3b L=0.15 W=1.95 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2710 0 1 {name=l157 sig_type=std_logic lab=e3}
C {lab_pin.sym} 2020 2770 0 1 {name=l158 sig_type=std_logic lab=e0}
C {lab_pin.sym} 1980 2740 0 0 {name=l159 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2020 2740 0 1 {name=l160 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2320 2740 0 0 {name=MNEARM L=0.15 W=1.95 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2340 2710 0 1 {name=l161 sig_type=std_logic lab=e0}
C {lab_pin.sym} 2340 2770 0 1 {name=l162 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2300 2740 0 0 {name=l163 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 2340 2740 0 1 {name=l164 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 3000 0 0 {name=MPEARM L=0.15 W=1.3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2970 0 1 {name=l165 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 3030 0 1 {name=l166 sig_type=std_logic lab=end_n}
C {lab_pin.sym} 380 3000 0 0 {name=l167 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 420 3000 0 1 {name=l168 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 720 3000 0 0 {name=MPE1a L=0.15 W=3.9 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2970 0 1 {name=l169 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 740 3030 0 1 {name=l170 sig_type=std_logic lab=u1}
C {lab_pin.sym} 700 3000 0 0 {name=l171 sig_type=std_logic lab=C1}
C {lab_pin.sym} 740 3000 0 1 {name=l172 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1040 3000 0 0 {name=MPE1b L=0.15 W=3.9 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2970 0 1 {name=l173 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 3030 0 1 {name=l174 sig_type=std_logic lab=u1}
C {lab_pin.sym} 1020 3000 0 0 {name=l175 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1060 3000 0 1 {name=l176 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1360 3000 0 0 {name=MPE2a L=0.15 W=3.9 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2970 0 1 {name=l177 sig_type=std_logic lab=u1}
C {lab_pin.sym} 1380 3030 0 1 {name=l178 sig_type=std_logic lab=u2}
C {lab_pin.sym} 1340 3000 0 0 {name=l179 sig_type=std_logic lab=C2}
C {lab_pin.sym} 1380 3000 0 1 {name=l180 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1680 3000 0 0 {name=MPE2b L=0.15 W=3.9 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2970 0 1 {name=l181 sig_type=std_logic lab=u1}
C {lab_pin.sym} 1700 3030 0 1 {name=l182 sig_type=std_logic lab=u2}
C {lab_pin.sym} 1660 3000 0 0 {name=l183 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1700 3000 0 1 {name=l184 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3000 0 0 {name=MPE3a L=0.15 W=3.9 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2970 0 1 {name=l185 sig_type=std_logic lab=u2}
C {lab_pin.sym} 2020 3030 0 1 {name=l186 sig_type=std_logic lab=end_n}
C {lab_pin.sym} 1980 3000 0 0 {name=l187 sig_type=std_logic lab=C3}
C {lab_pin.sym} 2020 3000 0 1 {name=l188 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2320 3000 0 0 {name=MPE3b L=0.15 W=3.9 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2340 2970 0 1 {name=l189 sig_type=std_logic lab=u2}
C {lab_pin.sym} 2340 3030 0 1 {name=l190 sig_type=std_logic lab=end_n}
C {lab_pin.sym} 2300 3000 0 0 {name=l191 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2340 3000 0 1 {name=l192 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 3260 0 0 {name=MPDQE0 L=0.15 W=1.3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3230 0 1 {name=l193 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 3290 0 1 {name=l194 sig_type=std_logic lab=end}
C {lab_pin.sym} 380 3260 0 0 {name=l195 sig_type=std_logic lab=end_n}
C {lab_pin.sym} 420 3260 0 1 {name=l196 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 720 3260 0 0 {name=MPDQE1 L=0.15 W=1.3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3230 0 1 {name=l197 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 740 3290 0 1 {name=l198 sig_type=std_logic lab=end}
C {lab_pin.sym} 700 3260 0 0 {name=l199 sig_type=std_logic lab=end_b}
C {lab_pin.sym} 740 3260 0 1 {name=l200 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3260 0 0 {name=MNDQE0 L=0.15 W=1.3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3230 0 1 {name=l201 sig_type=std_logic lab=end}
C {lab_pin.sym} 1060 3290 0 1 {name=l202 sig_type=std_logic lab=qe_ns0}
C {lab_pin.sym} 1020 3260 0 0 {name=l203 sig_type=std_logic lab=end_n}
C {lab_pin.sym} 1060 3260 0 1 {name=l204 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1360 3260 0 0 {name=MNDQE1 L=0.15 W=1.3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 3230 0 1 {name=l205 sig_type=std_logic lab=qe_ns0}
C {lab_pin.sym} 1380 3290 0 1 {name=l206 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1340 3260 0 0 {name=l207 sig_type=std_logic lab=end_b}
C {lab_pin.sym} 1380 3260 0 1 {name=l208 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 3520 0 0 {name=MPDQEB0 L=0.15 W=1.3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3490 0 1 {name=l209 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 3550 0 1 {name=l210 sig_type=std_logic lab=end_b}
C {lab_pin.sym} 380 3520 0 0 {name=l211 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 420 3520 0 1 {name=l212 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 720 3520 0 0 {name=MPDQEB1 L=0.15 W=1.3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3490 0 1 {name=l213 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 740 3550 0 1 {name=l214 sig_type=std_logic lab=end_b}
C {lab_pin.sym} 700 3520 0 0 {name=l215 sig_type=std_logic lab=end}
C {lab_pin.sym} 740 3520 0 1 {name=l216 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3520 0 0 {name=MNDQEB0 L=0.15 W=1.3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3490 0 1 {name=l217 sig_type=std_logic lab=end_b}
C {lab_pin.sym} 1060 3550 0 1 {name=l218 sig_type=std_logic lab=qeb_ns0}
C {lab_pin.sym} 1020 3520 0 0 {name=l219 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 1060 3520 0 1 {name=l220 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1360 3520 0 0 {name=MNDQEB1 L=0.15 W=1.3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 3490 0 1 {name=l221 sig_type=std_logic lab=qeb_ns0}
C {lab_pin.sym} 1380 3550 0 1 {name=l222 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1340 3520 0 0 {name=l223 sig_type=std_logic lab=end}
C {lab_pin.sym} 1380 3520 0 1 {name=l224 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 3780 0 0 {name=MPRPX0 L=0.15 W=2.6 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3750 0 1 {name=l225 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 3810 0 1 {name=l226 sig_type=std_logic lab=px_ps0}
C {lab_pin.sym} 380 3780 0 0 {name=l227 sig_type=std_logic lab=start_n}
C {lab_pin.sym} 420 3780 0 1 {name=l228 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 720 3780 0 0 {name=MPRPX1 L=0.15 W=2.6 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3750 0 1 {name=l229 sig_type=std_logic lab=px_ps0}
C {lab_pin.sym} 740 3810 0 1 {name=l230 sig_type=std_logic lab=pulse_x}
C {lab_pin.sym} 700 3780 0 0 {name=l231 sig_type=std_logic lab=end}
C {lab_pin.sym} 740 3780 0 1 {name=l232 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3780 0 0 {name=MNRPX0 L=0.15 W=0.65 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3750 0 1 {name=l233 sig_type=std_logic lab=pulse_x}
C {lab_pin.sym} 1060 3810 0 1 {name=l234 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1020 3780 0 0 {name=l235 sig_type=std_logic lab=start_n}
C {lab_pin.sym} 1060 3780 0 1 {name=l236 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1360 3780 0 0 {name=MNRPX1 L=0.15 W=0.65 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 3750 0 1 {name=l237 sig_type=std_logic lab=pulse_x}
C {lab_pin.sym} 1380 3810 0 1 {name=l238 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1340 3780 0 0 {name=l239 sig_type=std_logic lab=end}
C {lab_pin.sym} 1380 3780 0 1 {name=l240 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 4040 0 0 {name=MPIPY L=0.15 W=1.3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 4010 0 1 {name=l241 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 4070 0 1 {name=l242 sig_type=std_logic lab=pulse_y}
C {lab_pin.sym} 380 4040 0 0 {name=l243 sig_type=std_logic lab=pulse_x}
C {lab_pin.sym} 420 4040 0 1 {name=l244 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 720 4040 0 0 {name=MNIPY L=0.15 W=0.65 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 4010 0 1 {name=l245 sig_type=std_logic lab=pulse_y}
C {lab_pin.sym} 740 4070 0 1 {name=l246 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 700 4040 0 0 {name=l247 sig_type=std_logic lab=pulse_x}
C {lab_pin.sym} 740 4040 0 1 {name=l248 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 4300 0 0 {name=MPIPZ L=0.15 W=3.9 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 4270 0 1 {name=l249 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 4330 0 1 {name=l250 sig_type=std_logic lab=PULSE}
C {lab_pin.sym} 380 4300 0 0 {name=l251 sig_type=std_logic lab=pulse_y}
C {lab_pin.sym} 420 4300 0 1 {name=l252 sig_type=std_logic lab=VDDA}
T {output W/L 1.95/3.9: drives the core's two AOI inputs and wire} 430 4340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 4300 0 0 {name=MNIPZ L=0.15 W=1.95 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 4270 0 1 {name=l253 sig_type=std_logic lab=PULSE}
C {lab_pin.sym} 740 4330 0 1 {name=l254 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 700 4300 0 0 {name=l255 sig_type=std_logic lab=pulse_y}
C {lab_pin.sym} 740 4300 0 1 {name=l256 sig_type=std_logic lab=VSSA}
C {iopin.sym} 40 400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 40 440 0 0 {name=p2 lab=VSSA}
C {ipin.sym} 40 480 0 0 {name=p3 lab=ARM}
C {ipin.sym} 40 520 0 0 {name=p4 lab=M0}
C {ipin.sym} 40 560 0 0 {name=p5 lab=M1}
C {ipin.sym} 40 600 0 0 {name=p6 lab=CS}
C {ipin.sym} 40 640 0 0 {name=p7 lab=C1}
C {ipin.sym} 40 680 0 0 {name=p8 lab=C2}
C {ipin.sym} 40 720 0 0 {name=p9 lab=C3}
C {opin.sym} 40 760 0 0 {name=p10 lab=PULSE}
