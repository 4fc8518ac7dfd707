v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {ipin.sym} -400 80 0 0 {name=p3 lab=p34}
C {ipin.sym} -400 120 0 0 {name=p4 lab=p34_b}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdda}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mswitch W=10 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vssa}
T {W/L = 67 keeps Ron well below the 200 ohm source} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mbottom W=4 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=gate}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vssa}
T {puts the boost capacitor on the input} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Mdischarge W=8 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=p34_b}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vssa}
T {grounds the bottom plate while off. Twice the width of Mbottom, so it wins while the gate is still high and Mgateoff, which ends on this plate, can finish the turn-off} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mcharge W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l13 sig_type=std_logic lab=top}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=top}
T {charges the top plate to VDDA while off, n-well on the top plate} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=Mtop W=4 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=gtop}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 sig_type=std_logic lab=top}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=top}
T {connects the top plate to the gate while on, n-well on the top plate} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Mtopoff W=0.5 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l21 sig_type=std_logic lab=gtop}
C {lab_pin.sym} -20 300 0 0 {name=l22 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 270 0 0 {name=l23 sig_type=std_logic lab=top}
C {lab_pin.sym} 20 300 0 0 {name=l24 sig_type=std_logic lab=top}
T {holds Mtop off while off} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=Mtopon W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l25 sig_type=std_logic lab=gtop}
C {lab_pin.sym} 380 300 0 0 {name=l26 sig_type=std_logic lab=gate}
C {lab_pin.sym} 420 330 0 0 {name=l27 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 420 300 0 0 {name=l28 sig_type=std_logic lab=vssa}
T {keeps Mtop at Vgs = -VDDA while on} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=Mkick W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l29 sig_type=std_logic lab=gtop}
C {lab_pin.sym} 780 300 0 0 {name=l30 sig_type=std_logic lab=p34}
C {lab_pin.sym} 820 330 0 0 {name=l31 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 820 300 0 0 {name=l32 sig_type=std_logic lab=vssa}
T {starts Mtop before the gate has risen} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=Mcascode W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l33 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1180 300 0 0 {name=l34 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 330 0 0 {name=l35 sig_type=std_logic lab=gatelow}
C {lab_pin.sym} 1220 300 0 0 {name=l36 sig_type=std_logic lab=vssa}
T {sees the boosted gate minus VDDA while on, and at most the boost while turning off} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=Mkeep W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l51 sig_type=std_logic lab=gatelow}
C {lab_pin.sym} 1980 300 0 0 {name=l52 sig_type=std_logic lab=p34_b}
C {lab_pin.sym} 2020 330 0 0 {name=l53 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2020 300 0 0 {name=l54 sig_type=std_logic lab=vdda}
T {holds gatelow at VDDA while on. Left floating it sat near VDDA - Vt, so Mcascode saw 2.13 V at ff, 85 C, 1.98 V, and leakage then drove it above VDDA} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=Mgateoff W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l37 sig_type=std_logic lab=gatelow}
C {lab_pin.sym} 1580 300 0 0 {name=l38 sig_type=std_logic lab=p34_b}
C {lab_pin.sym} 1620 330 0 0 {name=l39 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 1620 300 0 0 {name=l40 sig_type=std_logic lab=vssa}
T {pulls the gate low while off, to the bottom plate so the gate never leads it by more than the boost} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=Cboost W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l41 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 630 0 0 {name=l42 sig_type=std_logic lab=bottom}
T {0.53 pF, ten times the gate node load, so Vgs is 0.91 VDDA} 40 640 0 0 0.2 0.2 {}
T {Bootstrapped sampling switch, conducting while p34 is high} -400 -120 0 0 0.3 0.3 {}
T {Gate oxides see at most VDDA while the gate is boosted} -400 -160 0 0 0.3 0.3 {}
