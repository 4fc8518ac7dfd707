Carvox shared OTA, step error at the end of each hold
.include ../spice/carvox_analog.spice

* Two periods after a reset of 24 periods, in which the CMFB settles, with the DAC forced. The first
* integrator's second hold slews from the Q4 short through -0.19 FS on Ch1 to +0.38 FS (a1 times
* 1.5 FS), and the second integrator then steps from that y1 down to its own small value.

.include supplies.inc
.param input_fs = 0.5

* Quarters, polarity and reset as the controller would drive them
vq1 q1_drive 0 pulse(0 {vccd} {tfirst} 2n 2n {tperiod/4 - 2n} {tperiod})
vq2 q2_drive 0 pulse(0 {vccd} {tfirst + tperiod/4} 2n 2n {tperiod/4 - 2n} {tperiod})
vq3 q3_drive 0 pulse(0 {vccd} {tfirst + tperiod/2} 2n 2n {tperiod/4 - 2n} {tperiod})
vq4 q4_drive 0 pulse(0 {vccd} {tfirst + 3*tperiod/4} 2n 2n {tperiod/4 - 2n} {tperiod})
rq1 q1_drive q1 200
rq2 q2_drive q2 200
rq3 q3_drive q3 200
rq4 q4_drive q4 200
* Zero level under reset as the controller gives it, +FS in period 24, -FS in period 25
vpol1 pol1_drive 0 pwl(0 0 {tramp} {vccd} {tfirst + 25*tperiod} {vccd} {tfirst + 25*tperiod + 2n} 0)
vpol2 pol2_drive 0 pwl(0 0 {tfirst + 24*tperiod} 0 {tfirst + 24*tperiod + 2n} {vccd}
+ {tfirst + 25*tperiod} {vccd} {tfirst + 25*tperiod + 2n} 0)
rpol1 pol1_drive pol1 200
rpol2 pol2_drive pol2 200
vreset reset_drive 0 pwl(0 0 {tramp} {vccd} {tfirst + 24*tperiod} {vccd} {tfirst + 24*tperiod + 2n} 0)
rreset reset_drive reset 200

* Input through 200 ohm a side
binp vinp_src 0 v = v(vdda_ideal)*(0.5 + full_scale/2*input_fs)
binn vinn_src 0 v = v(vdda_ideal)*(0.5 - full_scale/2*input_fs)
rinp vinp_src vinp 200
rinn vinn_src vinn 200

xcore vinp vinn ibias q1 q2 q3 q4 pol1 pol2 reset cmphi cmplo vccd vdda vssa carvox_analog

.save v(xcore.vgp) v(xcore.vgn) v(xcore.vop) v(xcore.von) v(xcore.p12t) v(xcore.p3)

.control
set num_threads=1
* Only the last two periods are kept, so that a gate glitch during the reset cannot set the
* high level that the measurement takes its edges from.
tran 0.1n 27.26u 25.3u 1n
let vgd = v(xcore.vgp) - v(xcore.vgn)
let vod = v(xcore.vop) - v(xcore.von)
let p12t = v(xcore.p12t)
let p3 = v(xcore.p3)
set wr_singlescale
set wr_vecnames
wrdata step.txt vgd vod p12t p3
.endc
.end
