* Model parameters: both quantizer thresholds through the input path, the Ca2 path's gain against it,
* and every capacitor of the loop.
* The blocks between the references and int2_bank in carvox_analog are placed with their pins grounded,
* so that a mismatch sample draws exactly the devices of the modulator decks (ngspice draws in
* instance order); they carry no signal.

.param tperiod = 976.5625n
.param tramp = 2u
.param tfirst = 2.05u

* Threshold searches
* From period 8, six periods a threshold, the high one first: a binary search on the 0.01 FS grid
* that starts at 0.50 FS and moves by 0.16, 0.08, 0.04, 0.02 and 0.01 FS, away from a decision
* beyond the threshold and towards one short of it. Its last two levels on either side are adjacent
* grid points for any threshold from 0.19 to 0.81 FS. Each search keeps its offset from 0.50 FS on a
* capacitor, which a gated current moves between 0.85 and 0.89 of the period, while the comparators
* hold the decision that the strobe at the start of Q4 latched. The new level is then steady from
* 0.9 of the period, as the input path's Ca samples it in Q1 and Q2.
.param first_sweep = 8
.param levels = 6
.param first_move = 0.16
.param move_start = 0.85
.param move_width = 0.04
.param state_farad = 1n

bperiod period 0 v = floor((time - tfirst + 0.1*tperiod) / tperiod)
* The solver gives the period count only to within its tolerance, so every count is rounded.
bsweep sweep 0 v = floor((v(period) - first_sweep + 0.5) / levels)
bstep step 0 v = floor(v(period) - first_sweep - levels*v(sweep) + 0.5)
bmove move 0 v = v(step) < levels - 1.5 ? first_move / pow(2, v(step)) : 0
vwindow window 0 pulse(0 1 {tfirst + move_start*tperiod - tperiod} 1n 1n {move_width*tperiod - 1n} {tperiod})
bbeyond_high beyond_high 0 v = v(cmphi) > 0.5*v(vdda_ideal) ? 1 : 0
bbeyond_low beyond_low 0 v = v(cmplo) > 0.5*v(vdda_ideal) ? 0 : 1
bsearch_high 0 offset_high i = abs(v(sweep)) < 0.5 ? v(window)*v(move)*(1 - 2*v(beyond_high))*state_farad/(move_width*tperiod) : 0
bsearch_low 0 offset_low i = abs(v(sweep) - 1) < 0.5 ? v(window)*v(move)*(1 - 2*v(beyond_low))*state_farad/(move_width*tperiod) : 0
chigh_state offset_high 0 {state_farad}
clow_state offset_low 0 {state_farad}
bmagnitude magnitude 0 v = 0.5 + 0.01*floor(100*(v(sweep) < 0.5 ? v(offset_high) : v(offset_low)) + 0.5)

* Ca2 path gain
* Eight periods through the Ca2 path at +-0.2, +-0.4, +-0.6 and +-0.8 FS follow the searches. Their
* sums against the input path's give the model its effective c2 (path flag 3, which trips nothing).
.param gain_start = {first_sweep + 2*levels}
.param gain_periods = 8
bgain gain 0 v = (v(period) > gain_start - 0.5 && v(period) < gain_start + gain_periods - 0.5) ? 1 : 0
bgainstep gainstep 0 v = max(floor(v(period) - gain_start + 0.5), 0)
blevel level 0 v = v(gain) > 0.5 ?
+ (0.2 + 0.2*floor(v(gainstep)/2)) * (1 - 2*(v(gainstep) - 2*floor(v(gainstep)/2))) :
+ ((v(sweep) < -0.5 || v(sweep) > 1.5) ? 0 : (1 - 2*v(sweep)) * v(magnitude))
bpath path 0 v = 3*v(gain)
bca2 ca2 0 v = v(gain)

* Blocks in the order of carvox_analog
xphase q1 q2 q3 q4 pol1 pol2 reset p12 p12_b p12e p12e_b p12t p12t_b p34 p34_b p34e p34e_b
+ p3 p3_b p4 p4_b p123 p123_b d1p d1p_b d1n d1n_b d2p d2p_b d2n d2n_b rst1 rst1_b rst2 rst2_b
+ cclk vccd vdda vssa phase_driver
xref vcm vcmi vsum vthp vthn vcasc vdda vssa references
xswitchp 0 0 0 0 0 0 bootstrap
xswitchn 0 0 0 0 0 0 bootstrap
xota 0 0 0 0 0 0 0 0 0 ota
xcmfb 0 0 0 0 0 0 0 0 0 0 0 cmfb
xfirst 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 int1_bank
xsecond vgp vgn vop von p12e p12e_b p12t p12t_b p3 p3_b p4 p4_b rst2 rst2_b vcm vcmi vdda vssa int2_bank
xadder vinp vinn vop von sump sumn p12e p12e_b p12t p12t_b p3 p3_b vcm vsum vdda vssa adder
xhigh sump sumn vthp vthn cclk cmphi cmphi_b ibias vcasc vdda vssa comparator
xlow sump sumn vthn vthp cclk cmplo cmplo_b ibias vcasc vdda vssa comparator

.include quantizer_drive.inc

.control
set num_threads=1

* Capacitors, a side each, and the summing node in Q3 at 100 kHz
op
ac lin 1 100k 100k
let csum = 2 / (2*pi*100k*imag(v(sump) - v(sumn)))
* The units of the banks and the adder are found in the netlist, drawn or not, and summed on the
* marker line below. It comes after the AC run, because vectors made in the operating point's plot
* are not seen from the AC plot.
* Bank capacitors
print cs1 ch1 cd1 cd2 cs2 ch2 ca ca1 ca2
let cp = csum - ca - ca1 - ca2
let ga = ca / csum
print cp ga
set adder_gain = "$&ga"

* Searches
* The OTA outputs are driven stiffly here, so that the Ca2 path's gain is read on a settled y2. The
* model takes the OTA's settling from the step bench.
alter rsump = 1e15
alter rsumn = 1e15
alter rvop = 1k
alter rvon = 1k
save v(vdda) v(q1) v(cclk) v(level) v(sweep) v(path) v(cmphi) v(cmplo) v(sump) v(sumn)
tran 1n 29.6u 0 5n
let node = v(sump) - v(sumn)
let node_cm = (v(sump) + v(sumn)) / 2
let ga = $adder_gain + 0*time
set wr_singlescale
set wr_vecnames
wrdata quantizer.txt v(vdda) v(q1) v(cclk) v(level) v(sweep) v(path) v(cmphi) v(cmplo) node node_cm ga
.endc
