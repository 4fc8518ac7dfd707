* Quantizer bench drive: supplies, bias, quarters, input, OTA outputs and the capacitance run.
* Included after the blocks, so that its kit devices draw their mismatch after theirs.

* The trip must be resolved to a tenth of a millivolt at the summing node, about a millivolt at
* the preamplifier outputs, which the shared tolerance does not give.
* At ff and 85 C Newton needed 23 iterations a time point while the comparators sat in reset, where
* some of their nodes are held only by leakage (9 s of CPU for the first 8 us without the comparators,
* 117 s with them). A 1 Tohm shunt on every node, 1 pA at 1 V, brings it back to 5 iterations and 12 s.
.options reltol=1e-4 rshunt=1e12

.include full_scale.inc

* Supplies, with DC values for the capacitance run before the transient
vdda_source vdda_ideal 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rdda vdda_ideal vdda 1
vccd_source vccd_ideal 0 dc {vccd} pwl(0 0 {tramp} {vccd})
rccd vccd_ideal vccd 1
vground vssa 0 0

* Bias master as in the OTA, fed by the bench current
ireference vdda ibias 2u
xmaster ibias ibias master0 vssa sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmaster1 master0 master1 vssa sky130_fd_pr__res_high_po W=1.38 L=67
xmaster2 master1 master2 vssa sky130_fd_pr__res_high_po W=1.38 L=67
xmaster3 master2 master3 vssa sky130_fd_pr__res_high_po W=1.38 L=67
xmaster4 master3 master4 vssa sky130_fd_pr__res_high_po W=1.38 L=67
xmaster5 master4 vssa vssa sky130_fd_pr__res_high_po W=1.38 L=67

* Quarters, polarity and reset as the controller drives them; the DC values hold Q3.
vq1 q1_drive 0 dc 0 pulse(0 {vccd} {tfirst} 2n 2n {tperiod/4 - 2n} {tperiod})
vq2 q2_drive 0 dc 0 pulse(0 {vccd} {tfirst + tperiod/4} 2n 2n {tperiod/4 - 2n} {tperiod})
vq3 q3_drive 0 dc {vccd} pulse(0 {vccd} {tfirst + tperiod/2} 2n 2n {tperiod/4 - 2n} {tperiod})
vq4 q4_drive 0 dc 0 pulse(0 {vccd} {tfirst + 3*tperiod/4} 2n 2n {tperiod/4 - 2n} {tperiod})
rq1 q1_drive q1 200
rq2 q2_drive q2 200
rq3 q3_drive q3 200
rq4 q4_drive q4 200
vpol1 pol1_drive 0 dc 0 pwl(0 0 {tramp} {vccd})
vpol2 pol2_drive 0 dc 0
rpol1 pol1_drive pol1 200
rpol2 pol2_drive pol2 200
vreset reset_drive 0 dc 0 pwl(0 0 {tramp} {vccd} {tfirst + 4*tperiod} {vccd} {tfirst + 4*tperiod + 2n} 0)
rreset reset_drive reset 200

* Input through 200 ohm a side
binp vinp_src 0 v = v(vdda_ideal)*(0.5 + full_scale/2*v(level)*(1 - v(ca2)))
binn vinn_src 0 v = v(vdda_ideal)*(0.5 - full_scale/2*v(level)*(1 - v(ca2)))
rinp vinp_src vinp 200
rinn vinn_src vinn 200

* OTA outputs
.param c2 = 8
.param closed_loop_output = 15k
* The OTA is replaced by its closed-loop output resistance, 1/(gm beta) in the second hold. Its
* outputs sit at VCM and carry y2 = level FS / c2 from the start of Q3 until Q4 ends, so that the
* Q4 shorts, not the source, take them back.
bhold hold 0 v = (v(q3_drive) + v(q4_drive)) / v(vccd_ideal)
bvop vop_src 0 v = v(vdda_ideal)*(0.5 + full_scale/2*v(level)*v(ca2)/c2*v(hold))
bvon von_src 0 v = v(vdda_ideal)*(0.5 - full_scale/2*v(level)*v(ca2)/c2*v(hold))
rvop vop_src vop {closed_loop_output}
rvon von_src von {closed_loop_output}
* The OTA's loop holds its inputs at VCMI. Through 15 k they let Ch2 charge through 30 k in series,
* and at ss the node was still 4 mV short of its step at the strobe (3 mV read as kick).
rvgp vgp vcmi 100
rvgn vgn vcmi 100

* Loads of the blocks left out: CMFB switch gates on p4, controller inputs
cp4 p4 0 3f
cp4b p4_b 0 12f
chigh cmphi 0 5f
clow cmplo 0 5f

* Capacitance run only
* The summing nodes float in Q3, so the operating point needs a path to VSUM, and the differential
* current source measures the node capacitance.
rsump sump vsum 1G
rsumn sumn vsum 1G
isum sump sumn dc 0 ac 1

