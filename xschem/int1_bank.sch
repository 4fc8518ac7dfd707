v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=csp}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=csn}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vgp}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vgn}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vop}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=von}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=p12}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=p12_b}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=p34e}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=p34e_b}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=p34}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=p34_b}
C {devices/ipin.sym} -400 480 0 0 {name=p13 lab=d1p}
C {devices/ipin.sym} -400 520 0 0 {name=p14 lab=d1p_b}
C {devices/ipin.sym} -400 560 0 0 {name=p15 lab=d1n}
C {devices/ipin.sym} -400 600 0 0 {name=p16 lab=d1n_b}
C {devices/ipin.sym} -400 640 0 0 {name=p17 lab=d2p}
C {devices/ipin.sym} -400 680 0 0 {name=p18 lab=d2p_b}
C {devices/ipin.sym} -400 720 0 0 {name=p19 lab=d2n}
C {devices/ipin.sym} -400 760 0 0 {name=p20 lab=d2n_b}
C {devices/ipin.sym} -400 800 0 0 {name=p21 lab=rst1}
C {devices/ipin.sym} -400 840 0 0 {name=p22 lab=rst1_b}
C {devices/iopin.sym} -400 880 0 0 {name=p23 lab=vcm}
C {devices/iopin.sym} -400 920 0 0 {name=p24 lab=vcmi}
C {devices/iopin.sym} -400 960 0 0 {name=p25 lab=vdda}
C {devices/iopin.sym} -400 1000 0 0 {name=p26 lab=vssa}
T {Side p} 100 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 200 0 0 {name=C1 W=12.72 L=12.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 200 0 0 {name=C2 W=12.72 L=12.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3800 170 0 0 {name=l1000 lab=topp}
C {devices/lab_pin.sym} 3800 230 0 0 {name=l1001 lab=csp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 200 0 0 {name=C3 W=12.72 L=12.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3900 170 0 0 {name=l1002 lab=topp}
C {devices/lab_pin.sym} 3900 230 0 0 {name=l1003 lab=csp}
C {devices/lab_pin.sym} 760 170 0 0 {name=l1 lab=topp}
C {devices/lab_pin.sym} 760 230 0 0 {name=l2 lab=csp}
T {Cs1 1 pF in three 333 fF units, the kT/C floor} 820 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 200 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 170 0 1 {name=l5 lab=topp}
C {devices/lab_pin.sym} 1860 200 0 0 {name=l6 lab=p34e}
C {devices/lab_pin.sym} 1900 230 0 1 {name=l7 lab=vcmi}
C {devices/lab_pin.sym} 1900 200 0 1 {name=l8 lab=vssa}
T {top plate opens first (bottom-plate sampling)} 1940 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2440 200 0 0 {name=M2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 170 0 1 {name=l9 lab=topp}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l10 lab=p12}
C {devices/lab_pin.sym} 2460 230 0 1 {name=l11 lab=vgp}
C {devices/lab_pin.sym} 2460 200 0 1 {name=l12 lab=vssa}
T {into the virtual ground, 0.4 kohm} 2500 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 200 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 170 0 1 {name=l13 lab=csp}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l14 lab=p12}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l15 lab=vcm}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l16 lab=vssa}
T {bottom plate to VCM in the hold, LVT at mid-rail} 3060 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 460 0 0 {name=M4 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 1 {name=l17 lab=vcm}
C {devices/lab_pin.sym} 180 460 0 0 {name=l18 lab=p12_b}
C {devices/lab_pin.sym} 220 490 0 1 {name=l19 lab=csp}
C {devices/lab_pin.sym} 220 460 0 1 {name=l20 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 460 0 0 {name=C4 W=12.72 L=12.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 460 0 0 {name=C5 W=12.72 L=12.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3800 430 0 0 {name=l1004 lab=holdp_l}
C {devices/lab_pin.sym} 3800 490 0 0 {name=l1005 lab=holdp_r}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 460 0 0 {name=C6 W=12.72 L=12.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3900 430 0 0 {name=l1006 lab=holdp_l}
C {devices/lab_pin.sym} 3900 490 0 0 {name=l1007 lab=holdp_r}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 460 0 0 {name=C7 W=12.72 L=12.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 4000 430 0 0 {name=l1008 lab=holdp_l}
C {devices/lab_pin.sym} 4000 490 0 0 {name=l1009 lab=holdp_r}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4100 460 0 0 {name=C8 W=12.72 L=12.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 4100 430 0 0 {name=l1010 lab=holdp_l}
C {devices/lab_pin.sym} 4100 490 0 0 {name=l1011 lab=holdp_r}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 460 0 0 {name=C9 W=12.72 L=12.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 430 0 0 {name=l1012 lab=holdp_l}
C {devices/lab_pin.sym} 4200 490 0 0 {name=l1013 lab=holdp_r}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4300 460 0 0 {name=C10 W=12.72 L=12.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 4300 430 0 0 {name=l1014 lab=holdp_l}
C {devices/lab_pin.sym} 4300 490 0 0 {name=l1015 lab=holdp_r}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 460 0 0 {name=C11 W=12.72 L=12.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 4400 430 0 0 {name=l1016 lab=holdp_l}
C {devices/lab_pin.sym} 4400 490 0 0 {name=l1017 lab=holdp_r}
C {devices/lab_pin.sym} 760 430 0 0 {name=l21 lab=holdp_l}
C {devices/lab_pin.sym} 760 490 0 0 {name=l22 lab=holdp_r}
T {Ch1 2.67 pF in eight units, so a1 = 3/8 at every corner} 820 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 460 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 430 0 1 {name=l25 lab=holdp_l}
C {devices/lab_pin.sym} 1860 460 0 0 {name=l26 lab=p12}
C {devices/lab_pin.sym} 1900 490 0 1 {name=l27 lab=vgp}
C {devices/lab_pin.sym} 1900 460 0 1 {name=l28 lab=vssa}
T {Ch1 joins the OTA only in its hold} 1940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2440 460 0 0 {name=M6 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 430 0 1 {name=l29 lab=holdp_r}
C {devices/lab_pin.sym} 2420 460 0 0 {name=l30 lab=p12}
C {devices/lab_pin.sym} 2460 490 0 1 {name=l31 lab=vop}
C {devices/lab_pin.sym} 2460 460 0 1 {name=l32 lab=vssa}
T {output side, 3 ns with Ch1, well inside the OTA's 31 ns} 2500 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 460 0 0 {name=M7 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 430 0 1 {name=l33 lab=vop}
C {devices/lab_pin.sym} 2980 460 0 0 {name=l34 lab=p12_b}
C {devices/lab_pin.sym} 3020 490 0 1 {name=l35 lab=holdp_r}
C {devices/lab_pin.sym} 3020 460 0 1 {name=l36 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 720 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 690 0 1 {name=l37 lab=holdp_l}
C {devices/lab_pin.sym} 180 720 0 0 {name=l38 lab=rst1}
C {devices/lab_pin.sym} 220 750 0 1 {name=l39 lab=vcmi}
C {devices/lab_pin.sym} 220 720 0 1 {name=l40 lab=vssa}
T {reset leaves VCM - VCMI across Ch1} 260 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 720 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 690 0 1 {name=l41 lab=holdp_r}
C {devices/lab_pin.sym} 740 720 0 0 {name=l42 lab=rst1}
C {devices/lab_pin.sym} 780 750 0 1 {name=l43 lab=vcm}
C {devices/lab_pin.sym} 780 720 0 1 {name=l44 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 720 0 0 {name=M10 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 690 0 1 {name=l45 lab=vcm}
C {devices/lab_pin.sym} 1300 720 0 0 {name=l46 lab=rst1_b}
C {devices/lab_pin.sym} 1340 750 0 1 {name=l47 lab=holdp_r}
C {devices/lab_pin.sym} 1340 720 0 1 {name=l48 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 720 0 0 {name=C12 W=12.72 L=12.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 690 0 0 {name=l49 lab=topp}
C {devices/lab_pin.sym} 1880 750 0 0 {name=l50 lab=dac1p}
T {CD1 one unit; 2CD/Cs1 = 2/3 sets full scale} 1940 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 720 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 690 0 1 {name=l53 lab=vdda}
C {devices/lab_pin.sym} 2980 720 0 0 {name=l54 lab=d1p_b}
C {devices/lab_pin.sym} 3020 750 0 1 {name=l55 lab=dac1p}
C {devices/lab_pin.sym} 3020 720 0 1 {name=l56 lab=vdda}
T {reference is VDDA itself} 3060 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 980 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 950 0 1 {name=l57 lab=dac1p}
C {devices/lab_pin.sym} 180 980 0 0 {name=l58 lab=d1n}
C {devices/lab_pin.sym} 220 1010 0 1 {name=l59 lab=vssa}
C {devices/lab_pin.sym} 220 980 0 1 {name=l60 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 980 0 0 {name=M13 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 950 0 1 {name=l61 lab=dac1p}
C {devices/lab_pin.sym} 740 980 0 0 {name=l62 lab=p34}
C {devices/lab_pin.sym} 780 1010 0 1 {name=l63 lab=vcm}
C {devices/lab_pin.sym} 780 980 0 1 {name=l64 lab=vssa}
T {parked at VCM while Cs1 samples, so no net charge. NMOS alone, since an LVT PMOS with its source on VDDA leaks 0.4 uA into VCM at ff, 85 C. 1.5 um, as a plate that starts at VDDA sees only 0.8 V of gate drive at ss} 820 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 980 0 0 {name=C13 W=12.72 L=12.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 950 0 0 {name=l69 lab=topp}
C {devices/lab_pin.sym} 1880 1010 0 0 {name=l70 lab=dac2p}
T {CD2 one unit; 2CD/Cs1 = 2/3 sets full scale} 1940 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 980 0 0 {name=M15 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 950 0 1 {name=l73 lab=vdda}
C {devices/lab_pin.sym} 2980 980 0 0 {name=l74 lab=d2p_b}
C {devices/lab_pin.sym} 3020 1010 0 1 {name=l75 lab=dac2p}
C {devices/lab_pin.sym} 3020 980 0 1 {name=l76 lab=vdda}
T {reference is VDDA itself} 3060 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1240 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1210 0 1 {name=l77 lab=dac2p}
C {devices/lab_pin.sym} 180 1240 0 0 {name=l78 lab=d2n}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l79 lab=vssa}
C {devices/lab_pin.sym} 220 1240 0 1 {name=l80 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 1240 0 0 {name=M17 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 1210 0 1 {name=l81 lab=dac2p}
C {devices/lab_pin.sym} 740 1240 0 0 {name=l82 lab=p34}
C {devices/lab_pin.sym} 780 1270 0 1 {name=l83 lab=vcm}
C {devices/lab_pin.sym} 780 1240 0 1 {name=l84 lab=vssa}
T {parked at VCM while Cs1 samples, so no net charge. NMOS alone, since an LVT PMOS with its source on VDDA leaks 0.4 uA into VCM at ff, 85 C. 1.5 um, as a plate that starts at VDDA sees only 0.8 V of gate drive at ss} 820 1220 0 0 0.2 0.2 {}
T {Side n} 100 1460 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 1500 0 0 {name=C14 W=12.72 L=12.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 1500 0 0 {name=C15 W=12.72 L=12.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3800 1470 0 0 {name=l1018 lab=topn}
C {devices/lab_pin.sym} 3800 1530 0 0 {name=l1019 lab=csn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 1500 0 0 {name=C16 W=12.72 L=12.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3900 1470 0 0 {name=l1020 lab=topn}
C {devices/lab_pin.sym} 3900 1530 0 0 {name=l1021 lab=csn}
C {devices/lab_pin.sym} 760 1470 0 0 {name=l95 lab=topn}
C {devices/lab_pin.sym} 760 1530 0 0 {name=l96 lab=csn}
T {Cs1 1 pF in three 333 fF units, the kT/C floor} 820 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 1500 0 0 {name=M19 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 1470 0 1 {name=l99 lab=topn}
C {devices/lab_pin.sym} 1860 1500 0 0 {name=l100 lab=p34e}
C {devices/lab_pin.sym} 1900 1530 0 1 {name=l101 lab=vcmi}
C {devices/lab_pin.sym} 1900 1500 0 1 {name=l102 lab=vssa}
T {top plate opens first (bottom-plate sampling)} 1940 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2440 1500 0 0 {name=M20 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 1470 0 1 {name=l103 lab=topn}
C {devices/lab_pin.sym} 2420 1500 0 0 {name=l104 lab=p12}
C {devices/lab_pin.sym} 2460 1530 0 1 {name=l105 lab=vgn}
C {devices/lab_pin.sym} 2460 1500 0 1 {name=l106 lab=vssa}
T {into the virtual ground, 0.4 kohm} 2500 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 1500 0 0 {name=M21 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 1470 0 1 {name=l107 lab=csn}
C {devices/lab_pin.sym} 2980 1500 0 0 {name=l108 lab=p12}
C {devices/lab_pin.sym} 3020 1530 0 1 {name=l109 lab=vcm}
C {devices/lab_pin.sym} 3020 1500 0 1 {name=l110 lab=vssa}
T {bottom plate to VCM in the hold, LVT at mid-rail} 3060 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1760 0 0 {name=M22 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1730 0 1 {name=l111 lab=vcm}
C {devices/lab_pin.sym} 180 1760 0 0 {name=l112 lab=p12_b}
C {devices/lab_pin.sym} 220 1790 0 1 {name=l113 lab=csn}
C {devices/lab_pin.sym} 220 1760 0 1 {name=l114 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 1760 0 0 {name=C17 W=12.72 L=12.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 1760 0 0 {name=C18 W=12.72 L=12.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3800 1730 0 0 {name=l1022 lab=holdn_l}
C {devices/lab_pin.sym} 3800 1790 0 0 {name=l1023 lab=holdn_r}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 1760 0 0 {name=C19 W=12.72 L=12.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3900 1730 0 0 {name=l1024 lab=holdn_l}
C {devices/lab_pin.sym} 3900 1790 0 0 {name=l1025 lab=holdn_r}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 1760 0 0 {name=C20 W=12.72 L=12.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 4000 1730 0 0 {name=l1026 lab=holdn_l}
C {devices/lab_pin.sym} 4000 1790 0 0 {name=l1027 lab=holdn_r}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4100 1760 0 0 {name=C21 W=12.72 L=12.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 4100 1730 0 0 {name=l1028 lab=holdn_l}
C {devices/lab_pin.sym} 4100 1790 0 0 {name=l1029 lab=holdn_r}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 1760 0 0 {name=C22 W=12.72 L=12.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 1730 0 0 {name=l1030 lab=holdn_l}
C {devices/lab_pin.sym} 4200 1790 0 0 {name=l1031 lab=holdn_r}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4300 1760 0 0 {name=C23 W=12.72 L=12.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 4300 1730 0 0 {name=l1032 lab=holdn_l}
C {devices/lab_pin.sym} 4300 1790 0 0 {name=l1033 lab=holdn_r}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 1760 0 0 {name=C24 W=12.72 L=12.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 4400 1730 0 0 {name=l1034 lab=holdn_l}
C {devices/lab_pin.sym} 4400 1790 0 0 {name=l1035 lab=holdn_r}
C {devices/lab_pin.sym} 760 1730 0 0 {name=l115 lab=holdn_l}
C {devices/lab_pin.sym} 760 1790 0 0 {name=l116 lab=holdn_r}
T {Ch1 2.67 pF in eight units, so a1 = 3/8 at every corner} 820 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 1760 0 0 {name=M23 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 1730 0 1 {name=l119 lab=holdn_l}
C {devices/lab_pin.sym} 1860 1760 0 0 {name=l120 lab=p12}
C {devices/lab_pin.sym} 1900 1790 0 1 {name=l121 lab=vgn}
C {devices/lab_pin.sym} 1900 1760 0 1 {name=l122 lab=vssa}
T {Ch1 joins the OTA only in its hold} 1940 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2440 1760 0 0 {name=M24 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 1730 0 1 {name=l123 lab=holdn_r}
C {devices/lab_pin.sym} 2420 1760 0 0 {name=l124 lab=p12}
C {devices/lab_pin.sym} 2460 1790 0 1 {name=l125 lab=von}
C {devices/lab_pin.sym} 2460 1760 0 1 {name=l126 lab=vssa}
T {output side, 3 ns with Ch1, well inside the OTA's 31 ns} 2500 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 1760 0 0 {name=M25 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 1730 0 1 {name=l127 lab=von}
C {devices/lab_pin.sym} 2980 1760 0 0 {name=l128 lab=p12_b}
C {devices/lab_pin.sym} 3020 1790 0 1 {name=l129 lab=holdn_r}
C {devices/lab_pin.sym} 3020 1760 0 1 {name=l130 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2020 0 0 {name=M26 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1990 0 1 {name=l131 lab=holdn_l}
C {devices/lab_pin.sym} 180 2020 0 0 {name=l132 lab=rst1}
C {devices/lab_pin.sym} 220 2050 0 1 {name=l133 lab=vcmi}
C {devices/lab_pin.sym} 220 2020 0 1 {name=l134 lab=vssa}
T {reset leaves VCM - VCMI across Ch1} 260 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 2020 0 0 {name=M27 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 1990 0 1 {name=l135 lab=holdn_r}
C {devices/lab_pin.sym} 740 2020 0 0 {name=l136 lab=rst1}
C {devices/lab_pin.sym} 780 2050 0 1 {name=l137 lab=vcm}
C {devices/lab_pin.sym} 780 2020 0 1 {name=l138 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 2020 0 0 {name=M28 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 1990 0 1 {name=l139 lab=vcm}
C {devices/lab_pin.sym} 1300 2020 0 0 {name=l140 lab=rst1_b}
C {devices/lab_pin.sym} 1340 2050 0 1 {name=l141 lab=holdn_r}
C {devices/lab_pin.sym} 1340 2020 0 1 {name=l142 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 2020 0 0 {name=C25 W=12.72 L=12.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 1990 0 0 {name=l143 lab=topn}
C {devices/lab_pin.sym} 1880 2050 0 0 {name=l144 lab=dac1n}
T {CD1 one unit; 2CD/Cs1 = 2/3 sets full scale} 1940 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2020 0 0 {name=M29 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1990 0 1 {name=l147 lab=vdda}
C {devices/lab_pin.sym} 2980 2020 0 0 {name=l148 lab=d1n_b}
C {devices/lab_pin.sym} 3020 2050 0 1 {name=l149 lab=dac1n}
C {devices/lab_pin.sym} 3020 2020 0 1 {name=l150 lab=vdda}
T {reference is VDDA itself} 3060 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2280 0 0 {name=M30 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2250 0 1 {name=l151 lab=dac1n}
C {devices/lab_pin.sym} 180 2280 0 0 {name=l152 lab=d1p}
C {devices/lab_pin.sym} 220 2310 0 1 {name=l153 lab=vssa}
C {devices/lab_pin.sym} 220 2280 0 1 {name=l154 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 2280 0 0 {name=M31 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 2250 0 1 {name=l155 lab=dac1n}
C {devices/lab_pin.sym} 740 2280 0 0 {name=l156 lab=p34}
C {devices/lab_pin.sym} 780 2310 0 1 {name=l157 lab=vcm}
C {devices/lab_pin.sym} 780 2280 0 1 {name=l158 lab=vssa}
T {parked at VCM while Cs1 samples, so no net charge. NMOS alone, since an LVT PMOS with its source on VDDA leaks 0.4 uA into VCM at ff, 85 C. 1.5 um, as a plate that starts at VDDA sees only 0.8 V of gate drive at ss} 820 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 2280 0 0 {name=C26 W=12.72 L=12.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 2250 0 0 {name=l163 lab=topn}
C {devices/lab_pin.sym} 1880 2310 0 0 {name=l164 lab=dac2n}
T {CD2 one unit; 2CD/Cs1 = 2/3 sets full scale} 1940 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2280 0 0 {name=M33 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 2250 0 1 {name=l167 lab=vdda}
C {devices/lab_pin.sym} 2980 2280 0 0 {name=l168 lab=d2n_b}
C {devices/lab_pin.sym} 3020 2310 0 1 {name=l169 lab=dac2n}
C {devices/lab_pin.sym} 3020 2280 0 1 {name=l170 lab=vdda}
T {reference is VDDA itself} 3060 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2540 0 0 {name=M34 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2510 0 1 {name=l171 lab=dac2n}
C {devices/lab_pin.sym} 180 2540 0 0 {name=l172 lab=d2p}
C {devices/lab_pin.sym} 220 2570 0 1 {name=l173 lab=vssa}
C {devices/lab_pin.sym} 220 2540 0 1 {name=l174 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 2540 0 0 {name=M35 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 2510 0 1 {name=l175 lab=dac2n}
C {devices/lab_pin.sym} 740 2540 0 0 {name=l176 lab=p34}
C {devices/lab_pin.sym} 780 2570 0 1 {name=l177 lab=vcm}
C {devices/lab_pin.sym} 780 2540 0 1 {name=l178 lab=vssa}
T {parked at VCM while Cs1 samples, so no net charge. NMOS alone, since an LVT PMOS with its source on VDDA leaks 0.4 uA into VCM at ff, 85 C. 1.5 um, as a plate that starts at VDDA sees only 0.8 V of gate drive at ss} 820 2520 0 0 0.2 0.2 {}
