Carvox shared OTA, step error at the end of each hold
.include ../spice/carvox_analog.spice

* Two periods after a reset of 24 periods, in which the CMFB settles, with the DAC forced. In the
* second period the first hold slews from the Q4 short to y1 at the edge of the 0.30 V swing budget a
* side, and the second integrator then steps from that y1 down to its own smaller value. A second
* modulator (xnegative) takes the same steps with the opposite sign.

.include supplies.inc
* With +FS and then -FS from the DAC, y1 = 2 a1 u at the end, so u = swing/(2 a1 FS a side).
.param swing = 0.30
.param input_fs = {swing/(2*0.375*0.5*full_scale*vdd)}

* Quarters, polarity and reset as the controller would drive them
vq1 q1_drive 0 pulse(0 {vccd} {tfirst} 2n 2n {tperiod/4 - 2n} {tperiod})
vq2 q2_drive 0 pulse(0 {vccd} {tfirst + tperiod/4} 2n 2n {tperiod/4 - 2n} {tperiod})
vq3 q3_drive 0 pulse(0 {vccd} {tfirst + tperiod/2} 2n 2n {tperiod/4 - 2n} {tperiod})
vq4 q4_drive 0 pulse(0 {vccd} {tfirst + 3*tperiod/4} 2n 2n {tperiod/4 - 2n} {tperiod})
rq1 q1_drive q1 200
rq2 q2_drive q2 200
rq3 q3_drive q3 200
rq4 q4_drive q4 200
rq1n q1_drive q1n 200
rq2n q2_drive q2n 200
rq3n q3_drive q3n 200
rq4n q4_drive q4n 200
* Zero level under reset as the controller gives it, +FS in period 24 and -FS in period 25, and
* the reverse for xnegative
vpol1 pol1_drive 0 pwl(0 0 {tramp} {vccd} {tfirst + 25*tperiod} {vccd} {tfirst + 25*tperiod + 2n} 0)
vpol2 pol2_drive 0 pwl(0 0 {tfirst + 24*tperiod} 0 {tfirst + 24*tperiod + 2n} {vccd}
+ {tfirst + 25*tperiod} {vccd} {tfirst + 25*tperiod + 2n} 0)
vpol1n pol1n_drive 0 pwl(0 0 {tramp} {vccd} {tfirst + 24*tperiod} {vccd} {tfirst + 24*tperiod + 2n} 0
+ {tfirst + 25*tperiod} 0 {tfirst + 25*tperiod + 2n} {vccd})
vpol2n pol2n_drive 0 pwl(0 0 {tfirst + 25*tperiod} 0 {tfirst + 25*tperiod + 2n} {vccd})
rpol1 pol1_drive pol1 200
rpol2 pol2_drive pol2 200
rpol1n pol1n_drive pol1n 200
rpol2n pol2n_drive pol2n 200
vreset reset_drive 0 pwl(0 0 {tramp} {vccd} {tfirst + 24*tperiod} {vccd} {tfirst + 24*tperiod + 2n} 0)
rreset reset_drive reset 200
rresetn reset_drive resetn 200

* Input through 200 ohm a side
binp vinp_src 0 v = v(vdda_ideal)*(0.5 + full_scale/2*input_fs)
binn vinn_src 0 v = v(vdda_ideal)*(0.5 - full_scale/2*input_fs)
rinp vinp_src vinp 200
rinn vinn_src vinn 200
rinnp vinn_src vinnp 200
rinnn vinp_src vinnn 200

xcore vinp vinn ibias q1 q2 q3 q4 pol1 pol2 reset cmphi cmplo vccd vdda vssa carvox_analog
xnegative vinnp vinnn ibiasn q1n q2n q3n q4n pol1n pol2n resetn cmphin cmplon vccd vdda vssa carvox_analog
inegative vdda ibiasn 2u

.save v(xcore.vgp) v(xcore.vgn) v(xcore.vop) v(xcore.von) v(xcore.p12t) v(xcore.p3)
.save v(xnegative.vgp) v(xnegative.vgn) v(xnegative.vop) v(xnegative.von) v(xnegative.p12t) v(xnegative.p3)

.control
set num_threads=1
* Only the last two periods are kept, so that a gate glitch during the reset cannot set the
* high level that the measurement takes its edges from. The record ends in Q4, after p3 has
* fallen at the slowest corner.
tran 0.1n 27.35u 25.3u 1n
let vgd = v(xcore.vgp) - v(xcore.vgn)
let vod = v(xcore.vop) - v(xcore.von)
let p12t = v(xcore.p12t)
let p3 = v(xcore.p3)
set wr_singlescale
set wr_vecnames
wrdata step.txt vgd vod p12t p3
let vgd = v(xnegative.vgp) - v(xnegative.vgn)
let vod = v(xnegative.vop) - v(xnegative.von)
let p12t = v(xnegative.p12t)
let p3 = v(xnegative.p3)
wrdata step_negative.txt vgd vod p12t p3
.endc
.end
