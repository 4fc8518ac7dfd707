v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=vgp}
C {ipin.sym} -400 40 0 0 {name=p1 lab=vgn}
C {opin.sym} -400 80 0 0 {name=p2 lab=vop}
C {opin.sym} -400 120 0 0 {name=p3 lab=von}
C {ipin.sym} -400 160 0 0 {name=p4 lab=cmc}
C {opin.sym} -400 200 0 0 {name=p5 lab=vbcm}
C {iopin.sym} -400 240 0 0 {name=p6 lab=ibias}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vdda}
C {iopin.sym} -400 320 0 0 {name=p8 lab=vssa}
T {input pair} 0 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=148 L=0.8 nf=16 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=foldp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=tail}
T {LVT, since VCMI is 0.49 V at ss. Wide and short, which gives the most area for offset within a Cin of 0.3 pF} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 0 {name=M2 W=148 L=0.8 nf=16 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l5 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 440 -30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=tail}
T {matched to M1} 400 50 0 0 0.2 0.2 {}
T {tail and top sources, 0.0625 uA/um at L=16} 0 240 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M3 W=104 L=16 nf=5 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 270 0 0 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 300 0 0 {name=l12 sig_type=std_logic lab=vdda}
T {tail half, 6.5 uA for the first hold's slew over the drawn loads} -20 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 300 0 0 {name=M4 W=104 L=16 nf=5 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 330 0 0 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 300 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 270 0 0 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 440 300 0 0 {name=l16 sig_type=std_logic lab=vdda}
T {tail half, 6.5 uA for the first hold's slew over the drawn loads} 400 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 300 0 0 {name=M5 W=80 L=16 nf=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 330 0 0 {name=l17 sig_type=std_logic lab=topp}
C {lab_pin.sym} 820 300 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 270 0 0 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 860 300 0 0 {name=l20 sig_type=std_logic lab=vdda}
T {5 uA, low gm/I and 1280 um2 for offset and flicker noise} 820 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 300 0 0 {name=M6 W=80 L=16 nf=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 330 0 0 {name=l21 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1240 300 0 0 {name=l22 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 270 0 0 {name=l23 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1280 300 0 0 {name=l24 sig_type=std_logic lab=vdda}
T {matched to M5} 1240 350 0 0 0.2 0.2 {}
T {cascodes} 0 540 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M7 W=10 L=1 nf=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l25 sig_type=std_logic lab=vop}
C {lab_pin.sym} -20 600 0 0 {name=l26 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 570 0 0 {name=l27 sig_type=std_logic lab=topp}
C {lab_pin.sym} 20 600 0 0 {name=l28 sig_type=std_logic lab=vdda}
T {LVT keeps vbpc above the puller's headroom at ss} -20 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 600 0 0 {name=M8 W=10 L=1 nf=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 630 0 0 {name=l29 sig_type=std_logic lab=von}
C {lab_pin.sym} 400 600 0 0 {name=l30 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 440 570 0 0 {name=l31 sig_type=std_logic lab=topn}
C {lab_pin.sym} 440 600 0 0 {name=l32 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 840 600 0 0 {name=M9 W=20 L=2 nf=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 570 0 0 {name=l33 sig_type=std_logic lab=vop}
C {lab_pin.sym} 820 600 0 0 {name=l34 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 860 630 0 0 {name=l35 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 860 600 0 0 {name=l36 sig_type=std_logic lab=vssa}
T {5 uA, L=2 for gain at the low swing edge with the short input pair} 820 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 600 0 0 {name=M10 W=20 L=2 nf=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 570 0 0 {name=l37 sig_type=std_logic lab=von}
C {lab_pin.sym} 1240 600 0 0 {name=l38 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1280 630 0 0 {name=l39 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1280 600 0 0 {name=l40 sig_type=std_logic lab=vssa}
T {sinks under CMFB control} 0 840 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M11 W=28.75 L=4 nf=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l41 sig_type=std_logic lab=foldp}
C {lab_pin.sym} -20 900 0 0 {name=l42 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 20 930 0 0 {name=l43 sig_type=std_logic lab=degp}
C {lab_pin.sym} 20 900 0 0 {name=l44 sig_type=std_logic lab=vssa}
T {11.5 uA, the top source and half the tail, five fingers of 5.75 um at the replica's density} -20 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 900 0 0 {name=R1 model=res_high_po W=1.41 L=59.6 mult=1 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l45 sig_type=std_logic lab=degp}
C {lab_pin.sym} 420 930 0 0 {name=l46 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 400 900 0 0 {name=l47 sig_type=std_logic lab=vssa}
T {14 k, gm R near 2 against flicker noise and offset, 59.6 um so that its drop at 11.5 uA is the replica chain's at 2 uA. 1.41 um is a width the kit draws} 400 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 900 0 0 {name=M12 W=28.75 L=4 nf=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 870 0 0 {name=l48 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 820 900 0 0 {name=l49 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 860 930 0 0 {name=l50 sig_type=std_logic lab=degn}
C {lab_pin.sym} 860 900 0 0 {name=l51 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1260 900 0 0 {name=R2 model=res_high_po W=1.41 L=59.6 mult=1 spiceprefix=X}
C {lab_pin.sym} 1260 870 0 0 {name=l52 sig_type=std_logic lab=degn}
C {lab_pin.sym} 1260 930 0 0 {name=l53 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1240 900 0 0 {name=l54 sig_type=std_logic lab=vssa}
T {master diode, 2 uA against a sink's 11.5 uA} 0 1140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M13 W=5 L=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l55 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 1200 0 0 {name=l56 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 1230 0 0 {name=l57 sig_type=std_logic lab=bias0}
C {lab_pin.sym} 20 1200 0 0 {name=l58 sig_type=std_logic lab=vssa}
T {IBIAS 2 uA, gate sits at the nominal sink gate} -20 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 1200 0 0 {name=R3 model=res_high_po W=1.41 L=68.5 mult=1 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l59 sig_type=std_logic lab=bias0}
C {lab_pin.sym} 420 1230 0 0 {name=l60 sig_type=std_logic lab=bias1}
C {lab_pin.sym} 400 1200 0 0 {name=l61 sig_type=std_logic lab=vssa}
T {five 1.41 x 68.5 units} 400 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1200 0 0 {name=R4 model=res_high_po W=1.41 L=68.5 mult=1 spiceprefix=X}
C {lab_pin.sym} 840 1170 0 0 {name=l62 sig_type=std_logic lab=bias1}
C {lab_pin.sym} 840 1230 0 0 {name=l63 sig_type=std_logic lab=bias2}
C {lab_pin.sym} 820 1200 0 0 {name=l64 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1260 1200 0 0 {name=R5 model=res_high_po W=1.41 L=68.5 mult=1 spiceprefix=X}
C {lab_pin.sym} 1260 1170 0 0 {name=l65 sig_type=std_logic lab=bias2}
C {lab_pin.sym} 1260 1230 0 0 {name=l66 sig_type=std_logic lab=bias3}
C {lab_pin.sym} 1240 1200 0 0 {name=l67 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1680 1200 0 0 {name=R6 model=res_high_po W=1.41 L=68.5 mult=1 spiceprefix=X}
C {lab_pin.sym} 1680 1170 0 0 {name=l68 sig_type=std_logic lab=bias3}
C {lab_pin.sym} 1680 1230 0 0 {name=l69 sig_type=std_logic lab=bias4}
C {lab_pin.sym} 1660 1200 0 0 {name=l70 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2100 1200 0 0 {name=R7 model=res_high_po W=1.41 L=68.5 mult=1 spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 0 {name=l71 sig_type=std_logic lab=bias4}
C {lab_pin.sym} 2100 1230 0 0 {name=l72 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2080 1200 0 0 {name=l73 sig_type=std_logic lab=vssa}
T {vbcm filter} 0 1440 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=R8 model=res_high_po W=0.35 L=100 mult=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l74 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 1530 0 0 {name=l75 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} -20 1500 0 0 {name=l76 sig_type=std_logic lab=vssa}
T {100 k with C1 keeps the CMFB refresh off the mirror} -20 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1500 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l77 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 420 1530 0 0 {name=l78 sig_type=std_logic lab=vssa}
T {0.5 pF} 400 1550 0 0 0.2 0.2 {}
T {vbp branch, 2 uA} 0 1740 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=M14 W=5 L=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l79 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 1800 0 0 {name=l80 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 1830 0 0 {name=l81 sig_type=std_logic lab=vbpa0}
C {lab_pin.sym} 20 1800 0 0 {name=l82 sig_type=std_logic lab=vssa}
T {copy of M13} -20 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 1800 0 0 {name=R9 model=res_high_po W=1.41 L=68.5 mult=1 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l83 sig_type=std_logic lab=vbpa0}
C {lab_pin.sym} 420 1830 0 0 {name=l84 sig_type=std_logic lab=vbpa1}
C {lab_pin.sym} 400 1800 0 0 {name=l85 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 840 1800 0 0 {name=R10 model=res_high_po W=1.41 L=68.5 mult=1 spiceprefix=X}
C {lab_pin.sym} 840 1770 0 0 {name=l86 sig_type=std_logic lab=vbpa1}
C {lab_pin.sym} 840 1830 0 0 {name=l87 sig_type=std_logic lab=vbpa2}
C {lab_pin.sym} 820 1800 0 0 {name=l88 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1260 1800 0 0 {name=R11 model=res_high_po W=1.41 L=68.5 mult=1 spiceprefix=X}
C {lab_pin.sym} 1260 1770 0 0 {name=l89 sig_type=std_logic lab=vbpa2}
C {lab_pin.sym} 1260 1830 0 0 {name=l90 sig_type=std_logic lab=vbpa3}
C {lab_pin.sym} 1240 1800 0 0 {name=l91 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1680 1800 0 0 {name=R12 model=res_high_po W=1.41 L=68.5 mult=1 spiceprefix=X}
C {lab_pin.sym} 1680 1770 0 0 {name=l92 sig_type=std_logic lab=vbpa3}
C {lab_pin.sym} 1680 1830 0 0 {name=l93 sig_type=std_logic lab=vbpa4}
C {lab_pin.sym} 1660 1800 0 0 {name=l94 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2100 1800 0 0 {name=R13 model=res_high_po W=1.41 L=68.5 mult=1 spiceprefix=X}
C {lab_pin.sym} 2100 1770 0 0 {name=l95 sig_type=std_logic lab=vbpa4}
C {lab_pin.sym} 2100 1830 0 0 {name=l96 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2080 1800 0 0 {name=l97 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1800 0 0 {name=M15 W=31.5 L=16 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1830 0 0 {name=l98 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2500 1800 0 0 {name=l99 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2540 1770 0 0 {name=l100 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2540 1800 0 0 {name=l101 sig_type=std_logic lab=vdda}
T {diode, 0.5 um narrower than the density of M3 to M6 to centre the output common mode} 2500 1850 0 0 0.2 0.2 {}
T {vbpc branch, 1 uA} 0 2040 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=M16 W=2.5 L=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l102 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -20 2100 0 0 {name=l103 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 2130 0 0 {name=l104 sig_type=std_logic lab=vbpcs}
C {lab_pin.sym} 20 2100 0 0 {name=l105 sig_type=std_logic lab=vssa}
T {half of M13} -20 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 2100 0 0 {name=R14 model=res_high_po W=0.35 L=160 mult=1 spiceprefix=X}
C {lab_pin.sym} 420 2070 0 0 {name=l106 sig_type=std_logic lab=vbpcs}
C {lab_pin.sym} 420 2130 0 0 {name=l107 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 400 2100 0 0 {name=l108 sig_type=std_logic lab=vssa}
T {10 x R1} 400 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 2100 0 0 {name=R15 model=res_high_po W=0.35 L=350 mult=1 spiceprefix=X}
C {lab_pin.sym} 840 2070 0 0 {name=l109 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 840 2130 0 0 {name=l110 sig_type=std_logic lab=vbpcr}
C {lab_pin.sym} 820 2100 0 0 {name=l111 sig_type=std_logic lab=vssa}
T {about 0.3 V across M5 and M6} 820 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 2100 0 0 {name=M17 W=2 L=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 2130 0 0 {name=l112 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1240 2100 0 0 {name=l113 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1280 2070 0 0 {name=l114 sig_type=std_logic lab=vbpcr}
C {lab_pin.sym} 1280 2100 0 0 {name=l115 sig_type=std_logic lab=vdda}
T {replica of M7 at 1 uA} 1240 2150 0 0 0.2 0.2 {}
T {vbnc branch, 1 uA} 0 2340 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=M18 W=16 L=16 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l116 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} -20 2400 0 0 {name=l117 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 2370 0 0 {name=l118 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 2400 0 0 {name=l119 sig_type=std_logic lab=vdda}
T {half of M15} -20 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2400 0 0 {name=M19 W=4 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2370 0 0 {name=l120 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 400 2400 0 0 {name=l121 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 440 2430 0 0 {name=l122 sig_type=std_logic lab=vbncr}
C {lab_pin.sym} 440 2400 0 0 {name=l123 sig_type=std_logic lab=vssa}
T {replica of M9 at 1 uA} 400 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 2400 0 0 {name=R16 model=res_high_po W=0.35 L=345 mult=1 spiceprefix=X}
C {lab_pin.sym} 840 2370 0 0 {name=l124 sig_type=std_logic lab=vbncr}
C {lab_pin.sym} 840 2430 0 0 {name=l125 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 820 2400 0 0 {name=l126 sig_type=std_logic lab=vssa}
T {sets the fold nodes near 0.35 V} 820 2450 0 0 0.2 0.2 {}
