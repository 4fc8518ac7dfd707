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
C {sky130_fd_pr/res_high_po.sym} 660 200 0 0 {name=Rtaila1 W=1.41 L=68.5 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 170 0 0 {name=l5 lab=dega0}
C {devices/lab_pin.sym} 660 230 0 0 {name=l6 lab=dega1}
C {devices/lab_pin.sym} 640 200 0 0 {name=l7 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1220 200 0 0 {name=Rtaila2 W=1.41 L=68.5 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l8 lab=dega1}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l9 lab=dega2}
C {devices/lab_pin.sym} 1200 200 0 0 {name=l10 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1780 200 0 0 {name=Rtaila3 W=1.41 L=68.5 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 170 0 0 {name=l11 lab=dega2}
C {devices/lab_pin.sym} 1780 230 0 0 {name=l12 lab=dega3}
C {devices/lab_pin.sym} 1760 200 0 0 {name=l13 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2340 200 0 0 {name=Rtaila4 W=1.41 L=68.5 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 170 0 0 {name=l14 lab=dega3}
C {devices/lab_pin.sym} 2340 230 0 0 {name=l15 lab=dega4}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l16 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2900 200 0 0 {name=Rtaila5 W=1.41 L=68.5 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 170 0 0 {name=l17 lab=dega4}
C {devices/lab_pin.sym} 2900 230 0 0 {name=l18 lab=vssa}
C {devices/lab_pin.sym} 2880 200 0 0 {name=l19 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 100 460 0 0 {name=Mtailb W=5 L=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 430 0 1 {name=l20 lab=tailb}
C {devices/lab_pin.sym} 80 460 0 0 {name=l21 lab=bias}
C {devices/lab_pin.sym} 120 490 0 1 {name=l22 lab=degb0}
C {devices/lab_pin.sym} 120 460 0 1 {name=l23 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 660 460 0 0 {name=Rtailb1 W=1.41 L=68.5 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 430 0 0 {name=l24 lab=degb0}
C {devices/lab_pin.sym} 660 490 0 0 {name=l25 lab=degb1}
C {devices/lab_pin.sym} 640 460 0 0 {name=l26 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1220 460 0 0 {name=Rtailb2 W=1.41 L=68.5 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l27 lab=degb1}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l28 lab=degb2}
C {devices/lab_pin.sym} 1200 460 0 0 {name=l29 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1780 460 0 0 {name=Rtailb3 W=1.41 L=68.5 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 430 0 0 {name=l30 lab=degb2}
C {devices/lab_pin.sym} 1780 490 0 0 {name=l31 lab=degb3}
C {devices/lab_pin.sym} 1760 460 0 0 {name=l32 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2340 460 0 0 {name=Rtailb4 W=1.41 L=68.5 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 430 0 0 {name=l33 lab=degb3}
C {devices/lab_pin.sym} 2340 490 0 0 {name=l34 lab=degb4}
C {devices/lab_pin.sym} 2320 460 0 0 {name=l35 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2900 460 0 0 {name=Rtailb5 W=1.41 L=68.5 model=res_high_po mult=1 spiceprefix=X}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 980 0 0 {name=Mclampp W=1 L=1 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 950 0 1 {name=l63 lab=pp}
C {devices/lab_pin.sym} 80 980 0 0 {name=l64 lab=pp}
C {devices/lab_pin.sym} 120 1010 0 1 {name=l65 lab=pn}
C {devices/lab_pin.sym} 120 980 0 1 {name=l66 lab=vssa}
T {clamp pp - pn near 0.55 V, so far from the trip the cascodes and inputs stay saturated and the kick stays small} 160 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 980 0 0 {name=Mclampn W=1 L=1 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 950 0 1 {name=l67 lab=pn}
C {devices/lab_pin.sym} 640 980 0 0 {name=l68 lab=pn}
C {devices/lab_pin.sym} 680 1010 0 1 {name=l69 lab=pp}
C {devices/lab_pin.sym} 680 980 0 1 {name=l70 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1220 980 0 0 {name=Rloadp W=0.35 L=380 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 950 0 0 {name=l71 lab=vdda}
C {devices/lab_pin.sym} 1220 1010 0 0 {name=l72 lab=pp}
C {devices/lab_pin.sym} 1200 980 0 0 {name=l73 lab=vssa}
T {380 k: gain 5.9 at ff to 9.1 at ss, output common mode 0.8 V at ss} 1280 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1780 980 0 0 {name=Rloadn W=0.35 L=380 model=res_high_po mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 950 0 0 {name=l74 lab=vdda}
C {devices/lab_pin.sym} 1780 1010 0 0 {name=l75 lab=pn}
C {devices/lab_pin.sym} 1760 980 0 0 {name=l76 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 980 0 0 {name=Cpp W=4.4 L=4.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 950 0 0 {name=l77 lab=pp}
C {devices/lab_pin.sym} 2340 1010 0 0 {name=l78 lab=vssa}
T {40 fF: without it the latch inputs' own drain swing reverses pp - pn during the decision} 2400 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 980 0 0 {name=Cpn W=4.4 L=4.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 950 0 0 {name=l79 lab=pn}
C {devices/lab_pin.sym} 2900 1010 0 0 {name=l80 lab=vssa}
T {StrongARM latch} 100 1540 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1580 0 0 {name=Mtail W=0.5 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1550 0 1 {name=l85 lab=ltail}
C {devices/lab_pin.sym} 80 1580 0 0 {name=l86 lab=clk}
C {devices/lab_pin.sym} 120 1610 0 1 {name=l87 lab=vssa}
C {devices/lab_pin.sym} 120 1580 0 1 {name=l88 lab=vssa}
T {weak tail: the decision takes 5 to 25 ns, slow enough for the loop benches' time step} 160 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 1580 0 0 {name=Mlatchinp W=3 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 1550 0 1 {name=l89 lab=dp}
C {devices/lab_pin.sym} 640 1580 0 0 {name=l90 lab=pp}
C {devices/lab_pin.sym} 680 1610 0 1 {name=l91 lab=ltail}
C {devices/lab_pin.sym} 680 1580 0 1 {name=l92 lab=vssa}
T {1.5 um2: its offset is divided by the preamplifier gain} 720 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1580 0 0 {name=Mlatchinn W=3 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1550 0 1 {name=l93 lab=dn}
C {devices/lab_pin.sym} 1200 1580 0 0 {name=l94 lab=pn}
C {devices/lab_pin.sym} 1240 1610 0 1 {name=l95 lab=ltail}
C {devices/lab_pin.sym} 1240 1580 0 1 {name=l96 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1580 0 0 {name=Mlatchnp W=1 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1550 0 1 {name=l97 lab=op}
C {devices/lab_pin.sym} 1760 1580 0 0 {name=l98 lab=on}
C {devices/lab_pin.sym} 1800 1610 0 1 {name=l99 lab=dp}
C {devices/lab_pin.sym} 1800 1580 0 1 {name=l100 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1580 0 0 {name=Mlatchnn W=1 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1550 0 1 {name=l101 lab=on}
C {devices/lab_pin.sym} 2320 1580 0 0 {name=l102 lab=op}
C {devices/lab_pin.sym} 2360 1610 0 1 {name=l103 lab=dn}
C {devices/lab_pin.sym} 2360 1580 0 1 {name=l104 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2900 1580 0 0 {name=Mlatchpp W=1 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 1550 0 1 {name=l105 lab=op}
C {devices/lab_pin.sym} 2880 1580 0 0 {name=l106 lab=on}
C {devices/lab_pin.sym} 2920 1610 0 1 {name=l107 lab=vdda}
C {devices/lab_pin.sym} 2920 1580 0 1 {name=l108 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 100 1840 0 0 {name=Mlatchpn W=1 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1810 0 1 {name=l109 lab=on}
C {devices/lab_pin.sym} 80 1840 0 0 {name=l110 lab=op}
C {devices/lab_pin.sym} 120 1870 0 1 {name=l111 lab=vdda}
C {devices/lab_pin.sym} 120 1840 0 1 {name=l112 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 660 1840 0 0 {name=Mresetop W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 1810 0 1 {name=l113 lab=op}
C {devices/lab_pin.sym} 640 1840 0 0 {name=l114 lab=clk}
C {devices/lab_pin.sym} 680 1870 0 1 {name=l115 lab=vdda}
C {devices/lab_pin.sym} 680 1840 0 1 {name=l116 lab=vdda}
T {precharge while clk is low} 720 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1840 0 0 {name=Mreseton W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1810 0 1 {name=l117 lab=on}
C {devices/lab_pin.sym} 1200 1840 0 0 {name=l118 lab=clk}
C {devices/lab_pin.sym} 1240 1870 0 1 {name=l119 lab=vdda}
C {devices/lab_pin.sym} 1240 1840 0 1 {name=l120 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1780 1840 0 0 {name=Mresetdp W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1810 0 1 {name=l121 lab=dp}
C {devices/lab_pin.sym} 1760 1840 0 0 {name=l122 lab=clk}
C {devices/lab_pin.sym} 1800 1870 0 1 {name=l123 lab=vdda}
C {devices/lab_pin.sym} 1800 1840 0 1 {name=l124 lab=vdda}
T {precharge of the input drains removes memory} 1840 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 1840 0 0 {name=Mresetdn W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1810 0 1 {name=l125 lab=dn}
C {devices/lab_pin.sym} 2320 1840 0 0 {name=l126 lab=clk}
C {devices/lab_pin.sym} 2360 1870 0 1 {name=l127 lab=vdda}
C {devices/lab_pin.sym} 2360 1840 0 1 {name=l128 lab=vdda}
T {SR latch} 100 2140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2180 0 0 {name=Mbuf1np W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2150 0 1 {name=l129 lab=opi}
C {devices/lab_pin.sym} 80 2180 0 0 {name=l130 lab=op}
C {devices/lab_pin.sym} 120 2210 0 1 {name=l131 lab=vssa}
C {devices/lab_pin.sym} 120 2180 0 1 {name=l132 lab=vssa}
T {low threshold, so a slow common-mode fall of op and on sets nothing} 160 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 2180 0 0 {name=Mbuf1pp W=0.42 L=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 2150 0 1 {name=l133 lab=opi}
C {devices/lab_pin.sym} 640 2180 0 0 {name=l134 lab=op}
C {devices/lab_pin.sym} 680 2210 0 1 {name=l135 lab=vdda}
C {devices/lab_pin.sym} 680 2180 0 1 {name=l136 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1220 2180 0 0 {name=Mbuf1nn W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 2150 0 1 {name=l137 lab=oni}
C {devices/lab_pin.sym} 1200 2180 0 0 {name=l138 lab=on}
C {devices/lab_pin.sym} 1240 2210 0 1 {name=l139 lab=vssa}
C {devices/lab_pin.sym} 1240 2180 0 1 {name=l140 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1780 2180 0 0 {name=Mbuf1pn W=0.42 L=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 2150 0 1 {name=l141 lab=oni}
C {devices/lab_pin.sym} 1760 2180 0 0 {name=l142 lab=on}
C {devices/lab_pin.sym} 1800 2210 0 1 {name=l143 lab=vdda}
C {devices/lab_pin.sym} 1800 2180 0 1 {name=l144 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2340 2180 0 0 {name=Mbuf2np W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 2150 0 1 {name=l145 lab=setb}
C {devices/lab_pin.sym} 2320 2180 0 0 {name=l146 lab=opi}
C {devices/lab_pin.sym} 2360 2210 0 1 {name=l147 lab=vssa}
C {devices/lab_pin.sym} 2360 2180 0 1 {name=l148 lab=vssa}
T {setb and resetb are low only for a decision} 2400 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 2180 0 0 {name=Mbuf2pp W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 2150 0 1 {name=l149 lab=setb}
C {devices/lab_pin.sym} 2880 2180 0 0 {name=l150 lab=opi}
C {devices/lab_pin.sym} 2920 2210 0 1 {name=l151 lab=vdda}
C {devices/lab_pin.sym} 2920 2180 0 1 {name=l152 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 100 2440 0 0 {name=Mbuf2nn W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2410 0 1 {name=l153 lab=resetb}
C {devices/lab_pin.sym} 80 2440 0 0 {name=l154 lab=oni}
C {devices/lab_pin.sym} 120 2470 0 1 {name=l155 lab=vssa}
C {devices/lab_pin.sym} 120 2440 0 1 {name=l156 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 660 2440 0 0 {name=Mbuf2pn W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 2410 0 1 {name=l157 lab=resetb}
C {devices/lab_pin.sym} 640 2440 0 0 {name=l158 lab=oni}
C {devices/lab_pin.sym} 680 2470 0 1 {name=l159 lab=vdda}
C {devices/lab_pin.sym} 680 2440 0 1 {name=l160 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1220 2440 0 0 {name=Mnandqa W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 2410 0 1 {name=l161 lab=q}
C {devices/lab_pin.sym} 1200 2440 0 0 {name=l162 lab=setb}
C {devices/lab_pin.sym} 1240 2470 0 1 {name=l163 lab=qstack}
C {devices/lab_pin.sym} 1240 2440 0 1 {name=l164 lab=vssa}
T {NAND pair holds q while clk is low} 1280 2420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 2440 0 0 {name=Mnandqb W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 2410 0 1 {name=l165 lab=qstack}
C {devices/lab_pin.sym} 1760 2440 0 0 {name=l166 lab=qb}
C {devices/lab_pin.sym} 1800 2470 0 1 {name=l167 lab=vssa}
C {devices/lab_pin.sym} 1800 2440 0 1 {name=l168 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2340 2440 0 0 {name=Mnandqpa W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 2410 0 1 {name=l169 lab=q}
C {devices/lab_pin.sym} 2320 2440 0 0 {name=l170 lab=setb}
C {devices/lab_pin.sym} 2360 2470 0 1 {name=l171 lab=vdda}
C {devices/lab_pin.sym} 2360 2440 0 1 {name=l172 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2900 2440 0 0 {name=Mnandqpb W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 2410 0 1 {name=l173 lab=q}
C {devices/lab_pin.sym} 2880 2440 0 0 {name=l174 lab=qb}
C {devices/lab_pin.sym} 2920 2470 0 1 {name=l175 lab=vdda}
C {devices/lab_pin.sym} 2920 2440 0 1 {name=l176 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 100 2700 0 0 {name=Mnandqba W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2670 0 1 {name=l177 lab=qb}
C {devices/lab_pin.sym} 80 2700 0 0 {name=l178 lab=resetb}
C {devices/lab_pin.sym} 120 2730 0 1 {name=l179 lab=qbstack}
C {devices/lab_pin.sym} 120 2700 0 1 {name=l180 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 660 2700 0 0 {name=Mnandqbb W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 2670 0 1 {name=l181 lab=qbstack}
C {devices/lab_pin.sym} 640 2700 0 0 {name=l182 lab=q}
C {devices/lab_pin.sym} 680 2730 0 1 {name=l183 lab=vssa}
C {devices/lab_pin.sym} 680 2700 0 1 {name=l184 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1220 2700 0 0 {name=Mnandqbpa W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 2670 0 1 {name=l185 lab=qb}
C {devices/lab_pin.sym} 1200 2700 0 0 {name=l186 lab=resetb}
C {devices/lab_pin.sym} 1240 2730 0 1 {name=l187 lab=vdda}
C {devices/lab_pin.sym} 1240 2700 0 1 {name=l188 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1780 2700 0 0 {name=Mnandqbpb W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 2670 0 1 {name=l189 lab=qb}
C {devices/lab_pin.sym} 1760 2700 0 0 {name=l190 lab=q}
C {devices/lab_pin.sym} 1800 2730 0 1 {name=l191 lab=vdda}
C {devices/lab_pin.sym} 1800 2700 0 1 {name=l192 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 2700 0 0 {name=Cop W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 2670 0 0 {name=l193 lab=op}
C {devices/lab_pin.sym} 2340 2730 0 0 {name=l194 lab=vssa}
T {about 20 fF each, which slows the regeneration with the tail} 2400 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 2700 0 0 {name=Con W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 2670 0 0 {name=l195 lab=on}
C {devices/lab_pin.sym} 2900 2730 0 0 {name=l196 lab=vssa}
T {Preamplifier in front of a StrongARM latch, q high when inp - inn exceeds refp - refn at the rising clk edge} -400 -120 0 0 0.3 0.3 {}
