v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=refp}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=refn}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=clk}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=q}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=qb}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=bias}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=vcasc}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vdda}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vssa}
T {Preamplifier} 100 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=Mtaila W=5 L=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 1 {name=l1 lab=taila}
C {devices/lab_pin.sym} 80 200 0 0 {name=l2 lab=bias}
C {devices/lab_pin.sym} 120 230 0 1 {name=l3 lab=dega0}
C {devices/lab_pin.sym} 120 200 0 1 {name=l4 lab=vssa}
T {copy of the OTA's M13 and its five units, 2 uA from the ibias master; one tail per pair} 160 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 660 200 0 0 {name=Rtaila1 W=1.38 L=67 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 170 0 0 {name=l5 lab=dega0}
C {devices/lab_pin.sym} 660 230 0 0 {name=l6 lab=dega1}
C {devices/lab_pin.sym} 640 200 0 0 {name=l7 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1220 200 0 0 {name=Rtaila2 W=1.38 L=67 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l8 lab=dega1}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l9 lab=dega2}
C {devices/lab_pin.sym} 1200 200 0 0 {name=l10 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1780 200 0 0 {name=Rtaila3 W=1.38 L=67 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 170 0 0 {name=l11 lab=dega2}
C {devices/lab_pin.sym} 1780 230 0 0 {name=l12 lab=dega3}
C {devices/lab_pin.sym} 1760 200 0 0 {name=l13 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2340 200 0 0 {name=Rtaila4 W=1.38 L=67 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 170 0 0 {name=l14 lab=dega3}
C {devices/lab_pin.sym} 2340 230 0 0 {name=l15 lab=dega4}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l16 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2900 200 0 0 {name=Rtaila5 W=1.38 L=67 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 170 0 0 {name=l17 lab=dega4}
C {devices/lab_pin.sym} 2900 230 0 0 {name=l18 lab=vssa}
C {devices/lab_pin.sym} 2880 200 0 0 {name=l19 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 100 460 0 0 {name=Mtailb W=5 L=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 430 0 1 {name=l20 lab=tailb}
C {devices/lab_pin.sym} 80 460 0 0 {name=l21 lab=bias}
C {devices/lab_pin.sym} 120 490 0 1 {name=l22 lab=degb0}
C {devices/lab_pin.sym} 120 460 0 1 {name=l23 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 660 460 0 0 {name=Rtailb1 W=1.38 L=67 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 430 0 0 {name=l24 lab=degb0}
C {devices/lab_pin.sym} 660 490 0 0 {name=l25 lab=degb1}
C {devices/lab_pin.sym} 640 460 0 0 {name=l26 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1220 460 0 0 {name=Rtailb2 W=1.38 L=67 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l27 lab=degb1}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l28 lab=degb2}
C {devices/lab_pin.sym} 1200 460 0 0 {name=l29 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1780 460 0 0 {name=Rtailb3 W=1.38 L=67 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 430 0 0 {name=l30 lab=degb2}
C {devices/lab_pin.sym} 1780 490 0 0 {name=l31 lab=degb3}
C {devices/lab_pin.sym} 1760 460 0 0 {name=l32 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2340 460 0 0 {name=Rtailb4 W=1.38 L=67 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 430 0 0 {name=l33 lab=degb3}
C {devices/lab_pin.sym} 2340 490 0 0 {name=l34 lab=degb4}
C {devices/lab_pin.sym} 2320 460 0 0 {name=l35 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2900 460 0 0 {name=Rtailb5 W=1.38 L=67 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 430 0 0 {name=l36 lab=degb4}
C {devices/lab_pin.sym} 2900 490 0 0 {name=l37 lab=vssa}
C {devices/lab_pin.sym} 2880 460 0 0 {name=l38 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 100 720 0 0 {name=Minp W=11 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 690 0 1 {name=l39 lab=cn}
C {devices/lab_pin.sym} 80 720 0 0 {name=l40 lab=inp}
C {devices/lab_pin.sym} 120 750 0 1 {name=l41 lab=taila}
C {devices/lab_pin.sym} 120 720 0 1 {name=l42 lab=vssa}
T {22 um2 each: the four inputs take 1.6 mV of the offset budget} 160 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 720 0 0 {name=Minn W=11 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 690 0 1 {name=l43 lab=cp}
C {devices/lab_pin.sym} 640 720 0 0 {name=l44 lab=inn}
C {devices/lab_pin.sym} 680 750 0 1 {name=l45 lab=taila}
C {devices/lab_pin.sym} 680 720 0 1 {name=l46 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1220 720 0 0 {name=Mrefp W=11 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 690 0 1 {name=l47 lab=cp}
C {devices/lab_pin.sym} 1200 720 0 0 {name=l48 lab=refp}
C {devices/lab_pin.sym} 1240 750 0 1 {name=l49 lab=tailb}
C {devices/lab_pin.sym} 1240 720 0 1 {name=l50 lab=vssa}
T {equal to the signal pair, so the trip is refp - refn whatever the two common modes} 1280 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 720 0 0 {name=Mrefn W=11 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 690 0 1 {name=l51 lab=cn}
C {devices/lab_pin.sym} 1760 720 0 0 {name=l52 lab=refn}
C {devices/lab_pin.sym} 1800 750 0 1 {name=l53 lab=tailb}
C {devices/lab_pin.sym} 1800 720 0 1 {name=l54 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2340 720 0 0 {name=Mcasp W=4 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 690 0 1 {name=l55 lab=pp}
C {devices/lab_pin.sym} 2320 720 0 0 {name=l56 lab=vcasc}
C {devices/lab_pin.sym} 2360 750 0 1 {name=l57 lab=cp}
C {devices/lab_pin.sym} 2360 720 0 1 {name=l58 lab=vssa}
T {cascodes at VCASC keep the kick on pp and pn off the summing node and the taps} 2400 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 720 0 0 {name=Mcasn W=4 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 690 0 1 {name=l59 lab=pn}
C {devices/lab_pin.sym} 2880 720 0 0 {name=l60 lab=vcasc}
C {devices/lab_pin.sym} 2920 750 0 1 {name=l61 lab=cn}
C {devices/lab_pin.sym} 2920 720 0 1 {name=l62 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 100 980 0 0 {name=Rloadp W=0.35 L=380 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 950 0 0 {name=l63 lab=vdda}
C {devices/lab_pin.sym} 100 1010 0 0 {name=l64 lab=pp}
C {devices/lab_pin.sym} 80 980 0 0 {name=l65 lab=vssa}
T {380 k: gain 5.9 at ff to 9.1 at ss, output common mode 0.8 V at ss} 160 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 660 980 0 0 {name=Rloadn W=0.35 L=380 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 950 0 0 {name=l66 lab=vdda}
C {devices/lab_pin.sym} 660 1010 0 0 {name=l67 lab=pn}
C {devices/lab_pin.sym} 640 980 0 0 {name=l68 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 980 0 0 {name=Cpp W=4.4 L=4.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 950 0 0 {name=l69 lab=pp}
C {devices/lab_pin.sym} 1220 1010 0 0 {name=l70 lab=vssa}
T {40 fF: without it the latch inputs' own drain swing reverses pp - pn during the decision} 1280 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 980 0 0 {name=Cpn W=4.4 L=4.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 950 0 0 {name=l71 lab=pn}
C {devices/lab_pin.sym} 1780 1010 0 0 {name=l72 lab=vssa}
C {devices/capa.sym} 2340 980 0 0 {name=Cpp_wire value=3f m=1}
C {devices/lab_pin.sym} 2340 950 0 0 {name=l73 lab=pp}
C {devices/lab_pin.sym} 2340 1010 0 0 {name=l74 lab=vssa}
T {estimated wire load} 2400 960 0 0 0.2 0.2 {}
C {devices/capa.sym} 2900 980 0 0 {name=Cpn_wire value=3f m=1}
C {devices/lab_pin.sym} 2900 950 0 0 {name=l75 lab=pn}
C {devices/lab_pin.sym} 2900 1010 0 0 {name=l76 lab=vssa}
T {estimated wire load} 2960 960 0 0 0.2 0.2 {}
T {StrongARM latch} 100 1240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1280 0 0 {name=Mtail W=0.5 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1250 0 1 {name=l77 lab=ltail}
C {devices/lab_pin.sym} 80 1280 0 0 {name=l78 lab=clk}
C {devices/lab_pin.sym} 120 1310 0 1 {name=l79 lab=vssa}
C {devices/lab_pin.sym} 120 1280 0 1 {name=l80 lab=vssa}
T {weak tail: the decision takes 5 to 20 ns, slow enough for the loop benches' time step} 160 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 1280 0 0 {name=Mlatchinp W=3 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 1250 0 1 {name=l81 lab=dp}
C {devices/lab_pin.sym} 640 1280 0 0 {name=l82 lab=pp}
C {devices/lab_pin.sym} 680 1310 0 1 {name=l83 lab=ltail}
C {devices/lab_pin.sym} 680 1280 0 1 {name=l84 lab=vssa}
T {1.5 um2: its offset is divided by the preamplifier gain} 720 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1280 0 0 {name=Mlatchinn W=3 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1250 0 1 {name=l85 lab=dn}
C {devices/lab_pin.sym} 1200 1280 0 0 {name=l86 lab=pn}
C {devices/lab_pin.sym} 1240 1310 0 1 {name=l87 lab=ltail}
C {devices/lab_pin.sym} 1240 1280 0 1 {name=l88 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1280 0 0 {name=Mlatchnp W=1 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1250 0 1 {name=l89 lab=op}
C {devices/lab_pin.sym} 1760 1280 0 0 {name=l90 lab=on}
C {devices/lab_pin.sym} 1800 1310 0 1 {name=l91 lab=dp}
C {devices/lab_pin.sym} 1800 1280 0 1 {name=l92 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1280 0 0 {name=Mlatchnn W=1 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1250 0 1 {name=l93 lab=on}
C {devices/lab_pin.sym} 2320 1280 0 0 {name=l94 lab=op}
C {devices/lab_pin.sym} 2360 1310 0 1 {name=l95 lab=dn}
C {devices/lab_pin.sym} 2360 1280 0 1 {name=l96 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2900 1280 0 0 {name=Mlatchpp W=1 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 1250 0 1 {name=l97 lab=op}
C {devices/lab_pin.sym} 2880 1280 0 0 {name=l98 lab=on}
C {devices/lab_pin.sym} 2920 1310 0 1 {name=l99 lab=vdda}
C {devices/lab_pin.sym} 2920 1280 0 1 {name=l100 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 100 1540 0 0 {name=Mlatchpn W=1 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1510 0 1 {name=l101 lab=on}
C {devices/lab_pin.sym} 80 1540 0 0 {name=l102 lab=op}
C {devices/lab_pin.sym} 120 1570 0 1 {name=l103 lab=vdda}
C {devices/lab_pin.sym} 120 1540 0 1 {name=l104 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 660 1540 0 0 {name=Mresetop W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 1510 0 1 {name=l105 lab=op}
C {devices/lab_pin.sym} 640 1540 0 0 {name=l106 lab=clk}
C {devices/lab_pin.sym} 680 1570 0 1 {name=l107 lab=vdda}
C {devices/lab_pin.sym} 680 1540 0 1 {name=l108 lab=vdda}
T {precharge while clk is low} 720 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1540 0 0 {name=Mreseton W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1510 0 1 {name=l109 lab=on}
C {devices/lab_pin.sym} 1200 1540 0 0 {name=l110 lab=clk}
C {devices/lab_pin.sym} 1240 1570 0 1 {name=l111 lab=vdda}
C {devices/lab_pin.sym} 1240 1540 0 1 {name=l112 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1780 1540 0 0 {name=Mresetdp W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1510 0 1 {name=l113 lab=dp}
C {devices/lab_pin.sym} 1760 1540 0 0 {name=l114 lab=clk}
C {devices/lab_pin.sym} 1800 1570 0 1 {name=l115 lab=vdda}
C {devices/lab_pin.sym} 1800 1540 0 1 {name=l116 lab=vdda}
T {precharge of the input drains removes memory} 1840 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 1540 0 0 {name=Mresetdn W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1510 0 1 {name=l117 lab=dn}
C {devices/lab_pin.sym} 2320 1540 0 0 {name=l118 lab=clk}
C {devices/lab_pin.sym} 2360 1570 0 1 {name=l119 lab=vdda}
C {devices/lab_pin.sym} 2360 1540 0 1 {name=l120 lab=vdda}
T {SR latch} 100 1840 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1880 0 0 {name=Mbuf1np W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1850 0 1 {name=l121 lab=opi}
C {devices/lab_pin.sym} 80 1880 0 0 {name=l122 lab=op}
C {devices/lab_pin.sym} 120 1910 0 1 {name=l123 lab=vssa}
C {devices/lab_pin.sym} 120 1880 0 1 {name=l124 lab=vssa}
T {low threshold, so a slow common-mode fall of op and on sets nothing} 160 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 1880 0 0 {name=Mbuf1pp W=0.42 L=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 1850 0 1 {name=l125 lab=opi}
C {devices/lab_pin.sym} 640 1880 0 0 {name=l126 lab=op}
C {devices/lab_pin.sym} 680 1910 0 1 {name=l127 lab=vdda}
C {devices/lab_pin.sym} 680 1880 0 1 {name=l128 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1880 0 0 {name=Mbuf1nn W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1850 0 1 {name=l129 lab=oni}
C {devices/lab_pin.sym} 1200 1880 0 0 {name=l130 lab=on}
C {devices/lab_pin.sym} 1240 1910 0 1 {name=l131 lab=vssa}
C {devices/lab_pin.sym} 1240 1880 0 1 {name=l132 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1780 1880 0 0 {name=Mbuf1pn W=0.42 L=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1850 0 1 {name=l133 lab=oni}
C {devices/lab_pin.sym} 1760 1880 0 0 {name=l134 lab=on}
C {devices/lab_pin.sym} 1800 1910 0 1 {name=l135 lab=vdda}
C {devices/lab_pin.sym} 1800 1880 0 1 {name=l136 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1880 0 0 {name=Mbuf2np W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1850 0 1 {name=l137 lab=setb}
C {devices/lab_pin.sym} 2320 1880 0 0 {name=l138 lab=opi}
C {devices/lab_pin.sym} 2360 1910 0 1 {name=l139 lab=vssa}
C {devices/lab_pin.sym} 2360 1880 0 1 {name=l140 lab=vssa}
T {setb and resetb are low only for a decision} 2400 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 1880 0 0 {name=Mbuf2pp W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 1850 0 1 {name=l141 lab=setb}
C {devices/lab_pin.sym} 2880 1880 0 0 {name=l142 lab=opi}
C {devices/lab_pin.sym} 2920 1910 0 1 {name=l143 lab=vdda}
C {devices/lab_pin.sym} 2920 1880 0 1 {name=l144 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 100 2140 0 0 {name=Mbuf2nn W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2110 0 1 {name=l145 lab=resetb}
C {devices/lab_pin.sym} 80 2140 0 0 {name=l146 lab=oni}
C {devices/lab_pin.sym} 120 2170 0 1 {name=l147 lab=vssa}
C {devices/lab_pin.sym} 120 2140 0 1 {name=l148 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 660 2140 0 0 {name=Mbuf2pn W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 2110 0 1 {name=l149 lab=resetb}
C {devices/lab_pin.sym} 640 2140 0 0 {name=l150 lab=oni}
C {devices/lab_pin.sym} 680 2170 0 1 {name=l151 lab=vdda}
C {devices/lab_pin.sym} 680 2140 0 1 {name=l152 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1220 2140 0 0 {name=Mnandqa W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 2110 0 1 {name=l153 lab=q}
C {devices/lab_pin.sym} 1200 2140 0 0 {name=l154 lab=setb}
C {devices/lab_pin.sym} 1240 2170 0 1 {name=l155 lab=qstack}
C {devices/lab_pin.sym} 1240 2140 0 1 {name=l156 lab=vssa}
T {NAND pair holds q while clk is low} 1280 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 2140 0 0 {name=Mnandqb W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 2110 0 1 {name=l157 lab=qstack}
C {devices/lab_pin.sym} 1760 2140 0 0 {name=l158 lab=qb}
C {devices/lab_pin.sym} 1800 2170 0 1 {name=l159 lab=vssa}
C {devices/lab_pin.sym} 1800 2140 0 1 {name=l160 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2340 2140 0 0 {name=Mnandqpa W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 2110 0 1 {name=l161 lab=q}
C {devices/lab_pin.sym} 2320 2140 0 0 {name=l162 lab=setb}
C {devices/lab_pin.sym} 2360 2170 0 1 {name=l163 lab=vdda}
C {devices/lab_pin.sym} 2360 2140 0 1 {name=l164 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2900 2140 0 0 {name=Mnandqpb W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 2110 0 1 {name=l165 lab=q}
C {devices/lab_pin.sym} 2880 2140 0 0 {name=l166 lab=qb}
C {devices/lab_pin.sym} 2920 2170 0 1 {name=l167 lab=vdda}
C {devices/lab_pin.sym} 2920 2140 0 1 {name=l168 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 100 2400 0 0 {name=Mnandqba W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2370 0 1 {name=l169 lab=qb}
C {devices/lab_pin.sym} 80 2400 0 0 {name=l170 lab=resetb}
C {devices/lab_pin.sym} 120 2430 0 1 {name=l171 lab=qbstack}
C {devices/lab_pin.sym} 120 2400 0 1 {name=l172 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 660 2400 0 0 {name=Mnandqbb W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 2370 0 1 {name=l173 lab=qbstack}
C {devices/lab_pin.sym} 640 2400 0 0 {name=l174 lab=q}
C {devices/lab_pin.sym} 680 2430 0 1 {name=l175 lab=vssa}
C {devices/lab_pin.sym} 680 2400 0 1 {name=l176 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1220 2400 0 0 {name=Mnandqbpa W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 2370 0 1 {name=l177 lab=qb}
C {devices/lab_pin.sym} 1200 2400 0 0 {name=l178 lab=resetb}
C {devices/lab_pin.sym} 1240 2430 0 1 {name=l179 lab=vdda}
C {devices/lab_pin.sym} 1240 2400 0 1 {name=l180 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1780 2400 0 0 {name=Mnandqbpb W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 2370 0 1 {name=l181 lab=qb}
C {devices/lab_pin.sym} 1760 2400 0 0 {name=l182 lab=q}
C {devices/lab_pin.sym} 1800 2430 0 1 {name=l183 lab=vdda}
C {devices/lab_pin.sym} 1800 2400 0 1 {name=l184 lab=vdda}
C {devices/capa.sym} 2340 2400 0 0 {name=Cop_wire value=20f m=1}
C {devices/lab_pin.sym} 2340 2370 0 0 {name=l185 lab=op}
C {devices/lab_pin.sym} 2340 2430 0 0 {name=l186 lab=vssa}
T {estimated wire load and 18 fF that slows the regeneration with the tail} 2400 2380 0 0 0.2 0.2 {}
C {devices/capa.sym} 2900 2400 0 0 {name=Con_wire value=20f m=1}
C {devices/lab_pin.sym} 2900 2370 0 0 {name=l187 lab=on}
C {devices/lab_pin.sym} 2900 2430 0 0 {name=l188 lab=vssa}
T {estimated wire load} 2960 2380 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 2660 0 0 {name=Cq_wire value=5f m=1}
C {devices/lab_pin.sym} 100 2630 0 0 {name=l189 lab=q}
C {devices/lab_pin.sym} 100 2690 0 0 {name=l190 lab=vssa}
T {estimated wire load to the controller} 160 2640 0 0 0.2 0.2 {}
C {devices/capa.sym} 660 2660 0 0 {name=Cqb_wire value=5f m=1}
C {devices/lab_pin.sym} 660 2630 0 0 {name=l191 lab=qb}
C {devices/lab_pin.sym} 660 2690 0 0 {name=l192 lab=vssa}
T {estimated wire load} 720 2640 0 0 0.2 0.2 {}
T {Preamplifier in front of a StrongARM latch, q high when inp - inn exceeds refp - refn at the rising clk edge} -400 -120 0 0 0.3 0.3 {}
