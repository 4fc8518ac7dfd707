* Quantizer bench body, shared by quantizer_high and quantizer_low: effective thresholds through the
* input and Ca2 paths, and the kick at the summing node. The deck sets first_threshold (0 for the
* high threshold, 1 for the low one).

.param tperiod = 976.5625n
.param tramp = 2u
.param tfirst = 2.05u

* Sweep schedule
* Four sweeps about one threshold, 21 periods each, from period 8: the input path outward and inward,
* then the Ca2 path outward and inward. Each holds its first level (0.45 FS outward, 0.55 FS inward)
* for two settling periods, and then moves 0.01 FS a period in a coarse pass until the decision
* changes. It then steps back 0.015 FS for one run-up period and goes on in a fine pass of
* 0.0025 FS a period, from 0.0125 FS before the change, until the decision changes again, where it
* stays. A fine level is thus always reached from the level 0.0025 FS before it, as in a sweep of
* even steps, which matters because a level within a few microvolts of the trip can decide either
* way after a level beyond it. The threshold is read from the fine pass alone. A level holds from 0.9 of the period before, after
* that period's decision and kick, so Ca samples it whole in Q1 and Q2. Twelve periods at +-1.5 FS
* through the Ca2 path then take the kick where both preamplifiers are far from balance. Each
* threshold is a deck of its own, so that the two halve the longest run.
.param first_sweep = 8
.param sweep_periods = 21
.param settle_periods = 2
.param level_start = 0.45
.param level_end = 0.55
.param fine_step = 0.0025
.param coarse_steps = 4
.param sweeps = 4
.param kick_start = {first_sweep + sweeps*sweep_periods}
.param kick_periods = 6
.param kick_level = 1.5

* Level of each period in FS, the sweep it belongs to, and which path carries it (0 input, 1 Ca2,
* 2 Ca2 for the kick alone)
* The solver gives the period count only to within its tolerance, so every count is rounded.
bperiod period 0 v = floor((time - tfirst + 0.1*tperiod) / tperiod)
* The sweep index counts 0 to 3 for the high threshold and 4 to 7 for the low one.
bsweep sweep 0 v = floor((v(period) - first_sweep + 0.5) / sweep_periods) + sweeps*first_threshold
bstep step 0 v = floor(v(period) - first_sweep - sweep_periods*(v(sweep) - sweeps*first_threshold) + 0.5)
binward inward 0 v = v(sweep) - 2*floor(v(sweep)/2 + 0.25)
bswept swept 0 v = (v(period) > first_sweep - 0.5 && v(period) < kick_start - 0.5) ? 1 : 0
bkick kick 0 v = (v(period) > kick_start - 0.5 && v(period) < kick_start + 2*kick_periods - 0.5) ? 1 : 0

* Sweep state
* Two capacitors hold the sweep's position, in fine steps from its first level, and its pass (0
* coarse, 1 run-up, 2 fine, 3 done). Gated currents move them while the comparators hold the decision
* that the strobe at the start of Q4 latched. The pass moves first, from run-up to fine between 0.80
* and 0.82 of the period and on a change of decision between 0.82 and 0.84, each time up to the next
* whole pass less 0.01, where its own gate closes. Its current would move it one and a half passes a
* window, so that it stops well inside the window. The position then moves between 0.85 and 0.89 by
* the new pass: 4 fine steps, back 6, 1, or none. The last period of each sweep clears both.
.param state_farad = 1n
.param pass_width = 0.02
.param move_width = 0.04
.param clear_tau = 5n
vrunup_window runup_window 0 pulse(0 1 {tfirst - 0.2*tperiod} 1n 1n {pass_width*tperiod - 1n} {tperiod})
vchange_window change_window 0 pulse(0 1 {tfirst - 0.18*tperiod} 1n 1n {pass_width*tperiod - 1n} {tperiod})
vmove_window move_window 0 pulse(0 1 {tfirst - 0.15*tperiod} 1n 1n {move_width*tperiod - 1n} {tperiod})
bbeyond beyond 0 v = first_threshold < 0.5 ? (v(cmphi) > 0.5*v(vdda_ideal) ? 1 : 0) :
+ (v(cmplo) > 0.5*v(vdda_ideal) ? 0 : 1)
bchange change 0 v = abs(v(beyond) - v(inward)) > 0.5 ? 1 : 0
bmoving moving 0 v = (v(swept) > 0.5 && v(step) > settle_periods - 0.5 && v(step) < sweep_periods - 1.5) ? 1 : 0
bclearing clearing 0 v = (v(swept) > 0.5 && v(step) > sweep_periods - 1.5) ? 1 : 0
bpass pass 0 v = floor(v(pass_state) + 0.01)
bposition position 0 v = floor(v(position_state) + 0.5)
bpass_rate 0 pass_state i = state_farad*(1.5*v(moving)/(pass_width*tperiod)
+ * (v(runup_window)*(abs(v(pass) - 1) < 0.5 ? 1 : 0)
+ + v(change_window)*v(change)*(abs(v(pass) - 1) > 0.5 && v(pass) < 2.5 ? 1 : 0))
+ - v(move_window)*v(clearing)*v(pass_state)/clear_tau)
bposition_rate 0 position_state i = state_farad*(v(move_window)*v(moving)/(move_width*tperiod)
+ * (v(pass) < 0.5 ? coarse_steps : (v(pass) < 1.5 ? -coarse_steps - 2 : (v(pass) < 2.5 ? 1 : 0)))
+ - v(move_window)*v(clearing)*v(position_state)/clear_tau)
cpass_state pass_state 0 {state_farad}
cposition_state position_state 0 {state_farad}
bmagnitude magnitude 0 v = v(inward) > 0.5 ? level_end - fine_step*v(position) : level_start + fine_step*v(position)

blevel level 0 v = v(kick) > 0.5 ? kick_level*(v(period) < kick_start + kick_periods - 0.5 ? 1 : -1) :
+ (v(swept) < 0.5 ? 0 : (1 - 2*first_threshold) * v(magnitude))
bpath path 0 v = v(kick) > 0.5 ? 2 : ((v(sweep) - 4*floor(v(sweep)/4 + 0.125)) > 1.5 ? 1 : 0)
bca2 ca2 0 v = v(path) > 0.5 ? 1 : 0

* Phases, references, Q4 shorts, adder and both comparators
xphase q1 q2 q3 q4 pol1 pol2 reset p12 p12_b p12e p12e_b p12t p12t_b p34 p34_b p34e p34e_b
+ p3 p3_b p4 p4_b p123 p123_b d1p d1p_b d1n d1n_b d2p d2p_b d2n d2n_b rst1 rst1_b rst2 rst2_b
+ cclk vccd vdda vssa phase_driver
xref vcm vcmi vsum vthp vthn vcasc vdda vssa references
xsecond vgp vgn vop von p12e p12e_b p12t p12t_b p3 p3_b p4 p4_b rst2 rst2_b vcm vcmi vdda vssa int2_bank
xadder vinp vinn vop von sump sumn p12e p12e_b p12t p12t_b p3 p3_b vcm vsum vdda vssa adder
xhigh sump sumn vthp vthn cclk cmphi cmphi_b ibias vcasc vdda vssa comparator
xlow sump sumn vthn vthp cclk cmplo cmplo_b ibias vcasc vdda vssa comparator

.include quantizer_drive.inc

.control
set num_threads=1

* Summing-node capacitance in Q3 at 100 kHz
op
ac lin 1 100k 100k
let csum = 2 / (2*pi*100k*imag(v(sump) - v(sumn)))
* The adder's units are found in the netlist, drawn or not, and summed on the marker line below.
* Bank capacitors
let cp_ff = (csum - ca - ca1 - ca2) * 1e15
let ga = ca / csum
let c1_ratio = ca1 / ca
let c2_ratio = ca2 / ca
print cp_ff ga c1_ratio c2_ratio
set adder_gain = "$&ga"

* Sweeps
alter rsump = 1e15
alter rsumn = 1e15
save v(vdda) v(q1) v(cclk) v(level) v(sweep) v(path) v(pass) v(cmphi) v(cmplo) v(sump) v(sumn)
tran 1n 104.3u 0 5n
let node = v(sump) - v(sumn)
let node_cm = (v(sump) + v(sumn)) / 2
let ga = $adder_gain + 0*time
set wr_singlescale
set wr_vecnames
wrdata quantizer.txt v(vdda) v(q1) v(cclk) v(level) v(sweep) v(path) v(pass) v(cmphi) v(cmplo) node node_cm ga
.endc
