* Quantizer bench body, shared by quantizer_high and quantizer_low: effective thresholds through the
* input and Ca2 paths, and the kick at the summing node. The deck sets first_threshold (0 for the
* high threshold, 1 for the low one).

.param tperiod = 976.5625n
.param tramp = 2u
.param tfirst = 2.05u

* Sweep schedule
* Four sweeps of 41 levels about one threshold, two settling periods each, from period 8 on: the
* input path outward and inward, then the Ca2 path outward and inward. A level holds from 0.9 of
* the period before, after that period's decision and kick, so Ca samples it whole in Q1 and Q2.
* Twelve periods at +-1.5 FS through the Ca2 path then take the kick where both preamplifiers are
* far from balance. Each threshold is a deck of its own, so that the two halve the longest run.
.param first_sweep = 8
.param sweep_periods = 43
.param levels = 41
.param level_start = 0.45
.param level_step = 0.0025
.param sweeps = 4
.param kick_start = {first_sweep + sweeps*sweep_periods}
.param kick_periods = 6
.param kick_level = 1.5
.param c2 = 8
.param closed_loop_output = 15k

* The trip must be resolved to a tenth of a millivolt at the summing node, about a millivolt at
* the preamplifier outputs, which the shared tolerance does not give.
* At ff and 85 C Newton needed 23 iterations a time point while the comparators sat in reset, where
* some of their nodes are held only by leakage (9 s of CPU for the first 8 us without the comparators,
* 117 s with them). A 1 Tohm shunt on every node, 1 pA at 1 V, brings it back to 5 iterations and 12 s.
.options reltol=1e-4 rshunt=1e12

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

* Level of each period in FS, the sweep it belongs to, and which path carries it (0 input, 1 Ca2,
* 2 Ca2 for the kick alone)
bperiod period 0 v = floor((time - tfirst + 0.1*tperiod) / tperiod)
* The sweep index counts 0 to 3 for the high threshold and 4 to 7 for the low one.
bsweep sweep 0 v = floor((v(period) - first_sweep) / sweep_periods) + sweeps*first_threshold
bstep step 0 v = max(v(period) - first_sweep - sweep_periods*(v(sweep) - sweeps*first_threshold) - 2, 0)
bkick kick 0 v = (v(period) >= kick_start && v(period) < kick_start + 2*kick_periods) ? 1 : 0
blevel level 0 v = v(kick) > 0.5 ? kick_level*(v(period) < kick_start + kick_periods ? 1 : -1) :
+ ((v(sweep) < sweeps*first_threshold || v(sweep) > sweeps*first_threshold + 3) ? 0 :
+ (1 - 2*(v(sweep) > 3.5)) * (level_start + level_step*(floor(v(sweep)/2) == v(sweep)/2 ? v(step) : levels - 1 - v(step))))
bpath path 0 v = v(kick) > 0.5 ? 2 : ((v(sweep) - 4*floor(v(sweep)/4)) > 1.5 ? 1 : 0)
bca2 ca2 0 v = v(path) > 0.5 ? 1 : 0

* Input through 200 ohm a side
binp vinp_src 0 v = v(vdda_ideal)*(0.5 + 0.327*v(level)*(1 - v(ca2)))
binn vinn_src 0 v = v(vdda_ideal)*(0.5 - 0.327*v(level)*(1 - v(ca2)))
rinp vinp_src vinp 200
rinn vinn_src vinn 200

* OTA outputs
* The OTA is replaced by its closed-loop output resistance, 1/(gm beta) in the second hold. Its
* outputs sit at VCM and carry y2 = level FS / c2 from the start of Q3 until Q4 ends, so that the
* Q4 shorts, not the source, take them back.
bhold hold 0 v = (v(q3_drive) + v(q4_drive)) / v(vccd_ideal)
bvop vop_src 0 v = v(vdda_ideal)*(0.5 + 0.5*0.654*v(level)*v(ca2)/c2*v(hold))
bvon von_src 0 v = v(vdda_ideal)*(0.5 - 0.5*0.654*v(level)*v(ca2)/c2*v(hold))
rvop vop_src vop {closed_loop_output}
rvon von_src von {closed_loop_output}
rvgp vgp vcmi {closed_loop_output}
rvgn vgn vcmi {closed_loop_output}

* Phases, references, adder, Q4 shorts and both comparators
xphase q1 q2 q3 q4 pol1 pol2 reset p12 p12_b p12e p12e_b p12t p12t_b p34 p34_b p34e p34e_b
+ p3 p3_b p4 p4_b p123 p123_b d1p d1p_b d1n d1n_b d2p d2p_b d2n d2n_b rst1 rst1_b rst2 rst2_b
+ cclk vccd vdda vssa phase_driver
xref vcm vcmi vsum vthp vthn vcasc vdda vssa references
xadder vinp vinn vop von sump sumn p12e p12e_b p12t p12t_b p3 p3_b vcm vsum vdda vssa adder
xsecond vgp vgn vop von p12e p12e_b p12t p12t_b p3 p3_b p4 p4_b rst2 rst2_b vcm vcmi vdda vssa int2_bank
xhigh sump sumn vthp vthn cclk cmphi cmphi_b ibias vcasc vdda vssa comparator
xlow sump sumn vthn vthp cclk cmplo cmplo_b ibias vcasc vdda vssa comparator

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

.control
set num_threads=1

* Summing-node capacitance in Q3 at 100 kHz
op
ac lin 1 100k 100k
let csum = 2 / (2*pi*100k*imag(v(sump) - v(sumn)))
let ca = @c.xadder.xc1.c1[capacitance]
let ca1 = @c.xadder.xc2.c1[capacitance]
let ca2 = @c.xadder.xc3.c1[capacitance]
let cp_ff = (csum - ca - ca1 - ca2) * 1e15
let ga = ca / csum
let c1_ratio = ca1 / ca
let c2_ratio = ca2 / ca
print cp_ff ga c1_ratio c2_ratio
set adder_gain = "$&ga"

* Sweeps
alter rsump = 1e15
alter rsumn = 1e15
save v(vdda) v(q1) v(cclk) v(level) v(sweep) v(path) v(cmphi) v(cmplo) v(sump) v(sumn)
tran 1n 191u 0 5n
let node = v(sump) - v(sumn)
let node_cm = (v(sump) + v(sumn)) / 2
let ga = $adder_gain + 0*time
set wr_singlescale
set wr_vecnames
wrdata quantizer.txt v(vdda) v(q1) v(cclk) v(level) v(sweep) v(path) v(cmphi) v(cmplo) node node_cm ga
.endc
