v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=vop}
C {ipin.sym} -400 40 0 0 {name=p1 lab=von}
C {opin.sym} -400 80 0 0 {name=p2 lab=cmc}
C {ipin.sym} -400 120 0 0 {name=p3 lab=vcm}
C {ipin.sym} -400 160 0 0 {name=p4 lab=vbcm}
C {ipin.sym} -400 200 0 0 {name=p5 lab=p4}
C {ipin.sym} -400 240 0 0 {name=p6 lab=p4_b}
C {ipin.sym} -400 280 0 0 {name=p7 lab=p123}
C {ipin.sym} -400 320 0 0 {name=p8 lab=p123_b}
C {iopin.sym} -400 360 0 0 {name=p9 lab=vdda}
C {iopin.sym} -400 400 0 0 {name=p10 lab=vssa}
T {continuous sensing caps, 50 fF} 0 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=4.93 L=4.93 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vop}
T {bottom plate on the driven output. Small, so Cr dominates the Q4 share} -20 50 0 0 0.2 0.2 {}
C {capa.sym} 420 0 0 0 {name=C2 value=5f m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l3 sig_type=std_logic lab=vop}
C {lab_pin.sym} 420 30 0 0 {name=l4 sig_type=std_logic lab=vssa}
T {estimated plate and wire load} 400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=C3 model=cap_mim_m3_1 W=4.93 L=4.93 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l5 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 840 30 0 0 {name=l6 sig_type=std_logic lab=von}
C {capa.sym} 1260 0 0 0 {name=C4 value=5f m=1}
C {lab_pin.sym} 1260 -30 0 0 {name=l7 sig_type=std_logic lab=von}
C {lab_pin.sym} 1260 30 0 0 {name=l8 sig_type=std_logic lab=vssa}
T {estimated plate and wire load} 1240 50 0 0 0.2 0.2 {}
T {refresh caps, 100 fF, charged to vcm - vbcm in Q1 to Q3 (Q1 and Q3 under reset)} 0 240 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C5 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l9 sig_type=std_logic lab=crtp}
C {lab_pin.sym} 0 330 0 0 {name=l10 sig_type=std_logic lab=crbp}
T {refresh ratio 2/3 per share. Against the 1.7 pF of sink gates on cmc one share moves cmc off a rail by 5 %, and under reset Cr is shared twice a period. Larger Cr costs Q4 CM phase margin with ss devices and low capacitors} -20 350 0 0 0.2 0.2 {}
C {capa.sym} 420 300 0 0 {name=C6 value=5f m=1}
C {lab_pin.sym} 420 270 0 0 {name=l11 sig_type=std_logic lab=crbp}
C {lab_pin.sym} 420 330 0 0 {name=l12 sig_type=std_logic lab=vssa}
T {estimated plate and wire load} 400 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 300 0 0 {name=C7 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 270 0 0 {name=l13 sig_type=std_logic lab=crtn}
C {lab_pin.sym} 840 330 0 0 {name=l14 sig_type=std_logic lab=crbn}
C {capa.sym} 1260 300 0 0 {name=C8 value=5f m=1}
C {lab_pin.sym} 1260 270 0 0 {name=l15 sig_type=std_logic lab=crbn}
C {lab_pin.sym} 1260 330 0 0 {name=l16 sig_type=std_logic lab=vssa}
T {estimated plate and wire load} 1240 350 0 0 0.2 0.2 {}
T {charge, LVT at mid-rail} 0 540 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M1 W=0.5 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l17 sig_type=std_logic lab=crbp}
C {lab_pin.sym} -20 600 0 0 {name=l18 sig_type=std_logic lab=p123}
C {lab_pin.sym} 20 630 0 0 {name=l19 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 600 0 0 {name=l20 sig_type=std_logic lab=vssa}
T {LVT because both sides sit near mid-rail. Minimum size, 100 fF settles in a few ns even at ss (36 kohm)} -20 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 600 0 0 {name=M2 W=1 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 570 0 0 {name=l21 sig_type=std_logic lab=crbp}
C {lab_pin.sym} 400 600 0 0 {name=l22 sig_type=std_logic lab=p123_b}
C {lab_pin.sym} 440 630 0 0 {name=l23 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 440 600 0 0 {name=l24 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 600 0 0 {name=M3 W=0.5 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 570 0 0 {name=l25 sig_type=std_logic lab=crtp}
C {lab_pin.sym} 820 600 0 0 {name=l26 sig_type=std_logic lab=p123}
C {lab_pin.sym} 860 630 0 0 {name=l27 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 860 600 0 0 {name=l28 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 600 0 0 {name=M4 W=1 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 570 0 0 {name=l29 sig_type=std_logic lab=crtp}
C {lab_pin.sym} 1240 600 0 0 {name=l30 sig_type=std_logic lab=p123_b}
C {lab_pin.sym} 1280 630 0 0 {name=l31 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 1280 600 0 0 {name=l32 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 600 0 0 {name=M5 W=0.5 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 570 0 0 {name=l33 sig_type=std_logic lab=crbn}
C {lab_pin.sym} 1660 600 0 0 {name=l34 sig_type=std_logic lab=p123}
C {lab_pin.sym} 1700 630 0 0 {name=l35 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1700 600 0 0 {name=l36 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 600 0 0 {name=M6 W=1 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l37 sig_type=std_logic lab=crbn}
C {lab_pin.sym} 2080 600 0 0 {name=l38 sig_type=std_logic lab=p123_b}
C {lab_pin.sym} 2120 630 0 0 {name=l39 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2120 600 0 0 {name=l40 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 600 0 0 {name=M7 W=0.5 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 570 0 0 {name=l41 sig_type=std_logic lab=crtn}
C {lab_pin.sym} 2500 600 0 0 {name=l42 sig_type=std_logic lab=p123}
C {lab_pin.sym} 2540 630 0 0 {name=l43 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 2540 600 0 0 {name=l44 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2940 600 0 0 {name=M8 W=1 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2960 570 0 0 {name=l45 sig_type=std_logic lab=crtn}
C {lab_pin.sym} 2920 600 0 0 {name=l46 sig_type=std_logic lab=p123_b}
C {lab_pin.sym} 2960 630 0 0 {name=l47 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 2960 600 0 0 {name=l48 sig_type=std_logic lab=vdda}
T {share with the sensing caps in Q4} 0 840 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=M9 W=0.5 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l49 sig_type=std_logic lab=crbp}
C {lab_pin.sym} -20 900 0 0 {name=l50 sig_type=std_logic lab=p4}
C {lab_pin.sym} 20 930 0 0 {name=l51 sig_type=std_logic lab=vop}
C {lab_pin.sym} 20 900 0 0 {name=l52 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 900 0 0 {name=M10 W=1 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 870 0 0 {name=l53 sig_type=std_logic lab=crbp}
C {lab_pin.sym} 400 900 0 0 {name=l54 sig_type=std_logic lab=p4_b}
C {lab_pin.sym} 440 930 0 0 {name=l55 sig_type=std_logic lab=vop}
C {lab_pin.sym} 440 900 0 0 {name=l56 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 900 0 0 {name=M11 W=0.5 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 870 0 0 {name=l57 sig_type=std_logic lab=crtp}
C {lab_pin.sym} 820 900 0 0 {name=l58 sig_type=std_logic lab=p4}
C {lab_pin.sym} 860 930 0 0 {name=l59 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 860 900 0 0 {name=l60 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 900 0 0 {name=M12 W=1 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 870 0 0 {name=l61 sig_type=std_logic lab=crtp}
C {lab_pin.sym} 1240 900 0 0 {name=l62 sig_type=std_logic lab=p4_b}
C {lab_pin.sym} 1280 930 0 0 {name=l63 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1280 900 0 0 {name=l64 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 900 0 0 {name=M13 W=0.5 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 870 0 0 {name=l65 sig_type=std_logic lab=crbn}
C {lab_pin.sym} 1660 900 0 0 {name=l66 sig_type=std_logic lab=p4}
C {lab_pin.sym} 1700 930 0 0 {name=l67 sig_type=std_logic lab=von}
C {lab_pin.sym} 1700 900 0 0 {name=l68 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 900 0 0 {name=M14 W=1 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 870 0 0 {name=l69 sig_type=std_logic lab=crbn}
C {lab_pin.sym} 2080 900 0 0 {name=l70 sig_type=std_logic lab=p4_b}
C {lab_pin.sym} 2120 930 0 0 {name=l71 sig_type=std_logic lab=von}
C {lab_pin.sym} 2120 900 0 0 {name=l72 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 900 0 0 {name=M15 W=0.5 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 870 0 0 {name=l73 sig_type=std_logic lab=crtn}
C {lab_pin.sym} 2500 900 0 0 {name=l74 sig_type=std_logic lab=p4}
C {lab_pin.sym} 2540 930 0 0 {name=l75 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2540 900 0 0 {name=l76 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2940 900 0 0 {name=M16 W=1 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2960 870 0 0 {name=l77 sig_type=std_logic lab=crtn}
C {lab_pin.sym} 2920 900 0 0 {name=l78 sig_type=std_logic lab=p4_b}
C {lab_pin.sym} 2960 930 0 0 {name=l79 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2960 900 0 0 {name=l80 sig_type=std_logic lab=vdda}
