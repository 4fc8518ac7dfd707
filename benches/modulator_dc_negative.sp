Carvox modulator, DC input at -0.5 FS
.include ../spice/carvox_analog.spice
.param trelease = 2u
.include modulator.inc
.include loop_tolerance.inc
.param input_fs = -0.5
.include modulator_dc.inc

* 160 sample periods and the valid pulse of the last code
.control
set num_threads=1
tran 1n 158.9u 0 25n
rusage trantime
let vin = v(vinp_src) - v(vinn_src)
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(vdda) v(q1) v(valid) v(code1) v(code0) vin

* Supply currents over the weighted window, periods 32 to 159
let vdda_current = -i(vdda_source)*1e6
let vccd_current = -i(vccd_source)*1e6
meas tran vdda_current_ua avg vdda_current from=33.3u to=158.3u
meas tran vccd_current_ua avg vccd_current from=33.3u to=158.3u

* Quantizer input and the charges on Ch1 and Ch2
let strobe = v(xcore.cclk)
let sum = v(xcore.sump) - v(xcore.sumn)
let threshold = v(xcore.vthp) - v(xcore.vthn)
let integrator1 = v(xcore.xfirst.holdp_r) - v(xcore.xfirst.holdp_l) - v(xcore.xfirst.holdn_r) + v(xcore.xfirst.holdn_l)
let integrator2 = v(xcore.xsecond.holdp_r) - v(xcore.xsecond.holdp_l) - v(xcore.xsecond.holdn_r) + v(xcore.xsecond.holdn_l)
* Common modes of the OTA's inputs and outputs and of the summing node
let input_cm = (v(xcore.vgp) + v(xcore.vgn))/2
let output_cm = (v(xcore.vop) + v(xcore.von))/2
let sum_cm = (v(xcore.sump) + v(xcore.sumn))/2
let vcm = v(xcore.vcm)
let cmc = v(xcore.cmc)
wrdata loop.txt v(vdda) strobe sum threshold integrator1 integrator2 input_cm output_cm sum_cm vcm cmc
.endc
.end
