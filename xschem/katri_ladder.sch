v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MEN L=0.15 W=128 nf=32 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l1 sig_type=std_logic lab=bot}
C {lab_pin.sym} 420 430 0 1 {name=l2 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 380 400 0 0 {name=l3 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 400 0 1 {name=l4 sig_type=std_logic lab=VSSA}
T {W/L 128/0.15, 32 fingers: 6 ohm, taps move 0.05 mV (0.02 %)} 430 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 660 0 0 {name=R1 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 630 0 1 {name=l5 sig_type=std_logic lab=k1}
C {lab_pin.sym} 400 690 0 1 {name=l6 sig_type=std_logic lab=bot}
C {lab_pin.sym} 380 660 0 0 {name=l7 sig_type=std_logic lab=VSSA}
T {W/L 4.23/37.8: unit u about 3.1k, 64u, 9 uA. Three times the 1.41/12.6 unit in each side, so tap sigma is 0.05 %, within 0.2 % over 30 samples} 430 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 660 0 0 {name=R2 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 630 0 1 {name=l8 sig_type=std_logic lab=k2}
C {lab_pin.sym} 720 690 0 1 {name=l9 sig_type=std_logic lab=k1}
C {lab_pin.sym} 700 660 0 0 {name=l10 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1040 660 0 0 {name=R3 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 630 0 1 {name=l11 sig_type=std_logic lab=k3}
C {lab_pin.sym} 1040 690 0 1 {name=l12 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1020 660 0 0 {name=l13 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1360 660 0 0 {name=R4 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1360 630 0 1 {name=l14 sig_type=std_logic lab=k4}
C {lab_pin.sym} 1360 690 0 1 {name=l15 sig_type=std_logic lab=k3}
C {lab_pin.sym} 1340 660 0 0 {name=l16 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1680 660 0 0 {name=R5 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 630 0 1 {name=l17 sig_type=std_logic lab=k5}
C {lab_pin.sym} 1680 690 0 1 {name=l18 sig_type=std_logic lab=k4}
C {lab_pin.sym} 1660 660 0 0 {name=l19 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2000 660 0 0 {name=R6 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 630 0 1 {name=l20 sig_type=std_logic lab=k6}
C {lab_pin.sym} 2000 690 0 1 {name=l21 sig_type=std_logic lab=k5}
C {lab_pin.sym} 1980 660 0 0 {name=l22 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2320 660 0 0 {name=R7 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2320 630 0 1 {name=l23 sig_type=std_logic lab=k7}
C {lab_pin.sym} 2320 690 0 1 {name=l24 sig_type=std_logic lab=k6}
C {lab_pin.sym} 2300 660 0 0 {name=l25 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2640 660 0 0 {name=R8 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2640 630 0 1 {name=l26 sig_type=std_logic lab=k8}
C {lab_pin.sym} 2640 690 0 1 {name=l27 sig_type=std_logic lab=k7}
C {lab_pin.sym} 2620 660 0 0 {name=l28 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 400 920 0 0 {name=R9 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 890 0 1 {name=l29 sig_type=std_logic lab=k9}
C {lab_pin.sym} 400 950 0 1 {name=l30 sig_type=std_logic lab=k8}
C {lab_pin.sym} 380 920 0 0 {name=l31 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 720 920 0 0 {name=R10 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 890 0 1 {name=l32 sig_type=std_logic lab=k10}
C {lab_pin.sym} 720 950 0 1 {name=l33 sig_type=std_logic lab=k9}
C {lab_pin.sym} 700 920 0 0 {name=l34 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1040 920 0 0 {name=R11_11 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 890 0 1 {name=l35 sig_type=std_logic lab=k10_1}
C {lab_pin.sym} 1040 950 0 1 {name=l36 sig_type=std_logic lab=k10}
C {lab_pin.sym} 1020 920 0 0 {name=l37 sig_type=std_logic lab=VSSA}
T {4 units in parallel: u/4. VTS at 11 units, half a unit over 10.5: every pulse ends that much sooner, which cancels the pre-step error of the drawn core (k_s)} 1070 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 920 0 0 {name=R11_12 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1360 890 0 1 {name=l38 sig_type=std_logic lab=k10_1}
C {lab_pin.sym} 1360 950 0 1 {name=l39 sig_type=std_logic lab=k10}
C {lab_pin.sym} 1340 920 0 0 {name=l40 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1680 920 0 0 {name=R11_13 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 890 0 1 {name=l41 sig_type=std_logic lab=k10_1}
C {lab_pin.sym} 1680 950 0 1 {name=l42 sig_type=std_logic lab=k10}
C {lab_pin.sym} 1660 920 0 0 {name=l43 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2000 920 0 0 {name=R11_14 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 890 0 1 {name=l44 sig_type=std_logic lab=k10_1}
C {lab_pin.sym} 2000 950 0 1 {name=l45 sig_type=std_logic lab=k10}
C {lab_pin.sym} 1980 920 0 0 {name=l46 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2320 920 0 0 {name=R11_21 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2320 890 0 1 {name=l47 sig_type=std_logic lab=k10_2}
C {lab_pin.sym} 2320 950 0 1 {name=l48 sig_type=std_logic lab=k10_1}
C {lab_pin.sym} 2300 920 0 0 {name=l49 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2640 920 0 0 {name=R11_22 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2640 890 0 1 {name=l50 sig_type=std_logic lab=k10_2}
C {lab_pin.sym} 2640 950 0 1 {name=l51 sig_type=std_logic lab=k10_1}
C {lab_pin.sym} 2620 920 0 0 {name=l52 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 400 1180 0 0 {name=R11_23 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1150 0 1 {name=l53 sig_type=std_logic lab=k10_2}
C {lab_pin.sym} 400 1210 0 1 {name=l54 sig_type=std_logic lab=k10_1}
C {lab_pin.sym} 380 1180 0 0 {name=l55 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 720 1180 0 0 {name=R11_24 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 1150 0 1 {name=l56 sig_type=std_logic lab=k10_2}
C {lab_pin.sym} 720 1210 0 1 {name=l57 sig_type=std_logic lab=k10_1}
C {lab_pin.sym} 700 1180 0 0 {name=l58 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1040 1180 0 0 {name=R11_31 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1150 0 1 {name=l59 sig_type=std_logic lab=k10_3}
C {lab_pin.sym} 1040 1210 0 1 {name=l60 sig_type=std_logic lab=k10_2}
C {lab_pin.sym} 1020 1180 0 0 {name=l61 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1360 1180 0 0 {name=R11_32 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1360 1150 0 1 {name=l62 sig_type=std_logic lab=k10_3}
C {lab_pin.sym} 1360 1210 0 1 {name=l63 sig_type=std_logic lab=k10_2}
C {lab_pin.sym} 1340 1180 0 0 {name=l64 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1680 1180 0 0 {name=R11_33 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1150 0 1 {name=l65 sig_type=std_logic lab=k10_3}
C {lab_pin.sym} 1680 1210 0 1 {name=l66 sig_type=std_logic lab=k10_2}
C {lab_pin.sym} 1660 1180 0 0 {name=l67 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2000 1180 0 0 {name=R11_34 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1150 0 1 {name=l68 sig_type=std_logic lab=k10_3}
C {lab_pin.sym} 2000 1210 0 1 {name=l69 sig_type=std_logic lab=k10_2}
C {lab_pin.sym} 1980 1180 0 0 {name=l70 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2320 1180 0 0 {name=R11_41 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2320 1150 0 1 {name=l71 sig_type=std_logic lab=VTS}
C {lab_pin.sym} 2320 1210 0 1 {name=l72 sig_type=std_logic lab=k10_3}
C {lab_pin.sym} 2300 1180 0 0 {name=l73 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2640 1180 0 0 {name=R11_42 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2640 1150 0 1 {name=l74 sig_type=std_logic lab=VTS}
C {lab_pin.sym} 2640 1210 0 1 {name=l75 sig_type=std_logic lab=k10_3}
C {lab_pin.sym} 2620 1180 0 0 {name=l76 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 400 1440 0 0 {name=R11_43 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1410 0 1 {name=l77 sig_type=std_logic lab=VTS}
C {lab_pin.sym} 400 1470 0 1 {name=l78 sig_type=std_logic lab=k10_3}
C {lab_pin.sym} 380 1440 0 0 {name=l79 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 720 1440 0 0 {name=R11_44 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 1410 0 1 {name=l80 sig_type=std_logic lab=VTS}
C {lab_pin.sym} 720 1470 0 1 {name=l81 sig_type=std_logic lab=k10_3}
C {lab_pin.sym} 700 1440 0 0 {name=l82 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 400 1700 0 0 {name=R12 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1670 0 1 {name=l83 sig_type=std_logic lab=k12}
C {lab_pin.sym} 400 1730 0 1 {name=l84 sig_type=std_logic lab=VTS}
C {lab_pin.sym} 380 1700 0 0 {name=l85 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 720 1700 0 0 {name=R13 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 1670 0 1 {name=l86 sig_type=std_logic lab=k13}
C {lab_pin.sym} 720 1730 0 1 {name=l87 sig_type=std_logic lab=k12}
C {lab_pin.sym} 700 1700 0 0 {name=l88 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1040 1700 0 0 {name=R14_11 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1670 0 1 {name=l89 sig_type=std_logic lab=VT1}
C {lab_pin.sym} 1040 1730 0 1 {name=l90 sig_type=std_logic lab=k13}
C {lab_pin.sym} 1020 1700 0 0 {name=l91 sig_type=std_logic lab=VSSA}
T {2 units in parallel: u/2} 1070 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 1700 0 0 {name=R14_12 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1360 1670 0 1 {name=l92 sig_type=std_logic lab=VT1}
C {lab_pin.sym} 1360 1730 0 1 {name=l93 sig_type=std_logic lab=k13}
C {lab_pin.sym} 1340 1700 0 0 {name=l94 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1680 1700 0 0 {name=R14_21 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1670 0 1 {name=l95 sig_type=std_logic lab=k14}
C {lab_pin.sym} 1680 1730 0 1 {name=l96 sig_type=std_logic lab=VT1}
C {lab_pin.sym} 1660 1700 0 0 {name=l97 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2000 1700 0 0 {name=R14_22 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1670 0 1 {name=l98 sig_type=std_logic lab=k14}
C {lab_pin.sym} 2000 1730 0 1 {name=l99 sig_type=std_logic lab=VT1}
C {lab_pin.sym} 1980 1700 0 0 {name=l100 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 400 1960 0 0 {name=R15 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1930 0 1 {name=l101 sig_type=std_logic lab=k15}
C {lab_pin.sym} 400 1990 0 1 {name=l102 sig_type=std_logic lab=k14}
C {lab_pin.sym} 380 1960 0 0 {name=l103 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 720 1960 0 0 {name=R16 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 1930 0 1 {name=l104 sig_type=std_logic lab=k16}
C {lab_pin.sym} 720 1990 0 1 {name=l105 sig_type=std_logic lab=k15}
C {lab_pin.sym} 700 1960 0 0 {name=l106 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1040 1960 0 0 {name=R17 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1930 0 1 {name=l107 sig_type=std_logic lab=VT2}
C {lab_pin.sym} 1040 1990 0 1 {name=l108 sig_type=std_logic lab=k16}
C {lab_pin.sym} 1020 1960 0 0 {name=l109 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1360 1960 0 0 {name=R18 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1360 1930 0 1 {name=l110 sig_type=std_logic lab=k18}
C {lab_pin.sym} 1360 1990 0 1 {name=l111 sig_type=std_logic lab=VT2}
C {lab_pin.sym} 1340 1960 0 0 {name=l112 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1680 1960 0 0 {name=R19 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1930 0 1 {name=l113 sig_type=std_logic lab=k19}
C {lab_pin.sym} 1680 1990 0 1 {name=l114 sig_type=std_logic lab=k18}
C {lab_pin.sym} 1660 1960 0 0 {name=l115 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2000 1960 0 0 {name=R20 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1930 0 1 {name=l116 sig_type=std_logic lab=k20}
C {lab_pin.sym} 2000 1990 0 1 {name=l117 sig_type=std_logic lab=k19}
C {lab_pin.sym} 1980 1960 0 0 {name=l118 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2320 1960 0 0 {name=R21_11 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2320 1930 0 1 {name=l119 sig_type=std_logic lab=VT3}
C {lab_pin.sym} 2320 1990 0 1 {name=l120 sig_type=std_logic lab=k20}
C {lab_pin.sym} 2300 1960 0 0 {name=l121 sig_type=std_logic lab=VSSA}
T {2 units in parallel: u/2} 2350 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2640 1960 0 0 {name=R21_12 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2640 1930 0 1 {name=l122 sig_type=std_logic lab=VT3}
C {lab_pin.sym} 2640 1990 0 1 {name=l123 sig_type=std_logic lab=k20}
C {lab_pin.sym} 2620 1960 0 0 {name=l124 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 400 2220 0 0 {name=R21_21 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2190 0 1 {name=l125 sig_type=std_logic lab=k21}
C {lab_pin.sym} 400 2250 0 1 {name=l126 sig_type=std_logic lab=VT3}
C {lab_pin.sym} 380 2220 0 0 {name=l127 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 720 2220 0 0 {name=R21_22 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 2190 0 1 {name=l128 sig_type=std_logic lab=k21}
C {lab_pin.sym} 720 2250 0 1 {name=l129 sig_type=std_logic lab=VT3}
C {lab_pin.sym} 700 2220 0 0 {name=l130 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 400 2480 0 0 {name=R22 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2450 0 1 {name=l131 sig_type=std_logic lab=k22}
C {lab_pin.sym} 400 2510 0 1 {name=l132 sig_type=std_logic lab=k21}
C {lab_pin.sym} 380 2480 0 0 {name=l133 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 720 2480 0 0 {name=R23 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 2450 0 1 {name=l134 sig_type=std_logic lab=k23}
C {lab_pin.sym} 720 2510 0 1 {name=l135 sig_type=std_logic lab=k22}
C {lab_pin.sym} 700 2480 0 0 {name=l136 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1040 2480 0 0 {name=R24 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 2450 0 1 {name=l137 sig_type=std_logic lab=k24}
C {lab_pin.sym} 1040 2510 0 1 {name=l138 sig_type=std_logic lab=k23}
C {lab_pin.sym} 1020 2480 0 0 {name=l139 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1360 2480 0 0 {name=R25 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1360 2450 0 1 {name=l140 sig_type=std_logic lab=k25}
C {lab_pin.sym} 1360 2510 0 1 {name=l141 sig_type=std_logic lab=k24}
C {lab_pin.sym} 1340 2480 0 0 {name=l142 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1680 2480 0 0 {name=R26 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 2450 0 1 {name=l143 sig_type=std_logic lab=k26}
C {lab_pin.sym} 1680 2510 0 1 {name=l144 sig_type=std_logic lab=k25}
C {lab_pin.sym} 1660 2480 0 0 {name=l145 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2000 2480 0 0 {name=R27 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 2450 0 1 {name=l146 sig_type=std_logic lab=k27}
C {lab_pin.sym} 2000 2510 0 1 {name=l147 sig_type=std_logic lab=k26}
C {lab_pin.sym} 1980 2480 0 0 {name=l148 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2320 2480 0 0 {name=R28 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2320 2450 0 1 {name=l149 sig_type=std_logic lab=k28}
C {lab_pin.sym} 2320 2510 0 1 {name=l150 sig_type=std_logic lab=k27}
C {lab_pin.sym} 2300 2480 0 0 {name=l151 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2640 2480 0 0 {name=R29 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2640 2450 0 1 {name=l152 sig_type=std_logic lab=k29}
C {lab_pin.sym} 2640 2510 0 1 {name=l153 sig_type=std_logic lab=k28}
C {lab_pin.sym} 2620 2480 0 0 {name=l154 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 400 2740 0 0 {name=R30 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2710 0 1 {name=l155 sig_type=std_logic lab=k30}
C {lab_pin.sym} 400 2770 0 1 {name=l156 sig_type=std_logic lab=k29}
C {lab_pin.sym} 380 2740 0 0 {name=l157 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 720 2740 0 0 {name=R31 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 2710 0 1 {name=l158 sig_type=std_logic lab=k31}
C {lab_pin.sym} 720 2770 0 1 {name=l159 sig_type=std_logic lab=k30}
C {lab_pin.sym} 700 2740 0 0 {name=l160 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1040 2740 0 0 {name=R32 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 2710 0 1 {name=l161 sig_type=std_logic lab=k32}
C {lab_pin.sym} 1040 2770 0 1 {name=l162 sig_type=std_logic lab=k31}
C {lab_pin.sym} 1020 2740 0 0 {name=l163 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1360 2740 0 0 {name=R33 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1360 2710 0 1 {name=l164 sig_type=std_logic lab=k33}
C {lab_pin.sym} 1360 2770 0 1 {name=l165 sig_type=std_logic lab=k32}
C {lab_pin.sym} 1340 2740 0 0 {name=l166 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1680 2740 0 0 {name=R34 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 2710 0 1 {name=l167 sig_type=std_logic lab=k34}
C {lab_pin.sym} 1680 2770 0 1 {name=l168 sig_type=std_logic lab=k33}
C {lab_pin.sym} 1660 2740 0 0 {name=l169 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2000 2740 0 0 {name=R35 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 2710 0 1 {name=l170 sig_type=std_logic lab=k35}
C {lab_pin.sym} 2000 2770 0 1 {name=l171 sig_type=std_logic lab=k34}
C {lab_pin.sym} 1980 2740 0 0 {name=l172 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2320 2740 0 0 {name=R36 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2320 2710 0 1 {name=l173 sig_type=std_logic lab=k36}
C {lab_pin.sym} 2320 2770 0 1 {name=l174 sig_type=std_logic lab=k35}
C {lab_pin.sym} 2300 2740 0 0 {name=l175 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2640 2740 0 0 {name=R37 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2640 2710 0 1 {name=l176 sig_type=std_logic lab=k37}
C {lab_pin.sym} 2640 2770 0 1 {name=l177 sig_type=std_logic lab=k36}
C {lab_pin.sym} 2620 2740 0 0 {name=l178 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 400 3000 0 0 {name=R38 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2970 0 1 {name=l179 sig_type=std_logic lab=k38}
C {lab_pin.sym} 400 3030 0 1 {name=l180 sig_type=std_logic lab=k37}
C {lab_pin.sym} 380 3000 0 0 {name=l181 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 720 3000 0 0 {name=R39 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 2970 0 1 {name=l182 sig_type=std_logic lab=k39}
C {lab_pin.sym} 720 3030 0 1 {name=l183 sig_type=std_logic lab=k38}
C {lab_pin.sym} 700 3000 0 0 {name=l184 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1040 3000 0 0 {name=R40 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 2970 0 1 {name=l185 sig_type=std_logic lab=k40}
C {lab_pin.sym} 1040 3030 0 1 {name=l186 sig_type=std_logic lab=k39}
C {lab_pin.sym} 1020 3000 0 0 {name=l187 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1360 3000 0 0 {name=R41 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1360 2970 0 1 {name=l188 sig_type=std_logic lab=k41}
C {lab_pin.sym} 1360 3030 0 1 {name=l189 sig_type=std_logic lab=k40}
C {lab_pin.sym} 1340 3000 0 0 {name=l190 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1680 3000 0 0 {name=R42 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 2970 0 1 {name=l191 sig_type=std_logic lab=k42}
C {lab_pin.sym} 1680 3030 0 1 {name=l192 sig_type=std_logic lab=k41}
C {lab_pin.sym} 1660 3000 0 0 {name=l193 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2000 3000 0 0 {name=R43 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 2970 0 1 {name=l194 sig_type=std_logic lab=k43}
C {lab_pin.sym} 2000 3030 0 1 {name=l195 sig_type=std_logic lab=k42}
C {lab_pin.sym} 1980 3000 0 0 {name=l196 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2320 3000 0 0 {name=R44 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2320 2970 0 1 {name=l197 sig_type=std_logic lab=k44}
C {lab_pin.sym} 2320 3030 0 1 {name=l198 sig_type=std_logic lab=k43}
C {lab_pin.sym} 2300 3000 0 0 {name=l199 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2640 3000 0 0 {name=R45 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2640 2970 0 1 {name=l200 sig_type=std_logic lab=k45}
C {lab_pin.sym} 2640 3030 0 1 {name=l201 sig_type=std_logic lab=k44}
C {lab_pin.sym} 2620 3000 0 0 {name=l202 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 400 3260 0 0 {name=R46 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 3230 0 1 {name=l203 sig_type=std_logic lab=k46}
C {lab_pin.sym} 400 3290 0 1 {name=l204 sig_type=std_logic lab=k45}
C {lab_pin.sym} 380 3260 0 0 {name=l205 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 720 3260 0 0 {name=R47 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 3230 0 1 {name=l206 sig_type=std_logic lab=k47}
C {lab_pin.sym} 720 3290 0 1 {name=l207 sig_type=std_logic lab=k46}
C {lab_pin.sym} 700 3260 0 0 {name=l208 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1040 3260 0 0 {name=R48 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 3230 0 1 {name=l209 sig_type=std_logic lab=k48}
C {lab_pin.sym} 1040 3290 0 1 {name=l210 sig_type=std_logic lab=k47}
C {lab_pin.sym} 1020 3260 0 0 {name=l211 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1360 3260 0 0 {name=R49 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1360 3230 0 1 {name=l212 sig_type=std_logic lab=k49}
C {lab_pin.sym} 1360 3290 0 1 {name=l213 sig_type=std_logic lab=k48}
C {lab_pin.sym} 1340 3260 0 0 {name=l214 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1680 3260 0 0 {name=R50 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 3230 0 1 {name=l215 sig_type=std_logic lab=k50}
C {lab_pin.sym} 1680 3290 0 1 {name=l216 sig_type=std_logic lab=k49}
C {lab_pin.sym} 1660 3260 0 0 {name=l217 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2000 3260 0 0 {name=R51 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 3230 0 1 {name=l218 sig_type=std_logic lab=k51}
C {lab_pin.sym} 2000 3290 0 1 {name=l219 sig_type=std_logic lab=k50}
C {lab_pin.sym} 1980 3260 0 0 {name=l220 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2320 3260 0 0 {name=R52 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2320 3230 0 1 {name=l221 sig_type=std_logic lab=k52}
C {lab_pin.sym} 2320 3290 0 1 {name=l222 sig_type=std_logic lab=k51}
C {lab_pin.sym} 2300 3260 0 0 {name=l223 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2640 3260 0 0 {name=R53 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2640 3230 0 1 {name=l224 sig_type=std_logic lab=k53}
C {lab_pin.sym} 2640 3290 0 1 {name=l225 sig_type=std_logic lab=k52}
C {lab_pin.sym} 2620 3260 0 0 {name=l226 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 400 3520 0 0 {name=R54 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 3490 0 1 {name=l227 sig_type=std_logic lab=k54}
C {lab_pin.sym} 400 3550 0 1 {name=l228 sig_type=std_logic lab=k53}
C {lab_pin.sym} 380 3520 0 0 {name=l229 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 720 3520 0 0 {name=R55 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 3490 0 1 {name=l230 sig_type=std_logic lab=k55}
C {lab_pin.sym} 720 3550 0 1 {name=l231 sig_type=std_logic lab=k54}
C {lab_pin.sym} 700 3520 0 0 {name=l232 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1040 3520 0 0 {name=R56 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 3490 0 1 {name=l233 sig_type=std_logic lab=k56}
C {lab_pin.sym} 1040 3550 0 1 {name=l234 sig_type=std_logic lab=k55}
C {lab_pin.sym} 1020 3520 0 0 {name=l235 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1360 3520 0 0 {name=R57 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1360 3490 0 1 {name=l236 sig_type=std_logic lab=k57}
C {lab_pin.sym} 1360 3550 0 1 {name=l237 sig_type=std_logic lab=k56}
C {lab_pin.sym} 1340 3520 0 0 {name=l238 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1680 3520 0 0 {name=R58 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 3490 0 1 {name=l239 sig_type=std_logic lab=k58}
C {lab_pin.sym} 1680 3550 0 1 {name=l240 sig_type=std_logic lab=k57}
C {lab_pin.sym} 1660 3520 0 0 {name=l241 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2000 3520 0 0 {name=R59 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 3490 0 1 {name=l242 sig_type=std_logic lab=k59}
C {lab_pin.sym} 2000 3550 0 1 {name=l243 sig_type=std_logic lab=k58}
C {lab_pin.sym} 1980 3520 0 0 {name=l244 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2320 3520 0 0 {name=R60 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2320 3490 0 1 {name=l245 sig_type=std_logic lab=k60}
C {lab_pin.sym} 2320 3550 0 1 {name=l246 sig_type=std_logic lab=k59}
C {lab_pin.sym} 2300 3520 0 0 {name=l247 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2640 3520 0 0 {name=R61 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2640 3490 0 1 {name=l248 sig_type=std_logic lab=k61}
C {lab_pin.sym} 2640 3550 0 1 {name=l249 sig_type=std_logic lab=k60}
C {lab_pin.sym} 2620 3520 0 0 {name=l250 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 400 3780 0 0 {name=R62 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 3750 0 1 {name=l251 sig_type=std_logic lab=k62}
C {lab_pin.sym} 400 3810 0 1 {name=l252 sig_type=std_logic lab=k61}
C {lab_pin.sym} 380 3780 0 0 {name=l253 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 720 3780 0 0 {name=R63 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 3750 0 1 {name=l254 sig_type=std_logic lab=k63}
C {lab_pin.sym} 720 3810 0 1 {name=l255 sig_type=std_logic lab=k62}
C {lab_pin.sym} 700 3780 0 0 {name=l256 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1040 3780 0 0 {name=R64 W=4.23 L=37.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 3750 0 1 {name=l257 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1040 3810 0 1 {name=l258 sig_type=std_logic lab=k63}
C {lab_pin.sym} 1020 3780 0 0 {name=l259 sig_type=std_logic lab=VSSA}
C {iopin.sym} 40 400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 40 440 0 0 {name=p2 lab=VSSA}
C {iopin.sym} 40 480 0 0 {name=p3 lab=EN}
C {opin.sym} 40 520 0 0 {name=p4 lab=VTS}
C {opin.sym} 40 560 0 0 {name=p5 lab=VT1}
C {opin.sym} 40 600 0 0 {name=p6 lab=VT2}
C {opin.sym} 40 640 0 0 {name=p7 lab=VT3}
