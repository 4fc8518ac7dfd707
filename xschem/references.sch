v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 0 0 0 {name=p1 lab=vcm}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=vcmi}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=vsum}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=vthp}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=vthn}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=vcasc}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdda}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=R1 W=1.38 L=179.93 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l1 lab=vcmi}
C {devices/lab_pin.sym} 200 230 0 0 {name=l2 lab=vssa}
C {devices/lab_pin.sym} 180 200 0 0 {name=l3 lab=vssa}
T {VCMI = 0.30 VDDA for the OTA's PMOS pair} 260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 200 0 0 {name=R2 W=1.38 L=119.64 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 760 170 0 0 {name=l4 lab=vcm}
C {devices/lab_pin.sym} 760 230 0 0 {name=l5 lab=vcmi}
C {devices/lab_pin.sym} 740 200 0 0 {name=l6 lab=vssa}
T {about 150 k in all, 12 uA: VCM comes back within ten periods of the loop's start after the release of reset drags it down} 820 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 200 0 0 {name=R3 W=1.38 L=68.25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l7 lab=vthn}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l8 lab=vcm}
C {devices/lab_pin.sym} 1300 200 0 0 {name=l9 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1880 200 0 0 {name=R4 W=1.38 L=5.19 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1880 170 0 0 {name=l10 lab=vsum}
C {devices/lab_pin.sym} 1880 230 0 0 {name=l11 lab=vthn}
C {devices/lab_pin.sym} 1860 200 0 0 {name=l12 lab=vssa}
T {h = 0.00997 VDDA, which centres the thresholds on +-0.5 FS at tt with the drawn adder, whose Cp lowers Ga to 0.065} 1940 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2440 200 0 0 {name=R5 W=1.38 L=5.19 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2440 170 0 0 {name=l13 lab=vthp}
C {devices/lab_pin.sym} 2440 230 0 0 {name=l14 lab=vsum}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l15 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 3000 200 0 0 {name=R6 W=1.38 L=68.25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 170 0 0 {name=l16 lab=vcasc}
C {devices/lab_pin.sym} 3000 230 0 0 {name=l17 lab=vthp}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l18 lab=vssa}
T {VSUM = 0.625 VDDA, the summing-node reset level} 3060 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 460 0 0 {name=R7 W=1.38 L=149.79 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 430 0 0 {name=l19 lab=vdda}
C {devices/lab_pin.sym} 200 490 0 0 {name=l20 lab=vcasc}
C {devices/lab_pin.sym} 180 460 0 0 {name=l21 lab=vssa}
T {VCASC = 0.75 VDDA for the preamplifier cascodes} 260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 460 0 0 {name=C1 W=44.53 L=44.53 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 760 430 0 0 {name=l22 lab=vcm}
C {devices/lab_pin.sym} 760 490 0 0 {name=l23 lab=vssa}
T {4 pF holds VCM against switch charge} 820 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 460 0 0 {name=C2 W=44.53 L=44.53 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l24 lab=vcmi}
C {devices/lab_pin.sym} 1320 490 0 0 {name=l25 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 460 0 0 {name=C3 W=44.53 L=44.53 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 430 0 0 {name=l26 lab=vsum}
C {devices/lab_pin.sym} 1880 490 0 0 {name=l27 lab=vssa}
T {4 pF takes the summing-node reset charge} 1940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 460 0 0 {name=C4 W=31.43 L=31.43 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2440 430 0 0 {name=l28 lab=vthp}
C {devices/lab_pin.sym} 2440 490 0 0 {name=l29 lab=vssa}
T {2 pF, the taps see only the preamplifier gates} 2500 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 460 0 0 {name=C5 W=31.43 L=31.43 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 430 0 0 {name=l30 lab=vthn}
C {devices/lab_pin.sym} 3000 490 0 0 {name=l31 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 720 0 0 {name=C6 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 200 690 0 0 {name=l32 lab=vcasc}
C {devices/lab_pin.sym} 200 750 0 0 {name=l33 lab=vssa}
T {1 pF against the cascodes' kick} 260 700 0 0 0.2 0.2 {}
