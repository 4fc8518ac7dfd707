* Model parameters: both quantizer thresholds through the input path, the Ca2 path's gain against it,
* and every capacitor of the loop.
* The blocks between the references and int2_bank in carvox_analog are placed with their pins grounded,
* so that a mismatch sample draws exactly the devices of the modulator decks (ngspice draws in
* instance order); they carry no signal.

.param tperiod = 976.5625n
.param tramp = 2u
.param tfirst = 2.05u

* Sweep schedule
* One period a level, outward, first about the high threshold and then the low one: 0.20 to 0.40 FS
* in steps of 0.05, 0.42 to 0.58 FS in steps of 0.01, and 0.60 to 0.80 FS in steps of 0.05, so
* that a threshold far from its design value is still found.
.param first_sweep = 8
.param levels = 27

bperiod period 0 v = floor((time - tfirst + 0.1*tperiod) / tperiod)
bsweep sweep 0 v = floor((v(period) - first_sweep) / levels)
bstep step 0 v = v(period) - first_sweep - levels*v(sweep)
bmagnitude magnitude 0 v = v(step) < 5 ? 0.2 + 0.05*v(step) :
+ (v(step) < 22 ? 0.42 + 0.01*(v(step) - 5) : 0.6 + 0.05*(v(step) - 22))

* Ca2 path gain
* Eight periods through the Ca2 path at +-0.2, +-0.4, +-0.6 and +-0.8 FS follow the sweeps. Their
* sums against the input path's give the model its effective c2 (path flag 3, which trips nothing).
.param gain_start = {first_sweep + 2*levels}
.param gain_periods = 8
bgain gain 0 v = (v(period) >= gain_start && v(period) < gain_start + gain_periods) ? 1 : 0
bgainstep gainstep 0 v = max(v(period) - gain_start, 0)
blevel level 0 v = v(gain) > 0.5 ?
+ (0.2 + 0.2*floor(v(gainstep)/2)) * (1 - 2*(v(gainstep) - 2*floor(v(gainstep)/2))) :
+ ((v(sweep) < 0 || v(sweep) > 1) ? 0 : (1 - 2*v(sweep)) * v(magnitude))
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

* Sweeps
* The OTA outputs are driven stiffly here, so that the Ca2 path's gain is read on a settled y2. The
* model takes the OTA's settling from the step bench.
alter rsump = 1e15
alter rsumn = 1e15
alter rvop = 1k
alter rvon = 1k
save v(vdda) v(q1) v(cclk) v(level) v(sweep) v(path) v(cmphi) v(cmplo) v(sump) v(sumn)
tran 1n 71u 0 5n
let node = v(sump) - v(sumn)
let node_cm = (v(sump) + v(sumn)) / 2
let ga = $adder_gain + 0*time
set wr_singlescale
set wr_vecnames
wrdata quantizer.txt v(vdda) v(q1) v(cclk) v(level) v(sweep) v(path) v(cmphi) v(cmplo) node node_cm ga
.endc
