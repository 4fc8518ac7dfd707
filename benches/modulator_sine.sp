Carvox modulator, -6 dBFS tone at 4 kHz
.include ../spice/carvox_analog.spice
.param trelease = 2u
.include modulator.inc
.include loop_tolerance.inc

* 32 start-up periods, 127 to fill the sinc2 window, then one tone period of 256
.param amplitude_fs = 0.501187

* Input through 200 ohm a side, common mode at VDDA/2
binp vinp_src 0 v = v(vdda_ideal)*(0.5 + full_scale/2*amplitude_fs*sin(2*pi*4000*time))
binn vinn_src 0 v = v(vdda_ideal)*(0.5 - full_scale/2*amplitude_fs*sin(2*pi*4000*time))
rinp vinp_src vinp 200
rinn vinn_src vinn 200

xcore vinp vinn ibias core_q1 core_q2 core_q3 core_q4 core_pol1 core_pol2 core_reset cmphi cmplo
+ vccd vdda vssa carvox_analog

.save v(vdda) v(q1) v(valid) v(code1) v(code0) v(vinp_src) v(vinn_src)
.save v(vdda_ideal) v(vccd_ideal) i(vdda_source) i(vccd_source)

.control
set num_threads=1
tran 1n 407.95u 0 25n
rusage trantime

* Power over the last 256 periods, both supplies
let supply_power = -(v(vdda_ideal)*i(vdda_source) + v(vccd_ideal)*i(vccd_source))
meas tran analog_power_w avg supply_power from=157.328u to=407.328u
let analog_power_uw = analog_power_w*1e6
print analog_power_uw
let vin = v(vinp_src) - v(vinn_src)
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(vdda) v(q1) v(valid) v(code1) v(code0) vin
.endc
.end
