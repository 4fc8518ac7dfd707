v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vgp}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vgn}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vop}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=von}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=p12e}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=p12e_b}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=p12t}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=p12t_b}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=p3}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=p3_b}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=p4}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=p4_b}
C {devices/ipin.sym} -400 480 0 0 {name=p13 lab=rst2}
C {devices/ipin.sym} -400 520 0 0 {name=p14 lab=rst2_b}
C {devices/iopin.sym} -400 560 0 0 {name=p15 lab=vcm}
C {devices/iopin.sym} -400 600 0 0 {name=p16 lab=vcmi}
C {devices/iopin.sym} -400 640 0 0 {name=p17 lab=vdda}
C {devices/iopin.sym} -400 680 0 0 {name=p18 lab=vssa}
T {Side p} 100 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 200 0 0 {name=C1 W=12.72 L=12.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 760 170 0 0 {name=l1 lab=topp}
C {devices/lab_pin.sym} 760 230 0 0 {name=l2 lab=botp}
T {Cs2 one 333 fF unit} 820 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 200 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 170 0 1 {name=l5 lab=botp}
C {devices/lab_pin.sym} 1860 200 0 0 {name=l6 lab=p12t}
C {devices/lab_pin.sym} 1900 230 0 1 {name=l7 lab=vop}
C {devices/lab_pin.sym} 1900 200 0 1 {name=l8 lab=vssa}
T {tracks y1 while the first integrator holds} 1940 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 200 0 0 {name=M2 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 170 0 1 {name=l9 lab=vop}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l10 lab=p12t_b}
C {devices/lab_pin.sym} 2460 230 0 1 {name=l11 lab=botp}
C {devices/lab_pin.sym} 2460 200 0 1 {name=l12 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 200 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 170 0 1 {name=l13 lab=topp}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l14 lab=p12e}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l15 lab=vcmi}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l16 lab=vssa}
T {opens first, so y1 is sampled on the bottom plate} 3060 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 460 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 1 {name=l17 lab=topp}
C {devices/lab_pin.sym} 180 460 0 0 {name=l18 lab=p3}
C {devices/lab_pin.sym} 220 490 0 1 {name=l19 lab=vgp}
C {devices/lab_pin.sym} 220 460 0 1 {name=l20 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 460 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 430 0 1 {name=l21 lab=botp}
C {devices/lab_pin.sym} 740 460 0 0 {name=l22 lab=p3}
C {devices/lab_pin.sym} 780 490 0 1 {name=l23 lab=vcm}
C {devices/lab_pin.sym} 780 460 0 1 {name=l24 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 460 0 0 {name=M6 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 430 0 1 {name=l25 lab=vcm}
C {devices/lab_pin.sym} 1300 460 0 0 {name=l26 lab=p3_b}
C {devices/lab_pin.sym} 1340 490 0 1 {name=l27 lab=botp}
C {devices/lab_pin.sym} 1340 460 0 1 {name=l28 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 460 0 0 {name=C2 W=12.72 L=12.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 460 0 0 {name=C3 W=12.72 L=12.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3800 430 0 0 {name=l1000 lab=holdp_l}
C {devices/lab_pin.sym} 3800 490 0 0 {name=l1001 lab=holdp_r}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 460 0 0 {name=C4 W=12.72 L=12.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3900 430 0 0 {name=l1002 lab=holdp_l}
C {devices/lab_pin.sym} 3900 490 0 0 {name=l1003 lab=holdp_r}
C {devices/lab_pin.sym} 1880 430 0 0 {name=l29 lab=holdp_l}
C {devices/lab_pin.sym} 1880 490 0 0 {name=l30 lab=holdp_r}
T {Ch2 1.0 pF in three units, so a2 = 1/3 exactly; keeps the second hold's feedback factor near 0.6} 1940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 460 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 430 0 1 {name=l33 lab=holdp_l}
C {devices/lab_pin.sym} 2980 460 0 0 {name=l34 lab=p3}
C {devices/lab_pin.sym} 3020 490 0 1 {name=l35 lab=vgp}
C {devices/lab_pin.sym} 3020 460 0 1 {name=l36 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 720 0 0 {name=M8 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 690 0 1 {name=l37 lab=holdp_r}
C {devices/lab_pin.sym} 180 720 0 0 {name=l38 lab=p3}
C {devices/lab_pin.sym} 220 750 0 1 {name=l39 lab=vop}
C {devices/lab_pin.sym} 220 720 0 1 {name=l40 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 720 0 0 {name=M9 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 690 0 1 {name=l41 lab=vop}
C {devices/lab_pin.sym} 740 720 0 0 {name=l42 lab=p3_b}
C {devices/lab_pin.sym} 780 750 0 1 {name=l43 lab=holdp_r}
C {devices/lab_pin.sym} 780 720 0 1 {name=l44 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 720 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 690 0 1 {name=l45 lab=holdp_l}
C {devices/lab_pin.sym} 1300 720 0 0 {name=l46 lab=rst2}
C {devices/lab_pin.sym} 1340 750 0 1 {name=l47 lab=vcmi}
C {devices/lab_pin.sym} 1340 720 0 1 {name=l48 lab=vssa}
T {reset leaves VCM - VCMI across Ch2} 1380 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 720 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 690 0 1 {name=l49 lab=holdp_r}
C {devices/lab_pin.sym} 1860 720 0 0 {name=l50 lab=rst2}
C {devices/lab_pin.sym} 1900 750 0 1 {name=l51 lab=vcm}
C {devices/lab_pin.sym} 1900 720 0 1 {name=l52 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 720 0 0 {name=M12 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 690 0 1 {name=l53 lab=vcm}
C {devices/lab_pin.sym} 2420 720 0 0 {name=l54 lab=rst2_b}
C {devices/lab_pin.sym} 2460 750 0 1 {name=l55 lab=holdp_r}
C {devices/lab_pin.sym} 2460 720 0 1 {name=l56 lab=vdda}
T {Side n} 100 940 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 980 0 0 {name=C5 W=12.72 L=12.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 760 950 0 0 {name=l59 lab=topn}
C {devices/lab_pin.sym} 760 1010 0 0 {name=l60 lab=botn}
T {Cs2 one 333 fF unit} 820 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 980 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 950 0 1 {name=l63 lab=botn}
C {devices/lab_pin.sym} 1860 980 0 0 {name=l64 lab=p12t}
C {devices/lab_pin.sym} 1900 1010 0 1 {name=l65 lab=von}
C {devices/lab_pin.sym} 1900 980 0 1 {name=l66 lab=vssa}
T {tracks y1 while the first integrator holds} 1940 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 980 0 0 {name=M14 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 950 0 1 {name=l67 lab=von}
C {devices/lab_pin.sym} 2420 980 0 0 {name=l68 lab=p12t_b}
C {devices/lab_pin.sym} 2460 1010 0 1 {name=l69 lab=botn}
C {devices/lab_pin.sym} 2460 980 0 1 {name=l70 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 980 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 950 0 1 {name=l71 lab=topn}
C {devices/lab_pin.sym} 2980 980 0 0 {name=l72 lab=p12e}
C {devices/lab_pin.sym} 3020 1010 0 1 {name=l73 lab=vcmi}
C {devices/lab_pin.sym} 3020 980 0 1 {name=l74 lab=vssa}
T {opens first, so y1 is sampled on the bottom plate} 3060 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1240 0 0 {name=M16 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1210 0 1 {name=l75 lab=topn}
C {devices/lab_pin.sym} 180 1240 0 0 {name=l76 lab=p3}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l77 lab=vgn}
C {devices/lab_pin.sym} 220 1240 0 1 {name=l78 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 1240 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 1210 0 1 {name=l79 lab=botn}
C {devices/lab_pin.sym} 740 1240 0 0 {name=l80 lab=p3}
C {devices/lab_pin.sym} 780 1270 0 1 {name=l81 lab=vcm}
C {devices/lab_pin.sym} 780 1240 0 1 {name=l82 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 1240 0 0 {name=M18 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 1210 0 1 {name=l83 lab=vcm}
C {devices/lab_pin.sym} 1300 1240 0 0 {name=l84 lab=p3_b}
C {devices/lab_pin.sym} 1340 1270 0 1 {name=l85 lab=botn}
C {devices/lab_pin.sym} 1340 1240 0 1 {name=l86 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 1240 0 0 {name=C6 W=12.72 L=12.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 1240 0 0 {name=C7 W=12.72 L=12.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3800 1210 0 0 {name=l1004 lab=holdn_l}
C {devices/lab_pin.sym} 3800 1270 0 0 {name=l1005 lab=holdn_r}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 1240 0 0 {name=C8 W=12.72 L=12.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3900 1210 0 0 {name=l1006 lab=holdn_l}
C {devices/lab_pin.sym} 3900 1270 0 0 {name=l1007 lab=holdn_r}
C {devices/lab_pin.sym} 1880 1210 0 0 {name=l87 lab=holdn_l}
C {devices/lab_pin.sym} 1880 1270 0 0 {name=l88 lab=holdn_r}
T {Ch2 1.0 pF in three units, so a2 = 1/3 exactly; keeps the second hold's feedback factor near 0.6} 1940 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 1240 0 0 {name=M19 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 1210 0 1 {name=l91 lab=holdn_l}
C {devices/lab_pin.sym} 2980 1240 0 0 {name=l92 lab=p3}
C {devices/lab_pin.sym} 3020 1270 0 1 {name=l93 lab=vgn}
C {devices/lab_pin.sym} 3020 1240 0 1 {name=l94 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1500 0 0 {name=M20 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 0 1 {name=l95 lab=holdn_r}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l96 lab=p3}
C {devices/lab_pin.sym} 220 1530 0 1 {name=l97 lab=von}
C {devices/lab_pin.sym} 220 1500 0 1 {name=l98 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 1500 0 0 {name=M21 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 1470 0 1 {name=l99 lab=von}
C {devices/lab_pin.sym} 740 1500 0 0 {name=l100 lab=p3_b}
C {devices/lab_pin.sym} 780 1530 0 1 {name=l101 lab=holdn_r}
C {devices/lab_pin.sym} 780 1500 0 1 {name=l102 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 1500 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 1470 0 1 {name=l103 lab=holdn_l}
C {devices/lab_pin.sym} 1300 1500 0 0 {name=l104 lab=rst2}
C {devices/lab_pin.sym} 1340 1530 0 1 {name=l105 lab=vcmi}
C {devices/lab_pin.sym} 1340 1500 0 1 {name=l106 lab=vssa}
T {reset leaves VCM - VCMI across Ch2} 1380 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 1500 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 1470 0 1 {name=l107 lab=holdn_r}
C {devices/lab_pin.sym} 1860 1500 0 0 {name=l108 lab=rst2}
C {devices/lab_pin.sym} 1900 1530 0 1 {name=l109 lab=vcm}
C {devices/lab_pin.sym} 1900 1500 0 1 {name=l110 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 1500 0 0 {name=M24 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 1470 0 1 {name=l111 lab=vcm}
C {devices/lab_pin.sym} 2420 1500 0 0 {name=l112 lab=rst2_b}
C {devices/lab_pin.sym} 2460 1530 0 1 {name=l113 lab=holdn_r}
C {devices/lab_pin.sym} 2460 1500 0 1 {name=l114 lab=vdda}
T {Q4 shorts} 100 1720 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 1760 0 0 {name=M25 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 1730 0 1 {name=l117 lab=vgp}
C {devices/lab_pin.sym} 740 1760 0 0 {name=l118 lab=p4}
C {devices/lab_pin.sym} 780 1790 0 1 {name=l119 lab=vgn}
C {devices/lab_pin.sym} 780 1760 0 1 {name=l120 lab=vssa}
T {differential, so no reference tap is loaded} 820 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 1760 0 0 {name=M26 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 1730 0 1 {name=l121 lab=vop}
C {devices/lab_pin.sym} 1300 1760 0 0 {name=l122 lab=p4}
C {devices/lab_pin.sym} 1340 1790 0 1 {name=l123 lab=von}
C {devices/lab_pin.sym} 1340 1760 0 1 {name=l124 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 1760 0 0 {name=M27 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 1730 0 1 {name=l125 lab=von}
C {devices/lab_pin.sym} 1860 1760 0 0 {name=l126 lab=p4_b}
C {devices/lab_pin.sym} 1900 1790 0 1 {name=l127 lab=vop}
C {devices/lab_pin.sym} 1900 1760 0 1 {name=l128 lab=vdda}
