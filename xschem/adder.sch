v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=vinp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=vinn}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vop}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=von}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=sump}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=sumn}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=p12e}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=p12e_b}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=p12t}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=p12t_b}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=p3}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=p3_b}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=vcm}
C {devices/iopin.sym} -400 520 0 0 {name=p16 lab=vsum}
C {devices/iopin.sym} -400 560 0 0 {name=p14 lab=vdda}
C {devices/iopin.sym} -400 600 0 0 {name=p15 lab=vssa}
T {Side p} 100 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 200 0 0 {name=C1 W=3.932 L=3.932 MF=3 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 760 170 0 0 {name=l1 lab=sump}
C {devices/lab_pin.sym} 760 230 0 0 {name=l2 lab=inputp}
T {Ca 100 fF, three 33.3 fF units; equal units keep c1 and c2 exact at every corner} 820 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 200 0 0 {name=M1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 170 0 1 {name=l5 lab=inputp}
C {devices/lab_pin.sym} 1860 200 0 0 {name=l6 lab=p12t}
C {devices/lab_pin.sym} 1900 230 0 1 {name=l7 lab=vinn}
C {devices/lab_pin.sym} 1900 200 0 1 {name=l8 lab=vssa}
T {crossed input, so the step in Q3 is +u} 1940 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 200 0 0 {name=M2 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 170 0 1 {name=l9 lab=vinn}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l10 lab=p12t_b}
C {devices/lab_pin.sym} 2460 230 0 1 {name=l11 lab=inputp}
C {devices/lab_pin.sym} 2460 200 0 1 {name=l12 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 200 0 0 {name=M3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 170 0 1 {name=l13 lab=inputp}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l14 lab=p3}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l15 lab=vcm}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l16 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 460 0 0 {name=M4 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 1 {name=l17 lab=vcm}
C {devices/lab_pin.sym} 180 460 0 0 {name=l18 lab=p3_b}
C {devices/lab_pin.sym} 220 490 0 1 {name=l19 lab=inputp}
C {devices/lab_pin.sym} 220 460 0 1 {name=l20 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 460 0 0 {name=C2 W=3.932 L=3.932 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 760 430 0 0 {name=l21 lab=sump}
C {devices/lab_pin.sym} 760 490 0 0 {name=l22 lab=firstp}
T {Ca1 267 fF, eight units, c1 = 8/3} 820 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 460 0 0 {name=M5 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 430 0 1 {name=l25 lab=firstp}
C {devices/lab_pin.sym} 1860 460 0 0 {name=l26 lab=p12t}
C {devices/lab_pin.sym} 1900 490 0 1 {name=l27 lab=von}
C {devices/lab_pin.sym} 1900 460 0 1 {name=l28 lab=vssa}
T {samples y1 crossed} 1940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 460 0 0 {name=M6 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 430 0 1 {name=l29 lab=von}
C {devices/lab_pin.sym} 2420 460 0 0 {name=l30 lab=p12t_b}
C {devices/lab_pin.sym} 2460 490 0 1 {name=l31 lab=firstp}
C {devices/lab_pin.sym} 2460 460 0 1 {name=l32 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 460 0 0 {name=M7 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 430 0 1 {name=l33 lab=firstp}
C {devices/lab_pin.sym} 2980 460 0 0 {name=l34 lab=p3}
C {devices/lab_pin.sym} 3020 490 0 1 {name=l35 lab=vcm}
C {devices/lab_pin.sym} 3020 460 0 1 {name=l36 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 720 0 0 {name=M8 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 690 0 1 {name=l37 lab=vcm}
C {devices/lab_pin.sym} 180 720 0 0 {name=l38 lab=p3_b}
C {devices/lab_pin.sym} 220 750 0 1 {name=l39 lab=firstp}
C {devices/lab_pin.sym} 220 720 0 1 {name=l40 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 720 0 0 {name=C3 W=3.932 L=3.932 MF=24 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 760 690 0 0 {name=l41 lab=sump}
C {devices/lab_pin.sym} 760 750 0 0 {name=l42 lab=secondp}
T {Ca2 800 fF, 24 units, c2 = 8} 820 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 720 0 0 {name=M9 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 690 0 1 {name=l45 lab=secondp}
C {devices/lab_pin.sym} 1860 720 0 0 {name=l46 lab=p12t}
C {devices/lab_pin.sym} 1900 750 0 1 {name=l47 lab=vcm}
C {devices/lab_pin.sym} 1900 720 0 1 {name=l48 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 720 0 0 {name=M10 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 690 0 1 {name=l49 lab=vcm}
C {devices/lab_pin.sym} 2420 720 0 0 {name=l50 lab=p12t_b}
C {devices/lab_pin.sym} 2460 750 0 1 {name=l51 lab=secondp}
C {devices/lab_pin.sym} 2460 720 0 1 {name=l52 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 720 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 690 0 1 {name=l53 lab=secondp}
C {devices/lab_pin.sym} 2980 720 0 0 {name=l54 lab=p3}
C {devices/lab_pin.sym} 3020 750 0 1 {name=l55 lab=vop}
C {devices/lab_pin.sym} 3020 720 0 1 {name=l56 lab=vssa}
T {follows y2 and opens on p3 with Ch2, after the strobe, so its signal-dependent channel charge never reaches a decision} 3060 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 980 0 0 {name=M12 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 950 0 1 {name=l57 lab=vop}
C {devices/lab_pin.sym} 180 980 0 0 {name=l58 lab=p3_b}
C {devices/lab_pin.sym} 220 1010 0 1 {name=l59 lab=secondp}
C {devices/lab_pin.sym} 220 980 0 1 {name=l60 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 980 0 0 {name=M13 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 950 0 1 {name=l61 lab=sump}
C {devices/lab_pin.sym} 740 980 0 0 {name=l62 lab=p12e}
C {devices/lab_pin.sym} 780 1010 0 1 {name=l63 lab=vsum}
C {devices/lab_pin.sym} 780 980 0 1 {name=l64 lab=vssa}
T {reset to VSUM, which leaves the preamplifier tails their headroom at ss; opens before the plates switch} 820 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 980 0 0 {name=M14 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 950 0 1 {name=l65 lab=vsum}
C {devices/lab_pin.sym} 1300 980 0 0 {name=l66 lab=p12e_b}
C {devices/lab_pin.sym} 1340 1010 0 1 {name=l67 lab=sump}
C {devices/lab_pin.sym} 1340 980 0 1 {name=l68 lab=vdda}
T {Side n} 2340 940 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 980 0 0 {name=C4 W=3.932 L=3.932 MF=3 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 950 0 0 {name=l71 lab=sumn}
C {devices/lab_pin.sym} 3000 1010 0 0 {name=l72 lab=inputn}
T {Ca 100 fF, three units} 3060 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 1240 0 0 {name=M15 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 1210 0 1 {name=l75 lab=inputn}
C {devices/lab_pin.sym} 740 1240 0 0 {name=l76 lab=p12t}
C {devices/lab_pin.sym} 780 1270 0 1 {name=l77 lab=vinp}
C {devices/lab_pin.sym} 780 1240 0 1 {name=l78 lab=vssa}
T {crossed input, so the step in Q3 is +u} 820 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 1240 0 0 {name=M16 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 1210 0 1 {name=l79 lab=vinp}
C {devices/lab_pin.sym} 1300 1240 0 0 {name=l80 lab=p12t_b}
C {devices/lab_pin.sym} 1340 1270 0 1 {name=l81 lab=inputn}
C {devices/lab_pin.sym} 1340 1240 0 1 {name=l82 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 1240 0 0 {name=M17 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 1210 0 1 {name=l83 lab=inputn}
C {devices/lab_pin.sym} 1860 1240 0 0 {name=l84 lab=p3}
C {devices/lab_pin.sym} 1900 1270 0 1 {name=l85 lab=vcm}
C {devices/lab_pin.sym} 1900 1240 0 1 {name=l86 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 1240 0 0 {name=M18 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 1210 0 1 {name=l87 lab=vcm}
C {devices/lab_pin.sym} 2420 1240 0 0 {name=l88 lab=p3_b}
C {devices/lab_pin.sym} 2460 1270 0 1 {name=l89 lab=inputn}
C {devices/lab_pin.sym} 2460 1240 0 1 {name=l90 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1240 0 0 {name=C5 W=3.932 L=3.932 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 1210 0 0 {name=l91 lab=sumn}
C {devices/lab_pin.sym} 3000 1270 0 0 {name=l92 lab=firstn}
T {Ca1 267 fF, eight units} 3060 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 1500 0 0 {name=M19 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 1470 0 1 {name=l95 lab=firstn}
C {devices/lab_pin.sym} 740 1500 0 0 {name=l96 lab=p12t}
C {devices/lab_pin.sym} 780 1530 0 1 {name=l97 lab=vop}
C {devices/lab_pin.sym} 780 1500 0 1 {name=l98 lab=vssa}
T {samples y1 crossed} 820 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 1500 0 0 {name=M20 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 1470 0 1 {name=l99 lab=vop}
C {devices/lab_pin.sym} 1300 1500 0 0 {name=l100 lab=p12t_b}
C {devices/lab_pin.sym} 1340 1530 0 1 {name=l101 lab=firstn}
C {devices/lab_pin.sym} 1340 1500 0 1 {name=l102 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 1500 0 0 {name=M21 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 1470 0 1 {name=l103 lab=firstn}
C {devices/lab_pin.sym} 1860 1500 0 0 {name=l104 lab=p3}
C {devices/lab_pin.sym} 1900 1530 0 1 {name=l105 lab=vcm}
C {devices/lab_pin.sym} 1900 1500 0 1 {name=l106 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 1500 0 0 {name=M22 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 1470 0 1 {name=l107 lab=vcm}
C {devices/lab_pin.sym} 2420 1500 0 0 {name=l108 lab=p3_b}
C {devices/lab_pin.sym} 2460 1530 0 1 {name=l109 lab=firstn}
C {devices/lab_pin.sym} 2460 1500 0 1 {name=l110 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1500 0 0 {name=C6 W=3.932 L=3.932 MF=24 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 1470 0 0 {name=l111 lab=sumn}
C {devices/lab_pin.sym} 3000 1530 0 0 {name=l112 lab=secondn}
T {Ca2 800 fF, 24 units} 3060 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 1760 0 0 {name=M23 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 1730 0 1 {name=l115 lab=secondn}
C {devices/lab_pin.sym} 740 1760 0 0 {name=l116 lab=p12t}
C {devices/lab_pin.sym} 780 1790 0 1 {name=l117 lab=vcm}
C {devices/lab_pin.sym} 780 1760 0 1 {name=l118 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 1760 0 0 {name=M24 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 1730 0 1 {name=l119 lab=vcm}
C {devices/lab_pin.sym} 1300 1760 0 0 {name=l120 lab=p12t_b}
C {devices/lab_pin.sym} 1340 1790 0 1 {name=l121 lab=secondn}
C {devices/lab_pin.sym} 1340 1760 0 1 {name=l122 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 1760 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 1730 0 1 {name=l123 lab=secondn}
C {devices/lab_pin.sym} 1860 1760 0 0 {name=l124 lab=p3}
C {devices/lab_pin.sym} 1900 1790 0 1 {name=l125 lab=von}
C {devices/lab_pin.sym} 1900 1760 0 1 {name=l126 lab=vssa}
T {opens on p3 as on the p side} 1940 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 1760 0 0 {name=M26 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 1730 0 1 {name=l127 lab=von}
C {devices/lab_pin.sym} 2420 1760 0 0 {name=l128 lab=p3_b}
C {devices/lab_pin.sym} 2460 1790 0 1 {name=l129 lab=secondn}
C {devices/lab_pin.sym} 2460 1760 0 1 {name=l130 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 1760 0 0 {name=M27 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 1730 0 1 {name=l131 lab=sumn}
C {devices/lab_pin.sym} 2980 1760 0 0 {name=l132 lab=p12e}
C {devices/lab_pin.sym} 3020 1790 0 1 {name=l133 lab=vsum}
C {devices/lab_pin.sym} 3020 1760 0 1 {name=l134 lab=vssa}
T {reset to VSUM; opens before the plates switch} 3060 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2020 0 0 {name=M28 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1990 0 1 {name=l135 lab=vsum}
C {devices/lab_pin.sym} 180 2020 0 0 {name=l136 lab=p12e_b}
C {devices/lab_pin.sym} 220 2050 0 1 {name=l137 lab=sumn}
C {devices/lab_pin.sym} 220 2020 0 1 {name=l138 lab=vdda}
