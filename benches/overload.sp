Carvox modulator, recovery from a 1.8 Vpp tone into the +0.25 FS DC case
.include ../spice/carvox_analog.spice
.param trelease = 2u
.include modulator.inc
.include loop_tolerance.inc

* Input through 200 ohm a side, common mode at VDDA/2
* After 32 start-up periods a 4 kHz tone of 0.9 V differential peak (1.8 Vpp, 0.85 FS at 1.62 V)
* runs for 64 periods, a quarter of its cycle, and ends on its negative peak. The input then
* steps to +0.25 FS, the largest step the specified input allows before the DC case.
.param ttone = {tramp + 32*tperiod}
.param tdc = {ttone + 64*tperiod}
binp vinp_src 0 v = time < ttone ? 0.5*v(vdda_ideal) :
+ time < tdc ? 0.5*v(vdda_ideal) - 0.45*sin(2*pi*4k*(time - ttone)) : v(vdda_ideal)*(0.5 + full_scale/2*0.25)
binn vinn_src 0 v = time < ttone ? 0.5*v(vdda_ideal) :
+ time < tdc ? 0.5*v(vdda_ideal) + 0.45*sin(2*pi*4k*(time - ttone)) : v(vdda_ideal)*(0.5 - full_scale/2*0.25)
rinp vinp_src vinp 200
rinn vinn_src vinn 200

xcore vinp vinn ibias core_q1 core_q2 core_q3 core_q4 core_pol1 core_pol2 core_reset cmphi cmplo
+ vccd vdda vssa carvox_analog

.save v(vdda) v(q1) v(valid) v(code1) v(code0) v(vinp_src) v(vinn_src)

* 32 start-up, 64 tone, 32 recovery and 128 weighted periods, and the valid pulse of the last code
.control
set num_threads=1
tran 1n 252.7u 0 25n
rusage trantime
let vin = v(vinp_src) - v(vinn_src)
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(vdda) v(q1) v(valid) v(code1) v(code0) vin
.endc
.end
