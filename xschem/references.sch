v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 0 0 0 {name=p1 lab=vcm}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=vcmi}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=vthp}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=vthn}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=R1 W=0.35 L=179.93 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l1 lab=vcmi}
C {devices/lab_pin.sym} 200 230 0 0 {name=l2 lab=vssa}
C {devices/lab_pin.sym} 180 200 0 0 {name=l3 lab=vssa}
T {24 units: VCMI = 0.30 VDDA for the PMOS pair} 260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 200 0 0 {name=R2 W=0.35 L=112.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 760 170 0 0 {name=l4 lab=vthn}
C {devices/lab_pin.sym} 760 230 0 0 {name=l5 lab=vcmi}
C {devices/lab_pin.sym} 740 200 0 0 {name=l6 lab=vssa}
T {7.5 kohm unit, 80 units draw 3 uA} 820 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 200 0 0 {name=R3 W=0.35 L=6.57 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l7 lab=vcm}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l8 lab=vthn}
C {devices/lab_pin.sym} 1300 200 0 0 {name=l9 lab=vssa}
T {one unit: thresholds at 0.0125 VDDA = Ga FS/2} 1380 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 200 0 0 {name=R4 W=0.35 L=6.57 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1880 170 0 0 {name=l10 lab=vthp}
C {devices/lab_pin.sym} 1880 230 0 0 {name=l11 lab=vcm}
C {devices/lab_pin.sym} 1860 200 0 0 {name=l12 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2440 200 0 0 {name=R5 W=0.35 L=293.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2440 170 0 0 {name=l13 lab=vdda}
C {devices/lab_pin.sym} 2440 230 0 0 {name=l14 lab=vthp}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l15 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 200 0 0 {name=C1 W=44.53 L=44.53 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 170 0 0 {name=l16 lab=vcm}
C {devices/lab_pin.sym} 3000 230 0 0 {name=l17 lab=vssa}
T {4 pF holds VCM against switch charge} 3060 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 460 0 0 {name=C2 W=44.53 L=44.53 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 200 430 0 0 {name=l18 lab=vcmi}
C {devices/lab_pin.sym} 200 490 0 0 {name=l19 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 460 0 0 {name=C3 W=31.43 L=31.43 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 760 430 0 0 {name=l20 lab=vthp}
C {devices/lab_pin.sym} 760 490 0 0 {name=l21 lab=vssa}
T {2 pF against comparator kickback} 820 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 460 0 0 {name=C4 W=31.43 L=31.43 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l22 lab=vthn}
C {devices/lab_pin.sym} 1320 490 0 0 {name=l23 lab=vssa}
