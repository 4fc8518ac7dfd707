Carvox shared OTA, step error at the end of each hold
.include ../spice/carvox_analog.spice

* One modulator takes the steps of both signs in turn. After a reset of 16 periods, by which the
* common modes have settled at every corner, the DAC is forced for two periods. In the second one the
* first hold slews from the Q4 short to y1 at the edge of the 0.30 V swing budget a side, and the
* second integrator then steps from that y1 down to its own smaller value. Two more periods of reset
* clear both integrators, and the same two periods follow with the input and the DAC reversed.

.include supplies.inc
* With +FS and then -FS from the DAC, y1 = 2 a1 u at the end, so u = swing/(2 a1 FS a side).
.param swing = 0.30
.param input_fs = {swing/(2*0.375*0.5*full_scale*vdd)}

* Period schedule
.param reset_periods = 16
.param clear_periods = 2
.param first_release = {tfirst + reset_periods*tperiod}
.param second_reset = {first_release + 2*tperiod}
.param second_release = {second_reset + clear_periods*tperiod}
.csparam tperiod = {tperiod}
.csparam first_release = {first_release}
.csparam second_release = {second_release}

* Quarters, polarity and reset as the controller would drive them
vq1 q1_drive 0 pulse(0 {vccd} {tfirst} 2n 2n {tperiod/4 - 2n} {tperiod})
vq2 q2_drive 0 pulse(0 {vccd} {tfirst + tperiod/4} 2n 2n {tperiod/4 - 2n} {tperiod})
vq3 q3_drive 0 pulse(0 {vccd} {tfirst + tperiod/2} 2n 2n {tperiod/4 - 2n} {tperiod})
vq4 q4_drive 0 pulse(0 {vccd} {tfirst + 3*tperiod/4} 2n 2n {tperiod/4 - 2n} {tperiod})
rq1 q1_drive q1 200
rq2 q2_drive q2 200
rq3 q3_drive q3 200
rq4 q4_drive q4 200
* Zero level under reset as the controller gives it, then +FS and -FS, and after the second reset
* -FS and +FS
vpol1 pol1_drive 0 pwl(0 0 {tramp} {vccd} {first_release + tperiod} {vccd} {first_release + tperiod + 2n} 0
+ {second_reset} 0 {second_reset + 2n} {vccd} {second_release} {vccd} {second_release + 2n} 0
+ {second_release + tperiod} 0 {second_release + tperiod + 2n} {vccd})
vpol2 pol2_drive 0 pwl(0 0 {first_release} 0 {first_release + 2n} {vccd}
+ {first_release + tperiod} {vccd} {first_release + tperiod + 2n} 0
+ {second_release + tperiod} 0 {second_release + tperiod + 2n} {vccd})
rpol1 pol1_drive pol1 200
rpol2 pol2_drive pol2 200
vreset reset_drive 0 pwl(0 0 {tramp} {vccd} {first_release} {vccd} {first_release + 2n} 0
+ {second_reset} 0 {second_reset + 2n} {vccd} {second_release} {vccd} {second_release + 2n} 0)
rreset reset_drive reset 200

* Input through 200 ohm a side, reversed with the second reset
vsign sign 0 pwl(0 1 {second_reset} 1 {second_reset + 2n} -1)
binp vinp_src 0 v = v(vdda_ideal)*(0.5 + full_scale/2*input_fs*v(sign))
binn vinn_src 0 v = v(vdda_ideal)*(0.5 - full_scale/2*input_fs*v(sign))
rinp vinp_src vinp 200
rinn vinn_src vinn 200

xcore vinp vinn ibias q1 q2 q3 q4 pol1 pol2 reset cmphi cmplo vccd vdda vssa carvox_analog

.save v(xcore.vgp) v(xcore.vgn) v(xcore.vop) v(xcore.von) v(xcore.p12t) v(xcore.p3)

.control
set num_threads=1
* Each sign's record holds only its own two periods, so that a gate glitch during a reset cannot
* set the high level that the measurement takes its edges from. A record ends in Q4, after p3 has
* fallen at the slowest corner.
let first_start = first_release - 0.19*tperiod
let first_end = first_release + 1.91*tperiod
let second_start = second_release - 0.19*tperiod
let second_end = second_release + 1.91*tperiod
tran 0.1n $&second_end $&first_start 1n
let vgd = v(xcore.vgp) - v(xcore.vgn)
let vod = v(xcore.vop) - v(xcore.von)
let p12t = v(xcore.p12t)
let p3 = v(xcore.p3)

* Records of each sign
set wr_singlescale
set wr_vecnames
let first = floor(mean(time lt first_end) * length(time) + 0.5) - 1
let second = floor(mean(time lt second_start) * length(time) + 0.5)
let last = length(time) - 1
let time_first = time[0,first]
let vgd_first = vgd[0,first]
let vod_first = vod[0,first]
let p12t_first = p12t[0,first]
let p3_first = p3[0,first]
let time_second = time[second,last]
let vgd_second = vgd[second,last]
let vod_second = vod[second,last]
let p12t_second = p12t[second,last]
let p3_second = p3[second,last]
set transient = $curplot
setplot new
let time = {$transient}.time_first
setscale time
let vgd = {$transient}.vgd_first
let vod = {$transient}.vod_first
let p12t = {$transient}.p12t_first
let p3 = {$transient}.p3_first
wrdata step.txt vgd vod p12t p3
setplot new
let time = {$transient}.time_second
setscale time
let vgd = {$transient}.vgd_second
let vod = {$transient}.vod_second
let p12t = {$transient}.p12t_second
let p3 = {$transient}.p3_second
wrdata step_negative.txt vgd vod p12t p3
.endc
.end
